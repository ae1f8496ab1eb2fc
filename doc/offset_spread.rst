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
met with 1.3 mV to spare. Two terms set the calibrated spread. An LSB is
about 1.9 mV at the amplifier input at this corner (dac bench at the fast
crossings, doc/crossings.rst), or about 2.2 mV at the pins after charge
sharing of 0.84, so the search can leave up to about 1.1 mV. The
comparator's offset, at most 3.6 mV at its input in 10 samples (latch
bench, ff_hot), is divided by the gain of about 3.4 from the gates to the
comparator and adds up to about 1.1 mV more. The uncalibrated offset has
the same sign in every sample (0.98 to 2.84 mV), so it is mostly switch
injection that OOS does not cancel, and the search removes it, ending
on code 14 or 15 in every sample.
