# alsyne-harvest

alsyne-harvest is a 2.4 GHz RF power receiver core for the SKY130 PDK. It is a
differential class-DE synchronous rectifier with zero-voltage, zero-current
switching, after Hu et al. (A 2.4-GHz CMOS Differential Class-DE Rectifier
With Coupled Inductors, Sections II and III). The gates of each branch are AC
coupled from the opposite input, a peak-detector bias generator moves the gate
bias with input power, a 3-bit res_high_po string DAC offsets that bias, and a
hill-climb calibration in SystemVerilog picks the DAC code at start-up,
because process and temperature move the thresholds and with them the
conduction angle.

```
 50 ohm ──► balun ──► RFP ─┬─► L_R (coupled, Q 30) ─► LXP ─┐
 source    (Q 30)     RFN ─┼─► L_R (coupled, Q 30) ─► LXN ─┤
                           │                               ▼
                           ├────────► gate coupling ─► bridge ─────► VOUT ──► RL
                           └─► biasgen ─► VBN, VBP ─►  (2 x nfet/pfet,   │
                                  ▲                     C_R, C_O)        │
                     VDP, VDN ────┘                                      ▼
 dac ◄── sel[7:0] ── harvest_cal ◄── cmp ── comparator ◄── sense (VOUT/2, series hold cap)
  └── VREF 0.3 V ──────────────────────────────────────────────────────────┘
                      ▲ clk 10 MHz, start (power-on reset), force, code_in
```

The balun and the coupled inductors are lumped bench models with a Q of 30
(`benches/frontend.spice`). Everything right of them is the core, on VSS,
with VDDC (1.62 to 1.98 V) for the control parts only.

## Results

Every figure below comes from the schematic (estimated wire loads, no
extracted layout), from the `signoff run` of `.ci/run` on a clean clone of
this revision, at a 20 ps maximum step. Corners are typical (tt, 1.80 V,
27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 85 C, low).

| Figure | Specification | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| PCE after calibration, 6 dBm, 250 ohm | at least 35% (extracted) | 62.1% | 63.7% | 57.8% |
| Locked code, 6 dBm | | 3 | 4 | 2 |
| Best forced code and its PCE, 6 dBm | | 3, 62.1% | 4, 63.8% | 2, 57.8% |
| Best forced PCE less calibrated PCE | at most 2 points | 0.0 | 0.0 | 0.0 |
| Cycles from start to done, 6 dBm | at most 50 | 33 | 34 | 39 |
| PCE at the locked code, 0 dBm, 250 ohm | at least 20% | 36.0% (code 6) | 28.5% (code 7) | 35.2% (code 5) |
| PCE at the locked code, 10 dBm, 250 ohm | at least 20% | 64.1% (code 0) | 66.9% (code 0) | 59.4% (code 0) |
| Peak VGS and VDS, 10 dBm, 450 ohm, every code | at most 1.95 V | 1.75, 1.59 V | 1.90, 1.75 V | 1.56, 1.47 V |
| S11 at the source, 6 dBm (stretch) | at most -8 dB | -24.0 dB | -20.0 dB | -29.8 dB |
| Comparator offset sigma, 30 samples | at most 2.5 mV | 1.39 mV | 1.41 mV | 2.07 mV |
| VDDC current during calibration, 6 dBm | at most 100 uA (typical) | 28.9 uA | | |
| Offset shared by both swap states, worst of 30 | project row: within 2 mV | -1.37 mV | -0.97 mV | -1.61 mV |
| Comparator decision at 1 mV, worst of 30 | project row: at most 20 ns | 7.4 ns | 13.9 ns | 6.0 ns |
| VOUT to 0.1 V from rest, 0 dBm, VDDC off | at most 500 ns | 24 ns | 86 ns | 21 ns |

The VDDC current is the transistor figure of the DAC string, sense,
comparator and output cells. The Verilator logic draws nothing in ngspice,
so its share is not included and will come from the flow's power report.

Known shortfalls, all listed in `signoff/pending` or below:

- Nothing is drawn yet, so the rows that the specification states on the
  extracted core are met on the schematic only.
- The model, the logic bench around it, the reset test, the flow and the
  planted faults are not built.
- At the PCE optimum the NMOS turns on early. At typical and 6 dBm its drain
  is still at 0.81 V (mean over the window) when its VGS crosses 0.63 V,
  so the switch is not zero-voltage at turn-on, although the gate lags the
  branch current by 213 degrees against the 209 degrees that eq. 9 sets.
  The PMOS turns on within 0.07 V of VOUT. At 10 dBm into 450 ohm both
  switches turn on hard (about 1.46 V across each at typical).
- After a forced step from code 2 to 3 the NMOS gate bias settles to 4% in
  157 ns at typical and 209 ns at slow_cold (per-cycle means), which is a
  time constant of about 50 and 65 ns against the 60 ns budget.
- The whole-circuit deck holds 106 MOSFETs, above the plan's 85.

One typical `calibrate` run at 6 dBm into 250 ohm (8.73 us with the forced
codes) took 1,304 s of CPU and 436 MB of peak memory (`/usr/bin/time -v`,
run beside the CI run on the same machine). `.ci/run` took 42 minutes on 8 cores, of
which `signoff run` took 41 (12 calibrate runs of 7 to 25 CPU minutes each,
90 offset runs and 3 start-up runs), about 233 CPU minutes in all. The maximum-step study (`make step-study`, code 3 forced, typical)
gave 62.30%, 62.15% and 62.05% PCE at 5, 10 and 20 ps, so the benches use
20 ps. The CPU time hardly changed with the step (143, 127 and 131 s), because
the logic's edges and the source corners, not the step limit, set most time
points.

## Use

Run the typical calibration bench (6 dBm into 250 ohm):

    make calibrate

Run the tests (the Tcl measurement package and the calibration logic):

    make test

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). `make signoff` runs it whole on `signoff/harvest.toml`.
Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Ports | MOSFETs |
|---|---|---|---|
| bridge | `circuits/bridge.spice` | rfp rfn lxp lxn dp dn gn1 gn2 gp1 gp2 vout vbn vbp vss | 4 |
| biasgen | `circuits/biasgen.spice` | rfp rfn vout vdp vdn vbn vbp vss | 8 |
| dac | `circuits/dac.spice` | sel0 .. sel7 vdp vdn vref vddc vss | 28 |
| sense | `circuits/sense.spice` | vout en sample swap vref vdh inp inm vddc vss | 12 |
| comparator | `circuits/comparator.spice` | inp inm strobe vddc vss cmp | 26 |
| harvest_cal | `rtl/harvest_cal.sv`, `circuits/harvest_cal.spice` | clk rst_n start cmp force code_in[2:0] sel[7:0] en sample swap strobe busy done | 28 (output cells) |
| harvest_core | `circuits/harvest_core.spice` | rfp rfn lxp lxn vout sel0 .. sel7 en sample swap strobe cmp vddc vss | |

The whole-circuit deck holds 106 MOSFETs, above the 85 that the plan
allowed. The DAC switches its upper taps with PMOS devices that need local
inverters, and each of the 14 logic outputs passes through one kit inverter
(sky130_fd_sc_hd__inv_1 on VDDC) standing for the synthesised logic's output
cells.

The comparator is a double-tail dynamic comparator: a pfet_01v8_lvt input
pair integrates from a 128 fF reservoir charged to VDDC, and an NMOS latch
regenerates the result into a NAND latch. A plain StrongARM with the same
input pair gave 6 to 8 mV of offset sigma and kicked the held nodes by 0.4 V
(see `doc/failures.rst`).

The logic runs in ngspice through d_cosim around a Verilator model built from
`rtl/harvest_cal.sv` by `make cosim`. The sequence is the one of the
architecture plan: start at code 3, settle checks, two strobes a trial with
the inputs swapped, a retry one code further after any split, and force with
code_in as an override.

## Benches

| Bench | File | What it does |
|---|---|---|
| calibrate | `benches/calibrate.sp` | Front end, core and logic: 0.5 us power-up, start, the search, a 0.3 us window after done, and where a row reads it each code forced for 350 ns. `meas/calibrate_report.tcl` turns the run's files into figures. |
| offset | `benches/offset.sp` | Comparator in its sense block at the real trial timing, offset by bisection on the change of vdh, in both swap states |
| startup | `benches/startup.sp` | Core from rest at 0 dBm into 250 ohm with VDDC held at 0 V |
| bridge_bias | `benches/bridge_bias.sp` | Plain ngspice: gate biases from bench sources against PCE |
| biasgen_check | `benches/biasgen_check.sp` | Plain ngspice: bridge and biasgen with bench DAC taps, PCE per code |
| dac_check | `benches/dac_check.sp` | Plain ngspice: DAC taps per code and settling |
| step_study | `benches/step_study.sp` | `make step-study`: PCE against the maximum time step |

The RF source is a 2.4 GHz sine behind 50 ohm whose envelope rises over
20 ns. PCE is VOUT^2 / (RL Pin) with Pin the available power of the source,
VOUT the mean over whole RF cycles. S11 comes from the fundamental of the
voltage and current at the source port over whole RF cycles.

## Tools

ngspice 45 with d_cosim, Verilator, Icarus Verilog, Tcl 8.6 with tcltest, and
`signoff`. `.ci/run` installs the Debian packages it calls and expects the
EDA tools of the machine image.
