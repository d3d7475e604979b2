Calibration logic in d_cosim, one search on a crude plant
* Run from the project root: ngspice -b benches/logic_cosim_check.sp

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/harvest_cal.spice
.model harvest_cal_logic d_cosim simulation="build/cosim/harvest_cal_cosim.so"

* SUPPLY AND CONTROLS
Vddc vddc 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Vrst rst_n 0 PWL(0 0 120n 0 120.2n {vdd})
Vstart start 0 PWL(0 0 310n 0 310.2n {vdd})
Vforce force 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0

Xlogic clk rst_n start cmp force code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ en sample swap strobe busy done vddc 0 harvest_cal

* PLANT
* VOUT/2 against code, best at code 5.
Bcode code_value 0 V = (v(sel1) + 2*v(sel2) + 3*v(sel3) + 4*v(sel4) + 5*v(sel5) + 6*v(sel6) + 7*v(sel7)) / {vdd}
Bhalf half 0 V = 0.35 - 0.004 * (v(code_value) - 5)^2
Shold half held sample 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Chold held 0 1p

* COMPARATOR
* Sign of the input difference, swapped like the sense block, latched at the strobe's rising edge.
Bdiff diff 0 V = v(swap) > {vdd/2} ? v(held) - v(half) : v(half) - v(held)
Asign [diff strobe] [d_diff d_strobe] sign_bridge
.model sign_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
Alatch d_diff d_strobe null null d_cmp d_cmp_b latch
.model latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
Acmp [d_cmp] [cmp] cmp_bridge
.model cmp_bridge dac_bridge out_low=0 out_high={vdd} input_load=1e-15 t_rise=0.2n t_fall=0.2n

.control
set num_threads=1
tran 1n 6u 0 1n
meas tran t_done when v(done)=0.9 rise=1
meas tran code_final find v(code_value) at=5.9u
let lock_cycles = ceil((t_done - 310n) / 100n)
let code_locked = floor(code_final + 0.5)
echo "lock_cycles = $&lock_cycles"
echo "code = $&code_locked"
.endc
.end
