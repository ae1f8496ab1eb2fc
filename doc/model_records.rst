Model records
=============

The real-number model (model/awasub_sampler.sv) computes one held value
for each clock period from the block figures: the track pole, the charge
sharing k, the amplifier's A1 and A3 in hold, the output coupling alpha
and the DAC step. In CI the model bench measures those figures at each
corner and compares the model's gain with a transistor reference. The
records below are too long for CI, so they run the model alone at the
typical corner's figures (model/awasub_figures.svh, from the model bench
at tt). ``make model-records`` writes them to build/records.

Every model figure on this page is from ``make model-records`` on commit
044027a, 2026-12-21, with the typical figures of the sign-off run of
awasub.toml on commit 9475985. The gain and SNR are sine fits of the held
samples, as in the whole bench. The input level is the power available
from the 100 ohm differential source, and the model is driven with the
amplitude that the transistors then show at the pins: 13.60 mV peak at
-30 dBm, as the model bench's transistor reference measured it at tt, and
ten times that at -10 dBm, where the model bench takes its HD3 too.

Gain across the band
--------------------

Conversion gain at -30 dBm with a 20 MHz clock, fitted over 200 held
samples. The steps of 4 MHz from 1561 MHz keep every fold clear of DC and
of 10 MHz. The only term that depends on the input frequency is the
track pole (7.68 GHz at tt), so the gain falls by about 0.01 dB across
the band. At 1565, 1585 and 1605 MHz the IF is 5 MHz, and the third
harmonic (15 MHz) folds onto it, which adds the 0.004 dB steps in the
plot of the datasheet.

.. list-table::
   :header-rows: 1

   * - Input (MHz)
     - 1561
     - 1569
     - 1577
     - 1585
     - 1593
     - 1601
     - 1609
   * - Gain (dB)
     - 11.403
     - 11.401
     - 11.399
     - 11.402
     - 11.396
     - 11.394
     - 11.392

Gain and HD3 against input level
--------------------------------

1575.42 MHz, 20 MHz clock, 256 held samples. The cubic term was fitted to
the amplifier's DC sweep within 120 mV at its input, which -10 dBm just
reaches, so the sweep stops there. The gain is 1 dB down near -13 dBm.
HD3 reaches the stretch row's -45 dBc only below about -21 dBm. At
-10 dBm it is -21.1 dBc, the model bench's figure at tt in the same
sign-off run.

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - Gain (dB)
     - HD3 (dBc)
   * - -40
     - 11.42
     - -83.2
   * - -30
     - 11.40
     - -63.2
   * - -25
     - 11.36
     - -53.1
   * - -20
     - 11.23
     - -43.0
   * - -15
     - 10.82
     - -32.6
   * - -12
     - 10.19
     - -26.0
   * - -10
     - 9.38
     - -21.1

SNR against clock jitter
------------------------

The model moves each sampling instant by a Gaussian draw of the given rms
(seed 7), at -30 dBm over 1024 held samples. The SNR is the sine fit's
signal over its residue, and it follows the aperture bound
-20 log10(2 pi f_in sigma) to within 0.7 dB. To keep the jitter's share
of the noise below the kT/C noise of the hold (about 0.2 mV at the pins
against a -30 dBm tone of about 14 mV peak, an SNR near 34 dB), the clock
needs less than about 1 ps rms.

.. list-table::
   :header-rows: 1

   * - Jitter (ps rms)
     - SNR (dB)
     - Bound (dB)
   * - 0.25
     - 51.52
     - 52.13
   * - 0.5
     - 45.79
     - 46.11
   * - 1
     - 39.87
     - 40.09
   * - 2
     - 33.89
     - 34.07
   * - 5
     - 25.98
     - 26.11
   * - 10
     - 20.00
     - 20.09

40 MHz mode
-----------

At a 40 MHz clock the carrier folds to 15.42 MHz. The model gives
11.40 dB at -30 dBm, the same as at 20 MHz, because nothing in it depends
on the clock. The transistors give 11.54 dB at tt (whole40 bench in the
sign-off run of awasub.toml on commit 9475985, 32 fitted cycles), so the
model is 0.14 dB low there. The 12.5 ns track phase does not quite clear
the previous sample from the amplifier output, and what is left is stored
with the offset and subtracted from the next sample. Successive samples
of a 15.42 MHz IF at 40 MHz are 139 degrees apart, so subtracting a few
percent of the previous one raises the fitted amplitude. At 20 MHz they
are 82 degrees apart and the effect nearly vanishes. The model has no such
memory, so it stands for the transistors at 20 MHz only, and the 40 MHz
row is judged on transistors.
