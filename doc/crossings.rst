Crossings
=========

The three corners of CI pair slow transistors with cold, low supply and high
passives, and fast with hot, high supply and low passives. The specification's
ranges allow other pairings, so we ran each block's shortest bench once at
eight crossings, outside CI, with ``make crossings``. The configuration
``crossings/crossings.toml`` adds the crossings to the corners of
``signoff/harvest.toml`` and holds them to the same rows. The bridge, bias
generator and DAC are the extracted layouts, and the sense block, comparator
and output cells are schematics.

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

The offset bench (StrongARM comparator in its sense block, 30 fixed-seed
samples) was run at every crossing with ``signoff sim crossings/crossings.toml
offset``, the same bench that ``make crossings`` runs. Every row holds. The
thinnest margins are the offset sigma at ss_hot (2.40 mV against 2.5 mV) and
the shared offset at fs (-1.93 mV against 2 mV). The double-tail comparator
that the StrongARM replaced missed decide_time at ss_cold_low (29.5 to
30.6 ns) and offset_common at fs (down to -2.27 mV).

.. list-table:: Offset bench at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - Offset sigma
     - Shared offset, range of 30
     - Slowest decision
   * - ss_cold_low
     - 1.96 mV
     - -1.14 to 0.70 mV
     - 18.8 ns
   * - ss_hot
     - 2.40 mV
     - -1.73 to 0.72 mV
     - 8.9 ns
   * - ff_cold
     - 1.99 mV
     - -0.91 to 0.56 mV
     - 11.5 ns
   * - ff_hot_low
     - 2.26 mV
     - -1.73 to 0.90 mV
     - 13.9 ns
   * - sf
     - 2.16 mV
     - -0.86 to 0.51 mV
     - 10.2 ns
   * - fs
     - 2.30 mV
     - -1.93 to 0.87 mV
     - 10.5 ns
   * - tt_high
     - 2.17 mV
     - -1.04 to 0.56 mV
     - 9.1 ns
   * - tt_low
     - 2.18 mV
     - -1.42 to 0.67 mV
     - 10.3 ns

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
