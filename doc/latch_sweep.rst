Comparator over its input common mode
=====================================

In hold, outp and outn sit above vref2, because the DAC current enters
the amplifier loads in hold only and C3 and C4 carry the step to the
outputs. The latch and clkgen benches therefore drive the comparator at
the common mode that the circuit itself holds late in hold: about 0.39 to
0.40 V against vref2 of 0.33 to 0.34 V. ``make latch-sweep`` runs the
drawn comparator at 0.30, 0.35, 0.40 and 0.45 V instead, with 10 mismatch
samples at each corner, to show how much that choice matters.

Every figure below is from ``make latch-sweep`` on commit 9475985
(2026-12-21), all six leaves extracted. The held common mode of that run
was 0.401 V at tt, 0.391 V at ss_cold and 0.399 V at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode
     - Worst offset of 10 (mV)
     - rms of 10 (mV)
     - Decision time for 1 mV (ps)
     - Errors for 1 mV
   * - tt
     - 0.30 / 0.35 / 0.40 / 0.45 V
     - 2.625 / 2.625 / 2.375 / 2.125
     - 1.16 / 1.18 / 1.13 / 1.06
     - 526 / 540 / 559 / 586
     - 0
   * - ss_cold
     - 0.30 / 0.35 / 0.40 / 0.45 V
     - 1.875 / 1.875 / 1.625 / 1.625
     - 0.92 / 0.90 / 0.85 / 0.82
     - 866 / 918 / 1004 / 1158
     - 0
   * - ff_hot
     - 0.30 / 0.35 / 0.40 / 0.45 V
     - 3.625 / 3.375 / 3.375 / 3.125
     - 1.66 / 1.55 / 1.54 / 1.43
     - 353 / 359 / 367 / 376
     - 0

The offset changes little across the range and falls slightly as the
common mode rises, and the row latch_offset (at most 4.5 mV) holds over
all 120 samples. The cost of a higher common mode is speed. The PMOS
input pair has less overdrive there, and at ss_cold the decision takes
1158 ps at 0.45 V against 866 ps at 0.30 V. The clock generator's latch
window is 1488 ps at ss_cold in the sign-off run of awasub.toml on the
same commit, so the decision margin stays positive over the whole range.
