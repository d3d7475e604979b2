tracking: bridge, bias generator and DAC, every code at 0, 6 and 10 dBm into 250 ohm

.include $ROOT/benches/frontend.spice

.param frequency=2.4e9
.param pin_dbm=6
.param t_code=250n
.param t_settle=1.2u

* RF SOURCE
Brf emf 0 V={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}*min(time/20n,1) * sin(2 * 3.14159265358979 * frequency * time)
Rsource emf in 50

* FRONT END AND BLOCKS
Xfrontend in rfp rfn lxp lxn frontend
Xbridge rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp 0 bridge
Xbias rfp rfn vout vdn vbn vbp vddc 0 biasgen
Xdac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdn vref vddc 0 dac
Rload vout 0 250

* CONTROL SUPPLY
Vddc vddc 0 pwl(0 0 10n {vdd})

* SELECT LINES
* One-hot from the bench, each through 1 kOhm into 10 fF with 1 ns edges.
* Code 0 holds while the bias and the negative supply settle, then each code
* holds for t_code in turn, with 1 ns between one line falling and the next
* rising.
Vsel0 sel0_source 0 pwl(0 0 5n 0 6n {vdd} {t_settle} {vdd} {t_settle + 1n} 0)
Rsel0 sel0_source sel0 1k
Csel0 sel0 0 10f
Vsel1 sel1_source 0 pwl(0 0 {t_settle + 1n} 0 {t_settle + 1n + 1n} {vdd} {t_settle + 1 * t_code} {vdd} {t_settle + 1 * t_code + 1n} 0)
Rsel1 sel1_source sel1 1k
Csel1 sel1 0 10f
Vsel2 sel2_source 0 pwl(0 0 {t_settle + 1 * t_code + 1n} 0 {t_settle + 1 * t_code + 1n + 1n} {vdd} {t_settle + 2 * t_code} {vdd} {t_settle + 2 * t_code + 1n} 0)
Rsel2 sel2_source sel2 1k
Csel2 sel2 0 10f
Vsel3 sel3_source 0 pwl(0 0 {t_settle + 2 * t_code + 1n} 0 {t_settle + 2 * t_code + 1n + 1n} {vdd} {t_settle + 3 * t_code} {vdd} {t_settle + 3 * t_code + 1n} 0)
Rsel3 sel3_source sel3 1k
Csel3 sel3 0 10f
Vsel4 sel4_source 0 pwl(0 0 {t_settle + 3 * t_code + 1n} 0 {t_settle + 3 * t_code + 1n + 1n} {vdd} {t_settle + 4 * t_code} {vdd} {t_settle + 4 * t_code + 1n} 0)
Rsel4 sel4_source sel4 1k
Csel4 sel4 0 10f
Vsel5 sel5_source 0 pwl(0 0 {t_settle + 4 * t_code + 1n} 0 {t_settle + 4 * t_code + 1n + 1n} {vdd} {t_settle + 5 * t_code} {vdd} {t_settle + 5 * t_code + 1n} 0)
Rsel5 sel5_source sel5 1k
Csel5 sel5 0 10f
Vsel6 sel6_source 0 pwl(0 0 {t_settle + 5 * t_code + 1n} 0 {t_settle + 5 * t_code + 1n + 1n} {vdd} {t_settle + 6 * t_code} {vdd} {t_settle + 6 * t_code + 1n} 0)
Rsel6 sel6_source sel6 1k
Csel6 sel6 0 10f
Vsel7 sel7_source 0 pwl(0 0 {t_settle + 6 * t_code + 1n} 0 {t_settle + 6 * t_code + 1n + 1n} {vdd} {t_settle + 7 * t_code} {vdd} {t_settle + 7 * t_code + 1n} 0)
Rsel7 sel7_source sel7 1k
Csel7 sel7 0 10f

.save v(vout)

.control
* Each code is read over its last 100 ns, 240 whole RF cycles.
* The negative supply takes about 1 us to settle at 0 dBm and slow_cold.
let t_code = 250n
echo "pin_dbm code vout_v" > tracking.dat
foreach dbm 0 6 10
  let settle = 0.8u
  if $dbm = 0
    let settle = 1.2u
  end
  alterparam pin_dbm = $dbm
  alterparam t_settle = $&settle
  alterparam t_code = $&t_code
  reset
  let stop = settle + 7 * t_code
  tran 10p $&stop 0 20p
  let code = 0
  while code < 8
    let to = settle + code * t_code
    let from = to - 100n
    meas tran vout_mean avg v(vout) from=$&from to=$&to
    echo "$dbm $&code $&vout_mean" >> tracking.dat
    let code = code + 1
  end
  destroy
end
.endc

.end
