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

Run started on Mon Dec 21 03:02:31 UTC 2026 on commit 1d3cdfd, 30 samples
(seeds 1 to 30), the sampler and the amplifier extracted, the other
blocks schematic. It was started by hand with ``-j 8`` in place of the
target's ``-j 3``, which changes only the wall time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Calibrated
     - Uncalibrated
   * - Worst of 30
     - 1.88 mV (sample 27)
     - 2.94 mV
   * - Least of 30
     - 0.028 mV
     - 1.30 mV
   * - Mean of the magnitude
     - 0.61 mV
     -
   * - Sigma of the magnitude
     - 0.53 mV
     - 0.41 mV
   * - Mean plus 3 sigma
     - 2.21 mV
     -
   * - Final code
     - 14 to 16
     -

Mean plus three sigma is 2.21 mV against the 3 mV limit, so the aim is
met with 0.8 mV to spare. Two terms set the calibrated spread. An LSB is
about 1.9 mV at the amplifier input at this corner (dac bench at the fast
crossings, doc/crossings.rst), or about 2.2 mV at the pins after charge
sharing of 0.84, so the search can leave up to about 1.1 mV. The
comparator's offset, at most 3.6 mV at its input in 10 samples (latch
bench, ff_hot), is divided by the gain of about 3.4 from the gates to the
comparator and adds up to about 1.1 mV more. The uncalibrated offset has
the same sign in every sample (1.30 to 2.94 mV), so it is mostly switch
injection that OOS does not cancel, and the search removes it.

An earlier run of the same target (Sun Dec 20 23:42:41 UTC 2026, commit
9e1a8b7, before rst was routed round the amplifier's edges and before the
offset bench's step ceiling was raised) gave 1.66 mV for mean plus three
sigma and 1.85 mV worst. The systematic part of the uncalibrated offset
moved between the two layouts (0.98 to 2.84 mV before), and with it the
codes that the search ends on.
