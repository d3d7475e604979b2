* Read by scripts/step_study.tcl, which puts a title line and .param tmax
* ahead of it and the project root in place of $ROOT.
* Whole core at typical with code 3 forced from the start, 6 dBm into 250 ohm.

.param vdd=1.8 pin_dbm=6 rload=250 frequency=2.4e9
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/frontend.spice
.include $ROOT/circuits/bridge.spice
.include $ROOT/circuits/biasgen.spice
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/sense.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/harvest_core.spice
.include $ROOT/circuits/harvest_cal.spice
.model harvest_cal_logic d_cosim simulation="$ROOT/build/cosim/harvest_cal_cosim.so" delay=10p

.param emf={sqrt(8 * 50 * 1e-3 * pow(10, pin_dbm / 10))}
Brf emf 0 V={emf} * min(time / 20n, 1) * sin(2 * 3.14159265358979 * frequency * time)
Rsource emf in 50
Xfrontend in rfp rfn lxp lxn frontend
Xcore rfp rfn lxp lxn vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe cmp vddc 0 harvest_core
Rload vout 0 {rload}
Vddc vddc 0 {vdd}

* CODE 3 FORCED
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_n 0 pwl(0 0 210n 0 211n {vdd})
Vhigh high 0 {vdd}
Xlogic clk rst_n 0 cmp high high high 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe busy done vddc 0 harvest_cal

.save v(emf) v(in) v(vout)
.tran 5p 900n 0 {tmax}

.control
set num_threads=1
set norefvalue
run
let window_start = mean(time lt 600n) * length(time)
let window_end = length(time) - 1
setplot new
let window_time = tran1.time[tran1.window_start, tran1.window_end]
let v_out = tran1.v(vout)[tran1.window_start, tran1.window_end]
let v_in = tran1.v(in)[tran1.window_start, tran1.window_end]
let v_emf = tran1.v(emf)[tran1.window_start, tran1.window_end]
setscale window_time
set wr_singlescale
set wr_vecnames
wrdata step_study_window.dat v_out v_in v_emf
.endc
