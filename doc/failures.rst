Design failures
===============

Each note gives what failed, why, and what was done about it. Notes marked
open are still listed in ``signoff/pending`` where a row depends on them.

Calibration logic
-----------------

- ``force`` did not compile as a port name, because it is a reserved word in
  SystemVerilog. It is declared as the escaped identifier ``\force``.
- Two back-to-back strobe cycles with strobe high for the whole cycle gave the
  StrongARM one rising edge, so the swapped decision repeated the first. The
  strobe is now high only in the second half of each strobe cycle (strobe
  cycle and not clk), which leaves 50 ns of precharge and 50 ns with swap
  settled before the decision. The flow will need a clock-gate cell there.
- The co-simulated model missed the asynchronous reset when rst_n was already
  low at its first evaluation, so sel showed code 0 until the first clock.
  The co-simulation top now drives code 3 while rst_n is low.
- A comment that began with the word Verilator was read as a pragma and broke
  the build. It was reworded.
- The logic test sampled its hold value on the same edge as the code step (a
  race) and reported false misses. It now samples on the clock edge.
- ngspice's vlnggen script accepts only sources named ``*.v``. The Makefile
  runs the same Verilator and g++ steps directly.
- A split after the first kept step ended the search. In a worked slow_cold
  case (PCE 45.0, 46.2, 47.1, 47.9 and 48.5% at codes 3 to 7, 3.6 mV of
  offset) the search stopped at code 4, 2.3 points short of code 7. A split
  on any trial now tries the code beyond it. The same case locks code 6, 0.6
  points short, and the worst lock bound over every outcome sequence stays at
  50 cycles.

- Icarus runs of the logic bench and the reset test printed their figure
  only on success, and a stopped run could read as a pass to a make target
  that looked at the exit status alone. The targets now also require the
  figure line in each log.
- Moving the model's power and load for every search started a new steady
  state each time and nearly doubled the logic bench's run time (200 s with
  18 operating points). Only the forced staircase moves the model now, and
  the bench uses 11 points.
- Sense events stepped on whole nanoseconds raced the sample edge and lost
  the reset kick at random. They now fall half way between nanoseconds.
- With the split retry dropped, the logic bench still gave no failure at any
  corner, because the start code lies within 0.2 points of the best code at
  every point of the model. The planted logic fault is therefore the output
  registers taken out of reset, which the reset test catches.
- OpenSTA infers no clock-gating check on the nor2b that rst_n drives ahead
  of the dlclkp. This is safe because the latch holds the cleared enable
  whenever reset is released.
- From code 3 with the first trial upward, a lock at code 0 (the 10 dBm
  optimum at typical and fast_hot) took 28 cycles with no settle check and
  33 with one, and the shared offset of the sense path (see Sense and
  comparator) ran every settle check to its limit, so the locks took 27 to
  50 cycles. The search now starts at code 2, the best code at 6 dBm at
  every corner, with the first trial upward toward the 0 dBm optimum at
  slow_cold (code 4). On the transistors' own PCE orders (forced-code runs,
  ``make forced-codes``) the settled searches take 21 to 28 cycles, and the
  logic bench checks them against 30.
- The last settle check never resampled, so a check that ran out while VOUT
  still rose left the first trial a reference 8.5 to 9.5 cycles old. The
  last check now resamples when it still reads a rise. With that resample,
  three checks would take the worst outcome sequence to 53 cycles, so there
  are two (47 cycles). One check was tried: the start during a 24 mV rise a
  trial then locked 4 points below the best code in the logic test, so two
  were kept.
- From code 2 the steepest profiles of the logic test that peak above
  code 6 leave codes 2 to 4 on the test's 5% floor, where the climb sees no
  slope and locks at once (19 runs). The best code lies within codes 1 to 6
  at every corner (tracking bench), so the check holds profiles that peak at
  codes 0 to 6, and the others are printed as a listed miss.
- Open: with the shared offset gone, near-tie codes split. At 6 dBm at
  typical and slow_cold codes 2 and 3 lie within 0.03 point, the trials of
  codes 3 and 1 both split, and each retry costs a trial, so those locks take
  31 cycles, and the lock at 0 dBm typical 32 (clean-clone CI of 2dc9f59).
  The retry keeps a comparator offset from stopping the search early, so it
  stays, and the lock-cycle row is listed.

Bridge and bias generator
-------------------------

- The negative detector first had its n-wells on VOUT. Body effect raised
  the diode drop and the output stayed near 0 V. The wells now sit on VSS.
- pfet_01v8_lvt was first drawn at L 0.15 um, where the kit has no model
  (its shortest length is 0.35 um).
- A PMOS diode level shift from vdp gave a DAC weight of only 0.19 to 0.45
  and loaded the tap with 9 uA. An NMOS source follower replaced it.
- A plain resistive sum with a vdp weight of at least 0.5 cannot take vbp
  below about half of vdp (0.23 V or more). The follower's level shift
  removes that floor.
- The gate bias settled in 75 to 96 ns after a code step. The summing
  resistances were lowered.
- At 10 dBm into 450 ohm the PMOS |VGS| reached 1.957 V at typical and
  2.06 V at slow_cold with a 2.0 pF gate coupling cap. The cap was cut to
  1.0 pF, which costs about 1.4 points at 6 dBm.
- A mean of the raw gate voltage read a false 12.6 ns time constant because
  of the RF ripple. Settling is now read from per-cycle means.
- At 0 dBm and slow_cold the diode-connected negative pump stayed near 0 V,
  because its thresholds (0.35 to 0.45 V) exceed the 0.27 V tap swing, and
  the best code gave 17.7%. The rectifiers now have boosted gates, and the
  100 kOhm resistor from vout to vbp, which drew about 4 uA from the pump,
  was removed. The best code now gives 23.8% there (biasgen bench, 1.2 us).
- Larger pump caps (120 to 230 fF) reached only 20.1% at 0 dBm and drove the
  supply deep enough at 10 dBm to forward-bias the follower source by 0.43 V.
  The pump went back to 30 fF taps with a limiter gated by vout.
- Pump wells on vss forward-biased the taps by up to 0.64 V. With the wells on
  vout they still saw 0.31 to 0.33 V at the start of the RF ramp, so the
  clamps were widened (0.28 V at slow_cold).
- The positive detector's clamp forward-biased an n+ junction by 0.36 to
  0.4 V. The detector was removed and vbn is held from vout through 60 kOhm.
- The NMOS gate time constant was 73 ns at slow_cold. A 1.5 pF speed-up cap
  across the DAC-side resistor brought it to 33 ns.

- At the first cut's PCE optimum the NMOS turned on early: read by drain
  current (``make switching``, 5% of the peak), its drain was still at 0.76
  to 0.83 V at typical and 6 dBm, and at 10 dBm into 450 ohm both switches
  of a branch conducted together for 43% of the cycle. With the replica
  bias at the locked code (code 2, typical, schematic) the NMOS turns on at
  262 and 274 mV and no branch overlaps at 6 dBm. At 10 dBm into 450 ohm
  the switches still turn on hard (1.1 to 1.3 V) and overlap for 18 to 21%
  of the cycle. Open: the remaining early turn-on at 6 dBm is what the bias
  sweep prefers, because the switches are small for their on-resistance.
- Open: at 10 dBm into 250 ohm the search locks code 0 at typical and
  fast_hot. The floor from vout that holds the NMOS gate-drain stress at
  10 dBm into 450 ohm keeps vbn above the 10 dBm optimum at every code, and
  codes 0 to 3 lie within 0.3 points. A lower floor would free the codes but
  take the VDDC-off gate-drain peak at slow_cold from 1.83 to about 1.93 V.
  Listed in ``signoff/pending``.

Sense and comparator
--------------------

- A replica divider returned to vref left the matched cap without an AC
  ground, because vref comes from a 10 kOhm tap, and the two kicked nodes
  differed by 26 mV. The replica now returns to vss, and an idle switch holds
  the matched cap at vref while en is low.
- A weak StrongARM tail (W 0.5 um, L 1 um) removed most of the kickback but
  the latch sat balanced and did not decide within 30 ns. It was reverted.
- A static preamplifier (100 to 400 kOhm loads) ahead of a small StrongARM
  had a gain of only 2 to 3 at the strobe, was kicked by 0.55 V and still
  gave more than 8 mV of offset sigma. It was reverted.
- The first comparator, a StrongARM with a pfet_01v8_lvt pair (W 32 um,
  L 2.5 um) and a stiff tail, gave 6 to 8 mV of offset sigma over 30
  samples, because the pair ran at about 1 V of overdrive and the small latch
  devices dominated. Its channel charge kicked the floating held nodes from
  0.3 V to 0.7 V at strobe rise and to -0.65 V at strobe fall. It was
  replaced by a double-tail comparator whose input pair runs from a 128 fF
  reservoir and stops near threshold, so it integrates at high gm/Id. Offset
  sigma is now 1.4 mV at typical and slow_cold and 2.1 mV at fast_hot
  (offset bench, 30 samples), and the held nodes move only upward, together.
- The reservoir was first 72 fF and ran out before the latch inputs reached
  the lvt threshold. 98 fF took 29 ns to decide at slow_cold, and 162 fF
  gave 4.5 mV of sigma at fast_hot, where too much charge lowers the gain.
  128 fF is the compromise.
- A latch of 4/1 and 2/0.5 um devices gave 2.7 mV at fast_hot. The latch
  devices were enlarged.
- The PMOS-input StrongARM that replaced the double-tail first ran its tail
  from a 512 fF reservoir through a 4/0.15 um switch with minimum resets. The
  tail stayed near 1.2 V and the pair integrated at high overdrive, the held
  nodes were kicked between 0.05 and 0.81 V, and offset sigma was about 6 mV
  at typical with several samples at the 12 mV bound of the search.
- Minimum reset devices on x1 and x2 conducted in reverse early in the
  integration, because the pair's channel charge pulls x 0.25 to 0.6 V below
  vss at the strobe edge. With driven inputs their mismatch alone raised
  sigma from 1.8 to 3.3 mV. The x resets are now 1/1 um.
- With a 128 fF reservoir behind a 4/0.15 um switch the StrongARM gave sigma
  2.49, 1.95 and 3.03 mV and decided in 11.3, 29.5 and 9.3 ns (typical,
  slow_cold, fast_hot), missing sigma at fast_hot and decide_time at
  slow_cold. The stack needs x above the sum of both thresholds, about 1.1 V
  at slow_cold, and the tail ended at 1.07 V. A 288 fF reservoir behind a
  1/0.5 um switch, with latch devices of L 0.35 um, gives 2.18, 1.97 and
  2.40 mV and 9.6, 14.9 and 8.1 ns.
- The held node floated while en was low, so the first sample of a search
  reset it from wherever it had drifted and kicked vdh through the hold cap,
  which then recovered with a 50 ns time constant in a 100 ns sample. With
  the held node preset 0.3 V off vref, the first comparison read -2.5, -6.3
  and -0.70 mV off a settled start (first_sample bench, landed sense block,
  typical, slow_cold, fast_hot). A keeper now holds held at vref while en is
  low, like the one on matched, and sample is asserted from en through the
  two-cycle wait, so the caps track for 300 ns. The error is now -0.019,
  -0.046 and -0.008 mV (row first_sample_error, extracted).
- A kept step carried 0.96, 1.32 and 0.61 mV of a 7 mV step into the next
  comparison (kick bench, landed sense block), because the 2 pF hold cap
  charged through 25 kOhm and vref's own source. The divider is now
  20 + 20 kOhm (18.5 uA at 0.74 V while calibrating), which leaves 0.11,
  0.22 and 0.04 mV (row carry_over, extracted). 25 + 25 kOhm still left
  0.35 mV at slow_cold.
- The StrongARM pulled x1 and x2 0.52, 0.29 and 0.60 V below vss at the
  strobe edge, and o1 and o2 up to 0.29 V, forward-biasing the reset
  devices' drains. About half of the dip appeared at the strobeb edge,
  before the tail had risen (the resets' own gate charge), and the rest as
  the tail rose and the pair's channel formed.
  Half-size dummy devices driven by strobe took the dip only from 0.60 to
  0.50 V. The resets now have their own driver with a slow pull-down
  (0.42/1.5 um), so they hold x and o while the channel forms. The largest
  forward bias in a trial is now 0.15, 0.19 and 0.13 V (row
  junction_forward, extracted). With a 0.42/2 um pull-down it was 0.12 V at
  fast_hot, but the sigma rose by about 0.2 mV, and equalizers across x1-x2
  and o1-o2 did not win it back.
- The kick bench, which runs without mismatch, leaves under 0.1 mV of net
  step after a decision, so it could not explain the in-block offset. The
  offset bench was rerun with the mismatch of one device
  group at a time switched off (a very large mult on the kit device, runs
  outside the project, schematic, fast_hot, 30 samples). The latch PMOS
  contributed about 1.5 mV rss, the input pair 1.1 mV, the x resets 0.8 mV
  and the sense block's switches 0.9 mV. Larger hold caps
  (4 and 8 pF) moved the sigma by less than the sampling error, so the
  comparator's input capacitance was not the cause. The decision after a
  swap also carried an offset of its own. Over 30 samples the direct and
  swapped trip points correlated by only -0.4 instead of -1, and the swap
  switches' mismatch alone (0.5 um wide, 12 mV of threshold sigma) explained
  most of the part that swapping did not cancel. Both decisions now pass
  through 1.5 um swap switches, the correlation is -0.86 and the shared
  offset's spread fell from 1.0 to 0.5 mV.
- Drawn, the comparator decided in 23.6 ns at slow_cold where the schematic
  took 13.7 ns, because about 14 fF of wiring lies on each x node and 10 fF
  on each o node. A larger reservoir alone cost gain at fast_hot. The tail
  switch turned out to set the speed. At 1/0.5 um with a 392 fF reservoir
  the drawn comparator decided in 21 ns at slow_cold. At 1/0.25 um it took
  13.5 to 16.4 ns (with 512 and 288 fF), but gave 2.4 to 3.6 mV of sigma at
  fast_hot. 1/0.4 um with 392 fF gives 18.2 ns and 1.90 mV.
- Offset sigma in the sense block against the 1.2 mV design target, three
  recorded attempts (30 samples, offset bench):

  1. Input pair 80/3 um with a 578 fF reservoir: 1.66, 1.41 and 2.03 mV
     (schematic). The larger pair raised its own input capacitance toward
     the hold cap, and fast_hot stayed above 2 mV.
  2. Input pair 120/3 um, latch PMOS 16/0.35 um, latch NMOS 8/0.35 um,
     hold caps of 4 pF and an 882 fF reservoir: 1.26 mV at fast_hot
     (schematic). The pair's 2 pF of gate capacitance would share almost the
     whole swapped signal with a 2 pF hold cap, and 4 pF caps would need
     a divider near 10 kOhm to settle, about 37 uA from VOUT. Not adopted.
  3. Input pair 60/3 um, a 512 fF reservoir and a 1/0.25 um tail switch:
     1.78 mV at fast_hot on the schematic over 100 samples, but 2.4 to
     3.2 mV extracted, because the stiff tail integrates at high overdrive
     and the drawn x nodes add load.

  The adopted comparator (pair 40/3 um, latch PMOS 8/0.35 um, 392 fF, tail
  switch 1/0.4 um, slow reset release) in the mended sense block gives 1.69,
  1.47 and 1.90 mV extracted, so the target stays open in
  ``signoff/pending``. The pfet_01v8_lvt pair alone gives 1.4 mV at 40/3 um
  (mismatch coefficient 10.9 mV um, against 5.9 for pfet_01v8, which stops
  conducting near 0.3 V common mode at slow_cold). Halving it needs four
  times the area and so four times the input capacitance, with hold caps and
  a divider that grow with it.
- The offset that both swap states share leaned toward "better": -0.42,
  -0.07 and -0.94 mV at typical, slow_cold and fast_hot with the kit's
  mismatch off, and a mean of -0.34, -0.09 and -0.77 mV over 30 samples.
  Each strobe lifts both held nodes by about 0.15 V, most at fast_hot, and
  anything that lets held fall back more slowly than matched reads as
  "better" in both swap states. Three causes were found and mended, one an
  attempt:

  1. The 0.5 kOhm en switch sat in vdh's lower leg alone (-0.70 mV at
     fast_hot on the schematic, -0.06 mV with it shorted). A copy of it now
     sits in the replica's lower leg. Alone this left -0.27, +0.05 and
     -0.48 mV with mismatch off.
  2. In the extraction replica's metal5 track was 30 um longer than vdh's,
     19.4 against 16.9 fF to vss, about 0.3 mV a femtofarad. vdh's track now
     runs to the same length (18.75 and 18.74 fF). With 1 this gave +0.30,
     +0.11 and +0.43 mV.
  3. Between strobes the comparator tail floated and leaked through the lvt
     pair, to 0.37 V before the first strobe and 0.67 V before the second at
     fast_hot, so the two decisions ran at different tails and the pair's
     wiring asymmetry gave them different offsets (+0.44 mV at fast_hot).
     The leakage grows with the fast corner and temperature. A 0.42/10 um
     keeper now holds the tail at the reservoir while strobe is low (1.1 to
     1.7 uA then). With 1 and 2, the mean of offset_common over 30 samples
     is +0.001, -0.044 and -0.007 mV, spread 0.29, 0.17 and 0.43 mV, offset
     sigma 1.43, 1.24 and 1.62 mV (offset bench, extracted, CI seed).

  With mismatch off a single run still read -0.21, -0.17 and -0.07 mV, and
  the whole-circuit calibrate runs of 527934a, which run without mismatch,
  read every settle check on a settled VOUT as a rise at typical and
  slow_cold (17 cycles on the start code, 34 cycles to lock at 10 dBm
  typical).
- That remainder was a memory of the first decision: the swapped trip point
  after a forced "better" first decision lay 0.38 mV below the one after
  "worse" (extracted, typical, a 1 fC push into o1 or o2 picking the first
  outcome). About half of it came from the NOR SR latch on o1 and o2. The
  gate whose output was high pulled on its own latch node through 1.4 fF of
  extracted wiring between o1 and cmp and between o2 and cmpb. Isolating the
  latch with ideal buffers halved the memory. The rest is outcome-dependent
  charge that regeneration and the swap leave on the held nodes, and a
  reset delayed by about 8 ns did not change it.

  1. An inverter on each latch node with a NAND SR latch on the inverter
     outputs took the memory at typical to 0.23 mV, but the new track order
     gave o1 0.67 fF more wiring than o2, and fast_hot read -0.14 mV with
     mismatch off.
  2. The same with the tracks ordered o1b, o1, s, o2, o2b, cmp, cmpb (12.15
     and 12.13 fF on o1 and o2, neither beside cmp or cmpb) gives a memory of
     0.05, 0.15 and -0.18 mV and -0.02, -0.07 and +0.02 mV with mismatch
     off. It was kept. Over 30 samples on CI's seed the mean of
     offset_common is +0.10, +0.02 and +0.13 mV, so fast_hot is outside the
     +/-0.1 mV budget, and offset sigma is 2.29, 2.08 and 2.37 mV against
     1.43, 1.24 and 1.62 mV before. The draw moved with the new devices
     (the schematic at fast_hot gives 1.64 before and 1.65 mV after on the
     same seed), and seeds 2 and 3 give 1.81 and 1.87 mV at fast_hot. The
     inverters draw crowbar current while a latch node sits at the tail
     level, so the comparator takes 3, 1.6 and 14 uA in place of 2.1, 1.4
     and 3.2 uA.

  Seeds 2 and 3, run outside CI at every corner on the kept design, give a
  mean of offset_common of -0.084, -0.104, -0.050 and +0.142, +0.025,
  +0.209 mV, a spread of 0.37, 0.22, 0.46 and 0.39, 0.22, 0.54 mV, worst
  samples of +0.98, -0.54, +1.40 and -1.30, -0.73, -1.70 mV, and offset
  sigma of 1.60, 1.43, 1.81 and 1.68, 1.50, 1.87 mV (typical, slow_cold,
  fast_hot). With a spread near 0.4 mV the mean of 30 samples moves by
  about 0.08 mV from seed to seed, so the +/-0.1 mV budget holds on some
  seeds only. Open, listed as offset_common_mean.
- Open: the pair presents about 0.67 pF, a third of the hold cap where the
  budget asks for a tenth. A swap in reset shares 1.0 to 1.1 mV of a 7 mV
  difference (kick bench, share_diff_mv), and the logic bench models it.

Bias generator against power
----------------------------

- The first cut's bias generator summed the DAC tap with a share of vout
  for vbn and level-shifted the DAC for vbp, so at a fixed code vbn rose by
  0.36 V and vout less vbp by 0.88 V from 0 to 10 dBm. The code did the power
  tracking and sat at a rail at 10 dBm. Bias maps with bench sources on both
  gate biases (bridge and front end, 81 points a power and corner) showed
  the best vbn nearly flat with power and the best vout less vbp nearly flat
  too (0.75, 0.65 and 0.65 V at 0, 6 and 10 dBm, typical), each moving with
  its own threshold over the corners. Both biases are now replicas of their
  switch: vbn from an NMOS diode plus a fifth of the DAC tap, vbp one PMOS
  diode below vout.
- A code current sunk from vbp into the negative supply trimmed the PMOS.
  At 6 dBm vbp sits near 0.1 V, so the sink left saturation and the code
  moved vout less vbp by only 45 mV over all eight codes. At 0 dBm the same
  sink loaded the pump, whose output fell from -0.1 to -0.03 V at slow_cold,
  and PCE there was 19.9%. The sink was removed. The PMOS replica tracks the
  threshold without a code, and the DAC lost its vdp output.
- The PMOS switch gates feed about 0.5 uA of DC into vbp through their
  10 kOhm feeds (the gate means sat 2.5 mV above vbp). Behind 500 kOhm this
  held vbp 0.1 V above the negative supply at 0 dBm. The pull-down to the
  pump is now 150 kOhm.
- At slow_cold and 0 dBm the pump charges the PMOS gate caps through that
  pull-down and settles in about 1 us. Runs of 500 ns read 19.9% where
  1.2 us runs read 23.6%. The tracking bench holds code 0 for 1.2 us at
  0 dBm before the codes are stepped.
- Open: at 0 dBm slow_cold VOUT settles with a time constant of about
  1.3 us (214, 229, 241, 252, 263, 267 and 269 mV at 0.5, 1, 1.5, 2, 3, 4 and
  6 us, code 4, bridge, biasgen and DAC extracted), so the search runs on a
  ramp. The slow node is the negative supply, with vbp behind it: the pump
  must take about 3.4 pF (the PMOS gate feeds and XCNG) to -0.23 V, its
  rectifier conducts 0.2 uA on average at 0 dBm, and near the end the node
  settles against XMN in weak inversion (about 3.4 pF x 36 mV / 100 nA).
  vbn's own RC (about 40 kOhm and 5 pF) settles by about 1 us and sets the
  drift at 0 dBm at typical and fast_hot. Three attempts failed:

  1. A wider pump (clamps 16 um, rectifiers 8 um, with and without larger
     tap and boost caps) started twice as fast, but the drift from 1 us stayed
     near 2% a 200 ns window, and PCE at 10 dBm fell by 1.4 to 2.2 points,
     because XMN sheds the stronger pump's current at high power.
  2. More boost swing (boost caps 11 and 14 um, gate clamps 4 and 5 um) left
     the pump as slow (2.3% from 1 us), because the caps already pass 98% of
     the swing.
  3. A stronger limiter on top of 1 (XMN 16 um) made the negative supply
     shallower and VOUT lower, and the drift from 1 us was 1.9%.

  Settling within the power-up needs about ten times the pump current at
  0 dBm with no more at 10 dBm, so a change of topology (a pump limited by
  its swing rather than shunted by XMN, or a pre-bias of vbp at start-up),
  which is not made. The drift row, the lock cycles at 0 dBm slow_cold and
  the settled staircase stay listed in ``signoff/pending``.
- With vbn flat, the NMOS gate-drain voltage at 10 dBm into 450 ohm reached
  2.06 to 2.14 V at code 0 with VDDC on and 2.46 V with VDDC off, because
  the drain rises to 1.7 V while the gate swings 0.9 V below vbn. The first
  cut's rising vbn had hidden this. A PMOS diode clamp from vout lifted vbn
  at 10 dBm into 250 ohm as well. A follower from 0.8 vout was too weak
  against the current stealer (2.08 to 2.14 V), and one from 0.95 vout
  clipped the codes at 10 dBm into 250 ohm. A 16 um follower from 0.92 vout
  gives 1.68 to 1.84 V with VDDC on.
- With VDDC off the gate-drain voltage still peaked at 2.0 to 2.2 V during
  the 20 ns RF ramp, because vbn lagged vout by 0.2 V. A 1.8 pF cap from
  vout to vbn and 0.13 pF across the follower divider bring the peak to 1.80
  to 1.90 V.
- That cap kicks vbn up at power-up, and the kick decayed through the
  80 kOhm summing node for several hundred ns, so runs read a high vbn for
  the first microsecond. The summing resistors were halved to 50 and
  200 kOhm and the speed-up cap from vdn was matched to the new load.

DAC
---

- The DAC block bench first loaded both outputs with 47 kOhm to vss, much
  heavier than the bias generator, and the step fell below 100 mV with
  non-monotonic codes at slow_cold. The bench now loads vdn with the bias
  generator's own input (200 kOhm and 1 pF into a 0.6 V node).

- The mid-tap switches were sized from unloaded DC sweeps. Into the
  biasgen's load at slow_cold the summing network pulled tap 3 down to about
  0.7 V, where a PMOS with its well on VDDC barely conducts, so the codes
  were not monotonic (vdp 0.549 V at code 3 and 0.612 V at code 4). Tap 3 is
  now switched by a wide nfet_01v8_lvt on both outputs, which also removed
  two local inverters.

Layout and extraction
---------------------

- Setting ``units microns`` before calling the kit's device generators broke
  their arithmetic, and cells came out without guard rings and with wrong
  geometry. The scripts keep only ``snap internal``.
- ``$w/2`` is an integer division in Tcl when w is 1, so the gate stubs of
  every 1 um device landed on its source strip. The scripts divide by 2.0.
- Rebuilding over an old layout reloaded the stale .mag and drew every device
  a second time. The scripts delete or recreate the cell first.
- A lone metal3 pad on vref was below the minimum area. vref leaves on metal2.
- ``sys.exit("message")`` in a KLayout script exits 0, so a missing GDS gave
  no error. The picture script raises an exception instead.
- signoff refused the bridge's block bench because the deck never uses
  ``{vdd}``, and the bridge has no supply. The row gives that as its reason.
- signoff's extraction writes one BSIM4 device per finger, so the bridge's
  four switches became 112 devices and the whole-circuit runs would have
  doubled in cost. Magic's ``merge aggressive`` writes ``M=`` with uneven
  diffusion areas, which ngspice can drop on a subcircuit. The project's own
  extraction (``make pex``) flattens the kit's device cells as the GDS is
  read and merges the fingers into the schematic's nf form. PCE at typical
  is 60.7% with it against 61.7% with the per-finger netlist, because each
  finger carries its own body resistor network in the kit's model.
- A flat netlist of the hierarchical bridge put a whole net's diffusion on
  one finger and counted it twice, because both NMOS switches share one
  generated cell, and Magic's ``flatten`` cut the coupling caps' top plates
  off the RF inputs. Flattening the device cells as the GDS is read fixed
  both.
- The extracted core lost 8 points at slow_cold and 0 dBm against the
  schematic (28.0% to 19.2% at 1.2 us). 4 points came from the bridge and
  most of the rest from the pump, whose 30 fF taps and 15 fF boost caps carry
  15 and 11 fF of drawn wiring. Retuning the bridge did not help (the tuning
  cap is at its optimum). The pump caps are now 250 and 130 fF, which cost
  0.7 points at 10 dBm and gain 2.7 points at 0 dBm at typical.
- Halving the segment count of one long resistor in the biasgen script
  shifted the devices to its right under caps placed at fixed x, and the
  floor net shorted to vout. The segment count was kept and only the length
  changed. The larger pump caps then overlapped their neighbours, because
  the generator draws metal3 0.93 um beyond half the cap side, and the caps
  were spread out.

Whole-circuit benches
---------------------

- The forced-code staircase first began at 5.9 us, the same time point as a
  falling clock edge. ngspice stalled there with the time step at 1e-23 s
  (trouble at a comparator node) in every run that reached it, with either
  comparator. A reduced deck (logic, DAC, sense, comparator, biasgen, no RF)
  showed the same stall at a clock edge that coincided with a logic output
  change. Giving the co-simulation a 10 ps output delay and moving every
  bench control edge off the 50 ns clock grid (staircase from 5.93 us) both
  were needed: the reduced deck ran through with both, and stalled with
  either alone. Gear integration, rshunt and gmin did not help.
- The whole-circuit runs then stalled the same way at 8.03 us, where code
  bit 0 falls and code bit 1 rises. The two pulse sources compute that corner
  by different sums, so their breakpoints lie a rounding error apart. The
  code bits now change 2 ns apart, and every staircase run completes.
- The calibrate report first stopped when no gate crossed its turn-on
  threshold in the window. At 0 dBm the PMOS drive never reaches 0.79 V, so
  that reading is now left out instead.
- CI took 233.5 CPU-minutes on a clean clone of 1759a61, 150 of them in the
  twelve calibrate runs, against a budget of 150 for the whole run. A run
  costs its simulated time: 125, 170 to 190 and about 200 CPU-s a simulated
  microsecond at 0, 6 and 10 dBm (whole core, forced codes, one thread).
  The tolerance and the calibrate bench's holds were judged on forced-code
  runs with fixed windows at the three corners (``make forced-codes``,
  extracted core), never through a search, and the other benches on their
  own decks. The forced-code runs were made before the shared offset was
  mended and with the co-simulation showing code 3 until reset, which the
  forced codes do not reach. CPU times below are of single-threaded runs
  side by side on 8 cores.

  1. reltol 5e-3 in place of 1e-3 took 2.1 to 2.6 times less CPU, but moved
     PCE per code by up to 0.43, 0.60 and 0.83 points at 0, 6 and 10 dBm
     at typical, up to 1.09 points at slow_cold 10 dBm, and by 5.7 points at
     0 dBm slow_cold, where the bias tail settled differently (fast_hot was
     not run). The gate is 0.1 point, so the decks keep ngspice's
     tolerances.
  2. The staircase at 6 dBm with codes held 150 ns in place of 250 ns read
     codes 5 to 7 up to 0.31 point high at typical and slow_cold, because
     the bias had not settled from the code before. The gate is 0.05 point,
     so the staircase keeps 250 ns. The tracking bench's codes at 150 ns
     moved by up to 3.8 mV, and its settling of 0.5 us in place of 1.2 us
     moved code 0 at 0 dBm by up to 30 mV, so it keeps both.
  3. The stress run at 10 dBm into 450 ohm with codes held 120 ns kept every
     device's peak within 0.46, 1.16 and 0.22 mV of 250 ns holds (typical,
     slow_cold, fast_hot), and now holds 120 ns. Starting its codes at 260 ns
     in place of 520 ns moved peaks by up to 3.1 and 3.8 mV at typical and
     slow_cold, so the power-up stays.
  4. The startup runs at 10 dBm into 450 ohm gave every peak over the first
     400 ns within 0.21 mV of the peak over 700 ns, with VOUT settled to
     0.05 mV by 300 ns, so they end at 400 ns. The 0 dBm runs end at
     520 ns, just after the row's 500 ns limit, so a late rise still fails.
  5. The offset bench's bisection in 9 steps in place of 11 moved every trip
     point of the 90 samples by at most 0.018 mV. A 0.25 ns time step halved
     its CPU but moved 10 of the 90 swapped trip points by 0.06 to 0.31 mV,
     because the second bisection follows the first decision, and was not
     kept.
  6. The power-up before the search was not shortened: at 0 dBm VOUT drifts
     by 0.9% a 200 ns window at 0.5 us even at typical (vbn's own RC).

  With these, a 30-cycle lock and the DAC tap fault moved to the DAC's own
  row, CI took 163.0 CPU-minutes on a clean clone of 527934a, 165.7 on one
  of 2dc9f59 (with other simulations beside it), 173.0 on one of 1787589
  and 191.0 on one of d020c89 (the same design, alone), and the slowest
  run, the calibrate run at 6 dBm, 15.1, 16.8, 17.6 and 19.0. The budget of 150 and 15 CPU-minutes stays
  open, listed as ci_cpu_budget. Four later clean clones, with only
  documents changed, took 309.6, 343.2, 393.3 and 416.0 CPU-minutes. In
  the last two, the calibrate run at 6 dBm, typical, used 39.8 and 39.2
  CPU-minutes and ran past its 40-minute time-out, so CI failed. The cause
  is the machine's cost per run, about 370 CPU-s a simulated microsecond at
  6 dBm against 175 to 180 before, because the design did not change. The
  time-out, which is wall time, is now 60 minutes; the runs are as long as
  before. The clean clone of 05c9eb0, which makes that change, took 438.0
  CPU-minutes, and its three calibrate runs at 6 dBm 42.0 to 46.0.

Model
-----

- The drain node was stepped by 2 pi/(f N) instead of 1/(f N), so the drain
  capacitance acted as 62 fF instead of 389 fF, and the branch current was
  5.2 mA against 8.2 mA on transistors. The step was fixed.
- A channel conductance linear in overdrive gave about a tenth of the
  saturation current near threshold, and the NMOS turned on too weakly at
  the upper codes. The channel is now charge-based (softplus squared, slope
  factor 1.5) and matches the DC conductance within about 10% from 0.5 to
  1.2 V.
- Gate swing taken from the RF input alone was 0.43 V against 0.37 V on
  transistors, because the drain pulls the gate back through its gate-drain
  capacitance. The drain bench now measures the drain-to-gate ratios with the
  switch on, at mid-swing and with the PMOS on.
- The vbp table was too coarse near the start of the negative pump and its
  holds too short to settle, so the model gave 32% against 38% at 0 dBm. The
  grid is now 11 amplitudes by 8 VOUT values, with 250 ns holds below 0.4 V,
  and the 0 dBm point reads 36.8% against 37.3%.
- Sampling the source current at one point of each step lagged by half a
  step and read PCE 0.6 points high at 200 steps. The source is now its mean
  over each step, within 0.13 points of 3,200 steps. The first close
  agreement came partly from this error.
- The junctions' body networks of the extracted bridge give the drain node
  0.12 to 0.19 mS at 2.4 GHz. As a conductance to ground it gave errors of
  0.19, 1.34 and 0.16 points. It is now a resistance in series with the drain
  capacitance, so a held drain burns nothing, and the errors are 0.85, 0.14
  and 1.00 points (typical, slow_cold, fast_hot).
- At slow_cold and 0 dBm the model flipped between two states (RF amplitude
  0.28 and 0.42 V, vbp -0.30 and +0.05 V). The RF amplitude now moves by 30%
  of its update each cycle, and the point settles in 35 cycles.
- The model's PCE against code at 6 dBm was too flat, with its best code at
  4 where the transistors' is 2 at every corner. From code 3 to 7 the
  transistors lose about 4.5 points and the model lost about 1. The switch
  fit read each switch at 50 mV of drain only, so the channel had no
  drain-induced threshold shift. With the drain near VOUT and the gate near
  threshold it gave a half to a third of the transistor current (0.26
  against 0.86 mA at 0.7 V of gate and 0.8 V of drain, typical), and that is
  where the NMOS turns on at the upper codes. On the transistors' own
  waveforms the old channel put the NMOS turn-on loss at code 6 at 0.034 mW
  a branch against 0.079 mW from the transistors' DC curves. The fit also
  set the threshold 25 mV high, because the conductance at 50 mV is the
  channel's at its midpoint. The switches bench now sweeps each gate again
  with 0.8 V across the switch, the shift is read back through the model's
  channel at the threshold (0.055 V/V for the NMOS and 0.085 V/V for the PMOS
  at typical), and the threshold is the fitted line's intercept less half the
  drain voltage. The best code is now 2 at typical and fast_hot and 1 at
  slow_cold, where the transistors' code 1 is 0.21 points below their best.
- Open: the model still falls too slowly above code 4 at typical and
  fast_hot. From code 2 to 7 it loses 2.7 points against 4.6 and 5.1 on the
  transistors, so code 7 reads 2.8 and 3.6 points high. Against the branch
  current its drain crosses mid-swing 8 degrees early on the fall and 5
  degrees early on the rise (typical, code 2). The drain impedance is then
  less capacitive than the transistors' (-41 against -50 degrees), and the
  gates, which follow the opposite input, lag the current by 147 degrees
  against 140. With the gates moved 6 degrees earlier in the model, every code of
  the model lies within 0.75 points of the transistors at typical, so the
  cause lies in the drain's timing. Three candidates moved every code alike
  and were left out: the third harmonic that the drain edges drive back
  through the branch (about 0.7 mA on the transistors), the current that
  the opposite input drives into the drain through the gate-drain
  capacitances (about 0.14 pF), and a larger drain capacitance.
