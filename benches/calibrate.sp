calibrate: whole core with the calibration logic, RF power-up, search, window and forced codes

.include $ROOT/benches/frontend.spice
.include $ROOT/circuits/harvest_core.spice
.include $ROOT/circuits/harvest_cal.spice
.model harvest_cal_logic d_cosim simulation="$ROOT/build/cosim/harvest_cal_cosim.so" delay=10p

* TIMING
* Power-up 0.5 us, start at 520 ns, search up to 5 us, window 0.3 us after
* done. Runs without the forced-code staircase end right after the window.
* At 6 dBm into 250 ohm the staircase (8 x t_code) follows 20 ns after the
* window, and t_stair is only its latest start. The stress run at 10 dBm into
* 450 ohm skips the search and forces the codes from t_start on. Its codes
* hold 120 ns, because every peak stayed within 1.2 mV of 250 ns holds at
* each corner, while the staircase's PCE at 150 ns moved by 0.3 point.
* Control edges stay off the 50 ns clock grid, and the code bits change 2 ns
* apart. Two source corners a rounding error apart stall ngspice's time step.
.param frequency=2.4e9
.param t_start=520n
.param t_after=300n
.param search={((pin_dbm == 10) && (rload == 450)) ? 0 : 1}
.param t_code={search ? 250n : 120n}
.param staircase={((pin_dbm == 6) && (rload == 250)) || (search == 0) ? 1 : 0}
.param t_stair={search ? 5.93u : t_start}
.param t_stop={t_stair + staircase * 8 * t_code}
.csparam search={search}
.csparam staircase={staircase}
.csparam t_stair={t_stair}
.csparam t_code={t_code}
.csparam t_after={t_after}
.csparam vdd={vdd}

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
* Each through 1 kOhm into 10 fF, for a real edge. Start stays low when the
* search is skipped.
Vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_source clk 1k
Cclk clk 0 10f
Vrst rst_source 0 pwl(0 0 210n 0 211n {vdd})
Rrst rst_source rst_n 1k
Crst rst_n 0 10f
Vstart start_source 0 pwl(0 0 {t_start} 0 {t_start + 1n} {search * vdd})
Rstart start_source start 1k
Cstart start 0 10f
Vforce force_source 0 pwl(0 0 {t_stair} 0 {t_stair + 1n} {staircase * vdd})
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
+ v(xcore.gn1) v(xcore.gp1) v(xcore.vbn) v(xcore.vbp)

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

* RUN
* With the search the run stops at the first rise of done. It then ends
* t_after later, or at 6 dBm into 250 ohm the staircase sources are moved to
* start 20 ns after the window, which keeps them off the clock grid as done
* follows a clock edge. The stop time carries 2 ns of margin, because $&
* prints only six digits.
let stair_at = t_stair
if search = 1
  stop when v(done) > 0.8
end
run
if search = 1
  let t_end = time[length(time) - 1] + t_after + 2n
  delete all
  if staircase = 1
    let stair_at = t_end + 20n
    let edge = stair_at + 1n
    alter @vforce[pwl] = [ 0 0 $&stair_at 0 $&edge $&vdd ]
    let width = t_code - 1n
    let delay = stair_at + t_code
    let period = 2 * t_code
    alter @vcode0[pulse] = [ 0 $&vdd $&delay 1n 1n $&width $&period ]
    let width = 2 * t_code - 1n
    let delay = stair_at + 2 * t_code + 2n
    let period = 4 * t_code
    alter @vcode1[pulse] = [ 0 $&vdd $&delay 1n 1n $&width $&period ]
    let width = 4 * t_code - 1n
    let delay = stair_at + 4 * t_code + 4n
    let period = 8 * t_code
    alter @vcode2[pulse] = [ 0 $&vdd $&delay 1n 1n $&width $&period ]
    let t_end = stair_at + 8 * t_code
  end
  stop when time > $&t_end
  resume
end
echo "search = $&search" > scalars.txt
echo "staircase = $&staircase" >> scalars.txt

* SEARCH
if search = 1
  meas tran t_start when v(start)=0.8 rise=1
  meas tran t_done when v(done)=0.8 rise=1
  meas tran iddc avg i(vddc) from=$&t_start to=$&t_done
  echo "t_start = $&t_start" >> scalars.txt
  echo "t_done = $&t_done" >> scalars.txt
  echo "iddc = $&iddc" >> scalars.txt
end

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

* LOCKED CODE
if search = 1
  let t_window = t_done + t_after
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
end

* SEARCH RECORD
* Code and VOUT 5 ns before each rising clock edge, from start to done.
if search = 1
  echo "time_s code vout_v" > search.dat
  let half = vdd / 2
  let t_sample = 145n + 100n * ceil((t_start - 145n) / 100n)
  dowhile t_sample < t_done + 100n
    let index = mean(time lt t_sample) * length(time)
    let code_now = (v(sel1)[index] gt half) + 2 * (v(sel2)[index] gt half) + 3 * (v(sel3)[index] gt half)
    let code_now = code_now + 4 * (v(sel4)[index] gt half) + 5 * (v(sel5)[index] gt half)
    let code_now = code_now + 6 * (v(sel6)[index] gt half) + 7 * (v(sel7)[index] gt half)
    let vout_now = v(vout)[index]
    echo "$&t_sample $&code_now $&vout_now" >> search.dat
    let t_sample = t_sample + 100n
  end
end

* FORCED CODES
* VOUT is read over the last 90 ns of each code.
if staircase = 1
  let code = 0
  dowhile code < 8
    let t_from = stair_at + (code + 1) * t_code - 100n
    let t_to = stair_at + (code + 1) * t_code - 10n
    meas tran vout_code avg v(vout) from=$&t_from to=$&t_to
    echo "vout_code{$&code} = $&vout_code" >> scalars.txt
    let code = code + 1
  end
  let step_start = mean(time lt (stair_at + 3 * t_code - 50n)) * length(time)
  let step_end = mean(time lt (stair_at + 4 * t_code)) * length(time)
end

* WINDOW AFTER LOCK
if search = 1
  setplot new
  let window_time = tran1.time[tran1.window_start, tran1.window_end]
  let v_in = tran1.v(in)[tran1.window_start, tran1.window_end]
  let v_emf = tran1.v(emf)[tran1.window_start, tran1.window_end]
  let v_out = tran1.v(vout)[tran1.window_start, tran1.window_end]
  let i_branch = tran1.i(vprobe_lxp)[tran1.window_start, tran1.window_end]
  let v_gn1 = tran1.v(xcore.gn1)[tran1.window_start, tran1.window_end]
  setscale window_time
  set wr_singlescale
  set wr_vecnames
  wrdata window.dat v_in v_emf v_out i_branch v_gn1
  setplot tran1
end

* BIAS STEP FROM CODE 2 TO 3
* Read after a search only. At 10 dBm into 450 ohm the floor from vout holds
* vbn, and the step is too small to time.
if search = 1
if staircase = 1
  setplot new
  let step_time = tran1.time[tran1.step_start, tran1.step_end]
  let v_gn1 = tran1.v(xcore.gn1)[tran1.step_start, tran1.step_end]
  let v_bn = tran1.v(xcore.vbn)[tran1.step_start, tran1.step_end]
  setscale step_time
  set wr_singlescale
  set wr_vecnames
  wrdata step.dat v_gn1 v_bn
end
end
.endc

.end
