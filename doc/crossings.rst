Crossing runs
=============

The sign-off corners move process, supply, temperature and passives together.
The four crossings below pull them apart, where a block is most likely to fail:
a fast process starved of supply, a slow process at the hot end, and passives at
the opposite extreme from the transistors. Each block's shortest bench runs once
at each crossing, outside CI, with the core, the buffers and their dummy loads,
the detector and the prescaler extracted from their layouts.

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

The figures were made on 2026-12-26 at commit a6a69f6, with every block
drawn, by ``make crossings CROSSINGS_JOBS=4`` (``signoff sim
crossings/crossings.toml band swing startup buffer detector prescaler top
settle pnoise --corner ff_low_hot_bcs,ss_low_hot_wcs,ss_low_cold_bcs,ff_high_hot_wcs
-j 4 --out build/crossings``). The figures were copied from the benches'
records in build/crossings by reading each record. The tuning network's
figures (settle and pnoise) are taken at code 0, as in the sign-off; phase
noise figures are estimates from .noise, and the total is the worse of the
two varactor knees. The top-level wires between the blocks are still the
fixtures' estimates (9 fF on each tank node).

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
     - 2.2762
     - 2.1338
     - 2.3000
     - 2.1214
   * - band.f_high_ghz
     - at least 2.52
     - 2.6697
     - 2.5434
     - 2.6952
     - 2.5279
   * - band.overlap_min_steps
     - at least 0.3334
     - 1.429
     - 0.971
     - 1.259
     - 1.108
   * - swing.vpp_min, V
     - at least 0.6
     - 1.223
     - 1.135
     - 1.398
     - 1.266
   * - swing.tail_vds_min_v, V
     - 
     - 0.273
     - 0.195
     - 0.164
     - 0.456
   * - startup.t90_ns
     - at most 100
     - 9.0
     - 19.9
     - 12.6
     - 7.4
   * - buffer.loop_pm_deg
     - at least 60
     - 83.6
     - 80.1
     - 77.6
     - 89.6
   * - buffer.startup_ns
     - at most 100
     - 0.84
     - 1.05
     - 0.91
     - 0.99
   * - detector.slope_v_per_vpp
     - at least 0.12
     - 0.154
     - 0.165
     - 0.172
     - 0.161
   * - prescaler.div_ratio, 3.1 GHz, 0.8 Vpp
     - 15.99 to 16.01
     - 16.000
     - 16.000
     - 16.000
     - 16.000
   * - prescaler.clk_vpp, buffer output, V
     - 
     - 1.151
     - 1.140
     - 1.148
     - 1.395
   * - top.div_ratio
     - 15.99 to 16.01
     - 15.9996
     - 16.0006
     - 16.0005
     - 16.0008
   * - top.idd_ma
     - at most 4
     - 2.48
     - 2.20
     - 2.22
     - 2.74
   * - pnoise.pn_1mhz_dbc, Leeson estimate at the band ends
     - at most -108
     - -117.29
     - -118.79
     - -120.44
     - -118.77
   * - pnoise.pn_total_1mhz_dbc, total at the worse knee, estimate
     - at most -108 (stretch -114)
     - -114.29
     - -117.34
     - -118.01
     - -114.08
   * - pnoise.pn_total_low_knee_dbc / pn_total_high_knee_dbc
     - 
     - -114.29 / -116.14
     - -117.34 / -117.63
     - -118.01 / -118.89
     - -115.67 / -114.08
   * - pnoise.fm_1mhz_dbc, FM term at the worse knee
     - 
     - -117.05
     - -122.54
     - -121.47
     - -115.85
   * - pnoise.kvco_peak_mhz_per_v / kvco_mean_mhz_per_v
     - 
     - 84.4 / 64.6
     - 84.7 / 56.9
     - 104.7 / 60.2
     - 69.5 / 49.3
   * - pnoise.kvco_peak_ratio
     - at most 2
     - 1.306
     - 1.488
     - 1.739
     - 1.410
   * - pnoise.pushing_mhz_per_v
     - at most 20 (pending)
     - 8.4
     - 59.7
     - 61.3
     - 12.9
   * - pnoise.bias_noise_nv
     - at most 5 (pending)
     - 25.7
     - 26.9
     - 18.4
     - 37.2
   * - pnoise.loop_gain_min
     - 
     - 1.94
     - 1.68
     - 2.34
     - 1.86
   * - settle.settle_error_pct
     - at most 0.1
     - 0
     - 0
     - 0.0060
     - 0

The band's two ends are set by the passives more than by the transistors. The
top of the band is lowest at ff, 1.32 V, 85 C with wcs passives (2.5279 GHz)
and the bottom is highest at ss, 1.08 V, -40 C with bcs passives (2.3000 GHz).
The band keeps 8 MHz at the top and 60 MHz at the bottom at those crossings,
against 30 and 43 MHz in the run of 2026-12-25 (commit b9cd092), in which the
buffer, prescaler and detector were schematics with estimated wires. The drawn
detector puts 24 fF of its own wiring on each tank node where its schematic
carried 5 fF, and the drawn buffer 4.4 fF where it carried 4 fF, which lowers
the whole band by about 20 MHz. The macro's top-level wires, still an
estimate here, come on top of that, so the top at this crossing is the first
figure to check once the macro is extracted.

The smallest swing (1.14 Vpp), the slowest start (19.9 ns) and the lowest loop
gain at the band's low end (1.68) are at ss, hot, with wcs passives, where the
tank's loss is highest. The smallest tail Vds (0.164 V) is at ss and -40 C,
where the PMOS thresholds are highest, and the tail still holds its current
there. Each buffer's input is half the differential swing, so it sees at least
0.57 Vpp at every crossing. The prescaler divides by 16 at 3.1 GHz at every
crossing, and the buffers' outputs swing at least 1.14 V there.

Supply pushing is worst at the two ss crossings at 1.08 V (61.3 MHz/V at the
KVCO peak), as at the slow corner. The total phase noise is worst at ff,
1.32 V, hot, with wcs passives (-114.08 dBc/Hz at the high knee), where
section B's gate noise is highest, and at ff, 1.08 V, hot, with bcs passives
(-114.29 dBc/Hz at the low knee); both meet -108 and the -114 stretch. A
settling error of 0 is within the bench's printed resolution of 0.0004%.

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
