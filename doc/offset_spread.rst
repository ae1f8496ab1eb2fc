Offset spread at ff_hot
=======================

CI judges the calibrated offset on 10 mismatch samples at each corner.
To see the tail, we run the offset bench with 30 samples at ff_hot, the
corner with the largest LSB and the lowest amplifier gain::

   make offset-spread

which runs ``signoff sim benches/offset_spread.toml offset --corner ff_hot -j 3
--out build/offset_spread``. The configuration holds the same bench and
cells as CI, with the sampler and the OOS amplifier from their extraction,
and rows that print the worst sample, the mean, sigma and mean plus three
sigma of the offset at the pins.

Results
-------

Run started on Sun Dec 20 23:42:41 UTC 2026 on commit 9e1a8b7, 30 samples
(seeds 1 to 30), the sampler and the amplifier extracted, the other
blocks schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Calibrated
     - Uncalibrated
   * - Worst of 30
     - 1.85 mV (sample 28)
     - 2.84 mV
   * - Least of 30
     - 0.015 mV
     - 0.98 mV
   * - Mean of the magnitude
     - 0.41 mV
     -
   * - Sigma of the magnitude
     - 0.42 mV
     - 0.45 mV
   * - Mean plus 3 sigma
     - 1.66 mV
     -
   * - Final code
     - 14 or 15
     -

Mean plus three sigma is 1.66 mV against the 3 mV limit, so the aim is
met with 1.3 mV to spare. The LSB at the pins is about 0.55 mV here
(1.84 mV at the amplifier input over a chain gain of about 3.4), so half
an LSB is 0.27 mV. The spread after calibration is wider than that, which
means the comparator's offset, referred back through the chain, is now
the larger term. The uncalibrated offset has the same sign in every
sample (0.98 to 2.84 mV), so it is mostly switch injection that OOS does
not cancel, and the search removes it.
