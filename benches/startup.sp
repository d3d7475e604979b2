startup: core from rest with the control supply off, RF at pin_dbm into rload

.include $ROOT/benches/frontend.spice
.include $ROOT/circuits/harvest_core.spice
.include $ROOT/circuits/harvest_cal.spice
.model harvest_cal_logic d_cosim simulation="$ROOT/build/cosim/harvest_cal_cosim.so" delay=10p

.param frequency=2.4e9
* At 10 dBm the peaks over 400 ns were within 0.21 mV of those over 700 ns
* at every corner. At 0 dBm the run ends just after the 500 ns limit of the
* rise, so a later rise still fails.
.param t_stop={pin_dbm > 5 ? 400n : 520n}

* RF SOURCE
Brf emf 0 V={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}*min(time/20n,1) * sin(2 * 3.14159265358979 * frequency * time)
Rsource emf in 50

* FRONT END AND CORE
Xfrontend in rfp rfn lxp lxn frontend
Xcore rfp rfn lxp lxn vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe cmp vddc 0 harvest_core
Rload vout 0 {rload}

* CONTROL SUPPLY
* VDDC stays at 0 V for the whole run and only comes up after it, because the
* rectifier must start before the control supply exists.
Vddc vddc 0 pwl(0 0 {t_stop} 0 {t_stop + 1u} {vdd})

* LOGIC, UNPOWERED
Xlogic 0 0 0 cmp 0 0 0 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe busy done vddc 0 harvest_cal

.save v(vout) v(xcore.vbn) v(xcore.vbp)

* 20 ps moved PCE by 0.25 points against 5 ps (make step-study)
.tran 5p {t_stop} 0 20p

.control

* STRESSED DEVICES
* One a line: device, gate, drain and netlisted source.
set stressed = ( mn1 v(xcore.gn1) v(xcore.dp) 0
+ mn2 v(xcore.gn2) v(xcore.dn) 0
+ mp1 v(xcore.gp1) v(xcore.dp) v(vout)
+ mp2 v(xcore.gp2) v(xcore.dn) v(vout)
+ ma1 v(xcore.xbias.tap4) 0 v(xcore.xbias.tap3)
+ ma2 v(xcore.xbias.tap3) 0 v(xcore.xbias.tap4)
+ mb1 v(xcore.xbias.boost3) v(xcore.xbias.tap3) v(xcore.xbias.negative)
+ mb2 v(xcore.xbias.boost4) v(xcore.xbias.tap4) v(xcore.xbias.negative)
+ mg1 v(xcore.xbias.boost4) v(xcore.xbias.negative) v(xcore.xbias.boost3)
+ mg2 v(xcore.xbias.boost3) v(xcore.xbias.negative) v(xcore.xbias.boost4)
+ mn v(vout) 0 v(xcore.xbias.negative)
+ mrn v(xcore.xbias.vrn) v(xcore.xbias.vrn) 0
+ mst v(vout) v(xcore.vbn) v(xcore.xbias.steal)
+ mfl v(xcore.xbias.floor) v(vout) v(xcore.vbn)
+ mrp v(xcore.vbp) v(xcore.vbp) v(vout) )

let device = 1
dowhile device < $#stressed
  let net = device + 1
  dowhile net <= device + 3
    save $stressed[$&net]
    let net = net + 1
  end
  let device = device + 4
end

run
meas tran rise when v(vout)=0.1 rise=1
let rise_ns = rise * 1e9
echo "rise_ns = $&rise_ns"
echo "rise_ns = $&rise_ns" > scalars.txt

* STRESS OVER THE WHOLE RUN
let device = 1
dowhile device < $#stressed
  let gate = device + 1
  let drain = device + 2
  let source = device + 3
  let peak = vecmax(abs($stressed[$&gate] - $stressed[$&source]))
  echo "vgs_$stressed[$&device] = $&peak" >> scalars.txt
  let peak = vecmax(abs($stressed[$&drain] - $stressed[$&source]))
  echo "vds_$stressed[$&device] = $&peak" >> scalars.txt
  let peak = vecmax(abs($stressed[$&gate] - $stressed[$&drain]))
  echo "vgd_$stressed[$&device] = $&peak" >> scalars.txt
  let device = device + 4
end

let t_to = time[length(time) - 1]
let t_from = t_to - 100n
meas tran vout_end avg v(vout) from=$&t_from to=$&t_to
meas tran vbn_end avg v(xcore.vbn) from=$&t_from to=$&t_to
meas tran vbp_end avg v(xcore.vbp) from=$&t_from to=$&t_to
.endc

.end
