Crossing runs
=============

The sign-off corners move process, supply, temperature and passives together.
The four crossings below pull them apart, where a block is most likely to fail:
a fast process starved of supply, a slow process at the hot end, and passives at
the opposite extreme from the transistors. Each block's shortest bench runs once
at each crossing, outside CI, with the core extracted from its layout and the
buffer, prescaler and detector as schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_low_hot_bcs
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_low_hot_wcs
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_low_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_high_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

The figures were made on 2026-12-25 by ``make crossings``, which runs
``signoff sim crossings/crossings.toml band swing startup buffer detector top
--corner ff_low_hot_bcs,ss_low_hot_wcs,ss_low_cold_bcs,ff_high_hot_wcs -j 8
--out build/crossings``, with the core and blocks as they stand in this
release, unchanged since commit 1d1ca87. Two benches changed after the run and
were not run again at the crossings: the detector bench gained five levels for
the datasheet's curve (its slope levels are the same) and the top bench's
largest time step went from 5 to 10 ps. The figures were copied from
build/crossings.log by reading each record.

Results
-------

Every figure meets its row's limit at every crossing, so no case was added to
signoff/vco.toml or to signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_low_hot_bcs
     - ss_low_hot_wcs
     - ss_low_cold_bcs
     - ff_high_hot_wcs
   * - band.f_low_ghz
     - at most 2.36
     - 2.2986
     - 2.1444
     - 2.3206
     - 2.1330
   * - band.f_high_ghz
     - at least 2.52
     - 2.7192
     - 2.5730
     - 2.7440
     - 2.5621
   * - band.overlap_min_steps
     - at least 0.3334
     - 1.656
     - 1.118
     - 1.527
     - 1.333
   * - swing.vpp_min, V
     - at least 0.6
     - 1.353
     - 1.227
     - 1.501
     - 1.390
   * - swing.tail_vds_min_v, V
     -
     - 0.228
     - 0.197
     - 0.166
     - 0.394
   * - startup.t90_ns
     - at most 100
     - 13.2
     - 28.1
     - 21.8
     - 12.5
   * - buffer.loop_pm_deg
     - at least 60
     - 86.5
     - 83.5
     - 78.6
     - 91.3
   * - buffer.startup_ns
     - at most 100
     - 2.13
     - 2.19
     - 3.45
     - 0.96
   * - detector.slope_v_per_vpp
     - at least 0.12
     - 0.158
     - 0.169
     - 0.176
     - 0.165
   * - top.div_ratio
     - 15.99 to 16.01
     - 16.000
     - 15.999
     - 16.000
     - 15.999
   * - top.idd_ma
     - at most 4
     - 2.31
     - 2.09
     - 2.06
     - 2.51

The band's two ends are set by the passives more than by the transistors. The
top of the band is lowest at ff, 1.32 V, 85 C with wcs passives (2.562 GHz) and
the bottom is highest at ss, 1.08 V, -40 C with bcs passives (2.321 GHz). The
fixed MIM was trimmed on the extracted core to leave about the same margin at
both (1.7% at the top and 1.7% at the bottom).

The smallest swing (1.23 Vpp) and the slowest start (28.1 ns) are at ss, hot,
with wcs passives, where the tank's loss is highest. The smallest tail Vds
(0.166 V) is at ss and -40 C, where the PMOS thresholds are highest, and the
tail still holds its current there. Each buffer's input is half the
differential swing, so it sees at least 0.61 Vpp at every crossing, twice the
0.3 Vpp it is sized for.

Settling run
------------

The band runs are kicked from the EN-high operating point and measured from 20
to 28 ns. One run at code 0, VTUNE 0, slow, lasts 300 ns and compares the two.
It was made on 2026-12-25 with the command of ``make settle`` (``signoff sim
crossings/crossings.toml settle --corner slow --out build/settle``) on the
extracted core.

.. list-table::
   :header-rows: 1

   * - Window
     - Frequency, GHz
     - Swing, Vpp
   * - 20 to 28 ns, as in the band run
     - 2.5062
     - 1.625
   * - 280 to 300 ns
     - 2.5075
     - 1.640
   * - Difference
     - -0.050%
     -

The band window reads 0.05% low, within the 0.1% that the band run is held to.
