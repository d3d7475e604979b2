# alsyne-harvest

alsyne-harvest is a 2.4 GHz RF power receiver core for the SKY130 PDK. It is a
differential class-DE synchronous rectifier with zero-voltage, zero-current
switching, after Hu et al. (A 2.4-GHz CMOS Differential Class-DE Rectifier
With Coupled Inductors, Sections II and III). The gates of each branch are AC
coupled from the opposite input. A bias generator built from diode-connected
devices sets both gate biases and follows input power: a gate-boosted
negative peak detector on capacitive taps of the inputs, and a diode-connected
replica of each switch. A 3-bit res_high_po string DAC offsets the NMOS bias,
and a hill-climb calibration in SystemVerilog picks the DAC code at start-up,
because process and temperature move the thresholds and with them the
conduction angle.

```
 50 ohm ──► balun ──► RFP ─┬─► L_R (coupled, Q 30) ─► LXP ─┐
 source    (Q 30)     RFN ─┼─► L_R (coupled, Q 30) ─► LXN ─┤
                           │                               ▼
                           ├────────► gate coupling ─► bridge ─────► VOUT ──► RL
                           └─► biasgen ─► VBN, VBP ─►  (2 x nfet/pfet,   │
                                  ▲  ▲                  C_R, C_O)        │
                          VDN ────┘  └──── VOUT ◄──────────────────────────┤
 dac ◄── sel[7:0] ── harvest_cal ◄── cmp ── comparator ◄── sense (VOUT/2, series hold cap)
  └── VREF 0.3 V ──────────────────────────────────────────────────────────┘
                      ▲ clk 10 MHz, start (power-on reset), force, code_in
```

The balun and the coupled inductors are lumped bench models with a Q of 30
(`benches/frontend.spice`). Everything right of them is the core, on VSS,
with VDDC (1.62 to 1.98 V) for the control parts only.

## Bias against power

The best gate biases were mapped with bench sources on both gates (bridge and
front end, 81 points for each power and corner). The best NMOS gate bias and
the best PMOS source-gate bias both stay nearly flat from 0 to 10 dBm, and
each moves with its own threshold over process and temperature (PMOS about
0.7, 0.9 and 0.5 V at typical, slow_cold and fast_hot). The bias generator
therefore copies the switch thresholds instead of summing the detected peak:

- vbn is an NMOS diode (the switch length, 6 uA from VDDC) plus a fifth of
  the DAC tap, about 30 mV a code. A VOUT-gated stealer lowers it by about
  0.1 V at 10 dBm, and a follower from 0.92 VOUT holds it up at 10 dBm into
  450 ohm, where the drain reaches 1.7 V, so the gate-drain voltage stays
  under the stress limit. The follower needs no VDDC.
- vbp sits one PMOS diode below VOUT. At low power the diode is off and a
  60 kOhm pull-down takes vbp to the negative supply.

The code only trims what the replica does not track, so the code that is best
at 6 dBm stays within a fraction of a point of the best at 0 and 10 dBm
(row tracking_pts). The PMOS is trimmed by its replica alone, and the DAC has
a single output.

## Results

Every figure below comes from the `.ci/run` of commit 2dc9f59 on a clean
clone, at a 20 ps maximum step. The clean-clone run of 1787589, which adds
only documents, gave every value the same. It ended in SIGNOFF PASS for the five block
configurations and SIGNOFF OPEN for `signoff/harvest.toml`, whose two
failing rows, lock_cycles and vout_drift, are listed in `signoff/pending`.
Every analog block is its extracted layout (capacitance only): bridge, bias
generator, DAC, sense block and comparator. The logic output cells are kit
inverters, which is why signoff's own table calls the calibrate runs
schematic. Corners are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low).

| Figure | Specification | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| PCE after calibration, 6 dBm, 250 ohm | at least 35% (extracted) | 59.4% | 59.1% | 57.5% |
| Locked code, 6 dBm | | 2 | 2 | 2 |
| Best forced code and its PCE, 6 dBm | | 2, 59.4% | 2, 59.1% | 2, 57.5% |
| Best forced PCE less calibrated PCE | at most 2 points | 0.01 | 0.01 | 0.03 |
| Cycles from start to done, 0, 6 and 10 dBm | at most 50; project row lock_cycles: at most 30 | 32, 31, 27 | 35, 31, 22 | 26, 26, 27 |
| Drift of VOUT over the PCE window, 0, 6 and 10 dBm | project row vout_drift: within 0.1% | -0.228, +0.020, +0.095% | +0.736, +0.028, +0.086% | -0.022, +0.034, +0.024% |
| PCE at the locked code, 0 dBm, 250 ohm | at least 20% | 38.4% (code 1) | 29.6% (code 4) | 41.1% (code 2) |
| PCE at the locked code, 10 dBm, 250 ohm | at least 20% | 64.5% (code 1) | 65.0% (code 3) | 61.7% (code 0) |
| Peak VGS and VDS, 10 dBm, 450 ohm, every code | at most 1.95 V | 1.73, 1.73 V | 1.73, 1.78 V | 1.71, 1.66 V |
| Peak VGD, the same run | project row stress_vgd: at most 1.95 V | 1.71 V | 1.81 V | 1.71 V |
| Peak VGS, VDS or VGD, 10 dBm, 450 ohm, VDDC off | project row stress_vddc_off: at most 1.95 V | 1.81 V | 1.83 V | 1.76 V |
| Loss at 0 or 10 dBm of the code best at 6 dBm | project row tracking_pts: at most 3 points | 0.15 | 1.51 | 0.25 |
| S11 at the source, 6 dBm (stretch) | at most -8 dB | -15.5 dB | -14.0 dB | -17.2 dB |
| Comparator offset sigma in its sense block, 30 samples | at most 2.5 mV (1.2 mV target) | 2.29 mV | 2.08 mV | 2.36 mV |
| VDDC current during calibration, 6 dBm | at most 100 uA (typical) | 34.4 uA | | |
| Offset shared by both swap states: mean, sigma and worst of 30 | project row offset_common: each within 2 mV | +0.099, 0.35, +0.89 mV | +0.020, 0.21, +0.41 mV | +0.132, 0.43, +1.03 mV |
| Comparator decision at 1 mV, worst of 30 | project row decide_time: at most 20 ns | 8.0 ns | 13.3 ns | 6.8 ns |
| Largest junction forward bias in the sense block and comparator over a trial, worst of 30 | project row junction_forward: at most 0.3 V | 0.16 V | 0.27 V | 0.13 V |
| First sample after 10 us idle with held 0.3 V off, against a settled start | project row first_sample_error: within 0.3 mV | -0.009 mV | -0.030 mV | -0.004 mV |
| Step that one decision leaves on held less matched | project row decision_step: at most 0.3 mV | 0.001 mV | 0.001 mV | 0.001 mV |
| Kept 7 mV step still on held less matched at the next comparison | project row carry_over: within 0.3 mV | 0.11 mV | 0.22 mV | 0.04 mV |
| VOUT to 0.1 V from rest, 0 dBm, VDDC off | at most 500 ns | 24 ns | 46 ns | 20 ns |
| Model PCE less transistor PCE, 6 dBm, model's best code | at most 3 points | 0.87 | 0.21 | 1.18 |
| Smallest vbn step a code, model bench | project row model_vbn_step: at least 24 mV | 30.1 mV | 25.1 mV | 32.9 mV |

Each search starts at code 2 and ends its settle check after one trial
where VOUT has settled. Four locks take more than 30 cycles. At 0 dBm
slow_cold VOUT still rises on the bias tail, so both settle checks read a
rise and codes 3 and 4 are kept on the ramp (35 cycles). At 6 dBm at typical
and slow_cold codes 2 and 3 lie within 0.03 point, the trial of code 3 and
then that of code 1 split, and each split costs the retry of a trial (31
cycles). At 0 dBm typical code 3 splits and its retry at code 4 is
rejected, code 1 is kept and code 0 rejected, so the search locks code 1
(32 cycles), about 0.3 point below code 2 on the forced-code runs. The VOUT drift misses at 0 dBm at slow_cold (+0.74%,
the bias tail) and at typical (-0.23%), where the code has just returned
from a rejected trial and en has fallen (search records of the same run).

The rows that no corner bears on, in the same run:

| Figure | Specification | Value |
|---|---|---|
| Failed checks of the logic bench (95 cases and 581 checks at each corner's model and measured orders) | none | 0 |
| Outputs unknown after reset (59 cases) | none | 0 |
| Worst slack of the routed logic, slow corner, 5% derate | at least 0 | 0.828 ns (hold; setup 9.31 ns) |
| Worst slack, fast corner, 5% derate | at least 0 | 0.200 ns (hold; setup 9.81 ns) |
| Routing, DRC and antenna violations | none | 0 |
| Logic power at 10 MHz, typical (vectorless) | | 31.1 uW, 232 cells, 2,197 um2 |

The flow times the slow corner with the ss_n40C_1v60 library and the fast
corner with ff_n40C_1v95, because the kit's sky130hd platform has no 1.62 V
or 1.98 V views, and both read the flow's own extraction at nominal RC.
The logic's 17.3 uA at 1.8 V and the transistors' 34.4 uA give about
52 uA of VDDC current during calibration.

The drawn blocks' own configurations, in the same CI run:

| Configuration | Row | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| `signoff/bridge.toml` | PCE at 6 dBm with bench biases, at least 35% | 60.7% | 61.5% | 58.8% |
| `signoff/biasgen.toml` | vbn step a code, at least 24 mV | 32.0 mV | 29.4 mV | 34.6 mV |
| `signoff/dac.toml` | DAC step a code, at least 100 mV | 139 mV | 114 mV | 154 mV |
| `signoff/sense.toml` | held against matched after a 100 ns sample that follows a 14 mV step of vout, at most 0.3 mV | 0.081 mV | 0.169 mV | 0.031 mV |
| `signoff/comparator.toml` | decision at 1 mV on 2 pF inputs, at most 20 ns | 7.5 ns | 12.4 ns | 6.3 ns |

Each passes DRC in KLayout and Magic and LVS. The five planted faults
(`tests/faults/`) are caught in the same run:

| Fault | Slip | Caught by |
|---|---|---|
| dac_tap_to_neighbour | a DAC tap wired to its neighbour's string joint in the layout | LVS |
| biasgen_summing_resistor | a summing resistor drawn at 12 kOhm instead of 50 kOhm in schematic and layout alike | vbn step (11.8 to 12.9 mV) |
| dac_code_on_wrong_tap | code 3's switch on tap 5 in schematic and layout alike, so LVS matches | the DAC's step row (0.14 to 0.19 mV over the three corners) |
| logic_outputs_not_reset | the logic's output registers taken out of reset | reset test (5 unknown outputs) |
| sense_unit_on_held_side | one matched unit of the hold-cap array drawn as a held unit in the layout | LVS |

Extraction costs 3 to 5 points of PCE at 6 dBm against the schematic. The
tracking bench gives 63.2, 63.9 and 60.3% at the best code on the schematic
(`signoff sim signoff/harvest.toml tracking --schematic`, this revision) and
59.1, 58.7 and 57.3% extracted (the CI run), at typical, slow_cold and
fast_hot. At 0 dBm the same runs give 44.0, 35.2 and 44.6% against 38.4,
26.4 and 40.9%. About 1 point is the bridge's body networks (see Layout) and
the rest is drain and gate wiring. The pump's taps carried 15 fF of wiring
against 30 fF at first, and its caps were enlarged to hold 0 dBm at
slow_cold.

The switches, read by drain current at 5% of the peak (`make switching`,
code 2, typical, schematic):

| Case | NMOS VDS at turn-on | PMOS VDS at turn-on | Branch current at turn-off | Both switches on |
|---|---|---|---|---|
| 6 dBm, 250 ohm | 262, 274 mV | -147, -256 mV | 46 to 71% of the peak | 0% of the cycle |
| 10 dBm, 450 ohm | 1.28, 1.12 V | -1.22, -1.29 V | 75 to 116% of the peak | 21.3, 18.5% |

With the first cut's bias the NMOS turned on at 0.76 to 0.83 V at 6 dBm and
the branches overlapped for 43% at 10 dBm into 450 ohm.

Known shortfalls, all listed in `signoff/pending`:

- At 0 dBm slow_cold VOUT settles with a time constant of about 1.3 us,
  because the bias generator's negative supply charges the PMOS gate feeds
  from a pump that works near threshold there. The search runs on that ramp
  (35 cycles), the PCE window drifts by 0.74%, and the tracking bench and the
  staircase step their codes on it. Three attempts with the pump's sizes
  failed, and a fix needs a change of its topology.
- Near-tie codes split, and each split costs a retry, so locks at 0 dBm
  typical and 6 dBm at typical and slow_cold take 31 and 32 cycles against
  the project's 30. VOUT after a code step and en's fall at done drifts by
  up to 0.23% in the PCE window at 0 dBm typical.
- CI takes 163 to 438 CPU-minutes against 150. On a machine that spends
  twice the CPU a simulated microsecond, the calibrate runs at 6 dBm took
  up to 46 minutes, so their time-out is 60 (see CI cost).
- The offset sigma in the sense block is 2.08 to 2.36 mV on CI's seed and
  1.43 to 1.87 mV on seeds 2 and 3, within the 2.5 mV limit and above the
  1.2 mV design target. The mean of offset_common over 30 samples lies
  within 0.1 mV only on some seeds and corners, and its spread reaches
  0.54 mV at fast_hot on seed 3.
- At 10 dBm into 250 ohm the codes lie within a few tenths of a point,
  because the floor from VOUT that holds the NMOS gate-drain stress at
  10 dBm into 450 ohm keeps vbn above the 10 dBm optimum at every code.
- The model falls too slowly above code 4 at typical and fast_hot (code 7
  reads 2.8 and 3.6 points high).
- At 6 dBm the NMOS still turns on with about 0.27 V across it, and at
  10 dBm into 450 ohm both switches turn on hard.
- Not built yet: a limiter above the specification's range, the assembled
  core with its LEF, and shorter drain wiring in the bridge.

## CI cost

`.ci/run` prints a cost table at its end. `scripts/cpu_log.tcl` reads the
CPU time of every process that the run starts from /proc four times a
second, `scripts/cost_table.tcl` groups them by configuration and bench, and
the whole is user plus system of the run's children. A run costs its
simulated time: 130 to 145 CPU-s a simulated microsecond at 0 dBm, 175 to
180 at 6 dBm and 200 to 245 at 10 dBm (whole core, one thread each).

| Work | Runs | Simulated time each, before | CPU, before | Simulated time each, now | CPU each, now | CPU, now | CPU each, bf6f59c | CPU, bf6f59c |
|---|---|---|---|---|---|---|---|---|
| calibrate, 6 dBm with the staircase | 3 | 5.5 to 7.8 us | | 5.37 to 5.87 us | 15.5 to 17.6 min | 50.6 min | 31.0 to 34.5 min | 99.9 min |
| calibrate, 0 dBm | 3 | 2.9 to 5.8 us | | 3.35 to 4.25 us | 8.0 to 9.3 min | 25.8 min | 16.8 to 18.8 min | 53.4 min |
| calibrate, 10 dBm | 3 | 2.9 to 5.8 us | | 2.95 to 3.45 us | 10.2 to 12.1 min | 33.8 min | 21.5 to 23.8 min | 68.8 min |
| calibrate, stress at 10 dBm into 450 ohm | 3 | 2.5 us | | 1.48 us | 5.3 to 6.1 min | 16.7 min | 9.8 to 10.6 min | 30.8 min |
| all calibrate runs | 12 | | about 150 min | | | 126.9 min | | 252.8 min |
| offset (30 samples a corner) | 90 | | about 19 min | | 10 to 17 s | 17.8 min | 15 to 28 s | 27.3 min |
| startup | 6 | 0.7 us | about 12 min | 0.40 and 0.52 us | 0.8 to 1.4 min | 7.0 min | 2.3 to 3.1 min | 15.9 min |
| tracking | 3 | | about 8 min | | 2.4 to 2.5 min | 7.3 min | 4.1 to 4.9 min | 13.6 min |
| model (block runs, model, transistors) | 3 corners | | about 5 min | | | 4.6 min | | 9.2 min |
| first_sample and kick | 6 | | | | | 1.9 min | | 3.9 min |
| build, tests, logic bench, flow, faults, block configurations and the rest | | | about 40 min (the difference) | | | 7.6 min | | 17.8 min |
| whole run | | | 233.5 min | | | 173.0 min | | 340.5 min |

The "before" column is the fourth-round measurement of a clean clone of
1759a61 (8 cores, 33.9 minutes of wall time), grouped as that review gives
it. "Now" is the clean-clone `.ci/run` of 1787589, 24.0 minutes of wall
time on 8 cores, whose design and figures are those of 2dc9f59 above (every
value of the run is the same). The last two columns are the clean-clone
`.ci/run` of bf6f59c, the same design with the calibrate time-out at 60
minutes, 48.2 minutes of wall time on 8 cores, on the machine of the runs
below; "the rest" is the whole less the rows above it. The same work has cost 165.7 CPU-minutes
(2dc9f59, with other simulations beside it), 173.0 (1787589, alone) and
191.0 (d020c89, which changes only a logic test case and comments, alone,
every value the same). Four later clean clones of the same design,
420834d, ce85cc8, f7ee1af and 47ae82c (which change only documents), took
309.6, 343.2, 393.3 and 416.0 CPU-minutes (42.7, 47.1, 53.6 and 58.5
minutes of wall time on 8 cores, each alone), with all calibrate runs at
232.5, 251.9, 288.0 and 305.9 and the slowest run at 32.5, 34.7, 39.8 and
39.2. Each simulation group of the first three cost 1.5 to 2.9 times its
figure in the table and the whole 1.8 to 2.3 times. On the same machine the
first 0.8 us of the calibrate deck at 6 dBm, typical, run alone on one
thread, took 295 CPU-s, about 370 a simulated microsecond against the 175
to 180 of the table, so the count for the same work moves by more than a
factor of two between runs. The first two gave every value the same.
In the last two the calibrate run at 6 dBm, typical, had not finished at
the bench's 40-minute time-out, so its rows at that point gave no value
and the runs ended in SIGNOFF FAIL. That time-out, which is wall time
(bench calibrate in `signoff/harvest.toml`), is now 60 minutes; the run's
simulated time and its CPU are unchanged. The clean clone of 05c9eb0,
which makes that change, took 438.0 CPU-minutes (59.5 minutes of wall
time), with all calibrate runs at 335.9 and the three at 6 dBm at 42.0,
45.2 and 46.0, and read lock_cycles and vout_drift as before (35 and
+0.736%). The run of 527934a, before the comparator's latch change and
with a fault still on the model bench, took 163.0. Every figure is over
the budget of 150 CPU-minutes, and the slowest run (6 dBm, 15.1 to 19.0
minutes, and 32.5 to 46.0 in the five later runs) is over its 15.
The calibrate runs at 6 dBm hold most of it: the search, the window and the
eight 250 ns codes of the staircase, each simulated at about 175 CPU-s a
microsecond. What was tried to shorten them is in the design failure notes
(whole-circuit benches): ngspice's tolerances, shorter holds of the
staircase and the tracking bench, and a shorter power-up were each judged
on forced-code runs and failed their bound, while the stress run's 120 ns
holds, the startup runs' 400 and 520 ns and the offset bench's 9-step
bisection were kept.

## Use

Build the co-simulation library, the layouts and their extraction, then run
the typical calibration bench (6 dBm into 250 ohm):

    make cosim layout pex
    make calibrate

Run the tests (the Tcl measurement and report scripts, the finger merge, the
calibration logic and the strobe gate against the kit cells):

    make test

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). `make signoff` runs it whole on `signoff/harvest.toml`,
and `.ci/run` runs it on every configuration in `signoff/`. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints.

Longer runs outside CI are make targets: `make crossings` (the shortest
benches at the crossings, results in `doc/crossings.rst`), `make switching`
(switch turn-on and turn-off by drain current, schematic), `make step-study`
and `make tolerance-study` (time step and tolerances against PCE), `make
forced-codes` (the calibrate deck with the search skipped, codes held
FORCED_T_CODE at the three corners, for studies of holds and tolerances),
`make comparator-noise`, `make model-params` and `make sweeps` (see Model), and
`make pictures` (the layout PNGs in `doc/`). The datasheet,
`doc/datasheet.rst`, is built from recorded results: `make record-rf-cycle`
(one RF cycle at 6 dBm, schematic), `make record-run SPEC_DIR=... RUN=...`
(the figures table and the calibration record of a whole signoff run) and
`make datasheet-plots`, which needs gnuplot.

## Blocks

| Block | File | Ports | MOSFETs |
|---|---|---|---|
| bridge | `circuits/bridge.spice` | rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp vss | 4 |
| biasgen | `circuits/biasgen.spice` | rfp rfn vout vdn vbn vbp vddc vss | 11 |
| dac | `circuits/dac.spice` | sel0 .. sel7 vdn vref vddc vss | 14 |
| sense | `circuits/sense.spice` | vout en sample swap vref vdh inp inm vddc vss | 13 |
| comparator | `circuits/comparator.spice` | inp inm strobe vddc vss cmp | 24 |
| harvest_cal | `rtl/harvest_cal.sv`, `circuits/harvest_cal.spice` | clk rst_n start cmp force code_in[2:0] sel[7:0] en sample swap strobe busy done | 28 (output cells) |
| harvest_core | `circuits/harvest_core.spice` | rfp rfn lxp lxn vout sel0 .. sel7 en sample swap strobe cmp vddc vss | |

The whole-circuit deck holds 100 MOSFETs. Each of the 14 logic outputs passes
through one kit inverter (sky130_fd_sc_hd__inv_1 on VDDC), which stands for
the synthesised logic's output cells.

The comparator is a PMOS-input StrongARM with a dynamic-bias tail, as in
Bindra et al. (A 1.2-V Dynamic Bias Latch-Type Comparator in 65-nm CMOS With
0.4-mV Input Noise). The pfet_01v8_lvt input pair (40/3 um) and the
cross-coupled latch are stacked on one tail, which runs from a 392 fF MIM
reservoir charged to VDDC while strobe is low, through a 1/0.4 um tail
switch. The tail falls as the pair integrates, so the integration stops by
itself and the kick on the floating held nodes stays common mode. The reset
devices have their own driver with a slow pull-down, so they let go of x1,
x2, o1 and o2 over about 2 ns while the tail rises. The pair's channel
charge is then drawn through them and not through drain junctions forward
biased below VSS. A keeper holds the tail at the reservoir while strobe is
low, so both decisions of a trial start from the same tail, however long
the precharge before them. Each latch node drives an inverter, and a NAND
SR latch on the inverter outputs holds cmp through precharge. Both
inverters start high at every strobe, so o1 and o2 see the same load
whatever the latch holds, and a decision no longer leans toward the one
before. A stiff-tail
StrongARM gave 6 to 8 mV of offset sigma, and the double-tail that stood in
for a while missed the decision time and the shared offset at two crossings
(`doc/failures.rst`).

The sense block holds both held nodes at vref through keepers while en is
low, and the logic asserts sample from en through the two-cycle wait, so a
search starts from the same charge after any idle time. The 20 + 20 kOhm
divider settles a kept step within the one-cycle sample that follows it.
Both decisions of a trial pass through 1.5 um swap switches, because with
minimum switches their mismatch gave the direct and the swapped decision
offsets of their own, which swapping does not cancel. A copy of the
divider's en switch sits in the replica's lower leg, and vdh's metal5 track
is drawn as long as replica's, so both held nodes fall back alike after the
strobe lifts them.

Its input-referred noise is an estimate, because ngspice has no periodic
noise analysis: `.noise` with the integration phase linearised at its middle
(`benches/comparator_noise.sp`, `make comparator-noise`, schematic of the
comparator before its latch PMOS, reservoir and tail switch were resized and
its resets got their own driver; not rerun since) gives
150, 127 and 169 uV rms at typical, slow_cold and fast_hot over a noise
bandwidth of 1/(2T), with T the integration time (5.3, 7.4 and 4.2 ns).
Flicker noise below 1 MHz and the latch's regeneration are left out.

## Model

`model/harvest_model.sv` is a real-number model of VOUT and PCE against
input power, load and code, in Icarus. Each branch follows the class-DE
relations of Hu et al. (Section II-A, eqs. 1, 3, 6 and 7). The conduction
angle of eq. 5 comes from the drain capacitance and the load, and the branch
current against the gates follows from the front end as Appendix B derives
it. The switches are charge-based channels at the gate drive that the bias
generator gives at that power, VOUT and code, and the drain node carries the
junction loss of the extracted bridge. The model steps carrier cycles until
VOUT settles and stops with an error when it does not.

Its 725 parameters come from short block runs at the same corner, through
signoff's header and netlists (extracted bridge, biasgen and DAC):

| Deck | Parameters |
|---|---|
| `benches/model/switches.sp` | threshold and on-resistance of the four switches |
| `benches/model/drain.sp` | drain node capacitance and loss, drain-to-gate coupling |
| `benches/model/bias_dc.sp` | vbn against vdn and VOUT |
| `benches/model/bias_rf.sp` | vbp, detector power and detector capacitance against RF amplitude and VOUT |
| `benches/model/dac_taps.sp` | the eight DAC taps |
| `benches/model/point.sp` | the transistors at the model's best code, 6 dBm into 250 ohm |

The model bench (`benches/model/model.tcl`, a command bench of
`signoff/harvest.toml`) runs these, writes the parameter file, runs the model
and the transistor point, and prints model.pce_error_pts (row
model_agreement) and model.step_min_mv, the smallest vbn step between codes
(row model_vbn_step). It keeps no cache. `make model-params` writes the
three corners' files into `tests/cases/model/` for the logic bench, and
`make sweeps` runs the model from 0 to 10 dBm and from 100 to 450 ohm at
each corner, with the code that the logic locks and with the code held from
a lock at 6 dBm, beside five extracted transistor points at typical. The
tables are in `doc/results/` and the plots in `doc/datasheet.rst`.

## Calibration logic

The logic runs in ngspice through d_cosim around a Verilator model built from
`rtl/harvest_cal.sv` by `make cosim`. The sequence is the one of the
architecture plan: start at code 2 (the best code at 6 dBm at every corner)
with the first trial upward, two settle checks of which the last resamples
while VOUT still rises, two strobes a trial with the inputs swapped, a retry
one code further after any split, and force with code_in as an override.
The settle checks are shown for the logic bench's rising start: VOUT a
quarter short of its settled value at the start edge, closing with a time
constant of 0.5 us. A start on a slower rise of that size, such as a storage
capacitor on VOUT gives, fails: the rise outlasts the checks, each upward
trial reads it as better, and the search locks too high a code. sample is asserted with en and held through the
two-cycle wait, so the first sample of a search lasts three cycles. The strobe is gated to the low half of the clock by
`rtl/harvest_strobe_gate.sv`, which the flow maps to the kit's clock-gating
cell (sky130_fd_sc_hd__dlclkp_1 behind a nor2b for reset). `make
test-strobe-gate` runs the kit cells' functional models and the behavioural
gate on the same random enables and resets and compares the traces.

| Check | What it runs | Figure |
|---|---|---|
| Quick test (`make test-logic`) | Lock bound over every order of the eight PCE values and every outcome sequence, with offsets; 30 cycles at the measured optima; a fresh reference after a rise on the last check | 13 checks |
| Reset test (`make test-reset`, bench reset) | The logic alone in Icarus: power-up with every input unknown, reset in each of the 10 states in either clock half and released in either half, during a strobe, with force or start held | reset.unknown_outputs, row logic_reset |
| Logic bench (`make logic-bench`, bench logic) | The logic around the model at each corner's parameters: 11 operating points (every load at 0, 6 and 10 dBm, and 3 and 8 dBm at 250 ohm) with offsets of -3 to +3 sigma, rising starts, the bias tail at 0 dBm, force in every state, second starts and restarts, with the sense block's charge sharing; and the transistors' own PCE orders at 0, 6 and 10 dBm, each settled search within 30 cycles | logic.failures, row logic_bench |
| Flow (`make flow`, bench flow) | `flow/flow.tcl` through OpenROAD-flow-scripts on sky130hd, routed, timed at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) libraries with a 5% derate | flow.slack_slow_ns, flow.slack_fast_ns, flow.violations, flow.power_uw_10mhz |

## Layout

Every analog block is drawn by one Magic Tcl script
(`layout/NAME.tcl`, `make layout` into `build/layout/`) from the kit's device
generators, and each has its own configuration of kind analog
(`signoff/NAME.toml`) with DRC, LVS, extraction and one row on the block
alone. Every port, and every inner net that a bench probes, is labelled on
metal in the top cell.

| Block | Area | Extracted devices | Wiring capacitors | Row of its own |
|---|---|---|---|---|
| bridge | 24,400 um2 | 4 MOSFETs, 22 MIM, 4 resistors | 29 (1,652 fF) | PCE at least 35% at 6 dBm with bench biases |
| biasgen | 13,660 um2 | 11 MOSFETs, 8 MIM, 26 resistor segments | 110 (408 fF) | vbn step at least 24 mV a code |
| dac | 3,860 um2 | 14 MOSFETs, 14 resistors (2 dummies) | 137 (175 fF) | DAC step at least 100 mV a code |
| sense | 6,480 um2 | 14 MOSFETs, 24 MIM (16 dummies), 6 resistors (2 dummies) | 81 (413 fF) | held against matched at most 0.3 mV off after a 100 ns sample |
| comparator | 4,200 um2 | 39 MOSFETs (input pair as 4 fingers a side, 4 dummies), 1 MIM | 124 (453 fF) | decision at 1 mV on 2 pF inputs within 20 ns |

- bridge (`doc/bridge.png`): mirror-symmetric about the differential axis.
  Each switch is a row of 10 um fingers in a tap ring (substrate taps on VSS
  around the NMOS, well taps on VOUT around the PMOS), with drain and source
  straps on metal2 and the drain node on metal3 to the tuning cap. The
  tuning and coupling caps sit beside their switches, and the 20 pF output
  cap is 16 units, half on each side.
- biasgen (`doc/biasgen.png`): one device row over a metal2 channel, one
  track a net, with the MIM caps below. The two pump halves are mirror
  images with the hold cap between them, and every pump PMOS has its well on
  VOUT through its own ring.
- dac (`doc/dac.png`): the twelve string segments in one row with a dummy
  at each end, and the switches under the string in tap order.
- sense (`doc/sense.png`): the two hold caps as four 16 um units each in
  one array (ABBA over BAAB) with a ring of narrow dummy units, so both have
  their centroid at its centre. The array and its wiring map onto
  themselves under a half turn that exchanges held with matched. The divider
  and its replica are one row of six identical segments with a dummy at
  each end, and each held switch has its matched twin turned by a half turn.
- comparator (`doc/comparator.png`): the input pair as two rows of four
  10/3 um fingers (ABBA over BAAB) with a dummy at each row end, in one
  n-well ring. The latch, resets and SR latch are mirrored about the pair's
  axis, the PMOS row turned so its gates face the NMOS row across a short
  channel, and the reservoir lies below. The channel tracks run o1b, o1,
  s, o2, o2b, so o1 and o2 carry 12.15 and 12.13 fF and neither runs beside
  cmp or cmpb. About 14 fF of wiring sits on each x node, which is why the
  drawn comparator needs the faster tail switch.

signoff's own extraction writes one device per finger, which gives the
bridge 112 MOSFETs. `make pex` extracts the bridge flat with Magic
(capacitors down to 1 fF) and merges the fingers into the schematic's nf form
(`scripts/extract.tcl`, `scripts/merge_fingers.tcl`), and the bridge's
`[[cell]]` points signoff at that netlist. It keeps 99.8% of Magic's wiring
capacitance. PCE of the bridge bench at typical is 60.7% with it and 61.7%
with the per-finger netlist, because every finger carries its own body
resistor network in the kit's model; the ngspice time fell from 17.5 to
1.1 s. The biasgen and DAC are single-finger and use signoff's extraction.

## Benches

| Bench | File | What it does |
|---|---|---|
| calibrate | `benches/calibrate.sp` | Front end, core and logic: 0.5 us power-up, start, the search, and a 0.3 us window after done, where the run ends. At 6 dBm into 250 ohm each code is then forced for 250 ns. At 10 dBm into 450 ohm the search is skipped and the eight codes are forced for 120 ns each from 520 ns. `meas/calibrate_report.tcl` turns the run's files into figures, among them the drift of VOUT over the PCE window. `make forced-codes` runs the same deck with the search skipped at any power, for studies of holds and tolerances. |
| tracking | `benches/tracking.sp` | Bridge, biasgen and DAC with the select lines driven from the bench: every code at 0, 6 and 10 dBm into 250 ohm, as a staircase after 1.2 us (0 dBm) or 0.8 us of settling. `meas/tracking_report.tcl` gives tracking_pts and the best code at each power. |
| offset | `benches/offset.sp` | Comparator in its sense block at the real trial timing, offset by bisection on the change of vdh (9 steps), in both swap states, the decision time and the largest forward bias of any junction of both blocks over the trial |
| kick | `benches/kick.sp` | Comparator in its sense block through one trial with both held nodes equal: the step on held and matched across sample release, each strobe edge, decision and fall and the swap, for a decision in each direction, with strobes, swap or both held off to separate them; the step one decision leaves, and the carry of a kept 7 mV step |
| first_sample | `benches/first_sample.sp` | A trial after 10 us with en low and held preset 0.3 V below vref, against the same trial from a settled node |
| startup | `benches/startup.sp` | Core from rest with VDDC held at 0 V: the rise of VOUT at 0 dBm into 250 ohm (520 ns), and the peak VGS, VDS and VGD of every bridge and bias device at 10 dBm into 450 ohm (400 ns) (`meas/startup_report.tcl`) |
| switching | `benches/switching.sp` | Schematic only, `make switching`: turn-on and turn-off of each switch where its drain current crosses 5% of its peak, and the overlap of both switches of a branch |
| comparator_noise | `benches/comparator_noise.sp` | `make comparator-noise`: input-referred noise estimate from `.noise` with the integration phase linearised, schematic |
| model | `benches/model/model.tcl` | Command bench: the model's block runs, the model and the transistors at the model's best code (see Model) |
| logic, reset, flow | `make logic-bench`, `make test-reset`, `make flow` | Command benches that no corner bears on (see Calibration logic) |
| bridge, biasgen, dac, sense, comparator | `benches/NAME.sp` | One short bench a drawn block, in its own configuration |
| bridge_bias | `benches/bridge_bias.sp` | Plain ngspice: gate biases from bench sources against PCE |
| step_study | `benches/step_study.sp` | `make step-study`: PCE against the maximum time step |

The RF source is a 2.4 GHz sine behind 50 ohm whose envelope rises over
20 ns. PCE is VOUT^2 / (RL Pin) with Pin the available power of the source,
VOUT the mean over whole RF cycles. S11 comes from the fundamental of the
voltage and current at the source port over whole RF cycles.

## Tools

ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout,
Yosys and OpenROAD with OpenROAD-flow-scripts (sky130hd), Tcl 8.6 with
tcltest, and `signoff`. The plots need gnuplot (Debian gnuplot-nox), which
CI does not call. `.ci/run` installs the Debian packages it
calls and expects the EDA tools of the machine image.
