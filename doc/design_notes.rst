Design notes
============

Each failure met while the circuit was built is kept here with its cause and the
fix that was made. Figures are from the schematic at typical unless a note says
otherwise. The failed states under Slow corner (the first cut that did not start,
the dead core read as a late start-up) and the notes under Noise drive are from
the whole sign-off run of 2026-12-24 and the one-off runs listed in the design
review. The later notes under Slow corner, Layout, Whole circuit and Model,
and the last note under Detector, made on 2026-12-25, come from development
runs of the bench named in each note and from the CI runs of that day. The others come from development runs of the
bench or table script that each note names, made while the block was designed,
and were not run again for this page.

Core and tank
-------------

Kick across an ideal inductor
   A first oscillator with an ideal 3 nH inductor between VP and VN stopped at its
   initial point ("timestep too small") when started from ``.ic`` on VP and VN.
   The ideal inductor is a DC short, so the forced node voltages had no solution.
   The kicked benches use the tank tool's pi model, whose series resistance makes
   the initial point solvable.

Band too high in the first cut
   With 0.66 pF of fixed MIM the band ran from 2.28 to 2.88 GHz. The pair presents
   0.157 pF differentially (gm/ID tables), far below the plan's 0.45 pF, so the
   other parasitics left more room than budgeted. The fixed MIM was raised to
   0.80 pF, then set to 0.78 pF once the real buffer and detector loads replaced the
   stand-in capacitors. The tank tool, with the plan's figures for loads, bank and
   varactor, asks for 0.62 pF, so those parasitics are about 0.16 pF below budget
   in the schematic.

Frequency error of the integration method
   Gear integration at a 5 ps step read the frequency 0.22% low against a 1 ps
   reference, which is a quarter of the model agreement row. Trapezoidal
   integration at 5 ps reads 0.05% low at 40% of the time of Gear at 2 ps, so the
   oscillator benches use it, and the configuration no longer forces Gear.

Tail mirror headroom
   A 4 um / 0.5 um diode with a 30x tail kept only 1.30 mA at 0.2 V of tail Vds.
   Doubling the unit width lowered the diode's \|Vgs\| to 0.55 V and kept 1.36 mA
   there. The oscillating core holds 0.17 V of tail Vds at its highest setting.

Simulator
---------

Intrinsic and total gate capacitance
   PSP103's operating-point variable ``cgg`` leaves out the overlap and fringe
   capacitance: 4.9 fF against 14.2 fF from an AC run for a 10 um device. The
   gm/ID tables add ``cgsol`` and ``cgdol``, so that the tank budget uses the total.

Values lost between analyses
   ``destroy all`` between analyses also removed the vectors that carried the
   frequency and the mean bias to the next analysis, so ``alterparam`` read an
   empty value. The benches keep such values in control variables (``set``).

Noise analysis without an AC input
   ``noise`` aborted because its input source had no AC value. The benches give it
   an unconnected reference source with ``ac 1``.

Detector
--------

First detector too flat
   Followers at gm/ID 18 (50 uA) with 0.2 pF coupling gave 0.14 V/Vpp, because
   moderate inversion flattens the peak response. Weak-inversion followers
   (gm/ID 24, 48 um at 37.5 uA) with 1.18 pF coupling give 0.170 V/Vpp.

Slope target of 0.18 V/Vpp not reached at typical
   The follower bulk must sit at VSS, since the kit has no isolated sg13_lv NMOS,
   which caps the follower gain near 1/n (about 0.8). With a coupling ratio of
   0.96 the ceiling is 0.17 to 0.18 V/Vpp. The specification's 0.12 V/Vpp holds at
   every corner (0.158 at fast is the lowest). Moving the gate bias or lowering the
   current density gained under 0.005 V/Vpp.

Slow settling at the slow corner
   The resistor-referenced sink current halves at slow, and DET - DREF was still
   moving 1.5 mV in its window (about 20 ns into 11 pF). The sink current was
   raised, the gate-bias resistor cut from 100 to 30 kohm, and the window moved to
   105 to 120 ns. The drift is now 0.2 mV.

Averages past the end of a run
   A ``meas ... avg`` over a window past the end of a run that stopped early
   returned 0 with no error. The detector bench checks that the run reached its
   end time before it prints a figure.

Large swings not settled in the curve's run
   The detector bench was given five more drive levels, from 0.3 to 1.5 Vpp,
   for the datasheet's curve. At slow, DET - DREF was still moving by 1.2 mV at
   1.2 Vpp and 3.8 mV at 1.5 Vpp at the end of the 120 ns run, and the bench's
   1 mV settling check failed it (CI run of 2026-12-25, commit eaded5b). The
   check now binds the two levels of the slope row only. The other levels print
   their drift, and the datasheet marks the ones still moving.

Tank tool
---------

Tests blind at femtofarad scale
   pytest's ``approx`` has a default absolute margin of 1e-12, which hides errors in
   femtofarads. The tank tests give ``abs=0``.

Noise drive
-----------

Wrong rms from a trrandom current source
   A current source with a trrandom value, sized from .noise, drove the tank with
   an rms that did not follow its sigma, so the start-up time did not follow the
   tank's thermal noise. A unit Gaussian trrandom voltage feeding a
   transconductance of the .noise-sized value gives the expected rms. Each bench
   that starts from EN reads the transconductance's own current
   (``@gnoise[i]``) and fails when its rms is outside 0.9 to 1.1 of the sized
   level. A zero-volt source in series with the drive, tried first, stopped the
   counting run at 1 ns with "timestep too small" on its branch.

Whole circuit
-------------

Noise step on the enable edge
   The top bench stopped at slow at the enable edge (5 ns) with "timestep too
   small" on the supply branch. The noise drive's steps, every 10 ps from 4 ns,
   put a breakpoint exactly on the edge's. With the noise removed, with Gear
   integration, or with the edge moved by 5 ps the run went through. The noise
   steps now start 5 ps off the edge's grid, in the top and counting benches.

Counting run stopped on the extracted core
   The first CI run on the extracted core stopped the counting run at 300.6 ns
   with "timestep too small" on the supply branch, and the same deck stopped at
   270.3 ns in a copy of that run folder. Moving the noise drive's steps by 2 ps
   did not help, so the steps were not the cause. The counting run now uses Gear
   integration, which ran through in that copy with an error of 0.01 counts.
   The frequency error of Gear at these steps is common to the oscillator and
   to the count, which is compared with the frequency measured in the same run.

DIV window past the end of the run
   A run of the top bench with a second seed failed at the lowest-frequency
   setting: ten DIV periods after the second DIV edge from 70 ns end after
   150 ns at 2.2 GHz, so the last crossing was not found. The window now takes
   eight DIV periods from the first edge after 65 ns, which end by 131 ns, and
   counts 128 oscillator periods over the same span.

Counting run length
   With the 200 ns window opened on the fifth reference edge after START, DONE
   comes about 8 reference cycles later; the counting run lasts 445 ns so that
   DONE is seen with margin.

Buffer and prescaler
--------------------

Three inverter stages too few at the slow corner
   A buffer of three inverters had too little gain for 0.3 Vpp per node at ss,
   1.08 V and -40 C. Five tapered stages give rail-level output there.

Bias drift after the self-biased stage
   A DC-coupled chain after the self-biased inverter drifted with the stage's
   offset, and at ss, -40 C a 3.1 GHz input of 0.25 Vpp failed to toggle the
   output. The margin at 0.3 Vpp is thin, but in the crossing runs each buffer
   sees at least 0.61 Vpp (doc/crossings.rst), twice its sizing point.

TSPC toggle rate at the slow corner
   The first TSPC stage toggled only to 3.4 GHz at slow, against 3.1 GHz needed
   with little margin. Doubling the width of its clocked PMOS (xmp7) raised it to
   4.56 GHz.

No operating point at -40 C
   The buffer's operating point gave NaN at -40 C, with floating gates between
   capacitors. The option rshunt=1e12 gives every node a path to ground without
   loading the circuit.

Shorter whole-circuit run
   The top bench was cut from 150 to 110 ns, with its DIV window from 40 ns,
   to shorten the sign-off. At slow the swing from the enable edge was still
   falling, from 1.53 Vpp at 35 to 45 ns to 1.37 Vpp at 100 to 110 ns at code
   15, because VBP and the PMOS gates settle over about 100 ns, and the bench
   failed its 90% check. The ratio at code 0 also moved from 15.9988 to 15.9958
   as the buffer's delay drifted through the window. The run was put back to
   150 ns (signoff sim top at slow and fast, 2026-12-25).

Counter
-------

Inputs at time zero in Icarus
   Icarus saw the inputs from d_cosim at t = 0 without an event, so an RST_N that
   was low from the start did not act as an asynchronous reset. The count bench
   holds RST_N high at first and pulls it low at 1 ns.

Bridge time step
   XSPICE lowers trtol to 1 when a deck has A devices, which cost the analog part
   about 1.5 times the time points. The count bench sets ``xtrtol=7``, ngspice's
   default.

Slow corner
-----------

Core below its start condition at slow
   In the whole sign-off run of 2026-12-24 the core did not start from EN at ss,
   1.08 V, -40 C: 110 ns after the edge the amplitude was 0.8 mV at code 0 and
   0.5 mV at code 15. Kicked runs decayed, from 0.62 to 0.29 Vpp at code 15 with
   10 mV left across the tail, and the pnoise bench read a loop gain of 0.63 at
   the mean bias there. At the pair's current densities the gm/ID tables give
   Vgs(N) + \|Vgs(P)\| = 1.35 V at slow, more than the supply, so no sizing of the
   DC-coupled stack could fit. The PMOS gates are now coupled from the opposite
   tank node through 0.7 pF MIMs and biased at VBP through 12 kohm rppd
   resistors, VBP sits about 0.25 V below a PMOS replica at the pair's density,
   the NMOS pair moved to L 0.3 um, the tail doubled and the enable switch grew
   to 400 um. In development runs of the swing bench at slow (schematic,
   ``signoff sim signoff/vco.toml swing --corner slow --samples 0``) the core
   holds 1.34 Vpp at code 15, VTUNE 0 with 0.18 V across the tail, and the
   startup bench starts it from EN in 29 ns.

Kick on the coupling capacitors
   An ``.ic`` kick charges every coupling capacitor to the kick, so the varactor
   gates and the PMOS gates start far from their bias and relax over tens of
   nanoseconds. The band, swing, carry and pnoise benches now start from the
   EN-high operating point and kick the tank with a 5 mA, 100 ps differential
   current pulse, which gives about 0.4 V across it.

Frequency still moving in the band window
   A 300 ns run at code 0, VTUNE 0, slow, read 2.5085 GHz at its end against
   2.5053 GHz in the band run's window at 12 to 20 ns, 0.13% low. Runs with ideal
   gate resistors and ideal coupling capacitors drifted the same way, so neither
   device is the cause. The PMOS gates and VBP take up the oscillation's own bias
   (VBP rose from 0.153 to 0.184 V) through the 10 kohm drop resistor and its
   1.5 pF decoupling MIM with a time constant near 40 ns. The bias now runs at
   50 uA through a 5 kohm drop with 0.5 pF, and the band and carry windows open
   at 20 ns. The settling run (now ``make kick-settle``) then read 2.5065 GHz in the
   band window against 2.5083 GHz at 300 ns, 0.07% low.

Dead core read as a late start-up
   At slow the startup bench printed t90 = 37.7 ns for a core that never
   started, because 90% of a 0.8 mV noise floor is reached early. The post
   script took any amplitude above zero as oscillation. The startup and top
   figures now fail below 0.1 Vpp in the window, and a test feeds the 0.8 mV
   case in both settings.

Start-up without the noise drive
   With the noise drive removed, the core still starts from the enable edge in
   the startup and top benches, at tt. The edge's common-mode step is turned into
   a differential one by asymmetry that the circuit really has: the bank switches
   have unequal source and drain areas (ng = 4), and in the top cell one buffer
   drives the prescaler while the other drives a dummy load. The noise drive
   shortens t90 at code 15 from 13.7 to 10.8 ns and leaves code 0 at 5.4 ns. The
   benches keep the drive, so that t90 does not rest on that asymmetry alone.
   Their check then read only the unit source, so a drive removed from the deck
   went unseen and the top bench printed its figure. The check now reads the
   current that reaches the tank.

Layout
------

Bias row too wide for the side lines
   A first try at a stiffer VBP ran the bias at 100 uA with 16-finger sink
   devices. The wider bias row reached the Metal3 side lines, and DRC and LVS
   failed with EN shorted to IREF. The bias runs at 50 uA with 8-finger devices,
   which fit the row.

VBP strap short of the drop resistor
   With the shorter 5 kohm drop resistor its far end moved past the end of the
   bias row's VBP bus. LVS found VBP open at the resistor and DRC flagged the
   Via2 at the strap's end (V2.c1). The VBP strap on Metal2 now runs to the
   resistor's far end.

Extracted core too slow for CI
   Magic extracts every gate finger as its own transistor, so the first drawn
   core gave 436 transistors and the band run took about 37 s a setting against
   10 s on the schematic, with the same 5,627 time points. The whole sign-off
   on 8 cores took about 38 minutes. Every time point costs in proportion to the
   devices, so the fingers were widened: the pair to 10 um, the tail mirror to
   16 um, the enable switch to 20 um and the bias and varactor devices to
   12.5 um, with every W and L unchanged. KLU in place of the default sparse
   solver was slower on this netlist (46 s against 37 s a setting). The tail
   mirror and its copies were later cut to one 32 um finger a unit and the
   enable switch to 40 um fingers, which leaves 156 transistors in the extracted
   core with the sectioned varactor.

Band above its trim after extraction
   The extracted core read 4.3% lower than the schematic at the top of the band
   at slow (2.468 against 2.580 GHz), with about 0.11 pF more across the tank
   from the TopMetal2 tank lines, the pair's wiring and the per-finger devices.
   The fixed MIM was trimmed on the extracted core between the two crossings
   that bound the band, ff, 1.32 V, 85 C with wcs passives at the top and ss,
   1.08 V, -40 C with bcs passives at the bottom.

Kit PCells in two builds at once
   In the CI run of 2026-12-25 at commit eaded5b the bank and tail faults
   rebuilt the layout at the same time,
   and one build stopped because the kit's PCell library deletes
   bondpad_code_pre.py from the shared temporary folder while it loads. The
   layout script now gives the library a temporary folder of its own.

Tail gates open with single-finger units
   With one 32 um finger a tail unit, signoff extract of the core found the
   first unit of each mirror row with its gate on a net of its own. A narrow
   unit's gate via sits in the gap to its left, which for the first unit lies
   outside the row, where the IREF bus did not reach. The row buses now start
   at the first narrow unit's via.

Varactor gates short of their drops
   In the same extraction of the first sectioned varactor, the four varactor
   gates were open. Each gate bus extension ended 0.2 um on the axis side of
   its Metal3 drop's centre, so the drop's Via2 had no Metal2 under it. The
   extensions now run 0.2 um past the drop on the outer side.

CFIX top plate apart from VP
   The next extraction left CFIX's top plate on a net of its own. Its
   TopMetal1 strap from the VP coupling MIMs met CFIX only on the 0.04 um rim of
   TopMetal1 that the PCell draws beyond the MIM, and Magic did not join the
   two. The strap now reaches 1 um into CFIX, as the single-section drawing's
   strap did.

Mirror fingers past the LU.a distance
   The first DRC run of the redrawn core (signoff run signoff/vco_core.toml
   --only drc,lvs) flagged LU.a, P+ Activ in NWell more than 20 um from an
   NWell tie, on the upper part of both mirror rows and at the far end of the
   VBB copy, whose well was tied at one end only. The deck counts only a tie in
   the same well, so the lower row could not use the upper row's tie. The two
   rows now share one NWell with a further tie above the top row's buses, and
   the copy has a tie along its whole length.

Contact bars in the copy's well tie
   The next run failed CntB.a1, CntB.b, CntB.b2 and Cnt.b at the copy's end,
   where the new tie strip had been drawn over the end tie and their contacts
   merged into bars. The new strip now meets the end tie through Activ and
   Metal1 alone.

Model
-----

Model frequency below its resonance
   With C taken as 1/(omega^2 L) from each transistor run, the Verilog-A model
   ran 0.1% below the transistor frequency at the fit points at tt, from the
   harmonics of its tanh current and the 5 ps step. The model bench now runs the
   model once at the fit points and scales C0, Clsb and Cvar by the mean of
   (f_model / f_transistor)^2, and the limit currents by the swing ratio, before
   the check run. The fit points then agree within 0.025% and codes 5 and 10
   within 0.08% at every corner (signoff sim model, 2026-12-25).

Varactor knee fit on a flat grid point
   The knee search of make sweep divided by zero where both tanh terms saturate
   (a centre of -1 V with a 50 mV width). Such points are skipped.

Model bench short of its last crossing at slow
   The first CI run with the redrawn core stopped the model bench at slow:
   its transistor run at code 15, VTUNE 0 measures twelve periods from 10 ns
   in a 16 ns run, and at 2.154 GHz with the first crossing at 10.44 ns the
   thirteenth rising crossing fell at 16.01 ns. The run had passed before only
   because its first crossing came earlier. The transistor runs now last
   17 ns, with the amplitude and current windows unchanged, and the bench
   reads 0.062% at slow (development run, 2026-12-25). The same failure voided
   the bank fault's check, which needs the row to pass without the fault. That
   CI run also failed the lock check, because the locked limits of the
   buffer, detector, prescaler and macro had not been copied into signoff/;
   they are copied unchanged now, ahead of their configurations.

Run times of command benches
   tools/bench_times.py read each run's run.log and its command file, but a
   command bench (model, logic, flow) leaves command.log instead, so the CI run
   at commit eaded5b failed after its sign-off had finished. The script now
   times either kind of run.


Tuning network
--------------

The notes below come from the pnoise, settle and model benches of this
release, run one corner at a time with ``signoff sim`` on 2026-12-25. The
first-release figures are from the extracted core of commit 6cdedc3 under the
new benches. The experiments marked "schematic" ran on copies of the
project with the schematic core at typical, slow or fast.

First release at the knee
   Under the new benches the first release misses every tuning-network row.
   Its varactor bias, VB = 0.75 VDD from an rhigh divider behind 130 kohm
   feeds, follows the supply and relaxes for hundreds of nanoseconds after the
   enable edge. The repaired figures are in the next section's table.

   .. list-table::
      :header-rows: 1

      * - Figure, first release, extracted
        - tt
        - slow
        - fast
      * - Total phase noise at the KVCO peak, estimate from .noise, dBc/Hz
        - -111.01
        - -113.23
        - -109.92
      * - FM term at the KVCO peak, dBc/Hz
        - -111.61
        - -113.96
        - -110.53
      * - Gate common-mode noise, nV/rtHz
        - 25.4
        - 19.3
        - 29.4
      * - Noise of VB itself, nV/rtHz
        - 20.7
        - 20.9
        - 19.7
      * - KVCO peak / mean, MHz/V
        - 146.1 / 63.9
        - 146.5 / 64.3
        - 143.4 / 63.5
      * - KVCO peak ratio
        - 2.289
        - 2.278
        - 2.257
      * - Pushing at VTUNE 0 / peak / VDD, MHz/V
        - 14.8 / -83.9 / 24.6
        - -6.2 / -96.4 / 9.7
        - 22.3 / -77.4 / 30.3
      * - Settling error 120 to 140 ns against 180 to 200 ns, %
        - 0.225
        - 0.208
        - 0.202

First release and repaired tuning network
   The same benches on the first release (commit 6cdedc3, development runs) and
   on this release (the sign-off run that CI made on a clean clone at commit
   6cf0cb5), both on the extracted core. Phase noise figures are estimates from
   .noise.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Limit
        - First release, tt / slow / fast
        - This release, tt / slow / fast
      * - Total phase noise at the KVCO peak, dBc/Hz
        - at most -108
        - -111.01 / -113.23 / -109.92
        - -116.76 / -118.43 / -114.73
      * - KVCO peak over mean
        - at most 2
        - 2.289 / 2.278 / 2.257
        - 1.361 / 1.731 / 1.379
      * - Supply pushing, worst of three VTUNE points, MHz/V
        - at most 20
        - 83.9 / 96.4 / 77.4
        - 24.2 / 50.1 / 10.3
      * - Settling error after the enable edge, %
        - at most 0.1
        - 0.225 / 0.208 / 0.202
        - 0.0057 / 0 / 0
      * - Noise of a gate bias at 1 MHz, nV/rtHz
        - at most 5
        - 20.7 / 20.9 / 19.7
        - 23.1 / 18.0 / 38.0

   A settling error of 0 is within the bench's printed resolution of 0.0004%.
   Pushing and the bias noise are still missed; they are the open rows of
   signoff/pending, each with three recorded attempts.

Pushing at the VTUNE rails
   The supply pushing at VTUNE = VDD stayed near 25 to 30 MHz/V with VB fixed,
   so the divider was not its only source. Schematic runs at tt that held one
   part at a time on a fixed 1.2 V split the 37 MHz/V of that point: the bank's
   off-state terminal bias, tied to VDD through its drivers, gave +10.6 MHz/V,
   the buffer and detector loads -7.7 MHz/V, and the tail block about
   +33 MHz/V. VBP follows VDD one for one, so the PMOS pair's headroom and the
   swing follow it too (1.71 to 1.79 Vpp per 100 mV). The bank's terminal bias
   now comes from the VSS-referenced rail VBB.

Bias noise of mirror copies
   A diode-connected NMOS fed by a mirror copy of IREF gave 19 to 48 nV/rtHz
   at 1 MHz in a bias-only run at the three corners, because the copy's and the
   reference diode's current noise flows into the diode's 1/gm. An RC filter of
   about 100 kohm and 1.35 pF on the copies' gate made it worse (34 to
   120 nV/rtHz), since its corner sits near 1 MHz and the resistor's own noise
   reaches the gate. A diode fed by a 13 kohm rppd from VDD gave 7.5 to
   9.2 nV/rtHz, with 0.17 to 0.19 V/V of supply sensitivity.

Probe on a port read as an inner node
   The pnoise bench first read section B's bias as ``xcore.xvar.vbb``. VBB is a
   port of the varactor, so the node of that name did not exist, ngspice made
   a new floating node, and the bench printed zero bias noise. The bench now
   reads the core net ``xcore.vbb``, and the post script fails when a section's
   bias is under 0.1 V or its noise is zero.

Two sections on VSS-referenced biases, drawn
   The varactor was split into two halves with their own coupling MIMs and
   6 kohm rppd feeds. Section A sits on VBA, a 4 um / 1 um diode fed by
   13 kohm from VDD, and section B on VBB, a 2.4 um / 2 um diode fed by two
   tail units, whose VBB rises from 0.87 V at slow to 0.96 V at fast. The
   bank's terminal bias moved to VBB. On the extracted core (development runs,
   2026-12-25, commit 064069e) the settling error fell to 0.006% and the KVCO
   ratio to 1.90 at tt, 2.02 at slow and 1.74 at fast, with pushing of 14.4,
   19.7 and 19.3 MHz/V, the total at the KVCO peak -115.2, -115.6 and
   -112.3 dBc/Hz, and VBB's noise 40, 32 and 49 nV/rtHz. The ratio misses at
   slow, because VBB must stay about 0.2 V below the 1.08 V supply, which
   holds the upper knee near 0.35 V there.

Biases from IREF copies, VBP on a divider (attempt 2)
   VBA now comes from one tail unit's PMOS copy of IREF into the 4 um / 1 um
   diode, which moves 0.02 V per volt of VDD against 0.17 V/V from the 13 kohm
   feed, and VBB from a 128 um copy at L 1 into the 2.4 um / 2 um diode, which
   lifts VBB to 0.94 to 1.00 V at slow and the upper knee away from the lower
   one. VBP follows VDD at about 0.46 V/V through a rppd divider to VSS. On the
   extracted core the KVCO ratio fell to 1.331, 1.670 and 1.394 at tt, slow and
   fast, and the total at the KVCO peak to -116.50, -118.70 and -114.84 dBc/Hz,
   but pushing at slow rose to 44.4 MHz/V at the KVCO peak, because the 128 um
   copy keeps only about 0.1 V at slow and VBB follows VDD there. The bias
   noise stayed at 18 to 38 nV/rtHz. Its record is "Tuning network, attempt 2"
   in doc/attempts.

VBB lowered at slow (attempt 3)
   A schematic sweep of VBB at slow (half the copy, a wider diode, and steps
   between) traded pushing against the KVCO ratio: at VBB 0.80 V pushing fell to
   22.3 MHz/V with the ratio at 2.13, and at 0.92 V it was 44.1 MHz/V at 1.83.
   The tail has only 0.19 V at slow, so the amplitude follows VDD and gives
   -15 to -21 MHz/V at the VTUNE rails by itself; even a VBB that did not move
   would leave about 21 MHz/V at the knee. No VBB level meets both rows, so
   the design keeps attempt 2's biases and supply pushing at slow stays in
   signoff/pending with three recorded attempts, as does the bias noise.
   Its record is "Tuning network, attempt 3" in doc/attempts, beside that of
   attempt 1.

Gate-feed loading
   The 6 kohm feeds were sized for noise and settling alone. Through the 0.4 pF
   coupling MIM, with k = Cc/(Cc + Cgate) up to 0.91 where the section is at its
   smallest capacitance, each section's pair of feeds puts about 2R/k^2 =
   14.5 kohm across the tank, and the two sections 7.3 kohm, only 15 times the
   inductor's 483 ohm parallel resistance at 2.4 GHz (tank tool report), where
   the plan asks for 30. Each feed is now three 6 kohm rppd segments in series,
   folded over three rows (18 kohm, about 22 kohm for both sections, 45 times),
   so the core grew from 449.4 to 454.8 um in height. The gates' time constant
   rises to about 11 ns, still short against the settle bench's 120 ns, and
   the feeds' own noise common to the two gates to about 13 nV/rtHz at 85 C. In
   a pnoise run at fast on the extracted core (development run,
   2026-12-25) the swing rose from 1.559 to 1.594 Vpp, the bench's loop gain
   from 2.54 to 2.65 (the smaller band end's from 2.06 to 2.10), the Leeson
   estimate from -117.63 to -117.86 dBc/Hz and
   the total at the KVCO peak went from -114.84 to -114.73 dBc/Hz. At tt the
   KVCO peak then fell on section B's knee at VTUNE 0.525 V, where pushing reads
   -24.2 MHz/V. An 80 ns run there (ngspice run by hand on a copy of that
   pnoise run's deck and extracted netlist, 2026-12-25) read -22.1 MHz/V from a
   window at 70 ns, against -24.2 from the bench's window at 12 ns: VBB, and with it section B's
   gates, moves 0.44 V per volt of VDD at tt, so the pushing is the circuit's
   and not the bench's. The frequency in the 12 ns window was within 0.42 MHz of
   the 70 ns one with the 18 kohm feeds, and within 0.29 MHz with the 6 kohm
   feeds at fast, so the longer time constant does not call for a later window.

A planted fault whose sections became twins
   The first planted fault tied section B's gate feeds to VBA. Both sections
   were then identical, netgen matched their gate nets only by symmetry, and
   the extracted netlist carried no name for them; the pnoise bench's probes on
   ``xcore.xvar.gpb`` read a new floating node, and its post failed with zero
   gate noise and no figure, so the flatness row was not measured rather than
   missed. The fault now shortens VBB's diode to L 0.2 um (a slip for 2), which
   keeps the sections distinct: VBB falls toward VBA and the schematic's KVCO
   ratio at tt reads 2.436. In the CI run at commit 6cf0cb5 the fault reads
   2.38 to 2.66 on the extracted core. The short diode also leaves a Metal2
   notch that DRC flags; the fault run judges only the flatness row.

Phase noise at both knees
   The two sections' gate noises differ (28 and 40 nV/rtHz at fast), so the
   total at the steepest step alone can miss the worse knee. The pnoise bench
   now takes the Leeson estimate and the FM term at the steepest step below
   VDD/2 and at the steepest above it, each with its own bias-lift runs, and
   the row reads the worse total. The KVCO peak, its ratio and pushing's middle
   point stay at the steepest of all eight steps. This adds one noise run and
   two bias-lift runs, 23 transients of 20 ns in all. In pnoise runs on the
   extracted core (development runs, 2026-12-25) the fast corner read
   -114.73 dBc/Hz at the low knee (0.2475 V, 79.9 MHz/V) and -113.05 dBc/Hz at
   the high knee (0.7425 V, 78.4 MHz/V), where section B carries 64.9 MHz/V
   of KVCO, so the total moved from -114.73 to -113.05 dBc/Hz and misses the
   -114 dBc/Hz stretch. The slow corner read -118.43 at the low knee (0.3375 V)
   and -119.33 at the high knee (0.6075 V), so its total is unchanged. The
   fast run took 412 s against 366 s before.

   On the redrawn tank path, the CI run at commit da95ffe reads the totals
   below, against -116.76, -118.43 and -114.73 dBc/Hz at the single steepest
   step in the CI run at commit 6cf0cb5. The fast corner misses the -114 dBc/Hz
   stretch at its high knee, where section B's gates carry 38 nV/rtHz.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Low knee, dBc/Hz at V
        - High knee, dBc/Hz at V
        - Row's figure
      * - tt
        - -116.71 at 0.525
        - -116.24 at 0.675
        - -116.24
      * - slow
        - -118.55 at 0.3375
        - -119.48 at 0.6075
        - -118.55
      * - fast
        - -114.98 at 0.2475
        - -113.10 at 0.7425
        - -113.10

Run time of the new sign-off
   With the pnoise and settle benches added, an estimate from the benches'
   single runs put the sign-off near 12,400 core-seconds, over the plan's
   11,000. Each change of step below was compared with the finer step at one
   corner on the extracted core (development runs, 2026-12-25, copies of
   commits 6e98f31 and f78c13c run with ``signoff sim`` at about eight runs on
   eight cores),
   and kept only where no figure moved by more than a tenth of its margin. The
   measurement windows are unchanged. Where a bench's noise drive steps at the
   new time step, its sized level follows (sigma from the density over twice
   the step).

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Finer / coarser step
        - Seconds, finer / coarser
        - Figures, finer / coarser
        - A tenth of the margin
      * - band, slow at 1.08 and 1.0 V
        - largest step 5 / 10 ps
        - 1,232 / 763
        - highest frequency 2.57539 / 2.57123 GHz (1.0 V: 2.57772 /
          2.57352); lowest 2.15058 / 2.14812 GHz; overlap 1.0357 / 1.0352
          steps
        - 5.5 MHz; 21 MHz; 0.070 steps
      * - startup, slow
        - noise and step 10 / 20 ps
        - 330 / 186
        - t90 22.04 / 21.48 ns
        - 7.8 ns
      * - top, tt
        - noise and largest step 10 / 20 ps
        - 474 / 290
        - f_osc / f_DIV 15.9996 / 15.9998; supply current 2.4669 /
          2.4674 mA
        - 0.00096; 0.153 mA
      * - settle, slow
        - noise and step 10 / 20 ps
        - 348 / 222
        - settling error 0.00547 / 0.00587 %
        - 0.0095 %
      * - carry, tt, 10 mismatch samples
        - largest step 5 / 10 ps
        - 706 / 482 (CPU, three at once)
        - worst overlap 1.3134 / 1.3081 steps
        - 0.098 steps
      * - swing, slow, with 10 mismatch samples
        - largest step 5 / 10 ps
        - 273 / 176 (CPU)
        - swing 1.2937 / 1.2937 Vpp; worst sample 1.2881 / 1.2883 Vpp; tail
          Vds 0.1657 / 0.1659 V
        - 0.069 Vpp
      * - pnoise, fast
        - largest step 5 / 10 ps
        - 436 / 467
        - no time saved, so the bench keeps 5 ps
        -

   The band bench at 10 ps reads every code 0.12 to 0.16% low against 5 ps, a
   bias of the trapezoidal step that lowers the highest frequency by 4.2 MHz at
   slow, within a tenth of its 55 MHz margin there; the margins at tt and fast
   are larger.

Wiring resistance of the tank
-----------------------------

The notes below come from ``make wiring`` and from development runs of its two
configurations (wiring/capacitive.toml and wiring/resistive.toml) at one corner
with ``signoff sim``, on 2026-12-25. ``make wiring`` extracts the core once with
capacitance only, as the sign-off does, and once with the resistance of its
wiring too (Magic through signoff, parasitics "rc"). On each netlist it runs
the disabled tank's impedance (benches/tank.sp) and the swing bench at tt,
slow and fast, and tools/wiring.py prints the power lost in each net's wiring
at resonance and the two netlists side by side.

Tank wiring of the landed core
   ``make wiring`` on the core as landed at commit a02c6e2 found the wiring
   taking about a quarter of the tank's parallel resistance. Impedance is the
   disabled tank's real part where its phase crosses zero, and swing and
   frequency are the swing bench's at each band end (code 0 at VTUNE = VDD,
   code 15 at VTUNE 0).

   .. list-table::
      :header-rows: 1

      * - Corner, band end
        - Impedance, C / RC, ohm
        - Drop
        - Swing, C / RC, Vpp
        - Drop
        - Frequency, C / RC, GHz
      * - tt, high
        - 487.5 / 379.0
        - 22.2%
        - 1.608 / 1.163
        - 27.7%
        - 2.6329 / 2.6065
      * - tt, low
        - 367.8 / 273.0
        - 25.8%
        - 1.368 / 0.863
        - 36.9%
        - 2.2149 / 2.1854
      * - slow, high
        - 491.6 / 376.2
        - 23.5%
        - 1.587 / 1.106
        - 30.3%
        - 2.5670 / 2.5467
      * - slow, low
        - 353.8 / 261.3
        - 26.2%
        - 1.294 / 0.752
        - 41.8%
        - 2.1473 / 2.1177
      * - fast, high
        - 487.9 / 384.2
        - 21.3%
        - 1.593 / 1.151
        - 27.7%
        - 2.7084 / 2.6762
      * - fast, low
        - 382.8 / 285.6
        - 25.4%
        - 1.385 / 0.889
        - 35.8%
        - 2.2934 / 2.2617

   At tt the wiring took 22.4% of the tank's power at code 0 and 25.9% at
   code 15. At code 0 VN lost 12.8% and VP 6.7%, mostly in single cuts: the
   coupling MIMs' top plates met the lines through one TopVia2 each (1.1 ohm)
   and CFIX's bottom plate met VN through one TopVia1 (2.2 ohm), and these
   carry the largest capacitors' current. The PMOS gates' coupling paths took
   1.5%. At code 15 the bank's units took 7.5% over their 30 nets, through
   single Via2 to Via4 stacks of about 27 ohm between each unit's MIM and its
   0.3 um Metal2 feed, and the four varactor gate nets took 4.4%, through
   0.4 um Metal2 buses and single-cut stacks of 66 to 171 ohm.

Tank path redrawn
   Each step below was judged by the loss script on the tank bench at tt. The
   figure is the wiring's share of the tank's power at code 0 and code 15.

   .. list-table::
      :header-rows: 1

      * - Change
        - Wiring share, code 0 / code 15
      * - Landed core
        - 22.4 / 25.9%
      * - Coupling MIMs' top plates on TopVia2 arrays under the lines, CFIX's
          bottom plate on a column of TopVia1 beside it
        - 12.4 / 21.0%
      * - Pair drain buses, PMOS coupling MIMs and bank MIMs on via fields
          from Metal2 or Metal5 to the lines, bank feeds doubled on Metal4
          strips, lines 8 um wide
        - 6.2 / 10.9%
      * - Varactor gate buses 1 um wide, each gate strip on Via1 and Via2
          arrays with a 0.8 um riser, drops reaching under the coupling MIMs'
          bottom plates on via fields
        - 5.6 / 7.7%
      * - A poly contact between gates where they stand 0.7 um apart
        - 5.6 / 7.5%
      * - TopMetal1 strap under each line on TopVia2 arrays, broken around the
          bank's dummy MIMs
        - 5.3 / 7.2%
      * - Pair drain bands 2.5 um tall, drain risers 0.7 um with two columns
          of vias, VP and VN buses 2 um
        - 5.1 / 7.0%
      * - Varactor in four 6.25 um fingers a section, lines 14 um wide
        - 4.5 / 5.7%
      * - CFIX's top plate and the VP strips lifted onto TopMetal2, its bottom
          plate joined to VN above and below the MIM as well
        - 3.1 / 4.8%
      * - TopMetal1 strap widened to 14 um away from the pair, varactor gate
          buses 1.6 um
        - 3.0 / 4.6%

   Two changes were tried and taken back. Bank Metal4 strips 5.3 um tall left
   the loss as it was but added capacitance on the bank's inner nodes, which
   the off switches leave across the tank at code 0, and lowered the top of
   the band by 18 MHz at tt. The bank switch in four fingers saved 0.13% of the
   power at code 15, too little for a change of the bank's schematic.

   On the resistive netlist the swing fell further than the impedance, 10.6%
   at tt and 13.2% at slow at code 15 with the impedance down 7.0%. The tail
   drew its 1.5 mA through a 0.3 um Metal3 side line and one Via3 from VDD, and
   its drains reached the enable switch through another 0.3 um line, which cost
   about 30 mV of the tail's headroom at slow. Each mirror row's sources now
   take VDD from the spine on a via field, and the TAIL and CS lines are 0.8 um
   wide with two columns of vias, which brought the swing's drop at slow to
   9.4% before the last two steps.

Fixed MIM re-trimmed
   The wider wiring added about 50 fF across the tank, and the capacitive
   netlist's band top at slow fell from 2.568 to 2.518 GHz on the swing bench,
   under the specification's 2.52 GHz. The tank tool's parallel RLC of the
   inductor gives 1.323 pF of total tank capacitance at 2.518 GHz and 1.272 pF
   at 2.568 GHz, and with the wcs MIM density of 1.65 fF/um2 that asks for
   about 31 um2 less of CFIX. Trims checked on the swing bench at slow took
   CFIX from 21.5 to 20.75 and 20.65 um, and to 20.5 um after the layout's
   last two steps had added about 9 fF more. That gives 2.5694 GHz at the top
   and 2.1542 GHz at the bottom of the band at slow, against 2.5670 and
   2.1473 GHz before the redraw.

Tank wiring after the repair
   ``make wiring`` on the redrawn core meets the budget at every corner and
   both band ends, with the tank impedance within 4.61% and the swing within
   8.30% of the capacitive netlist's (slow, code 15 for both). Run again on
   a clean clone at commit da95ffe, ``make wiring`` took 194 s on eight cores
   and printed the same table, with the worst swing drop at 8.31%.

   .. list-table::
      :header-rows: 1

      * - Corner, band end
        - Impedance, C / RC, ohm
        - Drop
        - Swing, C / RC, Vpp
        - Drop
        - Frequency, C / RC, GHz
      * - tt, high
        - 487.3 / 473.5
        - 2.8%
        - 1.608 / 1.544
        - 3.9%
        - 2.6299 / 2.6242
      * - tt, low
        - 367.8 / 350.9
        - 4.6%
        - 1.367 / 1.275
        - 6.7%
        - 2.2187 / 2.2124
      * - slow, high
        - 492.6 / 478.6
        - 2.8%
        - 1.589 / 1.512
        - 4.9%
        - 2.5694 / 2.5648
      * - slow, low
        - 354.4 / 338.1
        - 4.6%
        - 1.296 / 1.188
        - 8.3%
        - 2.1542 / 2.1476
      * - fast, high
        - 486.9 / 472.9
        - 2.9%
        - 1.591 / 1.528
        - 3.9%
        - 2.6991 / 2.6923
      * - fast, low
        - 381.9 / 364.3
        - 4.6%
        - 1.382 / 1.293
        - 6.5%
        - 2.2934 / 2.2867

   At tt the wiring takes 3.0% of the tank's power at code 0 and 4.6% at
   code 15. VN and VP take 1.1 and 0.9%, the bank's units 1.2% over their
   30 nets at code 15, the varactor gates 0.9% and the PMOS gates 0.6% at
   code 0. The first run of ``make wiring`` on the redrawn core, before the
   last step of the table above, read 5.03% at fast, code 15, over the
   budget.

DRC of the redrawn tank path
   The kit's deck and the kit-rule script failed on the way, each time on a
   rule that the new wide shapes brought in. CFIX's Metal5 strip came 0.35 um
   from a coupling MIM's bottom plate, under M5.f's 0.6 um beside a plate over
   5 um wide, so the strip stops 1.2 um short of the plate and carries one
   column of TopVia1. Via arrays of more than 3 by 3 cuts need 0.29 um between
   columns (V1.b1, Vn.b1), which the layout script's cut filler now keeps. A
   via field at the bank drop reached below its Metal3, and the Metal3 drop on
   the source side came 0.2 um from the ground trunk (M3.b, and M3.e in the
   kit-rule script). The TopMetal2 sheet over CFIX first came 1.65 um from the
   VN bars, under TM2.b's 2 um, and merged with the line into a shape wider
   than the 30 um that Slt.c.TM2 allows without a slit; it now stops at
   CFIX's own height. The PMOS gate's new TopMetal1 pad left a 1.24 um notch
   to its MIM's plate (TM1.b) and now runs into the plate.

Sleep and low-current modes
---------------------------

The notes below come from ``signoff sim`` runs of the sleep, lp, swing and
startup benches on 2026-12-25. Each names its netlist.

Sleep current of the first release
   Before any sleep gating, the sleep bench (benches/sleep.sp: the whole
   circuit runs from a kick, EN falls at 20 ns, and the VDD current less the
   reference pin's is read 1.0 to 1.5 us later) read 799 uA at tt, 392 uA at
   slow and 1,813 uA at fast, on the extracted core of commit 7d77a68 with
   schematic buffers, prescaler and detector (``signoff sim signoff/vco.toml
   sleep --corner tt,slow,fast``). Each self-biased buffer sat at its trip
   point, the detector stayed biased, and the VBP replica, its sink copy and
   both varactor bias copies kept drawing. At fast DIV rested at 1.31 V, so the
   prescaler's state asleep was left to chance.

Core asleep
   A switch in the source of each NMOS diode that an IREF copy feeds (the
   VBP sink's diode and its matched sink, and both varactor bias diodes) cuts
   each copy, because the copy then holds its node at VDD with no current. A
   switch in the drain of a copy would not serve: its source sits at the
   diode's 0.5 V, where neither an NMOS nor a PMOS switch turns on at slow. A
   PMOS switch above the replica cuts the VBP divider, so VBP rests at VSS.
   The core alone (schematic, EN falling at 20 ns) then drew 0.14 uA at tt,
   0.10 uA at slow and 0.61 uA at fast beyond IREF.

Low current
   LP opens a 160 um PMOS in the drains of 10 of the 30 tail units, whose
   gates stay on the reference diode. On the schematic core at slow the swing
   bench read 1.320 Vpp in normal mode and 0.956 Vpp with LP high, and the
   startup bench from the sleep state read 14.5 ns and 17.2 ns. The lp bench
   read 0.888 Vpp at its smallest, 5 ns after LP rose, and 0.949 Vpp settled in
   low current. When LP falls the swing rises back within 3 ns, because the
   idle units' drains sit at VDD and only add charge to the tail node.

Core redrawn for the new devices
   The 20 normal and 10 low-current tail units are interleaved in the two
   mirror rows (ten and five a row), with the reference diode near the middle
   of the first. The low-current switch sits between the two halves of the
   enable switch and shares its TAIL band. The first TAIL and TAILB wiring lost
   about 12 and 10 mV between the units' drains and the switches on the
   resistive extraction at slow, where the tail has 0.17 V of headroom. Wider
   Metal3 lines, a strap over the switch's source band and a Metal2 bridge to
   the low-current switch's drains brought both to about 4 mV. The sleep
   switches of the VBP bias sit beside their diodes in the bias row, and those
   of the varactor biases in a small row beside the bias copies, reached by a
   new EN line under the VP line. The core grew from 458.2 to 467.0 um in
   height (33,620 um2 from LVS), with every tank connection kept as it was.
   DRC, LVS and the kit-rule script are clean. The planted faults' hunks were
   regenerated, and the tail fault now keeps 5 of the 20 normal units and 3 of
   the 10 low-current units.

Sleep gating of the periphery
   With only the core gated, EN low left 452 uA in the whole circuit at tt,
   90 uA at slow and 1,392 uA at fast (sleep bench, schematic throughout),
   because each self-biased buffer sat at its trip point and the detector
   stayed biased. Each block now makes its own ENB. A buffer holds FB at VSS
   and opens a 16 um header above the first inverter's PMOS, so that the
   120 kohm resistor holds B at VSS with no current and OUT rests low. The
   header drops 11 mV at tt and 27 mV at fast and costs at most 1.4 degrees of
   the loop's phase margin. Each TSPC stage pulls its OUT low, which leaves X
   and Y high with no device in conflict while its clock is low, and DIV comes
   from a NOR of Q16 and ENB. The detector's test-mode gates take TM AND EN,
   so that DET and DREF are released asleep with TM high too.

Detector bias after the enable edge
   The first gating cut the detector's divider at VDD, so that VB and the
   follower gates rested at VSS. VB then came back through the divider's
   50 kohm into the 3.5 pF of the three gate networks, and reached only 0.53 V
   100 ns after EN rose at tt, against 0.80 V settled (a deck of the detector
   alone, driven by a 1.2 Vpp tank whose common mode steps from 0 to 0.5 V at
   the edge). A divider of a quarter of the resistance brought VB to 0.70 V at
   100 ns and settled DET - DREF no sooner at slow. The divider is now cut at
   both ends, and a keeper divider of 4 Mohm (0.3 uA at tt) holds VB and the
   gates at 2/3 VDD asleep, while a header cuts the followers' drains. The
   tank's common-mode step at the edge still lifts VB to about 1.0 V, as it
   did before any gating. DET - DREF is then within 0.3 mV of its settled
   value 200 ns after the edge at tt and 1 mV at fast, but 39 mV high at slow
   after 200 ns and 36 mV after 400 ns, so a tester reads the detector at
   least 1 us after EN rises.
   The sleep bench (extracted core, schematic periphery) reads 0.56, 0.34 and
   1.84 uA at tt, slow and fast with the keeper, and the detector bench's
   slope is 0.1549 to 0.1808 V/Vpp, met.

Run time with the modes
   The CI run at commit f8f2223 spent 10,208 core-seconds on the rows of
   signoff/vco.toml, 103 on signoff/vco_core.toml and 3,180 on the six planted
   faults, 13,491 in all against the plan's 11,000, and took 3,101 s on eight
   cores. A swing run at tt alone took 26 s, against 20 s at commit 7d77a68 on
   the same machine. On the schematic the core's new devices added about a
   tenth to a run's time and the periphery's sleep devices about a fifth
   (9, 10 and 12 s for the old circuit, the new core with the old periphery,
   and the new circuit), because every bench that holds the core also holds
   both buffers, their loads and the detector. Three attempts were made to win
   the time back, each at one corner on the extracted core (``signoff sim``,
   2026-12-26):

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Run time, s
        - Figures
        - Kept
      * - reltol 1e-3 in the startup deck's control section, slow
        - no faster: 4.3 CPU minutes into the run against 252 s for the whole
          run with 1e-4, stopped there
        - not read
        - no
      * - Noise steps of 50 ps instead of 20 ps in the startup, top and settle
          benches
        - startup slow 169 / 252 and 157 / 248 with LP high, top tt 266 / 384,
          settle tt 150 / 240
        - t90 16.53 / 15.73 ns and 20.25 / 18.99 ns with LP high (a tenth of
          the margin is 8.4 ns); div_ratio 16.0009 / 16.0004 (0.00096);
          idd 2.4631 / 2.4632 mA; settling error 0.00576 / 0.00575 % (0.0094)
        - yes
      * - Top bench's largest step 50 ps instead of 20 ps, with the 50 ps noise
        - 263 / 266
        - div_ratio 16.0009, idd 2.4631 mA, as the row above
        - no, no time saved

   The settled frequency of the settle bench moved from 2.6090 to 2.6051 GHz
   with the coarser noise steps, because the truncation error then sets a
   larger step, while the settling error between its two windows moved by
   0.00001 %. The other benches hold no noise source, and their steps were
   already compared in the first release. The 50 ps steps are expected to save
   about 1,000 core-seconds. The CI run at commit e07903e, with them, spent
   9,377 core-seconds on the rows, 112 on the drawn core and 3,070 on the
   faults, 12,559 in all, and took 2,869 s on eight cores. The sign-off stays
   over the budget, and signoff/pending lists it with that figure.

Wiring after the redraw
   ``make wiring`` at commit e02765d (2026-12-26) keeps the impedance drop
   within 4.41% and the swing drop within 7.99% at every corner and band end,
   against 4.61% and 8.31% before the redraw (table in the README, Wiring
   resistance). The disabled tank's impedance itself fell by about 40 ohm at
   each corner, to 446 ohm at tt, code 0, in both netlists alike: the tank
   bench holds EN low, and each sleeping buffer now holds its input at VSS
   through its 2 kohm pull-down behind the 0.25 pF coupling MIM. The running
   tank does not see that load. A run of the same target on the redrawn core
   with the periphery before its sleep gating read 486.7 ohm there and drops
   of 4.68% and 8.03%.

Model with LP
   Once the model read LP, the EN-edge start term written as
   ``-cedge * ddt(V(en, vss))`` lost its kick in OpenVAF's output, and the
   model's start-up from an EN edge at tt went from 4.33 to 8.58 ns. Written as
   ``-ddt(cedge * V(en, vss))``, the same equation, it returned to 4.33 ns, and
   the model bench's tests now fail an edge start slower than 7 ns. With LP
   high the transistors' frequency rises with the smaller swing (2.8159 against
   2.7877 GHz at code 0, tt), which the model's fixed capacitance does not
   follow, so its frequency error at the two low-current points is about 0.8 to
   1.0%. The model row keeps its check points in normal mode.

Drawn periphery
---------------

The notes below come from development runs of 2026-12-26, made while the
buffer, the detector and the prescaler were drawn (``signoff run`` of each
block's own configuration, ``signoff extract`` and ``signoff sim`` of single
benches at one corner), and from the runs that each note names.

Shared drawing module
   The kit PCells, via arrays and stacks, ties, pin labels, the transistor
   class and the row helper moved from the core's script into layout/draw.py.
   The core's GDS written before and after the move was flattened with gdstk
   and compared polygon by polygon on every layer and label by label, and no
   shape differed. The core then passed DRC, LVS and the kit-rule script again.

Buffer's PMOS source shorted to VDD
   The buffer's first inverter column tied its PMOS source to VDD like every
   other stage, but xp1's source is the sleep header's drain (PS). LVS found PS
   merged into VDD. The first stage now leaves its PMOS sources to the PS strap.

Buffer's input tap on the tank
   Drawn over the full height of the coupling MIM (14 um), the TopMetal2 tap on
   IN gave 5.5 fF to VSS on each tank node. A 4 by 6 um tap gives 4.4 fF, most of
   it the MIM's own bottom plate.

Buffer's chain too slow at the swing floor
   With the buffer drawn in single fingers, the prescaler bench at slow, driven
   with 0.6 Vpp differential through 50 ohm, stopped dividing at 2.6 GHz. At
   ss, 1.08 V and -40 C the self-biased first stage runs at about 9 uA near
   threshold, its gain at 3 GHz falls to about 1.3, and the DC-coupled stages
   after it drift off their trip points until the fourth stage no longer
   toggles (node D between -0.06 and 0.33 V against a 0.54 V trip point). The
   single fingers had put a whole drain junction on B and C. With two fingers
   on xp1, xn1 and xp2, each sharing its drain, and every drain contacted at its
   inner end only, the drawn buffer divides at 0.6 Vpp up to 2.8 GHz at slow
   (2.85 GHz reads 16.013) and at 3.1 GHz with 0.8 Vpp. The first two-finger
   drawing, with full-length Metal2 drain strips, reached only 2.75 GHz.

Prescaler bench's drive
   The prescaler bench first drove the buffer with 0.6 Vpp, the swing row's
   limit, and failed at slow for the reason above, on the schematic prescaler
   as on the drawn one. The tank never swings that little: the smallest swing
   that any sign-off bench measures at any corner and mode is 0.851 Vpp (slow,
   across the LP edges). The bench now drives 0.8 Vpp for the prescaler row at
   3.1 GHz, and the project's own row prescaler_floor holds the drawn buffers
   and prescaler at 0.6 Vpp and 2.7 GHz, the highest tank frequency of any
   corner, at every corner.

Detector's resistors too close
   Side-by-side rhigh segments need 0.42 um between their salicide blocks
   (Sal.b), which a test layout at pitches of 0.9 to 1.4 um put at a 1.35 um
   pitch. The keeper's 450 um resistors are drawn as nine 50 um segments each
   at that pitch.

Detector's stacked via arrays
   Where a MIM top plate's tab came down over a riser of the same net (GR over
   the middle replica unit, GP over xrbp's riser), two Via2 arrays overlapped
   and broke V2.b and V2.c1. Only one array is drawn where they overlap. A via
   stack from Metal1 on the sink row's tie doubled the row's own Via1 there
   (V1.a, V1.b), and now starts at Metal2.

Detector's keeper against the sinks
   The keeper's heads brought their pSD within 0.1 um of the sink row's dummy
   (pSD.b, pSD.d, Cnt.g1, M1.b). The keeper moved 0.8 um left. LVS then found
   VB joined to VSS, because VB's Metal2 link from the keeper ran into the sink
   dummy's VSS strap, and the VB line moved to x = -21.4 um.

Detector's gates loaded unevenly
   With the gate buses in the order first drawn, GN carried 3 fF more than GP.
   A wider gap between the GR and GN buses brought the difference to 1 fF
   (GP 23.9 fF, GN 24.9 fF extracted).

Detector's input on the tank
   The drawn detector puts 24.0 fF of wiring on VP and 23.9 fF on VN, most of it
   the coupling MIMs' bottom plates and the TopMetal2 straps over them, against
   the 5 fF a node that its schematic carried as an estimate. The band's top at
   slow fell from 2.570 to 2.548 GHz (band bench at slow, development run at
   commit 02f2370 with the buffer's and the detector's layout keys added to
   signoff/vco.toml, single-finger buffer), which leaves 28 MHz above
   2.52 GHz. At the crossing ff, 1.32 V, 85 C with wcs passives the top fell
   from 2.550 to 2.528 GHz (doc/crossings.rst). The detector's coupling MIMs
   are kept, because a smaller MIM gives the followers less of the swing and
   the slope row less margin. The top-level wires of the macro come on top,
   so the macro's band rows at every corner are where this margin is judged.

Prescaler's first stage at slow
   In the first prescaler layout a 2.7 um routing channel with five tracks, long
   gate joins and risers put about 2.1 fF of wiring on X and 5.3 fF on OUT, and
   the extracted first stage divided by 3 at slow even with a 0.8 Vpp drive.
   The redraw, with the gate rows 0.28 um apart and OUT on Metal3, cut the
   wiring from 51.9 to 38.9 fF. Adjacent tracks had also coupled 1.4 fF between
   each stage's CLK and its OUT, which floats while CLK is low; an ENB track
   between them cut that to 0.3 fF.

Prescaler's layout rules
   The first well tie ended 0.2 um from the NWell edge (NW.e) and is now inset
   by 0.3 um. A Metal3 riser that ended at a Via2's centre (M3.c1) now runs over
   the whole Metal2 row that it lands on.

Prescaler bench's start-up
   Measured from 10 ns, the bench read 16.002 at slow and 2.7 GHz, because the
   buffers' clock was still settling. It measures from 20 ns and reads 16.000.

Counting run stopped at the reset edge
   With the drawn periphery, and already with the periphery's new schematics on
   the extracted core, the counting run at tt stopped at 1 ns, the first
   breakpoint of the reset edge, with "timestep too small" on the supply
   branch. Moving the edge moved the stop to the edge's next breakpoint, and
   removing the noise drive did not help. Trapezoidal integration went on to
   246 ns and a 5 ps largest step to 185 ns before stopping the same way. The
   old detector and prescaler schematics together ran through, either one alone
   did not, so the stop is a fragile convergence at the ideal supply rather
   than a fault of one block. The supply now comes through 0.1 ohm (0.25 mV at
   2.5 mA), and the run goes through with an error of 0.51 counts at tt
   (development run of the counting bench with every block drawn, at commit
   3f2b0b2). A relative tolerance of 1e-3 also went through (0.48 counts)
   but would loosen every node of the run.

Pair via fault after the move
   The first CI run after the helpers moved into layout/draw.py (a clean clone
   at commit 390fd76, stopped once its block configurations had ended) failed
   signoff/vco_core.toml: the pair via fault's hunk still patched the row
   helper's drain straps in layout/vco_core.py, where they no longer are, and
   the patch did not apply. The hunk now patches layout/draw.py, and a copy
   with it fails LVS as the fault must.

Limits of the shared row helper
   Drawing the periphery found three limits of ``Row`` in layout/draw.py, which
   each block script works around rather than changes, because the core's GDS
   must stay as it is. Fingers under about 1.5 um leave a source band under
   0.2 um or a negative drain band, so the small logic devices (0.5 and 1 um)
   are placed one by one. The dummies are always two fingers, which adds two
   extracted devices to each row. ``Row.tap`` sizes the NWell from the row's
   base unit only, so the base unit must be the tallest device of the row. Each
   block script also carries its own inverter column, vertical net lines,
   serpentine resistor and gate risers on via arrays for narrow units; they
   could move into the shared module once the macro's script needs them too.

Wiring of the drawn periphery
   ``make wiring`` at commit a6a69f6 extracted every block with capacitance
   only and with wiring resistance too. The tank kept its budgets with the
   drawn buffers and detector on it (impedance drop at most 4.13% at fast,
   code 15, swing drop at most 8.07% at slow, code 15). On the resistive
   netlist the detector's slope fell by 1.5, 1.0 and 2.3% at tt, slow and fast
   (to 0.1635, 0.1769 and 0.1492 V/Vpp), and the buffers' output swing at
   2.7 GHz with a 0.8 Vpp drive by at most 0.05%, because it swings from rail
   to rail. The first periphery step of that target looked for the prescaler's
   runs in folders named by corner alone, where ``--at`` names them
   CORNER_fin_VALUE, and stopped; tools/wiring.py now finds the one such folder
   of each corner, and the comparison was printed again from the same run
   folders at commit 390fd76.

Two make targets at once
   ``make sweep`` started beside ``make modes`` stopped in its build step:
   both ran ``make all``, and the tank tool's temporary file under
   build/generated was renamed by one build while the other still wrote it.
   The sweep was started again once the other build had ended. Run the long
   make targets one after another, or let the first one's build end before
   the next starts.
