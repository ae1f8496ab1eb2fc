Offset spread at ff_hot
=======================

CI judges the calibrated offset on 10 mismatch samples at each corner.
To see the tail, we run the offset bench with 30 samples at ff_hot, the
corner with the largest LSB and the lowest amplifier gain::

   make offset-spread

which runs ``signoff sim benches/offset_spread.toml offset --corner ff_hot -j 3
--out build/offset_spread``. The configuration holds the same bench and
cells as CI, with all six leaves from their extraction, and rows that
print the worst sample, the mean, sigma and mean plus three sigma of the
offset at the pins.

Results
-------

Run of ``make offset-spread`` on commit 044027a (2026-12-21, 10:52 UTC),
30 samples (seeds 1 to 30), all six leaves extracted. The untrimmed
offset is taken at zero trim from the search's own first holds, and the
reset code's held output is printed beside it (datasheet, section
Performance).

.. list-table::
   :header-rows: 1

   * - Figure
     - Calibrated
     - Untrimmed
     - At the reset code
   * - Worst of 30
     - 1.72 mV (sample 27)
     - 0.92 mV
     - 2.58 mV
   * - Least of 30
     - 0.058 mV
     - 0.003 mV
     - 1.02 mV
   * - Mean of the magnitude
     - 0.58 mV
     - 0.33 mV
     - 1.78 mV
   * - Sigma of the magnitude
     - 0.45 mV
     - 0.25 mV
     - 0.39 mV
   * - Mean plus 3 sigma
     - 1.93 mV
     -
     -
   * - Final code
     - 15 (26 samples) or 16 (4)
     -
     -

Mean plus three sigma is 1.93 mV against the 3 mV limit. The circuit's
own offset, at zero trim, is at most 0.92 mV, under half a code step at
the pins (about 1 mV at ff_hot), so every search ends on code 15 or 16.
What is left after calibration is set by two terms. The search leaves a
residue of up to half a code step, about 1 mV here, and the comparator's
offset, at most 3.4 mV at its input in 10 samples (latch bench at ff_hot
in the sign-off run of commit 9475985), is divided by the gain of about
3.3 from the pins to the comparator and adds up to about 1 mV more. The
figure that earlier runs printed as uncalibrated was read at the reset
code, whose own trim is about 0.75 of a code step, and it read 1.30 to
2.94 mV on the layouts of release 0.3.

An earlier run of the same target on commit 1d3cdfd (Mon Dec 21 03:02:31
UTC 2026, core extracted, other blocks schematic, the former offset bench
of 16 cycles) gave 2.21 mV for mean plus three sigma and 1.88 mV worst.
