startup: core from rest with the control supply off, RF at pin_dbm into rload

.include $ROOT/benches/frontend.spice
.include $ROOT/circuits/harvest_core.spice
.include $ROOT/circuits/harvest_cal.spice
.model harvest_cal_logic d_cosim simulation="$ROOT/build/cosim/harvest_cal_cosim.so" delay=10p

.param frequency=2.4e9
.param t_stop=700n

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
run
meas tran rise when v(vout)=0.1 rise=1
let rise_ns = rise * 1e9
echo "rise_ns = $&rise_ns"
meas tran vout_end avg v(vout) from=600n to=700n
meas tran vbn_end avg v(xcore.vbn) from=600n to=700n
meas tran vbp_end avg v(xcore.vbp) from=600n to=700n
.endc

.end
