Tuning network, attempt 1: two sections on VSS-referenced biases
================================================================

Record of the first repaired tuning network, commit 064069e, drawn and run on
the extracted core with ``signoff sim signoff/vco.toml pnoise settle`` one
corner at a time on 2026-12-25 (development runs, not kept).

Circuit
   The varactor is split into two halves with their own 0.4 pF coupling MIMs and
   6 kohm rppd gate feeds. Section A sits on VBA, a 4 um / 1 um NMOS diode fed
   by a 13 kohm rppd from VDD. Section B sits on VBB, a 2.4 um / 2 um NMOS diode
   fed by two tail units of the IREF mirror. Each bias carries a 0.5 pF MIM to
   VSS. VBP still comes from the replica alone.

.. list-table::
   :header-rows: 1

   * - Figure, extracted core
     - tt
     - slow
     - fast
     - Row
   * - KVCO peak ratio
     - 1.90
     - 2.017
     - 1.74
     - at most 2, missed at slow
   * - Supply pushing, worst of three VTUNE points, MHz/V
     - 14.4
     - 19.7
     - 19.3
     - at most 20, met
   * - Total phase noise at the KVCO peak, estimate from .noise, dBc/Hz
     - -115.2
     - -115.6
     - -112.3
     - at most -108, met
   * - Bias noise, the larger section's, nV/rtHz at 1 MHz
     - 40
     - 32
     - 49
     - at most 5, missed (VBB)

Cause of the misses
   VBB must stay about 0.2 V under the 1.08 V supply at slow, which holds the
   upper knee near VTUNE 0.35 V there, so the two knees sit close and the ratio
   reaches 2.017. VBB's noise is the current noise of the two mirror units and
   the reference diode flowing into the diode's 1/gm.
