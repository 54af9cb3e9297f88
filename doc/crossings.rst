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

The figures were made on 2026-12-25 at commit b9cd092, with the tank path
redrawn, by ``signoff sim crossings/crossings.toml band swing startup buffer
detector top settle pnoise --corner
ff_low_hot_bcs,ss_low_hot_wcs,ss_low_cold_bcs,ff_high_hot_wcs -j 6 --out
build/crossings``, the command of ``make crossings`` on six cores, with the
core extracted from its layout. The figures were copied from the benches'
records in build/crossings by reading each record. The tuning network's
figures (settle and pnoise) are taken at code 0, as in the sign-off; phase
noise figures are estimates from .noise, and the total is the worse of the
two varactor knees.

Results
-------

Every figure of a specification row meets its limit at every crossing, and so
do the project's own rows for the total phase noise, the KVCO ratio and the
settling error. Supply pushing and the gate-bias noise miss their own limits
here as at the sign-off corners; both stand in signoff/pending. The total
phase noise misses the -114 dBc/Hz stretch at ff, 1.32 V, 85 C with wcs
passives.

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
     - 2.2925
     - 2.1474
     - 2.3174
     - 2.1343
   * - band.f_high_ghz
     - at least 2.52
     - 2.6964
     - 2.5665
     - 2.7234
     - 2.5497
   * - band.overlap_min_steps
     - at least 0.3334
     - 1.412
     - 0.965
     - 1.248
     - 1.101
   * - swing.vpp_min, V
     - at least 0.6
     - 1.233
     - 1.154
     - 1.416
     - 1.275
   * - swing.tail_vds_min_v, V
     -
     - 0.269
     - 0.190
     - 0.160
     - 0.451
   * - startup.t90_ns
     - at most 100
     - 10.7
     - 23.8
     - 15.8
     - 9.4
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
     - 2.49
     - 2.21
     - 2.23
     - 2.76
   * - pnoise.pn_1mhz_dbc, Leeson estimate at the band ends
     - at most -108
     - -117.17
     - -118.72
     - -120.33
     - -118.67
   * - pnoise.pn_total_1mhz_dbc, total at the worse knee, estimate
     - at most -108 (stretch -114)
     - -114.19
     - -117.23
     - -117.89
     - -113.86
   * - pnoise.pn_total_low_knee_dbc / pn_total_high_knee_dbc
     -
     - -114.19 / -115.99
     - -117.23 / -117.50
     - -117.89 / -118.72
     - -115.61 / -113.86
   * - pnoise.fm_1mhz_dbc, FM term at the worse knee
     -
     - -116.97
     - -122.34
     - -121.35
     - -115.55
   * - pnoise.kvco_peak_mhz_per_v / kvco_mean_mhz_per_v
     -
     - 86.5 / 66.4
     - 86.4 / 58.3
     - 108.2 / 61.8
     - 70.9 / 50.4
   * - pnoise.kvco_peak_ratio
     - at most 2
     - 1.302
     - 1.483
     - 1.751
     - 1.407
   * - pnoise.pushing_mhz_per_v
     - at most 20 (pending)
     - 10.1
     - 60.7
     - 60.7
     - 12.6
   * - pnoise.bias_noise_nv
     - at most 5 (pending)
     - 25.2
     - 26.3
     - 18.0
     - 37.8
   * - pnoise.loop_gain_min
     -
     - 1.99
     - 1.73
     - 2.47
     - 1.91
   * - settle.settle_error_pct
     - at most 0.1
     - 0.0060
     - 0.0055
     - 0.0059
     - 0

The band's two ends are set by the passives more than by the transistors. The
top of the band is lowest at ff, 1.32 V, 85 C with wcs passives (2.550 GHz) and
the bottom is highest at ss, 1.08 V, -40 C with bcs passives (2.317 GHz), so
the band keeps 30 MHz at the top and 43 MHz at the bottom at the worst
crossings. The fixed MIM was re-trimmed after the redraw so that these margins
stay as they were (27 and 42 MHz before).

The smallest swing (1.15 Vpp), the slowest start (23.8 ns) and the lowest loop
gain at the band's low end (1.73) are at ss, hot, with wcs passives, where the
tank's loss is highest. The smallest tail Vds (0.160 V) is at ss and -40 C,
where the PMOS thresholds are highest, and the tail still holds its current
there. Each buffer's input is half the differential swing, so it sees at least
0.58 Vpp at every crossing, about twice the 0.3 Vpp it is sized for.

Supply pushing is worst at the two ss crossings at 1.08 V (60.7 MHz/V at the
KVCO peak), as at the slow corner. The total phase noise is worst at ff,
1.32 V, hot, with wcs passives (-113.86 dBc/Hz at the high knee), where
section B's gate noise is highest; it meets -108 and misses the -114 stretch
by 0.14 dB. A settling error of 0 is within the bench's printed resolution of
0.0004%. The settling error at the ss crossings reads 0.0055 and 0.0059% here
against 0 in the earlier runs, still under a tenth of its 0.1% limit.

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
