awasub datasheet
================

awasub is a differential subharmonic track-and-hold for a GPS L1
direct-digitization receiver on IHP SG13G2. It samples the 1575.42 MHz
carrier with a 20 MHz clock, and the carrier folds to a 4.58 MHz IF at the
output, because it lies 15.42 MHz above the 78th clock harmonic. No mixer,
PLL or LO is needed. The held sample drives an ADC on the same die. The
amplifier cancels its own offset by output offset storage, and the small
offset that is left is trimmed at power-up by a 5-bit current DAC, set
by a StrongARM comparator and a successive-approximation search.

.. code-block:: none

                 trk, trk_b            rst, rst_b, hld              dac_en, cal_en
              +---------------+   +-------------------------+   +-----------+
    rfp ----->| sampler       |sp | oos_amp                 |ap | trim_dac  |<-- code[4:0]
    rfn ----->| 50R, M1/M2,   |-->| M3-M6, PMOS pair, RL,   |<--| 5 bit     |
              | dummies, Cs   |sn | sinks, Cap, C3/C4,      |an | + half LSB|       ^
              +---------------+   | M9-M11                  |   +-----------+       |
                    ^ vcm         +-------------------------+                       |
                    |                     | outp/outn (to the ADC)                  |
    clk ----> clkgen ---------------------+-----> latch --comp--> awasub_cal -------+
    ibias --> bias: pbias, nbias, vcm, vref2      strobe (gated by cal_en)   cal_done

Operation
---------

While clk is high the sampler tracks. M1 and M2 connect the 375 fF
sampling capacitors to the pins, the amplifier inputs sit at vcm, and the
amplifier's offset is stored on C3 and C4 while outp and outn are held at
vref2. trk falls just after clk falls, and that edge is the sampling
instant. In hold the charge on Cs is shared onto the amplifier inputs, the
amplifier output moves by its gain times the sample, and outp and outn
follow through C3 and C4 with the stored offset removed. The output is
valid in the last nanoseconds of the hold, which is where the ADC should
take it. The trim DAC steers its current into the amplifier load in hold
only, so it is not stored with the offset.

The held tone is the input folded into the first Nyquist zone,
f_IF = abs(f_in - n f_clk). The output is inverted against the input, which
a receiver that works on the complex baseband does not notice.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Direction
     - Level and use
   * - rfp, rfn
     - analog in
     - Differential RF input, terminated by 50 ohm from each pin to vcm
       (0.166 to 0.171 V over the corners). Couple the source in by
       capacitor. The benches use a 100 ohm differential source, 100 pF
       of coupling and 200 fF of pad capacitance a pin.
   * - clk
     - in
     - 20 MHz (or 40 MHz), 50 % duty cycle, 0 to vdd. High is track.
   * - rst_n
     - in
     - Active low, asynchronous. Release it while clk is high and the RF
       input is quiet.
   * - ibias
     - in
     - 10 uA into the pin from a current source tied to vdd.
   * - outp, outn
     - analog out
     - Held sample. Both outputs are reset to vref2 (0.331 to 0.340 V) in
       track, and in hold their common mode rises to 0.391 to 0.401 V,
       because the DAC current enters the amplifier loads in hold only.
       Rated for an ADC input of 200 ohm and 100 fF a side.
   * - cal_done
     - out
     - High once the trim is set, 0 to vdd.
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock
     -
     - 20 MHz
     - 40 MHz
   * - Input carrier
     - 1.56 GHz
     - 1575.42 MHz
     - 1.61 GHz
   * - Input power from 100 ohm, for a gain within 0.2 dB of its small-signal value (model)
     -
     - -30 dBm
     - -20 dBm
   * - Bias current into ibias
     -
     - 10 uA
     -

The corners of the sign-off are tt (tt, 1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C, passives at their worst case) and ff_hot (ff, 1.32 V,
85 C, passives at their best case).

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Clock
     - IF
     - Notes
   * - 20 MHz
     - 4.58 MHz
     - The main mode. 1575.42 MHz is 15.42 MHz above 78 times 20 MHz, so
       the IF is 20 - 15.42 = 4.58 MHz.
   * - 40 MHz
     - 15.42 MHz
     - 1575.42 MHz is 15.42 MHz above 39 times 40 MHz. The track phase is
       half as long, so less of the previous sample is cleared from the
       amplifier output. The stretch row conversion_gain_40mhz covers it.

Calibration at power-up
-----------------------

Start the clock and hold rst_n low while the supply, ibias and vcm
settle. vcm charges through the 7.5 kohm of its branch onto the pins'
coupling capacitors, so its settling time grows with them:

.. list-table::
   :header-rows: 1

   * - Coupling capacitor a pin
     - vcm within 1 mV, tt
     - ss_cold
     - ff_hot
   * - 10 pF
     - 0.65 us
     - 0.74 us
     - 0.55 us
   * - 100 pF
     - 7.5 us
     - 8.3 us
     - 6.7 us
   * - 1 nF
     - 77 us
     - 84 us
     - 70 us

The times are counted from the end of a 1 us supply ramp (``make
vcm-settle`` on commit 4ef8aaa, 2026-12-21), about 80 ns for each pF of
coupling. Until then the gain is about 0.1 dB low (design review,
finding R12), so release rst_n once vcm has settled. Keep the RF input
quiet (the LNA ahead of awasub switched off or muted) and release rst_n
while clk is high. On the first falling clock edge the search starts with
code 10000. On each later falling edge awasub_cal reads
the comparator's decision on the previous hold and sets the next bit, MSB
first. cal_done rises on the sixth falling edge after the release, the
comparator's strobe stops, and the half unit of the DAC moves from an to
ap, which centres the residue. The RF input may then be applied. Pulsing
rst_n low again repeats the search.

The sequence has a fixed length of six clock cycles (0.3 us at 20 MHz),
against a limit of 64. Nothing flags a search that a tone on the pins
has disturbed, because cal_done rises on time whatever the comparator
decided. The comparator reads the held tone as offset, and one code
step is about 6.6 mV at the ADC input (1.7 mV at the pins), so the RF
input must stay at -60 dBm or below while cal_en is high. The table gives
the code that the search ends on with a tone at 1575.42 MHz on the pins
through reset and the search, and the held offset at the ADC input once
the tone is gone, over four phases of the tone against the clock (``make
tone-search`` on commit 9475985, tt, no mismatch).

.. list-table::
   :header-rows: 1

   * - Tone during the search
     - Final code
     - Held offset at the ADC input
   * - none
     - 15
     - -1.14 mV
   * - -60 dBm
     - 15
     - -1.14 mV
   * - -50 dBm
     - 14 to 16
     - -7.6 to +5.5 mV
   * - -40 dBm
     - 14 to 17
     - -7.6 to +12.0 mV
   * - -30 dBm
     - 14 to 17
     - -7.6 to +12.0 mV
   * - -10 dBm
     - 7 to 24
     - -53.3 to +57.6 mV

A tone at -30 dBm leaves up to 12.0 mV at the ADC input, about 3.1 mV at
the pins with the DC gain of 3.85 at tt, more than the 3 mV that the
calibrated offset may have. Repeat the search with the LNA muted if it
may have run with a signal present.

Performance
-----------

Every row of the specification and every block row of the design is
listed below at the three corners. The figures come from one sign-off
run, ``signoff run signoff/awasub.toml`` on commit 9475985 (2026-12-21),
which ended SIGNOFF PASS. Every leaf is drawn, and "transistors, six
leaves extracted" means that all six are simulated from their Magic
extraction, with the kit's buffers from their own netlists and only the
wiring between the leaves estimated. The amp and dac benches hold five
leaves, all but the sampler. Each leaf's own rows and its DRC and LVS are
judged in signoff/core.toml (sampler and amplifier) and signoff/blocks.toml
(DAC, comparator, clock generator and bias), with the same figures. Model rows compare the real-number model
(model/awasub_sampler.sv) with the transistor reference at the same
corner. Rows with samples give the worst of their mismatch samples. n/a
marks a corner that a row does not judge.

.. include:: datasheet_rows.rst

The offset bench reads the held output at the ADC input 1 ns before the
end of hold and refers it to the pins by the gain that two DC steps at
the pins give after calibration. The calibrated offset is read in the two
holds after cal_done. The untrimmed offset (offset_uncalibrated) is the
circuit's own, taken at zero trim from the search's first holds. Code c
steers 2c - 31 units more to ap than to an, and the half unit adds or
takes half a unit. The reset holds (code 16, half unit on ap) and the
first trial (code 16, half unit on an) therefore average to one unit with
the half unit cancelled, and the second trial (code 24 or 8) gives the
held output for one unit. The untrimmed offset is at most 0.92 mV (ff_hot),
under half a code step at the pins (about 1 mV there), so every search
ends on code 15 or 16, and the calibrated offset (1.20 mV worst of 10
samples a corner, 1.72 mV worst of 30 at ff_hot) is the residue of the
search's last step. The reset code's own held output,
which earlier releases printed as the uncalibrated offset, reads 0.91 to
2.58 mV over the samples, mostly the trim of that code.

The hold noise row is an estimate. ngspice has no periodic noise
analysis, so the noise bench adds the .noise of the amplifier in track
and in hold, each referred to the pins by the measured chain gain, to the
kT/C of every capacitor that holds the sample (noise bench, run at 85 C
at every corner).

Noise figure
~~~~~~~~~~~~

The noise row can also be read as a noise figure against the 100 ohm
differential source. The held output carries noise folded from every
zone that the track bandwidth passes, while the wanted signal occupies
one zone, so we count the source's own noise over the first Nyquist
zone (B = f_clk / 2) only. Matched to 100 ohm, the source delivers
k T0 R_s B to the pins, and

.. code-block:: none

    NF = 10 log10(1 + v_n^2 / (k T0 R_s f_clk / 2))

with v_n the input-referred hold noise, T0 = 290 K and R_s = 100 ohm.
At 20 MHz the source term is 2.0 uV rms.
The noise row's 197 uV at tt, 186 uV at ss_cold and 214 uV at ff_hot
(all at 85 C) give NF of 39.9, 39.4 and 40.6 dB. Like the row, these are
estimates.

Linearity
~~~~~~~~~

The input pair is not degenerated, so the held output compresses early.
The model takes its cubic term from a DC sweep of the amplifier in hold
at each corner (model bench). Every input level on the benches is the
power available from the 100 ohm differential source, and the model is
driven with the amplitude that the transistors then show at the pins. At
-30 dBm the transistor reference measures 13.60 mV peak at tt, 13.88 mV at
ss_cold and 13.16 mV at ff_hot, so -10 dBm is ten times that (136 mV at
tt), in the model bench and in the model records alike. There the pair
sees about 0.12 V peak differential and HD3 is -21.1 dBc at tt, -17.3 dBc
at ss_cold and -21.5 dBc at ff_hot. The stretch row model_hd3
(at most -45 dBc) is missed by 24 dB at tt and 28 dB at ss_cold. Closing it would take source
degeneration of the pair. To first order, degeneration with a loop gain
gm R_s lowers HD3 by about (1 + gm R_s)^3 at a fixed input and divides the
amplifier's gain by 1 + gm R_s. gm R_s of about 2.5 (about 2 kohm a side
at the pair's 1.2 mS) would close the gap, but it would cost about 11 dB
of gain and leave the conversion gain near -0.5 dB at ff_hot, below the
binding gain row, so the pair's current would have to rise too. The offset
budget would also have to be redone, because the comparator's offset is
divided by the amplifier's gain. This estimate was not simulated.

Model records
~~~~~~~~~~~~~

Records too long for CI are made with the model at the typical corner's
block figures (make model-records, doc/model_records.rst).

.. figure:: gain_frequency.png

   Conversion gain against input frequency from 1.561 to 1.609 GHz, the
   band of the input reflection row, -30 dBm, 20 MHz clock. Model at the
   typical figures. Drawn by scripts/plots.tcl from make model-records.
   The gain changes by about 0.01 dB across the band, because the track
   pole lies near 7.7 GHz at tt.

Figures from the runs
~~~~~~~~~~~~~~~~~~~~~

.. figure:: track_response.png

   Track response from the pins to Cs at tt, ss_cold and ff_hot, six
   leaves extracted. Drawn by scripts/plots.tcl from the track bench of
   signoff run signoff/awasub.toml on commit 9475985, 2026-12-21.

.. figure:: held_output.png

   Held output at the ADC input and its sine fit, 64 samples after
   calibration at tt, transistors with the six leaves extracted, -30 dBm
   at 1575.42 MHz. Drawn by scripts/plots.tcl from the whole bench of
   signoff run signoff/awasub.toml on commit 9475985, 2026-12-21.

.. figure:: offset_histogram.png

   Offset after calibration at the pins, 30 mismatch samples at ff_hot,
   against the 3 mV limit. Drawn by scripts/plots.tcl from make
   offset-spread (doc/offset_spread.rst).

.. figure:: awasub_core_layout.png

   The drawn core: awasub_sampler (left) and awasub_oos_amp (right).
   Made by scripts/layout_png.py with make layout-png. doc/layout.rst
   shows every leaf.

Comparison with the published sampler
-------------------------------------

The article "A Low-Power, CMOS Subharmonic Sampler for a Direct
Digitization GPS Receiver" describes the sampler that awasub follows, in
0.6 um CMOS. Its Table 1 is titled a summary of simulated results, but
its gain and IIP3 are the measured figures of the section "Measurement
results", where the gain is the measured conversion loss corrected for
the output buffer, the single-ended measurement and the clock's duty
cycle. Its noise figure is a post-layout simulation.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity
     - Article, Table 1
     - awasub
   * - Bandwidth
     - 1.6 GHz
     - 4.64 GHz (ss_cold) to 9.52 GHz (ff_hot), from the pins to Cs
   * - Sampling frequency
     - up to 40 MHz
     - 20 MHz, 40 MHz as a stretch mode
   * - Noise figure
     - 43 dB (post-layout simulation)
     - 39.4 to 40.6 dB (estimate from .noise and kT/C)
   * - IIP3
     - +21 dBm
     - not simulated; the model's HD3 is -17.3 to -21.5 dBc at -10 dBm
   * - Gain
     - -2.52 dB (corrected conversion loss)
     - 10.3 to 11.9 dB, pins to the ADC input
   * - Supply
     - 3 V
     - 1.2 V
   * - Power
     - 1 mW (sampler alone)
     - 0.379 mW at tt, the whole sampler with its bias
   * - Technology
     - 0.6 um CMOS
     - IHP SG13G2 (0.13 um)

awasub trades linearity for gain. Its amplifier gives 12 to 15 dB ahead
of the ADC, where the article's buffer lost 11 dB, and its input pair is
not degenerated, so it compresses at a far lower level. The noise figures
are alike, because both are set by kT/C noise folded from many zones.
