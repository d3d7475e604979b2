Crossings
=========

The three corners of CI pair slow transistors with cold, low supply and high
passives, and fast with hot, high supply and low passives. The specification's
ranges allow other pairings, so we ran each block's shortest bench once at
eight crossings, outside CI, with ``make crossings``. The configuration
``crossings/crossings.toml`` adds the crossings to the corners of
``signoff/harvest.toml`` and holds them to the same rows. The bridge, bias
generator and DAC are the extracted layouts. The comparator rows below were
run again on the drawn and extracted sense block and comparator, and the
other tables are from the earlier run with those blocks as schematics.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - VDDC
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot
     - ss
     - 1.98 V
     - 85 C
     - nominal
   * - ff_cold
     - ff
     - 1.62 V
     - -40 C
     - nominal
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - nominal
   * - sf, fs
     - sf, fs
     - 1.8 V
     - 27 C
     - nominal
   * - tt_high, tt_low
     - tt
     - 1.8 V
     - 27 C
     - high, low

Bias tracking
-------------

The tracking bench (bridge, bias generator and DAC, every code at 0, 6 and
10 dBm into 250 ohm) was run with ``signoff sim crossings/crossings.toml
tracking`` in ``make crossings``. tracking_pts stays within 0.53 points at
every crossing (the row allows 3), and the best code never reaches code 7.
At 10 dBm the best code is 0 at six crossings, but codes 0 to 3 lie within
0.3 points there, because the floor from VOUT holds vbn at the low codes.

.. list-table:: Tracking bench at the crossings (extracted bridge, biasgen, DAC)
   :header-rows: 1

   * - Crossing
     - tracking_pts
     - Best code at 0, 6, 10 dBm
     - Best PCE at 0, 6, 10 dBm
   * - ss_cold_low
     - 0.32
     - 3, 2, 3
     - 28.5, 60.5, 66.1%
   * - ss_hot
     - 0.14
     - 1, 2, 0
     - 37.1, 56.6, 62.1%
   * - ff_cold
     - 0.18
     - 3, 2, 0
     - 38.2, 62.2, 66.7%
   * - ff_hot_low
     - 0.53
     - 3, 4, 0
     - 40.7, 57.1, 60.6%
   * - sf
     - 0.27
     - 2, 2, 0
     - 31.6, 58.8, 64.0%
   * - fs
     - 0.05
     - 3, 3, 1
     - 42.0, 59.1, 63.7%
   * - tt_high
     - 0.18
     - 2, 2, 0
     - 37.6, 58.2, 62.7%
   * - tt_low
     - 0.10
     - 2, 2, 0
     - 38.6, 59.5, 64.6%

Comparator
----------

The offset, kick and first-sample benches (comparator in its sense block,
both extracted, 30 fixed-seed samples for the offset bench) were run at every
crossing with ``signoff sim crossings/crossings.toml offset kick first_sample
--corner ...`` after the blocks were drawn. Every row holds except
decide_time at ss_cold_low, where the slowest of 30 decisions takes 22.8 ns
against 20 ns. ss_cold_low differs from slow_cold in its low passives, so
the tail reservoir holds less charge. It is listed in ``signoff/pending``. The shared offset
comes closest to its bound at ss_hot (-1.92 mV). The first sample after idle
stays within 0.06 mV and the step one decision leaves within 0.09 mV at
every crossing.

.. list-table:: Calibration path at the crossings (extracted sense block and comparator)
   :header-rows: 1

   * - Crossing
     - Offset sigma
     - Shared offset, range of 30
     - Slowest decision
     - Largest junction forward bias
     - Carry of a kept 7 mV step
   * - ss_cold_low
     - 1.49 mV
     - -0.61 to 0.41 mV
     - 22.8 ns
     - 0.19 V
     - 0.03 mV
   * - ss_hot
     - 1.89 mV
     - -1.92 to 0.38 mV
     - 9.3 ns
     - 0.15 V
     - 0.12 mV
   * - ff_cold
     - 1.50 mV
     - -0.80 to 0.41 mV
     - 13.5 ns
     - 0.16 V
     - 0.11 mV
   * - ff_hot_low
     - 1.77 mV
     - -1.45 to 0.37 mV
     - 14.4 ns
     - 0.17 V
     - 0.15 mV
   * - sf
     - 1.62 mV
     - -0.86 to 0.33 mV
     - 10.8 ns
     - 0.14 V
     - 0.11 mV
   * - fs
     - 1.82 mV
     - -1.76 to 0.45 mV
     - 11.5 ns
     - 0.14 V
     - 0.12 mV
   * - tt_high
     - 1.68 mV
     - -1.30 to 0.43 mV
     - 9.9 ns
     - 0.15 V
     - 0.25 mV
   * - tt_low
     - 1.70 mV
     - -1.25 to 0.39 mV
     - 10.9 ns
     - 0.15 V
     - 0.04 mV

The schematic StrongARM before the blocks were drawn held every row at every
crossing, with offset sigma up to 2.40 mV at ss_hot and decisions up to
18.8 ns at ss_cold_low. The double-tail comparator before it missed
decide_time at ss_cold_low (29.5 to 30.6 ns) and offset_common at fs (down
to -2.27 mV).

Start-up and stress without VDDC
--------------------------------

The startup bench (core from rest with VDDC held at 0 V) was run at 0 dBm into
250 ohm and at 10 dBm into 450 ohm, also in ``make crossings``. Every crossing
starts, and the worst peak terminal voltage of a bridge or bias device stays
at 1.86 V or below.

.. list-table:: Startup bench at the crossings (extracted bridge, biasgen, DAC)
   :header-rows: 1

   * - Crossing
     - VOUT to 0.1 V, 0 dBm
     - Peak VGS, VDS or VGD, 10 dBm, 450 ohm
   * - ss_cold_low
     - 169 ns
     - 1.86 V
   * - ss_hot
     - 23 ns
     - 1.81 V
   * - ff_cold
     - 27 ns
     - 1.82 V
   * - ff_hot_low
     - 20 ns
     - 1.74 V
   * - sf
     - 25 ns
     - 1.83 V
   * - fs
     - 23 ns
     - 1.82 V
   * - tt_high
     - 24 ns
     - 1.79 V
   * - tt_low
     - 25 ns
     - 1.83 V
