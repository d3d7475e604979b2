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

RESULTS_TABLE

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
| biasgen | `circuits/biasgen.spice` | rfp rfn vout vdp vdn vbn vbp vss | BIASGEN_COUNT |
| dac | `circuits/dac.spice` | sel0 .. sel7 vdp vdn vref vddc vss | 28 |
| sense | `circuits/sense.spice` | vout en sample swap vref vdh inp inm vddc vss | 12 |
| comparator | `circuits/comparator.spice` | inp inm strobe vddc vss cmp | 26 |
| harvest_cal | `rtl/harvest_cal.sv`, `circuits/harvest_cal.spice` | clk rst_n start cmp force code_in[2:0] sel[7:0] en sample swap strobe busy done | 28 (output cells) |
| harvest_core | `circuits/harvest_core.spice` | rfp rfn lxp lxn vout sel0 .. sel7 en sample swap strobe cmp vddc vss | |

The whole-circuit deck holds CORE_COUNT MOSFETs, above the 85 that the plan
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
