Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked by hand from the kit's process
specification and model files and simulated nothing. A second reading of
the plan added cases R1 and R2. Each finding below names the case that
fails, its severity, what the design does about it and the run that covers
it. Severity A breaks a binding row, B a block limit, C eats margin or
prints a wrong figure. Figures are from the schematic sign-off run of
2026-12-20 (.ci/run on a fresh clone) at tt, ss_cold and ff_hot, unless a
scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 5 30 19

   * - Id
     - Failing case
     - Sev.
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - A wide, long PMOS pair gives Cin of 125 to 630 fF with Miller, so
       charge sharing falls to 0.4 to 0.77 and the offset at the pins
       reaches about 4 mV.
     - A
     - Pair at W 20 um, L 0.2 um. Cin with Miller is 93 to 97 fF over the
       corners. vcm is about 0.17 V.
     - amp bench, row amplifier_input_capacitance (at most 100 fF)
   * - DR2
     - With 0.8 uA units the DAC span is about 13 mV at ss_cold.
     - B
     - Unit of about 0.75 uA (PMOS 0.25/1 um). The span at the amplifier
       input, which is stricter than at the pins, is 19.1 mV at ss_cold.
       Units are separate instances.
     - dac bench, row dac_span
   * - DR3
     - The search leaves a residue of 0 to 1 LSB. At ff_hot the worst
       sample exceeds 3 mV.
     - A
     - See R1. A fixed half unit alone does not centre the residue.
     - offset bench, row offset_calibrated (10 samples a corner)
   * - DR4
     - dac_en fell with the strobe, so the trim decayed during the latch
       decision, and a trim present before rst fell would be stored and
       cancelled.
     - A
     - hld and dac_en rise at least 200 ps after trk and rst fall and
       fall at least 300 ps after the strobe rises. trk and rst rise at
       least 200 ps after that.
     - clkgen bench, rows clkgen_hold_gap, clkgen_reset_order,
       clkgen_latch_window and clkgen_track_gap
   * - DR5
     - A PMOS StrongARM resets its outputs low, so a NAND SR latch reads 1
       outside evaluation and the search drives every bit to 1.
     - A
     - NOR SR latch. comp is held through the reset.
     - latch bench (latch_errors), offset bench
   * - DR6
     - With only about 0.17 pF on ap, amplifier and load noise sampled in
       track and in hold reaches 300 uV at the pins.
     - A
     - 0.4 pF of cap_cmim on ap and an. The noise bench counts the noise
       stored on C3/C4 in track and the noise in hold, each divided by the
       measured chain gain.
     - noise bench, row hold_noise
   * - DR7
     - The whole bench fitted 64 cycles after 64 idle cycles, 24 to 51
       minutes a corner.
     - C
     - RF starts at cycle 9, three cycles after cal_done, and the bench
       fails if cal_done is not high then. 76 cycles in all.
     - whole bench; CPU times in the README
   * - DR8
     - At -10 dBm the pair gives HD3 of -26 to -31 dBc. A model fitted to
       small-signal gain alone would print a false pass.
     - C
     - Not built yet. The model must take its cubic term from a large
       signal DC sweep of the amplifier in hold.
     - model bench (pending)
   * - DR9
     - At ff_hot gm and RL fall, so the amplifier gives about 12.4 dB
       against the 12 dB limit.
     - B
     - RL of 9 kohm with NMOS sinks (R2). The amplifier gives 13.9 dB at
       ff_hot and 15.0 dB at tt.
     - amp bench, row amplifier_gain
   * - R1
     - A set bit feeds ap and a clear bit an, so one LSB is two units. The
       search keeps the last code on one side of zero, so a fixed half
       unit only shifts which code is chosen and the residue still spans
       a whole LSB on one side.
     - A
     - The half unit feeds an while cal_en is high and ap afterwards. The
       trim moves up by half an LSB when the search ends, which centres
       the residue.
     - dac bench, row dac_centre_step (0.3 to 0.7 LSB); offset bench
   * - R2
     - In hold at ff_hot each load carries the pair current plus the DAC
       current, so ap and an sit near 0.6 V and the pair leaves
       saturation. A first simulation confirmed it at tt as well (gain
       4 dB, pair Vsd 0.13 V).
     - A
     - NMOS sinks of 90 uA beside each load, biased from the 10 uA input
       diode (same L of 2 um), with RL raised to 9 kohm. ap and an sit
       near 0.3 V and the pair keeps at least 0.33 V.
     - amp bench, row pair_headroom (at least 0.15 V)
