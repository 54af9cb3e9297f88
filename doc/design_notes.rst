Design notes
============

Each failure met while the circuit was built is kept here with its cause and the
fix that was made. Figures are from the schematic at typical unless a note says
otherwise.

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
   Doubling the unit width lowered the diode's |Vgs| to 0.55 V and kept 1.36 mA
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

Tank tool
---------

Tests blind at femtofarad scale
   pytest's ``approx`` has a default absolute margin of 1e-12, which hides errors in
   femtofarads. The tank tests give ``abs=0``.
