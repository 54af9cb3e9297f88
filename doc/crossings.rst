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

The figures were made on 2026-12-25 by ``make crossings`` at commit 6cf0cb5,
which runs ``signoff sim crossings/crossings.toml band swing startup buffer
detector top settle pnoise --corner
ff_low_hot_bcs,ss_low_hot_wcs,ss_low_cold_bcs,ff_high_hot_wcs -j 8 --out
build/crossings``, with the core extracted from its layout. The figures were
copied from build/crossings.log by reading each record. The tuning network's
figures (settle and pnoise) are taken at code 0, as in the sign-off; phase
noise figures are estimates from .noise.

Results
-------

Every figure of a specification row meets its limit at every crossing, and so
do the project's own rows for the total phase noise, the KVCO ratio and the
settling error. Supply pushing and the gate-bias noise miss their own limits
here as at the sign-off corners; both stand in signoff/pending.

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
     - 2.2926
     - 2.1406
     - 2.3177
     - 2.1274
   * - band.f_high_ghz
     - at least 2.52
     - 2.7057
     - 2.5638
     - 2.7332
     - 2.5469
   * - band.overlap_min_steps
     - at least 0.3334
     - 1.486
     - 1.023
     - 1.341
     - 1.155
   * - swing.vpp_min, V
     - at least 0.6
     - 1.236
     - 1.154
     - 1.418
     - 1.273
   * - swing.tail_vds_min_v, V
     -
     - 0.268
     - 0.191
     - 0.160
     - 0.451
   * - startup.t90_ns
     - at most 100
     - 10.6
     - 23.3
     - 15.8
     - 10.8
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
     - 16.000
   * - top.idd_ma
     - at most 4
     - 2.49
     - 2.21
     - 2.23
     - 2.76
   * - pnoise.pn_1mhz_dbc, Leeson estimate at the band ends
     - at most -108
     - -117.12
     - -118.73
     - -120.27
     - -118.68
   * - pnoise.pn_total_1mhz_dbc, total at the KVCO peak, estimate
     - at most -108 (stretch -114)
     - -114.07
     - -117.03
     - -117.69
     - -115.49
   * - pnoise.fm_1mhz_dbc, FM term at the KVCO peak
     -
     - -116.77
     - -121.67
     - -120.95
     - -118.13
   * - pnoise.kvco_peak_mhz_per_v / kvco_mean_mhz_per_v
     -
     - 88.2 / 69.9
     - 89.4 / 60.5
     - 111.5 / 65.8
     - 72.1 / 52.1
   * - pnoise.kvco_peak_ratio
     - at most 2
     - 1.263
     - 1.478
     - 1.695
     - 1.383
   * - pnoise.pushing_mhz_per_v
     - at most 20 (pending)
     - 10.0
     - 59.6
     - 60.5
     - 12.0
   * - pnoise.bias_noise_nv
     - at most 5 (pending)
     - 25.2
     - 26.3
     - 18.0
     - 37.8
   * - pnoise.loop_gain_min
     -
     - 2.00
     - 1.74
     - 2.49
     - 1.91
   * - settle.settle_error_pct
     - at most 0.1
     - 0.0060
     - 0
     - 0
     - 0

The band's two ends are set by the passives more than by the transistors. The
top of the band is lowest at ff, 1.32 V, 85 C with wcs passives (2.547 GHz) and
the bottom is highest at ss, 1.08 V, -40 C with bcs passives (2.318 GHz), so
the band keeps 27 MHz at the top and 42 MHz at the bottom at the worst
crossings.

The smallest swing (1.15 Vpp), the slowest start (23.3 ns) and the lowest loop
gain at the band's low end (1.74) are at ss, hot, with wcs passives, where the
tank's loss is highest. The smallest tail Vds (0.160 V) is at ss and -40 C,
where the PMOS thresholds are highest, and the tail still holds its current
there. Each buffer's input is half the differential swing, so it sees at least
0.58 Vpp at every crossing, about twice the 0.3 Vpp it is sized for.

Supply pushing is worst at the two ss crossings at 1.08 V (59.6 and
60.5 MHz/V at the KVCO peak), as at the slow corner. The total phase noise at the KVCO peak is worst at ff, 1.08 V, hot,
with bcs passives (-114.07 dBc/Hz), where the bias noise is high and KVCO
large; it meets -108 and, by 0.07 dB, the -114 stretch. A settling error of 0
is within the bench's printed resolution of 0.0004%.

Settling run
------------

The band runs are kicked from the EN-high operating point and measured from 20
to 28 ns. One run at code 0, VTUNE 0, slow, lasts 300 ns at the band's 10 ps
step and compares the two. It was made on 2026-12-25 at commit f78c13c with
``make kick-settle`` (``signoff sim crossings/crossings.toml kick_settle
--corner slow --out build/kick_settle``) on the extracted core.

.. list-table::
   :header-rows: 1

   * - Window
     - Frequency, GHz
     - Swing, Vpp
   * - 20 to 28 ns, as in the band run
     - 2.5048
     - 1.569
   * - 280 to 300 ns
     - 2.5053
     - 1.577
   * - Difference
     - -0.020%
     -

The band window reads 0.02% low, within the 0.1% that the band run is held to.
