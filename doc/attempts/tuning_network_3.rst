Tuning network, attempt 3: VBB lowered at slow to cut pushing
=============================================================

Record of the third attempt, a schematic sweep of section B's bias at slow on
copies of commit bb922a7, each run with
``signoff sim signoff/vco.toml pnoise --corner slow --schematic`` on
2026-12-25 (run folders not kept). The base row is attempt 2 on the same
schematic bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - VBB range with VDD 50 mV either way, V
     - KVCO peak ratio
     - Pushing at VTUNE 0 / KVCO peak / VDD, MHz/V
     - Total at the KVCO peak, dBc/Hz
   * - base
     - attempt 2
     - 0.940 to 0.998
     - 1.700
     - -13.7 / -51.7 / -15.8
     - -117.70
   * - exp5
     - VBB copy at half its width (64 um, 2 fingers)
     - 0.799 to 0.834
     - 2.110
     - -16.1 / -22.7 / -21.0
     - -115.35
   * - exp6
     - VBB diode 4.8 um wide
     - 0.792 to 0.812
     - 2.132
     - -16.2 / -22.3 / -21.2
     - -115.44
   * - exp7
     - VBB copy 96 um, 3 fingers
     - 0.895 to 0.932
     - 1.930
     - -15.0 / -37.0 / -18.8
     - -115.60
   * - exp8
     - VBB diode 3.2 um wide
     - 0.894 to 0.925
     - 1.932
     - -15.3 / -36.2 / -19.2
     - -115.67
   * - exp9
     - VBB diode 2.8 um wide
     - 0.919 to 0.957
     - 1.828
     - -14.5 / -44.1 / -17.5
     - -116.77

VBB's noise at 1 MHz was 23 to 26 nV/rtHz in exp5 and exp6, no better than
attempt 2 (17.98 nV/rtHz for VBA at slow).

Analysis
   At slow the tail has only about 0.19 V across it, so the tail current and the
   amplitude follow VDD (1.52 to 1.60 Vpp per 0.1 V), which alone gives -15 to
   -21 MHz/V at the VTUNE rails through the varactor's large-signal
   capacitance, and more at the knee. Section B's share of KVCO at the knee is
   about 42 MHz/V per volt of VBB, and VBB moves 0.35 to 0.58 V per volt of VDD.
   Lowering VBB cuts that share but brings the upper knee onto the lower one,
   and the ratio passes 2 before pushing reaches 20 MHz/V; even a VBB that did
   not move at all would leave about 21 MHz/V at the knee from the amplitude.
   No VBB level meets both rows at slow, so supply pushing at slow stays open
   with attempt 2's design.
