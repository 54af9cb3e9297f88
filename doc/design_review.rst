Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked concrete cases through it. A second reading of the plan and the
specification added four cases (R1 to R4). The table keeps each failing case, its
severity, the fix, and the test or run that covers it, with its status in this
release. Status names the run that was made, or says plainly that none was.
Figures in the status column are from the schematic, in the whole sign-off run
that CI made on a clean clone on 2026-12-24.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Pair capacitance budgeted at 0.25 pF while a large pair presents 0.7 to
       1.1 pF, which caps the band at 2.46 GHz.
     - high
     - Pair sized for a loop gain of about 3 (40 um NMOS, 80 um PMOS at L 0.13).
       Its capacitance is taken from the gm/ID tables (0.157 pF differential) and
       the tank tool fails when the fixed MIM comes out negative.
     - tests/test_tank.py (table-derived pair, negative MIM); band bench at tt,
       slow and fast.
     - Tank tests pass. Band met at tt and fast. At slow the band run gives no
       figure and the row is pending.
   * - 2
     - Varactor range falls below 1.333 LSB at the slow corner, so the overlap
       rows fail there.
     - high
     - Varactor sized for about 2.5 LSB at typical. Gate bias at 3/4 VDD from
       kit resistors keeps the C-V knee inside 0 to VDD. The tank tool reports the
       range in steps at each corner.
     - Band and carry benches at slow; the crossing ss, cap wcs, 1.08 V, 85 C.
     - Overlap met at tt (1.33 steps) and fast (1.65). At slow the band run gives
       no figure and the row is pending. The crossing run is not made yet.
   * - 3
     - Enable by switching the tail gate is slew-limited and misses 100 ns at
       slow.
     - high
     - Tail gate stays on the reference diode. Enable is a 200 um PMOS in series
       between the tail drain and the pair.
     - Startup bench (EN low for 1 us, IREF from a source with 1 Mohm output
       resistance), t90 and time to 90% supply current reported.
     - Met at tt (10.8 ns) and fast (5.6 ns). At slow the core does not start
       and the row is pending. The crossing ss, 1.08 V, 85 C is not run yet.
   * - 4
     - Swing, loop gain and noise were not derived together.
     - high
     - 1.5 mA tail, loop gain near 3, tank resistance counted element by element.
     - Swing bench prints the minimum tail Vds; pnoise bench prints loop gain,
       noise factor and swing.
     - Swing and phase noise met at tt and fast, and swing under mismatch at tt.
       At slow the core holds 10 mV across the tail and its oscillation decays
       at code 15 (loop gain 0.63), so both rows are pending.
   * - 5
     - Counter window spanned two clock domains, up to 7.6 counts of error.
     - high
     - Window is a gate of exactly 2^WIN CLK_REF cycles. Only the gate crosses
       into the DIV domain.
     - Counter smoke test (non-integer DIV ratio); count bench at tt. The logic
       bench is not built yet.
     - Smoke test passes; count bench runs in CI.
   * - 6
     - Counter hangs without DIV, and a reset while DIV is idle leaves DIV-domain
       flops unknown.
     - high
     - DONE owned by CLK_REF with a timeout 8 cycles after the window. RST_N
       clears both domains asynchronously with synchronised release.
     - Smoke test cases with DIV absent and reset with DIV idle. The Icarus reset
       test and logic bench are not built yet.
     - Smoke cases pass. Logic bench pending.
   * - 7
     - A symmetric oscillator in a silent simulator starts from round-off.
     - medium
     - Benches that start from EN inject a seeded trrandom noise current sized
       from a .noise run of the disabled tank, and fail when the injected
       current's rms is off its sized level. Other runs are kicked. Every bench
       fails when the amplitude has not passed 90% before its window.
     - Top bench without its noise source, and with two seeds.
     - Both one-off runs made (below). Without its source the top bench fails.
       The core was found to start from the enable edge without the drive too.
   * - 8
     - Buffer and prescaler only checked at the highest frequency.
     - medium
     - Top bench runs both tuning extremes and prints the worse ratio and larger
       current. Buffers sized for 0.3 Vpp per node at ss, 1.08 V.
     - Top bench at every corner in CI.
     - Met at tt (15.9995) and fast (16.000). At slow the core does not start
       and the row is pending. Crossing runs not made yet.
   * - 9
     - CI time was not budgeted.
     - medium
     - Kicked 20 ns core runs at 5 ps steps (about 4,000 time points), mismatch
       at typical only.
     - CPU time of each bench in the CI run, recorded in the README.
     - Recorded in the README from the CI run: 2,347 s of runs, 423 s on 8
       cores for the whole sign-off.
   * - R1
     - With DIV dead, a START without RST_N leaves the previous code's count
       valid, so a dead code passes the frequency screen.
     - high
     - Each START clears the DIV-domain count and gate synchroniser
       asynchronously, released before the gate opens.
     - Smoke test case: good count, DIV stopped, START without RST_N, count 0.
     - Fixed and covered by the smoke test.
   * - R2
     - Rows that bind the extracted core are judged on the schematic, so a layout
       that adds 0.2 pF could pass sign-off with the band missed.
     - high
     - The band, startup, swing, carry and pnoise benches will run on the
       extracted core with schematic buffer and detector loads, in a
       configuration of kind analog, against the same locked limits.
     - The drawn core and its configuration.
     - Not built yet. Listed in signoff/pending.
   * - R3
     - The Verilog-A model never starts when EN is high from time zero, because
       its only start term follows ddt(V(EN)).
     - medium
     - The model must carry a small start current that decays with $abstime as
       well as the EN-edge term, and its bench must include EN tied high.
     - Model bench.
     - Not built yet. Listed in signoff/pending.
   * - R4
     - START undefined as level or edge, so a long START pulse opens a second
       window that clears the count.
     - medium
     - One rising edge of START gives one window and clears DONE. Further edges
       are ignored until DONE rises.
     - Smoke test case with START held for 40 CLK_REF cycles.
     - Fixed and covered by the smoke test.

No limit of the specification was eased by the review.

One-off runs
------------

The runs below are made by hand outside CI, because CI must not depend on them.

The runs below were made once, outside CI, from the top bench's deck at tt as
the sign-off tool wrote it, with ngspice run by hand in a copy of its run folder
and the bench's post script run on its log. Each is from the schematic. The
first set used the deck whose noise check read the unit source. The second set
used the deck whose check reads the drive current, as committed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Result
     - Verdict
   * - Top bench, seed 1 (sign-off run)
     - div_ratio 15.9995 and 15.9998, idd 2.088 and 2.032 mA at codes 0 and 15
     - reference
   * - Top bench, seed 2, both decks
     - div_ratio 15.9995 and 15.9997, idd 2.088 and 2.032 mA, drive rms 1.005
       of its sized level
     - agrees with seed 1 within 0.0001 in ratio and 0.001 mA
   * - Top bench with its noise source removed (unit source and drive), first
       deck
     - ngspice cannot measure the drive's rms, the echoed line lacks it, and the
       post script exits 1 with no figure
     - fails, as it must
   * - Top bench with the drive removed and the unit source kept, first deck
     - div_ratio 15.9995 and 15.9999. The core starts from the enable edge
       through the asymmetric loads of the top cell
     - printed a figure, so the check was moved to the drive current
   * - Top bench with the drive removed, committed deck
     - the drive current's rms cannot be measured, the echoed line lacks it,
       and the post script exits 1 with no figure
     - fails, as it must
   * - Startup bench with the drive removed, tt, first deck
     - t90 5.4 ns at code 0 and 13.7 ns at code 15, against 5.4 and 10.8 ns with
       the drive
     - the drive still sets t90 at code 15
