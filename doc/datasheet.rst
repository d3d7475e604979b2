alsyne-harvest datasheet
========================

alsyne-harvest is a 2.4 GHz RF power receiver core for the SKY130 PDK, for a
batteryless sensor chip charged by a dedicated transmitter. It is a
differential class-DE synchronous rectifier with zero-voltage, zero-current
switching, after Hu et al. (A 2.4-GHz CMOS Differential Class-DE Rectifier
With Coupled Inductors). Each branch has an NMOS and a PMOS switch whose
gates are AC coupled from the opposite input, so the phase-shift network
turns each switch on at zero drain voltage and off at zero current. A bias
generator built from diode-connected replicas of the switches and a
gate-boosted negative peak detector sets both gate biases and follows input
power. A 3-bit string DAC trims the NMOS bias, and a hill-climb in
SystemVerilog picks the DAC code at start-up, because process and
temperature move the thresholds and with them the conduction angle. The
calibration compares halved VOUT samples on a charge-domain sense block with a
PMOS-input StrongARM comparator, whose tail runs from a capacitor precharged
to VDDC.

.. code-block:: text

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

The balun and the coupled inductors are lumped models with a Q of 30 and lie
outside the core. Everything right of them is the core, on VSS, with VDDC for
the control parts only. The rectifier starts and holds its devices within
their stress limit from RF alone, before VDDC exists.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfp, rfn
     - RF input
     - Antiphase inputs from the balun, to the gate coupling and the bias generator's taps
   * - lxp, lxn
     - RF input
     - Branch inputs from the coupled inductors, to the tuning capacitors
   * - vout
     - output
     - Rectified output, with 20 pF on chip, into the load
   * - vddc
     - supply
     - Control supply for the DAC, sense block, comparator and logic
   * - vss
     - ground
     - Ground and substrate
   * - clk
     - input
     - 10 MHz calibration clock
   * - rst_n
     - input
     - Asynchronous reset of the logic, active low
   * - start
     - input
     - A rising edge (from the chip's power-on reset) starts a search. The
       edge must come once VOUT has settled (see Operation)
   * - force, code_in[2:0]
     - input
     - With force high, code_in sets the DAC code (test and firmware override)
   * - busy, done
     - output
     - Search running, and code locked

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Carrier frequency
     - 2.4 GHz
   * - Available input power (50 ohm source)
     - 0 to 10 dBm
   * - Load
     - 100 to 450 ohm, resistive, with no capacitance on VOUT beyond the
       20 pF on chip, unless start waits for VOUT to settle
   * - VDDC
     - 1.62 to 1.98 V, or off before the control supply exists
   * - Temperature
     - -40 to 85 C
   * - Calibration clock
     - 10 MHz

PCE is VOUT^2 / (RL Pin), with Pin the available power of the 50 ohm source
and the control supply's power excluded.

Operation
---------

RF arriving on the inputs charges VOUT through the switches' drain
junctions, then through the switches as the bias generator wakes up, with
or without VDDC. Once VDDC is up, a rising start begins the search at
code 2, the best code at 6 dBm at every corner, with the first trial
upward. The logic samples the halved VOUT on a series hold capacitor, the
first time for three cycles from the rising en so the caps settle from
idle, and steps the code. Each trial waits two cycles and strobes the
comparator twice, once with its inputs swapped, and keeps the new code only
when both decisions call it better. Up to two settle checks repeat the
start code while VOUT still rises, and the last one resamples, so the first
trial never compares against an old sample. The checks are shown for VOUT a
quarter short of its settled value at the start edge, closing with a time
constant of 0.5 us (logic bench, rising start at 0 and 6 dBm into 250 ohm,
on the model at each corner's parameters). A start on a slower rise of that
size, such as a storage capacitor on VOUT gives, fails: the rise outlasts
the checks, each upward trial reads it as better, and the search locks too
high a code. A split decision tries the code
beyond once, and the search ends at the last kept code within 50 cycles,
and within 30 on a settled VOUT. done is then asserted and the code is
held. A new start edge restarts the search, and force overrides the code at
any time.

Figures
-------

Every row below is held by ``signoff run signoff/harvest.toml`` at each
corner. typical is tt, 1.80 V, 27 C. slow_cold is ss, 1.62 V, -40 C with
resistors and capacitors high, and fast_hot is ff, 1.98 V, 85 C with them
low. "Extracted core" means the bridge, bias generator, DAC, sense block and
comparator as extracted layouts (capacitance only), with the logic output
cells as kit inverters and the logic in d_cosim. Rows marked project are the
project's own bounds. Sampled rows give the worst of 30 fixed-seed mismatch
samples. The logic rows are single runs that no corner bears on, and the
logic bench covers the model parameters of all three corners in its one run.

The table comes from the clean-clone ``.ci/run`` of commit 2dc9f59, which
took 25.7 minutes on 8 cores, and the run of 1787589 gave every value the
same. It ended in SIGNOFF PASS for the five block
configurations and SIGNOFF OPEN for the core, whose rows lock_cycles and
vout_drift miss at the points given under Open items.

.. include:: results/figures.rst

The calibration at 6 dBm into 250 ohm, in the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Locked code
     - 2
     - 2
     - 2
   * - Best forced code and its PCE
     - 2, 59.40%
     - 2, 59.12%
     - 2, 57.52%
   * - Cycles from start to done
     - 31
     - 31
     - 26
   * - Locked code at 0 and 10 dBm
     - 1, 1
     - 4, 3
     - 2, 0
   * - Cycles at 0 and 10 dBm
     - 32, 27
     - 35, 22
     - 26, 27

The model bench at the same corners (model against extracted transistors at
the model's best code, 6 dBm into 250 ohm):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Model's best code
     - 2
     - 1
     - 2
   * - Model PCE
     - 59.97%
     - 58.59%
     - 58.53%
   * - Transistor PCE at that code
     - 59.10%
     - 58.38%
     - 57.35%

Model
-----

The real-number model gives VOUT and PCE against input power, load and code
from the class-DE relations of Hu et al. (Section II and Appendix B), with
parameters from block simulations of the extracted bridge, bias generator
and DAC at the same corner. It is compared with the extracted transistors at
its best code at 6 dBm into 250 ohm at every corner (row model_agreement
above).

The curves below come from ``make sweeps`` (model, with the parameters of
``make model-params``). The code is the one the calibration logic locks on
the model at each point, and the black squares are transistor points, the
extracted core at typical at the model's locked code.

.. figure:: pce_pin.png

   PCE against available input power into 250 ohm, model at three corners,
   with extracted transistor points at typical.

.. figure:: pce_rload.png

   PCE against load at 6 dBm, model at three corners, with extracted
   transistor points at typical.

.. figure:: pce_pin_held.png

   PCE against input power with the code held from a lock at 6 dBm (solid)
   and at the best of the eight codes (dashed), model. The held code loses
   at most 0.20 points, because the bias generator follows power.

The transistor points (``make sweeps``, extracted bridge, biasgen and DAC at
typical, with the bench front end and the select lines held at the code the
model locks):

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Model
     - Extracted transistors
   * - 0 dBm, 250 ohm
     - 3
     - 39.73%
     - 38.04%
   * - 6 dBm, 250 ohm
     - 2
     - 59.97%
     - 59.10%
   * - 10 dBm, 250 ohm
     - 0
     - 63.79%
     - 64.08%
   * - 6 dBm, 100 ohm
     - 3
     - 38.78%
     - 37.04%
   * - 6 dBm, 450 ohm
     - 1
     - 62.49%
     - 62.75%

The model reads up to 1.75 points high at 0 dBm and into 100 ohm. At
slow_cold it gives 25.0% at 0 dBm, where the whole circuit on transistors
locks at 29.6% (calibrate bench, CI run of 2dc9f59).

Switching
---------

.. figure:: rf_cycle_6dbm.png

   One RF cycle at 6 dBm into 250 ohm, code 2, typical, schematic (``make
   record-rf-cycle``, switching bench): drain and gate voltages of one
   branch above, the NMOS and PMOS drain currents below.

At 6 dBm the NMOS turns on with 262 and 274 mV across it and the PMOS with
-147 and -256 mV, read where the drain current crosses 5% of its peak, and
the two switches of a branch never conduct together (schematic, ``make
switching``). At 10 dBm into 450 ohm both switches turn on hard (1.1 to
1.3 V) and the branches overlap for about 20% of the cycle, which the stress
rows bound.

Calibration record
------------------

.. figure:: search_6dbm.png

   Code and VOUT against clock cycle during the search at 6 dBm into
   250 ohm, typical, extracted core, read 5 ns before each rising clock edge
   from start to done (``.ci/run`` of commit 2dc9f59). One settle check
   holds code 2, the trial of code 3 splits and its retry at code 4 is
   rejected, the trial of code 1 splits and its retry at code 0 is
   rejected, and the search locks code 2 after 31 cycles. VOUT falls by
   about 4 mV when en switches the divider on and rises again at done.

Crossings
---------

Each block's shortest bench was also run once at eight crossings that the
specification's ranges allow, outside CI (``make crossings``): ss at 85 C, ff
at -40 C and at 85 C with 1.62 V, sf, fs, ss cold with passives low, and tt
with passives high and low. Every row holds at every crossing except the
comparator's decision time at ss_cold_low, 22.8 ns against the project's
20 ns, where the low passives leave less charge in the tail reservoir
(extracted sense block and comparator, listed in ``signoff/pending``). The
offset sigma stays at 1.89 mV or below and the shared offset within
1.92 mV. The bias tracking stays within 0.53 points, and the peak device
voltage without VDDC stays at 1.86 V or below (extracted bridge, biasgen and
DAC, the earlier crossings run).

Comparator noise
----------------

The comparator's input-referred noise is an estimate, because ngspice has no
periodic noise analysis. ``.noise`` with the integration phase linearised at
its middle (``make comparator-noise``, schematic of the comparator before it
was resized for drawing, not rerun since) gives 150, 127 and
169 uV rms at typical, slow_cold and fast_hot, over a noise bandwidth of
1/(2T) with T the integration time (5.3, 7.4 and 4.2 ns). Flicker noise
below 1 MHz and the latch's regeneration are left out.

VDDC current
------------

VDDC feeds the DAC, the bias generator's diode references, the sense block,
the comparator and the logic. The transistors draw 34.4 uA on average during
calibration at typical, 1.8 V, 27 C (row iddc_cal, extracted core, with the
logic's 14 output cells as kit inverters). The flow gives the logic
31.1 uW at 10 MHz (``make flow``, typical library, vectorless, with the clock
running and every other input toggling once in ten cycles), which is
17.3 uA at 1.8 V. Together that is about 52 uA against the specification's
100 uA. The current after done was not measured.

Layout
------

Every analog block is drawn by one Magic Tcl script from the kit's device
generators, passes DRC in Magic and KLayout and LVS, and is extracted with
capacitance only. The logic is placed and routed by the flow only.

.. figure:: bridge.png

   Bridge, mirror-symmetric about the differential axis.

.. figure:: biasgen.png

   Bias generator.

.. figure:: dac.png

   DAC string and switches.

.. figure:: sense.png

   Sense block: the hold caps as one common-centroid array of unit MIM caps
   inside a ring of dummies, the divider and its replica in one row with
   dummies, and the switches as matched pairs.

.. figure:: comparator.png

   Comparator: the input pair as a common-centroid array with dummies in
   one n-well ring, the latch, its output inverters and the SR latch
   mirrored about its axis, and the tail reservoir below.

Open items
----------

These are the project's open items, each also listed in ``signoff/pending``.
No row of the specification is missed. The limiter, the assembled core with
its LEF and the shorter drain wiring of the bridge are not built yet.

- At 0 dBm slow_cold VOUT settles with a time constant of about 1.3 us,
  because the bias generator's negative supply charges the PMOS gate feeds
  from a pump that works near threshold there. The search runs on the ramp
  and takes 35 cycles, and VOUT drifts by 0.74% over the PCE window after
  lock, against the project's 30 cycles and 0.1%.
- Near-tie codes split, and each split costs a retry, so the locks at 0 dBm
  typical and at 6 dBm at typical and slow_cold take 31 and 32 cycles. At
  0 dBm typical VOUT drifts by 0.23% in the window after the code returns
  from a rejected trial and en falls.
- The offset sigma in the sense block meets the specification's 2.5 mV but
  not the 1.2 mV design target that keeps three sigma near one PCE point
  (2.08 to 2.36 mV on CI's seed, 1.43 to 1.87 mV on two more seeds). The
  mean of the offset shared by both swap states is within 0.1 mV with the
  kit's mismatch off, but over 30 samples it reaches +0.13 mV at fast_hot
  on CI's seed and +0.21 mV on seed 3.
- At 10 dBm into 250 ohm the codes lie within a few tenths of a point, so
  the locked code wanders (1 at typical, 3 at slow_cold, 0 at fast_hot). The
  floor from VOUT that holds the NMOS gate-drain stress at 10 dBm into
  450 ohm keeps vbn above the 10 dBm optimum at every code.
- The model picks the transistors' best code at 6 dBm, but above code 4 its
  PCE falls too slowly at typical and fast_hot, so code 7 reads 2.8 and
  3.6 points high. The logic bench's check against the best code is
  correspondingly mild at the upper codes.
