Tuning network, attempt 2: both biases from IREF copies, VBP on a divider
=========================================================================

Record of the second repaired tuning network, commits 51d751b (schematic) and
d71b392 (drawn), whose biases this release keeps; its 6 kohm gate feeds were
later lengthened to 18 kohm for the tank's loading (design notes, Gate-feed
loading). Figures from the extracted core
with ``signoff sim signoff/vco.toml pnoise settle --corner C`` one corner at a
time on 2026-12-25 (development runs, not kept).

Circuit
   VBA comes from one tail unit's PMOS copy of IREF (32 um at L 0.5) into a
   4 um / 1 um diode, which moves 0.02 V per volt of VDD against 0.17 V/V from
   the 13 kohm feed of attempt 1. VBB comes from a 128 um copy at L 1 into a
   2.4 um / 2 um diode, so that it rises to 0.94 to 1.00 V at slow and the upper
   knee moves away from the lower one. VBP follows VDD at about 0.46 V/V through
   a 2.9 kohm / 4.3 kohm rppd divider, so that the swing follows the supply less.

.. list-table::
   :header-rows: 1

   * - Figure, extracted core
     - tt
     - slow
     - fast
     - Row
   * - KVCO peak ratio
     - 1.331
     - 1.670
     - 1.394
     - at most 2, met
   * - Supply pushing, worst of three VTUNE points, MHz/V
     - 2.7
     - 44.4 (at the KVCO peak; -13.6 at VTUNE 0, -15.4 at VDD)
     - 11.3
     - at most 20, missed at slow
   * - Total phase noise at the KVCO peak, estimate from .noise, dBc/Hz
     - -116.50
     - -118.70
     - -114.84
     - at most -108, met
   * - Bias noise, the larger section's, nV/rtHz at 1 MHz
     - 23.1
     - 17.98
     - 38.0
     - at most 5, missed
   * - Settling error, %
     - 0
     - 0.0055
     - 0
     - at most 0.1, met

Cause of the misses
   At slow the 128 um copy has only about 0.1 V across it, so VBB follows VDD
   (about 0.58 V/V), and section B's share of KVCO at the knee turns that into
   pushing. The bias noise is again the mirror copies' current noise into the
   diodes' 1/gm.
