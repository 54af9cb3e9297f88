Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
worked concrete cases through it. A second reading of the plan and the
specification added four cases (R1 to R4), and a review of the first cut's
slow corner added findings 10 to 12. A third review, of the landed design as a
radio team would use it, added findings 13 to 16, and a fourth, of the plan's
new sections, findings 17 to 21. A review of the landed core, with probes
run beside it, added findings 26 and 27. Findings 22 to 25, of a fifth review
of the plan's section on the drawn periphery and the macro, entered this table
with the drawn periphery, and a reading of the datasheet added finding 28.
The table keeps each failing case, its
severity, the fix, and the test or run that covers it, with its status in this
release. Status names the run that was made, or says plainly that none was.
Figures in the status column of findings 1 to 21 come from the whole sign-off
run that CI made on a clean clone on 2026-12-25 at commit 6cf0cb5, with the
core extracted from its layout and the buffer and detector as schematic loads,
before the tank path was redrawn. The CI run at commit da95ffe, on the redrawn
core, meets the same rows, and its figures are in the README's results. The
status of findings 22 to 28 names its own runs.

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
     - Tank tests pass. Band met at every corner on the extracted core, with
       the lowest frequency at most 2.294 GHz and the highest at least
       2.568 GHz.
   * - 2
     - Varactor range falls below 1.333 LSB at the slow corner, so the overlap
       rows fail there.
     - high
     - Varactor sized for about 2.5 LSB at typical. Gate bias at 3/4 VDD from
       kit resistors keeps the C-V knee inside 0 to VDD. The tank tool reports the
       range in steps at each corner.
     - Band and carry benches at slow; the crossing ss, cap wcs, 1.08 V, 85 C.
     - Overlap met at every corner, 0.98 steps at slow, and under mismatch
       (carry, 1.308 steps worst). The crossing gives 0.965 steps on the redrawn
       core (doc/crossings.rst). The gate bias is now VSS-referenced (finding 13).
   * - 3
     - Enable by switching the tail gate is slew-limited and misses 100 ns at
       slow.
     - high
     - Tail gate stays on the reference diode. Enable is a 200 um PMOS in series
       between the tail drain and the pair.
     - Startup bench (EN low for 1 us, IREF from a source with 1 Mohm output
       resistance), t90 and time to 90% supply current reported.
     - Met at every corner, 21.5 ns at slow. The crossing ss, 1.08 V,
       85 C gives 23.8 ns on the redrawn core.
   * - 4
     - Swing, loop gain and noise were not derived together.
     - high
     - 1.5 mA tail, loop gain near 3, tank resistance counted element by element.
     - Swing bench prints the minimum tail Vds; pnoise bench prints loop gain,
       noise factor and swing.
     - Swing and phase noise met at every corner, and swing under mismatch at
       tt. At slow the core holds 1.294 Vpp with 0.166 V across the
       tail, and the loop gain at the low end is 2.24.
   * - 5
     - Counter window spanned two clock domains, up to 7.6 counts of error.
     - high
     - Window is a gate of exactly 2^WIN CLK_REF cycles. Only the gate crosses
       into the DIV domain.
     - Counter testbench (benches/logic/counter_tb.sv) with START at many
       phases of CLK_REF and non-integer DIV ratios against the floor and
       ceiling of 2^WIN x T_REF x f_DIV; count bench at tt.
     - Met in CI: 276 checks with no failure, and the counting run within
       0.135 counts.
   * - 6
     - Counter hangs without DIV, and a reset while DIV is idle leaves DIV-domain
       flops unknown.
     - high
     - DONE owned by CLK_REF with a timeout 8 cycles after the window. RST_N
       clears both domains asynchronously with synchronised release.
     - Testbench cases with DIV dead before and during a window and a reset in
       the middle of a window; Icarus reset test (benches/logic/reset_tb.sv)
       with both clocks idle and with both running.
     - Met in CI: no failed check and no unknown output after either reset.
   * - 7
     - A symmetric oscillator in a silent simulator starts from round-off.
     - medium
     - Benches that start from EN inject a seeded trrandom noise current sized
       from a .noise run of the disabled tank, and fail when the injected
       current's rms is off its sized level. Other runs are kicked. Every bench
       fails when the amplitude has not passed 90% before its window.
     - Top bench without its noise source, and with two seeds. Model bench at
       every corner, from an EN edge and with EN high from time zero.
     - Both one-off runs made (below). Without its source the top bench fails.
       The core was found to start from the enable edge without the drive too.
       The model starts from an EN edge (90% in 4.4 to 5.1 ns) and from time
       zero at every corner in CI.
   * - 8
     - Buffer and prescaler only checked at the highest frequency.
     - medium
     - Top bench runs both tuning extremes and prints the worse ratio and larger
       current. Buffers sized for 0.3 Vpp per node at ss, 1.08 V.
     - Top bench at every corner in CI.
     - Met at every corner (15.9986 worst) and at the four crossings
       (doc/crossings.rst).
   * - 9
     - CI time was not budgeted.
     - medium
     - Kicked 20 ns core runs at 5 ps steps (about 4,000 time points), mismatch
       at typical only.
     - CPU time of each bench in the CI run, recorded in the README.
     - Recorded in the README from the CI run at commit 6cf0cb5: 8,079
       core-seconds of runs, 1,472 s on 8 cores for both sign-off
       configurations at once, and 1,572 s for the whole CI run (finding 21).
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
     - The band, startup, swing, carry, pnoise, top and count benches run on
       the extracted core with schematic buffer and detector loads. A
       configuration of kind analog judges the drawn core alone.
     - signoff/vco.toml with the core's layout key, and signoff/vco_core.toml.
     - Every core row met on the extracted core. DRC and LVS pass and the core
       holds 1.368 Vpp at worst in signoff/vco_core.toml.
   * - R3
     - The Verilog-A model never starts when EN is high from time zero, because
       its only start term follows ddt(V(EN)).
     - medium
     - The model must carry a small start current that decays with $abstime as
       well as the EN-edge term, and its bench must include EN tied high.
     - Model bench.
     - Met. The model carries a 10 uA start current that decays over 1 ns from
       time zero. The model bench runs codes 0, 5, 10 and 15 at both tuning ends
       with EN high from time zero and fails unless every run has settled
       before its window. Every corner passes in CI.
   * - R4
     - START undefined as level or edge, so a long START pulse opens a second
       window that clears the count.
     - medium
     - One rising edge of START gives one window and clears DONE. Further edges
       are ignored until DONE rises.
     - Smoke test case with START held for 40 CLK_REF cycles.
     - Fixed and covered by the smoke test.
   * - 10
     - The DC-coupled complementary stack cannot fit the supply. The tables give
       Vgs(N) + \|Vgs(P)\| = 1.35 V at ss, 1.08 V, -40 C, so the tail collapses
       and every core row fails at slow.
     - high
     - PMOS gates coupled from the opposite tank node through 0.7 pF MIMs and
       biased at VBP through 12 kohm rppd. NMOS pair at L 0.3 um sets the tank's
       common mode.
     - Swing bench printing the tail Vds and pnoise bench printing the loop
       gain at every corner, the crossings.
     - Met. Smallest tail Vds 0.166 V and low-end loop gain 2.24 at
       slow. Every crossing oscillates (doc/crossings.rst).
   * - 11
     - An .ic kick charges every coupling capacitor, so the varactor and PMOS
       gates start off their bias and the frequency of a short run is wrong.
     - high
     - Kicked runs start from the EN-high operating point with a 100 ps
       differential current pulse at the tank pins.
     - Band, swing, carry and pnoise benches kicked that way. The settling run
       (``make kick-settle``) holds code 0, VTUNE 0 for 300 ns at slow.
     - Met. The first settling run read the 12 to 20 ns window 0.13% low,
       because the gates and VBP take up the oscillation's bias over about
       40 ns. After a stiffer VBP and a band window from 20 to 28 ns the
       settling run reads -0.02% against the band window at the band's 10 ps
       step (doc/crossings.rst).
   * - 12
     - An open-loop VBP cannot hold the tail in saturation, and the enable
       switch sized for 1.2 V of drive drops 35 mV at slow.
     - high
     - VBP from a PMOS replica at the pair's density and a 0.25 V rppd drop, both
       fed from IREF. Tail twice as wide, switch 400 um.
     - Swing bench at slow and at the crossing ss, 1.08 V, 85 C with wcs
       passives. Stretch rows at 1.0 V.
     - Met. The crossing holds 1.154 Vpp with 0.190 V across the tail on the
       redrawn core.
       The stretch rows at 1.0 V are met on the extracted core.
   * - 13
     - The varactor's gate bias (0.75 VDD from an rhigh divider behind
       130 kohm, no capacitor) is noisy and follows VDD, and the phase-noise
       bench looked only at the band ends, where KVCO is small.
     - high
     - Two varactor sections on VSS-referenced biases VBA and VBB, each a diode
       fed by a mirror copy of IREF with a 0.5 pF MIM to VSS, behind 18 kohm rppd
       feeds; the knees are offset so that the KVCO peak stays within twice the
       mean.
     - pnoise bench: code 0 at 9 VTUNE points, .noise of the core and of the
       gates' common mode at the KVCO peak, pushing at three VTUNE points, with
       rows phase_noise_total, kvco_flatness, supply_pushing and bias_noise at
       every corner.
     - Total at the KVCO peak (estimate from .noise) -116.76, -118.43 and
       -114.73 dBc/Hz at tt, slow and fast, KVCO ratio 1.361, 1.731 and 1.379,
       met. Pushing 24.2, 50.1 and 10.3 MHz/V: missed at tt and slow. Bias
       noise 23.1, 18.0 and 38.0 nV/rtHz: missed at every corner. Both misses
       are in signoff/pending with three recorded attempts.
   * - 14
     - EN low does not put the macro to sleep: 0.67 mA at tt with EN low and
       IREF flowing.
     - high
     - EN gates every block: switches cut the core's bias copies and the VBP
       divider, each buffer holds its input at VSS under an open header, each
       TSPC stage pulls its output low and DIV comes from a NOR with ENB, and
       the detector's divider and followers are cut while a 4 Mohm keeper
       holds its gate bias. The detector stays biased whenever EN is high.
     - Sleep bench (the whole circuit runs, EN falls, the VDD current less
       IREF is read 1.0 to 1.5 us later), rows sleep_current (1 uA at tt),
       sleep_current_corners (10 uA) and sleep_div_low at every corner.
     - Met in the CI run at commit e07903e: 0.56, 0.34 and 1.84 uA at tt, slow
       and fast, DIV below 0.1 mV, against 799, 392 and 1,813 uA for the first
       release on the same bench.
   * - 15
     - The model's knee was never fitted: the model bench kept the default knee
       and checked only the VTUNE ends.
     - high
     - The model bench fits the knee at every corner from the shape runs at
       code 0 and checks a third point, code 0 at VTUNE = VDD/2.
     - Model bench, model_agreement row at every corner.
     - Met in CI (model row 0.071, 0.049 and 0.102 % at tt, slow and fast,
       worst of its three check points), with the fitted knee (centre 0.37,
       0.31 and 0.43 V) in the datasheet's model table.
   * - 16
     - The enable edge kicks both varactor gates by about 0.4 V through the
       coupling MIMs, and they relax with a time constant near 190 ns, which at
       the knee is about two bank steps.
     - high
     - Gate feeds of 18 kohm rppd on biases held by 0.5 pF MIMs, so that the
       gates settle with a time constant of about 11 ns.
     - settle bench from EN at code 0, VTUNE = VDD/2, 120 to 140 ns against
       180 to 200 ns, row enable_settling at every corner.
     - Met in CI: 0.0057, 0 and 0 % at tt, slow and fast (0 within the
       bench's printed resolution of 0.0004%), against 0.225, 0.208 and
       0.202 % for the first release.
   * - 17
     - Asleep, the buffers' self-bias resistors would carry about 10 uA each.
     - high
     - A pull-down holds the buffer's input at VSS and a header above the first
       inverter's PMOS opens, so that the resistor rests with both ends at VSS.
     - Sleep bench at every corner, and the planted fault buffer_sleep (the
       dummy-side buffer's EN tied to VDD), which must fail the sleep row.
     - Met and caught in the CI run at commit e07903e: the fault reads
       147 uA at tt against 0.56 uA without it.
   * - 18
     - Low current by switching tail gates would kill the oscillation when LP
       falls.
     - high
     - A 160 um PMOS in the drains of 10 of the 30 tail units opens when LP is
       high, and their gates stay on the reference diode.
     - lp bench at slow (LP rises and falls while the kicked core runs at code
       15, VTUNE 0, row lp_swing_edges), the swing and startup rows with LP
       high at slow, and make modes at every corner.
     - Met in the CI run at commit e07903e: 0.851 Vpp at its smallest across
       both edges, 0.917 Vpp settled in low current and 20.3 ns start-up, all
       at slow.
   * - 19
     - The knee rows first looked at code 8, and VTUNE set as a fraction of VDD
       would add about 60 MHz/V of false pushing.
     - high
     - KVCO, FM term, pushing and settling at code 0; pushing holds VTUNE in
       volts at 0, at the KVCO peak and at VDD.
     - pnoise and settle benches at code 0; tests/test_vcomeas.py checks the
       pushing figure on a known curve, the worst of unequal points in both
       orders, and missing and garbled logs.
     - Covered as planned; figures as in findings 13 and 16.
   * - 20
     - The FM and loading budgets left no room for resistor spread.
     - medium
     - Gate feeds in rppd, 18 kohm in three segments, so that the loading
       through the coupling MIM, about 2R/k^2, is about 22 kohm for both
       sections, 45 times the inductor's 483 ohm; VB's own noise budgeted at
       5 nV/rtHz.
     - pnoise bench's FM term at every corner, and at the crossings with wcs and
       bcs passives (doc/crossings.rst).
     - Total met at every corner and crossing, -113.86 dBc/Hz at the worse
       knee at worst on the redrawn core (ff, 1.32 V, 85 C, wcs passives;
       doc/crossings.rst); VB's own
       noise missed, as in finding 13.
   * - 21
     - The new benches would push CI past 30 minutes on 8 cores.
     - high
     - Sign-off budgeted at 11,000 core-seconds; tuning merged into pnoise;
       settle runs 200 ns; coarser steps where a recorded comparison allows.
     - CI's run-time table in core-seconds (README, Run time).
     - 8,079 core-seconds in the CI run at commit 6cf0cb5, and 9,883 with the
       second knee and the redrawn core in the CI run at commit da95ffe. With
       the sleep and low-current devices, the sleep and lp benches and the
       sleep fault, 12,559 in the CI run at commit e07903e, over the budget
       after three recorded attempts (design notes, Run time with the modes),
       and listed in signoff/pending.
   * - 22
     - The locked buffer rows name vco_buffer, and a drawn leaf called
       vco_buffer_core in its place would fail both rows at every corner with
       "the row is about vco_buffer".
     - high
     - The drawn leaf keeps the name vco_buffer, with FB and GATE as separate
       pins that every instance joins (core fixture, vco_top, the model's
       fixture, the buffer bench's start-up copy); vco_buffer_core is gone.
     - buffer_stability and buffer_startup on the extracted buffer in
       signoff/vco.toml and signoff/vco_buffer.toml at every corner.
     - Met in the CI run at commit db19cc9: phase margin 83.3, 79.0 and
       87.2 deg and start-up 0.98, 1.07 and 2.67 ns at tt, slow and fast in
       signoff/vco.toml, and the same margins with 0.99, 1.03 and 2.70 ns in
       signoff/vco_buffer.toml, which ends in SIGNOFF PASS.
   * - 23
     - Drawn finger by finger, the periphery would add about a fifth to every
       bench that holds the core, and the budget had no room for it.
     - medium
     - The periphery is drawn in few wide fingers (the detector's followers in
       4 fingers of 12 um, the buffer in single and double fingers, the
       prescaler in single fingers), and the README's run-time table carries
       the extracted leaves and each block's physical checks.
     - The run-time table of the CI run that lands the drawn periphery.
     - Drawn in few fingers: the buffer extracts as 23 devices, the detector
       as 90 (50 MOS, 6 MIM, 34 resistor segments) and the prescaler as 48.
       The CI run at commit db19cc9 spent about 14,040 core-seconds against
       12,559 before the periphery was drawn; the core's benches changed by -2
       to +32%, and the budget stays missed and listed in signoff/pending
       (README, Run time).
   * - 24
     - Band-end rows of the macro at tt alone cannot catch a wrong wiring
       capacitance in the core fixture, because at slow the band's top has
       about 48 MHz of margin, which 48 fF across the tank uses up.
     - medium
     - The macro's band ends become own rows at every corner, from a short
       kicked run of each on the whole extracted macro.
     - Macro band bench in signoff/vco_macro.toml at tt, slow and fast.
     - Not built yet: the macro is the next step, and signoff/pending lists
       it (drawn_macro). The drawn detector and buffer now put 24 and 4.4 fF of
       their own wiring on each tank node, and the band's top at slow is
       2.548 GHz in the CI run at commit db19cc9, with the top-level
       wires still the fixture's 9 fF estimate.
   * - 25
     - A check on ngspice's redefinition warning could never pass, because the
       sign-off drops a deck's own copies of listed cells; only a command
       bench's own decks could give ngspice a second copy.
     - medium
     - No such check. The model bench includes the sign-off's netlist before
       any file of its own, and fails a deck of its own that includes another
       file ahead of that netlist or defines a subcircuit.
     - Model bench on the drawn leaves; tests/test_model_bench.py checks the
       bench's decks and fails an include ahead of the netlist and a
       subcircuit of the bench's own.
     - Met in the CI run at commit db19cc9: the model bench ran on the drawn
       leaves at every corner with its decks in that order (model error
       0.080, 0.059 and 0.110 %).
   * - 26
     - The total phase noise was taken at the steepest of eight VTUNE steps
       only, while the two varactor sections' gate noises differ. At fast the
       bench read -114.7 dBc/Hz at section A's knee (0.25 V), and section B's
       knee at 0.80 V, nearly as steep, gives -112.8 dBc/Hz.
     - medium
     - The pnoise bench takes the Leeson estimate and the FM term at the
       steepest step below VDD/2 and at the steepest above it, each with its
       own bias-lift runs, and the row reads the worse total.
     - pnoise bench at every corner, rows phase_noise_total and its stretch;
       tests/test_vcomeas.py checks a two-knee known answer and the worse knee
       in both orders.
     - Covered as planned. In the CI run at commit da95ffe the worse knee reads
       -116.24, -118.55 and -113.10 dBc/Hz at tt, slow and fast, and the
       crossing at ff, 1.32 V, 85 C, wcs reads -113.86 dBc/Hz
       (doc/crossings.rst), so -108 is met everywhere and the -114 dBc/Hz
       stretch is printed as missed at fast and at that crossing.
   * - 27
     - The sign-off extracts capacitance only, and the drawn core lost about a
       quarter of its tank's parallel resistance to wiring: 474 to 344 ohm at
       code 0 and 377 to 289 ohm at code 15 at tt, with the swing falling from
       1.368 to 0.864 Vpp at tt and 1.294 to 0.753 Vpp at slow.
     - high
     - Via arrays and thick metal on every tank connection, wide varactor gate
       buses on via arrays, and a recorded comparison of a resistive with the
       capacitive extraction (tank impedance within 5%, swing within 10%).
     - ``make wiring``: the disabled tank's impedance and the swing bench on
       both extractions at tt, slow and fast, and the loss by net
       (tools/wiring.py, tests/test_wiring.py). Outside CI.
     - ``make wiring`` of 2026-12-25 on the redrawn core: impedance within
       4.61% and swing within 8.30% at every corner and band end, against
       26.2% and 41.8% on the landed core (design notes, Wiring resistance of
       the tank).
   * - 28
     - Datasheet omitted the swing dip and DIV upset at a band-code change,
       and misstated when win is sampled.
     - low
     - Count after a code change; hold win until the third clk_ref edge.
     - RTL read; no run.
     - Datasheet corrected.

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
