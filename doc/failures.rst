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

- Open: at the PCE optimum the NMOS turns on early. At typical and 6 dBm
  its drain is still at about 0.81 V when its VGS crosses 0.63 V, and at
  10 dBm into 450 ohm both switches turn on with about 1.46 V across them.
  The gate lags the branch current by 213 degrees, close to the 209 degrees
  of eq. 9, so the phase is right and the conduction angle is too wide. The
  bias sweep prefers gate overdrive to exact zero-voltage turn-on, because
  the switches are small for their on-resistance. This is left for the
  corner work with the bias sweep.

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

DAC
---

- The mid-tap switches were sized from unloaded DC sweeps. Into the
  biasgen's load at slow_cold the summing network pulled tap 3 down to about
  0.7 V, where a PMOS with its well on VDDC barely conducts, so the codes
  were not monotonic (vdp 0.549 V at code 3 and 0.612 V at code 4). Tap 3 is
  now switched by a wide nfet_01v8_lvt on both outputs, which also removed
  two local inverters.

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
