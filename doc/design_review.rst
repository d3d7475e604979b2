Design review
=============

The plan was reviewed before any design work by reading it against the
specification and working concrete cases. A second reading of the plan
added three cases (12 to 14), and cases 22 to 24 came from the model and
logic benches. Each line gives the failing case, how serious it
is, what was done, and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The drain current was drawn alpha/2 behind the input voltage. The
       paper's eq. 9 needs the opposite, otherwise both switches turn on about
       alpha early and hard at VOUT (about 0.8 mW lost at 6 dBm).
     - serious
     - The tuning cap is sized from eq. 9, so the branch input is capacitive
       and the gate lags the branch current by pi + alpha/2 (213 degrees
       measured at typical against 209). The NMOS still turns on before its
       drain reaches zero at the PCE optimum, which stays open in
       ``doc/failures.rst``.
     - calibrate prints ``gate_lag_deg``; ``make switching`` reads the drain
       voltage at each turn-on by drain current; row pce_6dbm
   * - 2
     - At 0 dBm and slow_cold the PMOS needs a gate bias below 0 V, which a
       network that sums positive voltages cannot give.
     - serious
     - The vbp network has a reversed detector leg, so vbp goes below VSS.
     - row pce_0dbm at every corner; row startup
   * - 3
     - Gate feeds and a high-impedance summing network gave bias time
       constants of 54 to 270 ns, so short waits read unsettled values.
     - serious
     - Bias time constant at the gates at most 60 ns, forced codes held
       350 ns.
     - calibrate prints ``settle_nfet_ns`` and ``settle_pfet_ns`` after the
       forced step from code 2 to 3
   * - 4
     - Comparing a floating hold cap with the driven divider node read the
       first sample low and let kickback and swap charge sharing fall on one
       side only, so the search could lock a wrong code.
     - serious
     - Charge-domain sense: a series hold cap from vdh to inp and a matched
       cap on inm, both reset to vref, so both inputs float on matched caps at
       0.3 V.
     - offset bench (``vos_common_mv``); row cal_vs_best
   * - 5
     - pfet_01v8 inputs stop conducting above about 0.45 V common mode at
       slow_cold, so every trial would split.
     - serious
     - pfet_01v8_lvt input pair, held at 0.3 V by the sense block at every
       power.
     - row offset_sigma at slow_cold; offset bench prints ``decide_ns``
   * - 6
     - With 7.5 mV of 3-sigma offset and the both-agree rule a broad optimum
       two codes away was never reached.
     - serious
     - Offset sigma target 1.2 mV, and a retry two codes away after a split.
       The StrongARM gives 2.0 to 2.4 mV, within the 2.5 mV limit but above
       the target, which stays open.
     - logic test with offsets to 3 mV; logic bench with offsets to
       3 sigma at each corner's model; row cal_vs_best; ``signoff/pending``
   * - 7
     - Equal bias steps per code left about 78 mV of error on the PMOS at
       slow_cold, because its threshold moves 2.7 times the NMOS one.
     - serious
     - Unequal steps from one code (at least 24 mV on vbn and 68 mV on vbp
       at 1.62 V), typical optimum at code 3, search from code 3.
     - row pce_6dbm at slow_cold and fast_hot; calibrate prints ``code`` and
       ``best_code``
   * - 8
     - A start during power-up reads every trial as better and runs to
       code 7.
     - serious
     - Settle check that compares one code with itself a trial later, at
       most three times.
     - logic test case "start while VOUT rises"
   * - 9
     - Nothing could force the eight codes for the best-code reference and
       the stress rows without an ideal switch.
     - serious
     - force and code_in[2:0] inputs to the logic.
     - calibrate staircase; logic test case "force"
   * - 10
     - The run length and CPU budget did not hold the search and the forced
       codes.
     - minor
     - 0.5 us power-up, 5 us search, 0.3 us window, forced codes only where a
       row reads them.
     - CI time in the README
   * - 11
     - The VDDC current budget did not add up, and the logic's share cannot
       be simulated in ngspice.
     - minor
     - Budget restated at 55 uA, logic share taken from the flow.
     - row iddc_cal
   * - 12
     - A linear vbp network (b VOUT - a peak) cannot give -0.3 V at 0 dBm and
       still keep the PMOS under 1.95 V at 10 dBm into 450 ohm.
     - serious
     - The reversed leg is a gate-boosted negative pump on 30 fF taps that
       only feeds gates, with a limiter gated by vout that holds it near 0 V
       at high power. vbp follows the DAC through a source follower, and the
       PMOS coupling cap is 0.9 pF.
     - rows stress_vgs and pce_0dbm at every corner; tracking bench
   * - 13
     - Strobe kickback on a hold node returned to the divider differs from
       that on a node returned to a stiff tap, and swapping does not cancel
       it.
     - serious
     - The inm cap returns through a replica of the divider's output
       resistance and stray capacitance.
     - offset bench ``vos_common_mv`` (the part of the offset that swapping
       does not cancel), 30 samples at every corner
   * - 14
     - A split after the first kept step ends the search, 2.3 points short of
       the best code in a worked slow_cold case.
     - serious
     - A split on any trial tries the code beyond it before the search ends.
       The worst lock bound over every outcome sequence stays at 50 cycles.
     - logic test: the worked case locks code 6, 0.6 points short; row
       cal_vs_best

Second round
------------

The first cut met every transistor row on the schematic, and its netlists and
waveforms were then read against the plan, with forced-code runs at typical.
The plan was revised and read again against the specification. The table
keeps the numbering of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At a fixed code the bias moved far more with power than the optimum
       does (vbn up 0.36 V and vout less vbp up 0.88 V from 0 to 10 dBm),
       so the code tracked power and sat at a DAC rail at 10 dBm. Code 3
       held from a lock at 6 dBm gave 16.8% at 0 dBm against 35.6% at the
       best code.
     - serious
     - Bias maps with bench sources showed both optima nearly flat with
       power and moving with their own threshold over the corners. Both
       biases are now replicas: vbn is an NMOS diode plus a fifth of the
       DAC tap, vbp sits one PMOS diode below vout. The code covers what
       the replica does not track.
     - project row tracking_pts at every corner; the tracking bench prints
       the best code at 0, 6 and 10 dBm; crossings
   * - 16
     - Turn-on was read where VGS crosses a fixed threshold, which called
       the NMOS 0.81 V early, and cross-conduction was not measured.
     - minor
     - The switching bench reads turn-on and turn-off where each switch's
       drain current crosses 5% of its peak, and the overlap of both
       switches of a branch. It runs on the schematic, because device
       current probes do not survive extraction. The threshold reading left
       the calibrate report.
     - ``make switching``, figures in the README
   * - 17
     - Gate-drain stress was not printed, and no run had RF at high power
       without VDDC. A bias without a vout term lets the NMOS gate swing
       far below its drain at 10 dBm into 450 ohm.
     - serious
     - VGD is printed beside VGS and VDS. vbn has a floor from vout (a
       follower from 0.92 vout) and caps that carry it up with vout while RF
       arrives before VDDC. vbp hangs from vout and needs no VDDC.
     - project rows stress_vgd and stress_vddc_off at every corner
   * - 18
     - The comparator is a double-tail, not the PMOS-input StrongARM of the
       specification.
     - serious
     - PMOS-input StrongARM with its tail on a 288 fF reservoir charged to
       VDDC. The tail ends at 1.0 V at fast_hot, so the latch outputs reach
       valid levels for the SR latch.
     - rows offset_sigma, offset_common and decide_time at every corner and
       at the crossings
   * - 19
     - The wording "a split on any trial tries the code beyond" allows more
       than 50 cycles.
     - minor
     - The logic allows one trial beyond, after which a split counts as a
       rejection, as built in the first cut.
     - logic test over every outcome sequence (worst 50 cycles)
   * - 20
     - CI took 43 minutes, with single runs of 25 CPU minutes that time out
       on a loaded machine.
     - serious
     - The stress run forces the codes and skips the search, runs without a
       staircase end 300 ns after done, forced codes hold 250 ns, and the
       drawn bridge is extracted with its fingers merged (4 switch devices
       where the per-finger netlist has 112).
     - CI time and the slowest run in the README
   * - 21
     - A passive vbp node cannot give the DAC half its weight and still
       pull vbp to -0.3 V at 0 dBm.
     - serious
     - The PMOS bias is no longer a passive sum. The replica diode from vout
       sets vbp, the code trims the NMOS alone, and the DAC lost its vdp
       output.
     - tracking_pts; pce_0dbm at slow_cold
   * - 22
     - The model's PCE against code was nearly flat, so its best code sat
       two codes above the transistors' and the logic bench's check against
       the best code had little to find.
     - serious
     - The switch fit adds the drain-induced threshold shift from a second
       sweep at 0.8 V of drain. The best code now follows the transistors',
       but the model still falls too slowly above code 4.
     - model bench (row model_agreement); ``signoff/pending``
   * - 23
     - The held node floats while en is low, so the first sample of a
       search is kicked through the hold cap and vdh recovers for 50 ns of
       the 100 ns sample.
     - minor
     - Closed with case 26: keepers hold both held nodes at vref while en
       is low, and the first sample spans the two-cycle wait.
     - project row first_sample_error
   * - 24
     - The comparator's 40/3 um input pair presents about 0.67 pF, a third
       of the 2 pF hold cap where the budget asks for a tenth, so the swap's
       charge sharing halves the swapped signal.
     - minor
     - Kept, because the pair's area sets the offset. The logic bench
       models the 0.67 pF.
     - logic bench

Third round
-----------

With every row of the specification met on the drawn bridge, bias generator
and DAC, the plan beyond the specification was read against the
specification and worked through by hand, with runs on the landed design.
Cases 25 and 27 to 30 and 33 concern the limiter, the assembled core and the
bridge's drain wiring, which are not built yet and are listed in
``signoff/pending``. The others are closed by the drawn sense block and
comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Nothing limits the core above the specification's range. At 13 dBm
       into 450 ohm VOUT reaches 1.87 V and the pump clamps see 2.26 V of
       VGS, and at 10 dBm into 1 kOhm the peaks reach 1.93 V (the review's
       runs on the landed design, typical, bridge, biasgen and DAC
       extracted).
     - serious
     - Open: a limiter that needs no VDDC, and absolute maximum ratings.
     - ``signoff/pending`` (limiter)
   * - 26
     - The hold path settled with 50 ns in a 100 ns sample, so a kept trial
       carried 13% of its own step into the next comparison, and a held
       node 0.3 V off after a long idle left tens of mV on the first sample.
     - serious
     - Keepers on both held nodes while en is low, the first sample
       asserted from en through the two-cycle wait, and a 20 + 20 kOhm
       divider. A kept 7 mV step leaves 0.11, 0.22 and 0.04 mV, and the
       first sample after idle reads within 0.05 mV of a settled start.
     - project rows first_sample_error and carry_over; row settle of the
       sense configuration
   * - 27
     - A clamp on VOUT cannot protect the gates, because each gate swing
       follows the RF amplitude, about 0.34 V above VOUT at 13 dBm.
     - serious
     - Open: limit the RF amplitude with a shunt across the inputs.
     - ``signoff/pending`` (limiter)
   * - 28
     - Detuning the bridge toward off raises the port voltage by up to
       1.9 times.
     - serious
     - Dropped from the plan.
     - ``signoff/pending`` (limiter)
   * - 29
     - A limiter built from device thresholds alone has no window between
       passing 10 dBm into 450 ohm and clamping by 1.95 V.
     - serious
     - Open: a reference from the RF input or VOUT with gain, and rows for
       its loop and start-up.
     - ``signoff/pending`` (limiter)
   * - 30
     - Straps sized for 5 mA fail electromigration at 16 dBm into 100 ohm,
       and a wider VOUT strap under the drain strap adds to the drain.
     - serious
     - Open: straps sized at the worst protected case, drains never over
       VOUT or VSS.
     - ``signoff/pending`` (core_assembly)
   * - 31
     - The StrongARM pulled x1 and x2 0.52 to 0.60 V below vss at the
       strobe edge, forward-biasing the reset devices' drains beside the
       floating held nodes.
     - serious
     - The resets have their own driver with a slow pull-down, so they hold
       x and o while the pair's channel forms. The largest forward bias is
       0.15, 0.19 and 0.13 V.
     - project row junction_forward (offset bench, 30 samples)
   * - 32
     - The offset sigma in the sense block was 2.40 mV at fast_hot, with
       1.8 mV (rss) of it appearing only inside the sense block.
     - serious
     - The kick bench and group-wise mismatch runs found the latch PMOS and
       the swap switches. The swap switches are 1.5 um wide, so both
       decisions of a trial see the same offset, and the latch PMOS doubled
       in width. Sigma is 1.69, 1.47 and 1.90 mV extracted, above the 1.2 mV
       target after three recorded attempts.
     - row offset_sigma; kick bench; ``signoff/pending``
       (offset_sigma_target)
   * - 33
     - Each drain node of the drawn bridge carries about 127 fF of wiring,
       so eq. 9 no longer matches the drawn drain and extraction costs 3 to
       5 points at 6 dBm.
     - minor
     - Open: drain wiring of at most 60 fF and tuning caps resized.
     - ``signoff/pending`` (drain_wiring)
   * - 34
     - The sense block and comparator were simulated as schematics without
       wire loads on their inner nets.
     - minor
     - Both are drawn and extracted, and every row that uses them runs on
       the extractions.
     - ``signoff/sense.toml``, ``signoff/comparator.toml``; the cells of
       ``signoff/harvest.toml``

Fourth round
------------

With all five analog blocks drawn, a clean clone's CI was rerun with CPU
accounting, every search record and PCE window of that run was read, and
the offset bench was rerun with the kit's mismatch switched off. The lock
time, the calibration sequence and the CPU budget were revised against the
specification and those runs. Cases 37 to 40 are only partly closed, and
what remains is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The offset that both swap states share leaned toward "better"
       (-0.42, -0.07 and -0.94 mV with no mismatch), so every settle check
       on a settled VOUT read a rise and ran to its limit, and the lock at
       fast_hot took exactly 50 cycles.
     - serious
     - Three causes mended: the en switch copied into the replica's leg,
       vdh's metal5 track matched to replica's, and a keeper that holds the
       comparator tail between strobes. A decision's memory of the one
       before, half of it through the SR latch, is removed by inverters
       ahead of a NAND latch. With the kit's mismatch off the lean is
       within 0.08 mV, and the settle checks end at once on a settled
       VOUT.
     - row offset_common; seeds 2 and 3 in the failure notes;
       ``signoff/pending`` (offset_common_mean)
   * - 36
     - CI cost 233.5 CPU-minutes, at least 117 minutes on 2 cores against
       CI's cut at 120.
     - serious
     - Budget of 150 CPU-minutes; cost table from every run of CI.
     - cost table in the README; ``signoff/pending`` (ci_cpu_budget)
   * - 37
     - From code 3 with the first trial upward a lock at code 0 takes 28
       cycles with no settle check, so 30 cycles could not be reached.
     - serious
     - The search starts at code 2 upward. The logic bench checks the
       transistors' PCE orders at every corner against 30 cycles, and the
       logic test keeps 50 over every outcome sequence. Splits at near
       ties still take four locks to 31 to 35 cycles.
     - project row lock_cycles; logic test; logic bench;
       ``signoff/pending`` (lock_cycles)
   * - 38
     - At 0 dBm slow_cold VOUT settles with a time constant of about
       1.3 us, so the search runs on a ramp and the last settle check left
       the first trial a reference several cycles old.
     - serious
     - The last check resamples on a rise. The slow node is the pump's
       negative supply, and three attempts with its sizes failed, so the
       tail is open.
     - project row vout_drift; ``signoff/pending`` (vout_drift,
       lock_cycles, settled_staircase)
   * - 39
     - A mean budget of +/-0.3 mV for the shared offset was looser than the
       settle check needs, against about 0.2 mV of sampled wander and
       0.22 mV of carry-over.
     - serious
     - Mean within +/-0.1 mV and spread at most 0.5 mV, seeds 2 and 3
       recorded.
     - row offset_common; failure notes
   * - 40
     - 100 CPU-minutes did not add up: the calibrate runs alone need about
       75 to 115 at the measured cost of a simulated microsecond.
     - serious
     - Each run budgeted as its simulated time times the cost of a
       microsecond at its power; 100 stays the longer goal.
     - cost table in the README
   * - 41
     - A tolerance study read through a search tests the search's path,
       whose near-tie decisions flip with any small change.
     - serious
     - Tolerances and holds judged on forced-code runs with fixed windows
       at each corner (``make forced-codes``). reltol 5e-3 moved PCE by up
       to 5.7 points and was not adopted.
     - failure notes (whole-circuit benches)
   * - 42
     - A start while VOUT still rises slowly, as with a storage capacitor,
       locks too high a code; the documents allowed it.
     - serious
     - Datasheet and README state the limit; start must follow a settled
       VOUT.
     - documents only
