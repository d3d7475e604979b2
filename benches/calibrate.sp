calibrate: whole core with the calibration logic, RF power-up, search, window and forced codes

.include $ROOT/benches/frontend.spice
.include $ROOT/circuits/harvest_core.spice
.include $ROOT/circuits/harvest_cal.spice
.model harvest_cal_logic d_cosim simulation="$ROOT/build/cosim/harvest_cal_cosim.so" delay=10p

* TIMING
* Power-up 0.5 us, start at 520 ns, search up to 5 us, window 0.3 us after
* done. The forced-code staircase (8 x 350 ns) runs only where a row reads it.
* Control edges stay off the 50 ns clock grid, and the code bits change 2 ns
* apart. Two source corners a rounding error apart stall ngspice's time step.
.param frequency=2.4e9
.param t_start=520n
.param t_stair=5.93u
.param t_code=350n
.param staircase={((pin_dbm == 6) && (rload == 250)) || ((pin_dbm == 10) && (rload == 450)) ? 1 : 0}
.param t_stop={t_stair + staircase * 8 * t_code}

* RF SOURCE
* Available power pin_dbm from 50 ohm, envelope rising over 20 ns.
Brf emf 0 V={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}*min(time/20n,1) * sin(2 * 3.14159265358979 * frequency * time)
Rsource emf in 50

* FRONT END AND CORE
Xfrontend in rfp rfn lxp_fe lxn_fe frontend
Vprobe_lxp lxp_fe lxp 0
Vprobe_lxn lxn_fe lxn 0
Xcore rfp rfn lxp lxn vout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe cmp vddc 0 harvest_core
Rload vout 0 {rload}

* CONTROL SUPPLY
Vddc vddc 0 pwl(0 0 10n {vdd})

* LOGIC
Xlogic clk rst_n start cmp force code0 code1 code2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en sample swap strobe busy done vddc 0 harvest_cal

* CLOCK AND CONTROLS
* Each through 1 kOhm into 10 fF, for a real edge.
Vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_source clk 1k
Cclk clk 0 10f
Vrst rst_source 0 pwl(0 0 210n 0 211n {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 10f
Vstart start_source 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd})
Rstart start_source start 1k
Cstart start 0 10f
Vforce force_source 0 pwl(0 0 {t_stair} 0 {t_stair + 1n} {vdd})
Rforce force_source force 1k
Cforce force 0 10f
Vcode0 code0_source 0 pulse(0 {vdd} {t_stair + t_code} 1n 1n {t_code - 1n} {2 * t_code})
Rcode0 code0_source code0 1k
Ccode0 code0 0 10f
Vcode1 code1_source 0 pulse(0 {vdd} {t_stair + 2 * t_code + 2n} 1n 1n {2 * t_code - 1n} {4 * t_code})
Rcode1 code1_source code1 1k
Ccode1 code1 0 10f
Vcode2 code2_source 0 pulse(0 {vdd} {t_stair + 4 * t_code + 4n} 1n 1n {4 * t_code - 1n} {8 * t_code})
Rcode2 code2_source code2 1k
Ccode2 code2 0 10f

* 20 ps moved PCE by 0.25 points against 5 ps (make step-study)
.tran 5p {t_stop} 0 20p

.save v(emf) v(in) v(vout) v(start) v(done) i(vddc) i(vprobe_lxp)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(xcore.dp) v(xcore.dn) v(xcore.gn1) v(xcore.gn2) v(xcore.gp1) v(xcore.gp2)
+ v(xcore.vbn) v(xcore.vbp) v(xcore.vdp)
+ v(xcore.xbias.tap3) v(xcore.xbias.tap4) v(xcore.xbias.boost3) v(xcore.xbias.boost4)
+ v(xcore.xbias.negative) v(xcore.xbias.shift)

.control
run

* SEARCH
meas tran t_start when v(start)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1
meas tran iddc avg i(vddc) from=$&t_start to=$&t_done
echo "t_start = $&t_start" > scalars.txt
echo "t_done = $&t_done" >> scalars.txt
echo "iddc = $&iddc" >> scalars.txt

* STRESS OVER THE WHOLE RUN
* Gate and drain to the netlisted source of every bridge and bias device.
let vgs_mn1 = vecmax(abs(v(xcore.gn1) - 0))
let vds_mn1 = vecmax(abs(v(xcore.dp) - 0))
let vgs_mn2 = vecmax(abs(v(xcore.gn2) - 0))
let vds_mn2 = vecmax(abs(v(xcore.dn) - 0))
let vgs_mp1 = vecmax(abs(v(xcore.gp1) - v(vout)))
let vds_mp1 = vecmax(abs(v(xcore.dp) - v(vout)))
let vgs_mp2 = vecmax(abs(v(xcore.gp2) - v(vout)))
let vds_mp2 = vecmax(abs(v(xcore.dn) - v(vout)))
let vgs_ma1 = vecmax(abs(v(xcore.xbias.tap4) - v(xcore.xbias.tap3)))
let vds_ma1 = vecmax(abs(0 - v(xcore.xbias.tap3)))
let vgs_ma2 = vecmax(abs(v(xcore.xbias.tap3) - v(xcore.xbias.tap4)))
let vds_ma2 = vecmax(abs(0 - v(xcore.xbias.tap4)))
let vgs_mb1 = vecmax(abs(v(xcore.xbias.boost3) - v(xcore.xbias.negative)))
let vds_mb1 = vecmax(abs(v(xcore.xbias.tap3) - v(xcore.xbias.negative)))
let vgs_mb2 = vecmax(abs(v(xcore.xbias.boost4) - v(xcore.xbias.negative)))
let vds_mb2 = vecmax(abs(v(xcore.xbias.tap4) - v(xcore.xbias.negative)))
let vgs_mg1 = vecmax(abs(v(xcore.xbias.boost4) - v(xcore.xbias.boost3)))
let vds_mg1 = vecmax(abs(v(xcore.xbias.negative) - v(xcore.xbias.boost3)))
let vgs_mg2 = vecmax(abs(v(xcore.xbias.boost3) - v(xcore.xbias.boost4)))
let vds_mg2 = vecmax(abs(v(xcore.xbias.negative) - v(xcore.xbias.boost4)))
let vgs_mn = vecmax(abs(v(vout) - v(xcore.xbias.negative)))
let vds_mn = vecmax(abs(0 - v(xcore.xbias.negative)))
let vgs_mf = vecmax(abs(v(xcore.vdp) - v(xcore.xbias.shift)))
let vds_mf = vecmax(abs(v(vout) - v(xcore.xbias.shift)))
echo "vgs_mn1 = $&vgs_mn1" >> scalars.txt
echo "vds_mn1 = $&vds_mn1" >> scalars.txt
echo "vgs_mn2 = $&vgs_mn2" >> scalars.txt
echo "vds_mn2 = $&vds_mn2" >> scalars.txt
echo "vgs_mp1 = $&vgs_mp1" >> scalars.txt
echo "vds_mp1 = $&vds_mp1" >> scalars.txt
echo "vgs_mp2 = $&vgs_mp2" >> scalars.txt
echo "vds_mp2 = $&vds_mp2" >> scalars.txt
echo "vgs_ma1 = $&vgs_ma1" >> scalars.txt
echo "vds_ma1 = $&vds_ma1" >> scalars.txt
echo "vgs_ma2 = $&vgs_ma2" >> scalars.txt
echo "vds_ma2 = $&vds_ma2" >> scalars.txt
echo "vgs_mb1 = $&vgs_mb1" >> scalars.txt
echo "vds_mb1 = $&vds_mb1" >> scalars.txt
echo "vgs_mb2 = $&vgs_mb2" >> scalars.txt
echo "vds_mb2 = $&vds_mb2" >> scalars.txt
echo "vgs_mg1 = $&vgs_mg1" >> scalars.txt
echo "vds_mg1 = $&vds_mg1" >> scalars.txt
echo "vgs_mg2 = $&vgs_mg2" >> scalars.txt
echo "vds_mg2 = $&vds_mg2" >> scalars.txt
echo "vgs_mn = $&vgs_mn" >> scalars.txt
echo "vds_mn = $&vds_mn" >> scalars.txt
echo "vgs_mf = $&vgs_mf" >> scalars.txt
echo "vds_mf = $&vds_mf" >> scalars.txt

* LOCKED CODE
let t_window = t_done + 300n
let window_end = mean(time lt t_window) * length(time)
let window_start = mean(time lt (t_done + 100n)) * length(time)
let sel_level = v(sel0)[window_end]
echo "sel0 = $&sel_level" >> scalars.txt
let sel_level = v(sel1)[window_end]
echo "sel1 = $&sel_level" >> scalars.txt
let sel_level = v(sel2)[window_end]
echo "sel2 = $&sel_level" >> scalars.txt
let sel_level = v(sel3)[window_end]
echo "sel3 = $&sel_level" >> scalars.txt
let sel_level = v(sel4)[window_end]
echo "sel4 = $&sel_level" >> scalars.txt
let sel_level = v(sel5)[window_end]
echo "sel5 = $&sel_level" >> scalars.txt
let sel_level = v(sel6)[window_end]
echo "sel6 = $&sel_level" >> scalars.txt
let sel_level = v(sel7)[window_end]
echo "sel7 = $&sel_level" >> scalars.txt

* FORCED CODES
let t_end = time[length(time) - 1]
if t_end > 8u
  let code = 0
  dowhile code < 8
    let t_from = 5.93u + code * 350n + 200n
    let t_to = 5.93u + code * 350n + 340n
    meas tran vout_code avg v(vout) from=$&t_from to=$&t_to
    echo "vout_code{$&code} = $&vout_code" >> scalars.txt
    let code = code + 1
  end
  let step_start = mean(time lt (5.93u + 3 * 350n - 50n)) * length(time)
  let step_end = mean(time lt (5.93u + 4 * 350n)) * length(time)
end

* WINDOW AFTER LOCK
setplot new
let window_time = tran1.time[tran1.window_start, tran1.window_end]
let v_in = tran1.v(in)[tran1.window_start, tran1.window_end]
let v_emf = tran1.v(emf)[tran1.window_start, tran1.window_end]
let v_out = tran1.v(vout)[tran1.window_start, tran1.window_end]
let i_branch = tran1.i(vprobe_lxp)[tran1.window_start, tran1.window_end]
let v_dp = tran1.v(xcore.dp)[tran1.window_start, tran1.window_end]
let v_dn = tran1.v(xcore.dn)[tran1.window_start, tran1.window_end]
let v_gn1 = tran1.v(xcore.gn1)[tran1.window_start, tran1.window_end]
let v_gn2 = tran1.v(xcore.gn2)[tran1.window_start, tran1.window_end]
let v_gp1 = tran1.v(xcore.gp1)[tran1.window_start, tran1.window_end]
let v_gp2 = tran1.v(xcore.gp2)[tran1.window_start, tran1.window_end]
setscale window_time
set wr_singlescale
set wr_vecnames
wrdata window.dat v_in v_emf v_out i_branch v_dp v_dn v_gn1 v_gn2 v_gp1 v_gp2

* BIAS STEP FROM CODE 2 TO 3
if tran1.t_end > 8u
  setplot new
  let step_time = tran1.time[tran1.step_start, tran1.step_end]
  let v_gn1 = tran1.v(xcore.gn1)[tran1.step_start, tran1.step_end]
  let v_gp1 = tran1.v(xcore.gp1)[tran1.step_start, tran1.step_end]
  let v_bn = tran1.v(xcore.vbn)[tran1.step_start, tran1.step_end]
  let v_bp = tran1.v(xcore.vbp)[tran1.step_start, tran1.step_end]
  setscale step_time
  wrdata step.dat v_gn1 v_gp1 v_bn v_bp
end
.endc

.end
