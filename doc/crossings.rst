.. ----------------------------------------------------------------------------
.. crossings.rst: block benches at the corner crossings
.. ----------------------------------------------------------------------------

==================
devmono crossings
==================

1 Runs
======

The locked corners pair slow devices with cold and low supply, and fast
devices with hot and high supply. Each block's shortest bench was also run
once at the crossings below, outside CI, by ``make crossings``
(``scripts/crossings.py``). Every run used the cells of commit ee2fc6d, with
the comparator and the sampler as extracted from their layouts, and the
first set took 25 minutes on 8 cores (2026-12-25, two runs at a time). The
runner writes each run with every figure it printed to
``build/crossings/results.txt``.

The crossings are defined in the table below. Vref is 1.0 V in each.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - sf_typ, fs_typ
     - sf, fs
     - 1.20 V
     - 27 C
     - typ

2 Block results
===============

The comparator ran comp_speed and comp_noise, the sampler its short bench
(power-up with an empty bootstrap capacitor, late vref, DC conversions and
the 50 ohm step), and the bottom-plate driver its MSB settling bench. The
skewed corners sf and fs apply to the comparator only, and ss_cold_high,
slow cold devices under the highest supply, to the sampler's stress only.
The ss_cold_high run was made later the same day on the cells of beb09e5. Each figure is the
worst over the bench's cases, against the limit of its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - comp_resolve (ns, at most 150)
     - comp_noise (uV rms, at most 450)
     - sampler stress (V, at most 1.32)
     - driver settling (ns, at most 150)
   * - ss_hot
     - 26.89
     - 176.24
     - 1.0594
     - 29.06
   * - ff_hot_low
     - 15.24
     - 204.86
     - 1.0666
     - 11.49
   * - ss_cold_bcs
     - 27.95
     - 124.36
     - 1.0755
     - 22.64
   * - ff_cold_wcs
     - 9.76
     - 141.83
     - 1.0394
     - 16.49
   * - ss_cold_high
     - not run
     - not run
     - 1.0640
     - not run
   * - sf_typ
     - 14.93
     - 160.41
     - not run
     - not run
   * - fs_typ
     - 15.66
     - 167.79
     - not run
     - not run

Every block met its row at every crossing, so no crossing was added as a
row. The sampler's distortion was not run at the crossings, because its
bench is the 730 us sampler run, which is not a short bench.

2.1 Redrawn comparator and sampler
----------------------------------

The comparator's and the sampler's short benches were run again at every
crossing once both cells had been redrawn for the core, on the code of
900588f with only documents changed (``python3 scripts/crossings.py --only
'*/comp_speed' --only '*/comp_noise' --only '*/sampler_edge'``, 2026-12-25,
two runs at a time on 8 cores, about 6.5 minutes). The sampler's short bench
now carries the boost n-well. The driver, which did not change, was not run
again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - comp_resolve (ns, at most 150)
     - comp_noise (uV rms, at most 450)
     - sampler stress (V, at most 1.32)
   * - ss_hot
     - 26.44
     - 186.14
     - 1.1280
   * - ff_hot_low
     - 14.94
     - 217.00
     - 1.1794
   * - ss_cold_bcs
     - 27.89
     - 129.94
     - 1.1564
   * - ff_cold_wcs
     - 9.50
     - 148.42
     - 1.1133
   * - ss_cold_high
     - not run
     - not run
     - 1.1644
   * - sf_typ
     - 14.54
     - 168.28
     - not run
   * - fs_typ
     - 15.31
     - 177.46
     - not run

Every run met its row. The sampler's stress is higher than with the first
drawing (1.18 V against 1.07 V at ff_hot_low) but keeps 0.14 V of margin.

3 Whole converter
=================

The runs of this section were made on the first drawing of the comparator
and the sampler and were not repeated on the redrawn cells. The
sixteen-input test ran at ss_cold three more times: with the clock high
for 40% and for 60% of each cycle, and with one unit capacitor removed from
the 256-unit group of the p array (``python3 -m benches.dc --corner ss_cold
--duty 0.4``, ``--duty 0.6`` and ``--missing-unit``).

.. list-table::
   :header-rows: 1

   * - Run
     - Code error (LSB, at most 1)
     - Codes at 509 / 514
     - Codes at 745 / 772
     - Gain error (%)
   * - 40% duty
     - 0.496
     - 509 / 514
     - 750 / 777
     - 2.118
   * - 60% duty
     - 0.496
     - 509 / 514
     - 750 / 777
     - 2.118
   * - one unit missing
     - 0.862
     - 508 / 514
     - 750 / 778
     - 2.183

Either duty gives the code error of the 50% run at ss_cold in the sign-off
run named in the README, so the 250 ns half cycles leave the comparator and
the array their margin. A unit
missing from the MSB group moves the codes on each side of the mid-scale
transition by one, and the code error rises from 0.496 to 0.862 LSB. That
is still inside the 1 LSB row, so the sixteen-input test does not flag a
single missing unit on its own. Capacitor mismatch is left to the model's
DNL run.
