* biasgen and bridge against input power, load and DAC code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/bridge.spice
.include circuits/biasgen.spice
.include benches/frontend.spice

.param pin_dbm=6 rload=250 code=3 stepat=1
.param emf={sqrt(8*50*1e-3*10**(pin_dbm/10))}

* SOURCE
BEMF emf 0 v={emf*min(time/20n,1)*sin(2*pi*2.4e9*time)}
RS emf in 50
XFE in rfp rfn lxp lxn frontend

* CORE
XDUT rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge
XBIAS rfp rfn vout vdp vdn vbn vbp 0 biasgen
CWDP dp 0 25f
CWDN dn 0 25f
CWN1 gn1 0 10f
CWN2 gn2 0 10f
CWP1 gp1 0 10f
CWP2 gp2 0 10f
CWO vout 0 20f
RL vout 0 {rload}

* GATE BIAS PROBES
* The gates of a pair are in antiphase, so their mean, filtered over 1 ns, is the gate bias.
BGN gnmean 0 v=(v(gn1)+v(gn2))/2
RGN gnmean gnbias 1k
CGN gnbias 0 1p
BGP gpmean 0 v=(v(gp1)+v(gp2))/2
RGP gpmean gpbias 1k
CGP gpbias 0 1p

* DAC TAPS
* Tap voltages of the string behind the tap resistance of its middle. At stepat
* the code moves up by one within 1 ns.
BTP tapp 0 v={vdd*(10-code)/12}-{vdd/12}*min(max((time-{stepat})/1e-9,0),1)
BTN tapn 0 v={vdd*(3+code)/12}+{vdd/12}*min(max((time-{stepat})/1e-9,0),1)
RTP tapp vdp 15k
RTN tapn vdn 15k

.save v(in) v(emf) v(gnbias) v(gpbias) v(vout) v(vbn) v(vbp) v(dp) v(dn) v(gn1) v(gn2) v(gp1) v(gp2) v(vdp)
.save v(xbias.tap3) v(xbias.tap4) v(xbias.boost3) v(xbias.boost4)
.save v(xbias.negative) v(xbias.shift)
.control
set num_threads=1
setplot new
set work = $curplot
let worst = vector(24)*0
let junction = vector(2)*0
let best = vector(2)

* CODES AGAINST POWER AND LOAD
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
  let tstop = 400e-9
  if $case = 1
    let tstop = 1200e-9
  end
  let tfrom = tstop - 100e-9
  set tstop = "$&tstop"
  set tfrom = "$&tfrom"
  reset
  let best[1] = -1
  let code = 0
  while code < 8
    alterparam code = $&code
    reset
    tran 5p $tstop 0 10p
    meas tran vo avg v(vout) from=$tfrom to=$tstop
    meas tran bn avg v(vbn) from=$tfrom to=$tstop
    meas tran bp avg v(vbp) from=$tfrom to=$tstop
    let pd = (v(emf)-v(in))*v(in)/50
    meas tran pdel avg pd from=$tfrom to=$tstop
    let s = vector(24)*0
    let s[0] = vecmax(abs(v(gn1)))
    let s[1] = vecmax(abs(v(dp)))
    let s[2] = vecmax(abs(v(gn2)))
    let s[3] = vecmax(abs(v(dn)))
    let s[4] = vecmax(abs(v(gp1)-v(vout)))
    let s[5] = vecmax(abs(v(dp)-v(vout)))
    let s[6] = vecmax(abs(v(gp2)-v(vout)))
    let s[7] = vecmax(abs(v(dn)-v(vout)))
    * gate stress of a symmetric bias device is taken to the worse of its two ends
    let a = vecmax(abs(v(xbias.tap4)-v(xbias.tap3)))
    let b = vecmax(abs(v(xbias.tap4)))
    let s[8] = (a+b+abs(a-b))/2
    let s[9] = vecmax(abs(v(xbias.tap3)))
    let a = vecmax(abs(v(xbias.tap3)-v(xbias.tap4)))
    let b = vecmax(abs(v(xbias.tap3)))
    let s[10] = (a+b+abs(a-b))/2
    let s[11] = vecmax(abs(v(xbias.tap4)))
    let a = vecmax(abs(v(xbias.boost3)-v(xbias.negative)))
    let b = vecmax(abs(v(xbias.boost3)-v(xbias.tap3)))
    let s[12] = (a+b+abs(a-b))/2
    let s[13] = vecmax(abs(v(xbias.tap3)-v(xbias.negative)))
    let a = vecmax(abs(v(xbias.boost4)-v(xbias.negative)))
    let b = vecmax(abs(v(xbias.boost4)-v(xbias.tap4)))
    let s[14] = (a+b+abs(a-b))/2
    let s[15] = vecmax(abs(v(xbias.tap4)-v(xbias.negative)))
    let a = vecmax(abs(v(xbias.boost4)-v(xbias.boost3)))
    let b = vecmax(abs(v(xbias.boost4)-v(xbias.negative)))
    let s[16] = (a+b+abs(a-b))/2
    let s[17] = vecmax(abs(v(xbias.negative)-v(xbias.boost3)))
    let a = vecmax(abs(v(xbias.boost3)-v(xbias.boost4)))
    let b = vecmax(abs(v(xbias.boost3)-v(xbias.negative)))
    let s[18] = (a+b+abs(a-b))/2
    let s[19] = vecmax(abs(v(xbias.negative)-v(xbias.boost4)))
    let a = vecmax(abs(v(vout)-v(xbias.negative)))
    let b = vecmax(abs(v(vout)))
    let s[20] = (a+b+abs(a-b))/2
    let s[21] = vecmax(abs(v(xbias.negative)))
    let a = vecmax(abs(v(vdp)-v(xbias.shift)))
    let b = vecmax(abs(v(vdp)-v(vout)))
    let s[22] = (a+b+abs(a-b))/2
    let s[23] = vecmax(abs(v(vout)-v(xbias.shift)))
    let jv = vector(2)*0
    let jv[0] = vecmax(v(xbias.tap3)-v(vout))
    let a = vecmax(v(xbias.tap4)-v(vout))
    let jv[0] = (jv[0]+a+abs(jv[0]-a))/2
    let a = vecmax(v(xbias.boost3)-v(vout))
    let jv[0] = (jv[0]+a+abs(jv[0]-a))/2
    let a = vecmax(v(xbias.boost4)-v(vout))
    let jv[0] = (jv[0]+a+abs(jv[0]-a))/2
    let a = vecmax(v(xbias.negative)-v(vout))
    let jv[0] = (jv[0]+a+abs(jv[0]-a))/2
    let jv[1] = -vecmin(v(xbias.negative))
    let a = -vecmin(v(xbias.shift))
    let jv[1] = (jv[1]+a+abs(jv[1]-a))/2
    set tp = $curplot
    set vo = "$&vo"
    set bn = "$&bn"
    set bp = "$&bp"
    set pdel = "$&pdel"
    setplot $work
    if $case = 4
      let worst = (worst + {$tp}.s + abs(worst - {$tp}.s))/2
    end
    let junction = (junction + {$tp}.jv + abs(junction - {$tp}.jv))/2
    destroy $tp
    let pce = 100*$vo*$vo/rl/pav
    let s11 = 10*log10(1-$pdel/pav)
    echo "vbn_{$tag}_code$&code = $bn"
    echo "vbp_{$tag}_code$&code = $bp"
    echo "vout_{$tag}_code$&code = $vo"
    echo "pce_{$tag}_code$&code = $&pce"
    echo "s11_{$tag}_code$&code = $&s11"
    if pce > best[1]
      let best[0] = code
      let best[1] = pce
    end
    let code = code + 1
  end
  let b0 = best[0]
  let b1 = best[1]
  echo "best_code_$tag = $&b0"
  echo "best_pce_$tag = $&b1"
end

* STRESS AT 10 DBM INTO 450 OHM, WORST OVER THE CODES
let i = 0
foreach device mn1 mn2 mp1 mp2 ma1 ma2 mb1 mb2 mg1 mg2 mn mf
  let g = worst[$&i]
  let d = worst[$&i+1]
  echo "vgs_peak_$device = $&g"
  echo "vds_peak_$device = $&d"
  let i = i + 2
end

* JUNCTIONS, WORST OVER EVERY CASE AND CODE
* p+ of the negative supply above its well on vout, and n+ below vss
let jp = junction[0]
let jn = junction[1]
echo "junction_forward_p_v = $&jp"
echo "junction_forward_n_v = $&jn"

* SETTLING AFTER A CODE STEP, 6 DBM
alterparam pin_dbm = 6
alterparam rload = 250
alterparam code = 3
alterparam stepat = 400n
reset
tran 5p 800n 0 10p
let gbn = v(gnbias)
let gbp = v(gpbias)
meas tran n0 avg gbn from=380n to=400n
meas tran n1 avg gbn from=780n to=800n
meas tran p0 avg gbp from=380n to=400n
meas tran p1 avg gbp from=780n to=800n
let n63 = n0 + 0.632*(n1-n0)
let p63 = p0 + 0.632*(p1-p0)
meas tran tn when gbn=n63 cross=last
meas tran tp when gbp=p63 cross=last
let taun = (tn-400n)*1e9
let taup = (tp-400n)*1e9
let stepn = (n1-n0)*1e3
let stepp = (p1-p0)*1e3
echo "gate_step_nmos_code3to4_mv = $&stepn"
echo "gate_step_pmos_code3to4_mv = $&stepp"
echo "tau_nmos_gate_ns = $&taun"
echo "tau_pmos_gate_ns = $&taup"
destroy $curplot
setplot $work

* START-UP WITHOUT VDDC, 0 DBM
* The DAC outputs float, so the taps are left open behind the tap resistance.
alterparam pin_dbm = 0
alterparam stepat = 1
reset
alter RTP 1e12
alter RTN 1e12
tran 5p 500n 0 10p
meas tran tstart when v(vout)=0.1 rise=1
meas tran vo avg v(vout) from=400n to=500n
let tus = tstart*1e9
echo "startup_time_ns = $&tus"
echo "startup_vout_500ns = $&vo"
.endc
.end
