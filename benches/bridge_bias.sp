* bridge gate bias search with bench sources on vbn and vbp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/bridge.spice
.include benches/frontend.spice

.param pin_dbm=6 rload=250
.param emf={sqrt(8*50*1e-3*10**(pin_dbm/10))}

* SOURCE
BEMF emf 0 v={emf*min(time/20n,1)*sin(2*pi*2.4e9*time)}
RS emf in 50
XFE in rfp rfn lxp lxn frontend

* BRIDGE
XDUT rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge
CWDP dp 0 25f
CWDN dn 0 25f
CWN1 gn1 0 10f
CWN2 gn2 0 10f
CWP1 gp1 0 10f
CWP2 gp2 0 10f
CWO vout 0 20f
VBN vbn 0 0.6
VBP vbp 0 0.1
RL vout 0 {rload}

.save v(vout) v(in) v(emf) v(dp) v(gn1) v(gp1)
.control
set num_threads=1
setplot new
set work = $curplot
let vtn = 0.65
let vtp = 0.81
let bn = vector(3)
let bp = vector(3)
let best = vector(3)

foreach case 1 2 3 4
  let dbm = 10
  let rl = 250
  if $case = 1
    let dbm = 0
  end
  if $case = 2
    let dbm = 6
  end
  if $case = 4
    let rl = 450
  end
  set tag = "{$&dbm}dbm_{$&rl}"
  alterparam pin_dbm = $&dbm
  alterparam rload = $&rl
  let pav = 1e-3*10^(dbm/10)
  reset
  let best[2] = -1

  * COARSE GRID
  let gn = 0.3
  while gn < 0.75
    let gp = -0.5
    while gp < 1.05
      alter VBN dc = $&gn
      alter VBP dc = $&gp
      tran 5p 400n 0 10p
      meas tran vo avg v(vout) from=300n to=400n
      set vo = "$&vo"
      destroy $curplot
      setplot $work
      let pce = 100*$vo*$vo/rl/pav
      if pce > best[2]
        let best[0] = gn
        let best[1] = gp
        let best[2] = pce
      end
      let gp = gp + 0.25
    end
    let gn = gn + 0.2
  end

  * FINE GRID
  let cn = best[0]
  let cp = best[1]
  let dn = -0.1
  while dn < 0.15
    let dp = -0.125
    while dp < 0.2
      let gn = cn + dn
      let gp = cp + dp
      alter VBN dc = $&gn
      alter VBP dc = $&gp
      tran 5p 400n 0 10p
      meas tran vo avg v(vout) from=300n to=400n
      set vo = "$&vo"
      destroy $curplot
      setplot $work
      let pce = 100*$vo*$vo/rl/pav
      if pce > best[2]
        let best[0] = gn
        let best[1] = gp
        let best[2] = pce
      end
      let dp = dp + 0.125
    end
    let dn = dn + 0.1
  end

  * BEST POINT
  let gn = best[0]
  let gp = best[1]
  alter VBN dc = $&gn
  alter VBP dc = $&gp
  tran 5p 400n 0 10p
  meas tran vo avg v(vout) from=300n to=400n
  let pd = (v(emf)-v(in))*v(in)/50
  meas tran pdel avg pd from=300n to=400n
  let ovn = v(gn1)
  let ovp = v(vout)-v(gp1)
  meas tran ton_n when ovn=0.65 rise=last
  meas tran ton_p when ovp=0.81 rise=last
  meas tran vd_n find v(dp) at=ton_n
  meas tran vd_p find v(dp) at=ton_p
  let vdp_off = vo - vd_p
  set vo = "$&vo"
  set s11 = "$&pdel"
  set vdn_on = "$&vd_n"
  set vdp_on = "$&vdp_off"
  destroy $curplot
  setplot $work
  let pce = 100*$vo*$vo/rl/pav
  let s11db = 10*log10(1-$s11/pav)
  let b0 = best[0]
  let b1 = best[1]
  echo "vbn_best_$tag = $&b0"
  echo "vbp_best_$tag = $&b1"
  echo "pce_best_$tag = $&pce"
  echo "vout_best_$tag = $vo"
  echo "s11_best_$tag = $&s11db"
  echo "vds_at_nmos_on_$tag = $vdn_on"
  echo "vout_minus_vd_at_pmos_on_$tag = $vdp_on"
end
.endc
.end
