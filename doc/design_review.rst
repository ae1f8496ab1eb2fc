Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked by hand from the kit's process
specification and model files and simulated nothing. A second reading of
the plan added cases R1 and R2. Each finding below names the case that
fails, its severity, what the design does about it and the run that covers
it. Severity A breaks a binding row, B a block limit, C eats margin or
prints a wrong figure. Figures in this first table are from the schematic
sign-off run of 2026-12-20 (.ci/run on a fresh clone) at tt, ss_cold and
ff_hot, unless a scratch run is named. Figures in the two later tables
are from the sign-off run of 2026-12-21 (.ci/run on a fresh clone, commit
1d3cdfd), with the core extracted, unless another run is named. The model
figures of DR8 and DR13 are from the sign-off run of awasub.toml on commit
ad1c1ad (2026-12-21), which ended SIGNOFF PASS. The last two tables cover
release 0.4 and name their own runs.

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
     - The model bench sweeps the amplifier in hold from -160 to 160 mV
       differential at each corner. A1 is the slope at zero and A3 the
       cubic that fits the sweep within 120 mV, which covers the -10 dBm
       input. The model's HD3 at -10 dBm is -21.1 dBc at tt,
       -17.4 dBc at ss_cold and -21.4 dBc at ff_hot, so the stretch
       row model_hd3 is printed as missed (datasheet, section Linearity).
     - model bench, rows model_agreement and model_hd3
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

Review of the drawn core and the model
--------------------------------------

Once the first cut had run, the plan gained the drawn core and the model.
A reviewer with the specification, the plan, the locked limits, the first
cut's netlists and the sign-off manual looked for faults between the
parts, by reading only.

.. list-table::
   :header-rows: 1
   :widths: 6 40 5 30 19

   * - Id
     - Failing case
     - Sev.
     - Fix, or the reason for none
     - Covered by
   * - DR10
     - The circuit fault patched the amplifier's schematic, which is no
       longer simulated once the amplifier is drawn, so it would catch
       nothing or crash. A fault that patches a layout script needs a
       rebuild, since signoff builds nothing.
     - A
     - The circuit fault now plants the same slip on the bias diode in
       awasub_bias, which stays schematic (bias_diode_length). The layout
       fault patches a Magic script and has build = "make layout".
     - faults check of awasub.toml and core.toml
   * - DR11
     - C3/C4 and Cap were single squares in the schematic but unit arrays
       in the plan, and LVS merges parallel MIMs by area and perimeter.
     - A
     - The schematic holds the drawn units: eight 94 fF units for each of
       C3 and C4, four 0.1 pF units (8.1 um) for each Cap, four 94 fF units
       for each Cs. The noise bench was rerun.
     - lvs in core.toml; noise bench
   * - DR12
     - amplifier_input_capacitance read 97.3 fF at ss_cold against 100 fF,
       and any coupling from gp to ap counts about six times.
     - B
     - gp and gn run about 12 um on Metal2 from the switches to the pair,
       and rst goes round the outer edges, off every differential net.
       The extraction gives 0.37 fF from gp to ap, most of it inside the
       pair, and the input capacitance reads 84.3 to 88.1 fF.
     - amp bench on the extracted amplifier
   * - DR13
     - The model's transistor reference left out the comparator and the
       ADC model, which moves alpha by 0.58 dB.
     - A
     - The reference is awasub_analog, the whole sampler without its
       logic, which awasub_top also instantiates: the comparator with its
       strobe gated, the ADC model, the code from sources through the
       kit's buffers. k and alpha are fitted on its own hold steps, and
       alpha reads 0.797 to 0.811 over the corners. The model's gain
       differs from the reference's by 0.034 to 0.041 dB.
     - model bench, row model_agreement
   * - DR14
     - The crossings first planned were not the ones the specification
       asks for, and signoff's --at cannot set the passive corners.
     - B
     - benches/crossings.toml holds the crossing corners, outside
       signoff/, and make crossings runs the short benches there.
     - make crossings, doc/crossings.rst

Review of the first cut
-----------------------

The first cut's CI run was read against the specification and traced
where a figure looked wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 40 5 30 19

   * - Id
     - Failing case
     - Sev.
     - Fix, or the reason for none
     - Covered by
   * - F1
     - With its clock held high or low, the clock generator never reached
       an operating point by Newton, so the track and s11 benches had no
       figure at ss_cold.
     - A
     - The loop through the two NORs is opened by a copy of the rst path
       (design notes, operating point at -40 C).
     - track and s11 benches at every corner; clkgen bench
   * - F2
     - The s11 and noise benches found their hold operating point only by
       ngspice's transient fallback, so a node could float and the noise
       bench's hold term at ss_cold read 63 uV against 128 uV at tt.
     - B
     - A 10 Gohm node shunt in those two benches stands for the charge
       held on sp, the pair gates and outp, with a note that names them.
       The hold term now reads 104 uV at ss_cold, 107 uV at tt and
       121 uV at ff_hot.
     - s11 and noise benches; their logs carry no transient fallback
   * - F3
     - The whole, offset and s11 benches carried a 1 Tohm node shunt
       whose reason was gone.
     - C
     - Removed from the whole and offset benches. The s11 bench keeps a
       named shunt (F2).
     - whole and offset benches at every corner
   * - F4
     - The comparator's offset, not the DAC, set the calibrated offset.
       In the worst sample the held output was +5.0 mV on the first
       trial, the comparator read it as negative, and the search ended
       on the reset code.
     - A
     - A comparator with twice the preamplifier gain and neutralised
       latch inputs, split into separate instances so that mismatch is
       drawn for each. The offset bench prints the final code. The
       comparator offset is at most 3.62 mV in 30 samples and the
       calibrated offset at most 1.30 mV.
     - latch bench, row latch_offset; offset bench
   * - F5
     - The offset at ff_hot was judged on 10 samples, too few to show
       the tail.
     - B
     - make offset-spread runs 30 samples at ff_hot outside CI. Mean
       plus three sigma is 2.21 mV against 3 mV (run of 2026-12-21, 03:02).
     - doc/offset_spread.rst

Review of releases 0.2 and 0.3
------------------------------

A fresh-clone CI run of release 0.3, its netlists, benches, layout
scripts, model and datasheet, and five cases of the whole circuit at tt
that no bench visits were read and run against the specification. Each
finding was repaired in release 0.4. Figures in this table are from
``signoff run`` of awasub.toml, blocks.toml and core.toml on commit
9475985 (2026-12-21), with all six leaves extracted, unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 5 30 19

   * - Id
     - Failing case
     - Sev.
     - Fix, or the reason for none
     - Covered by
   * - R3
     - ``make whole`` on a fresh clone stopped after 20 s, because the
       whole and bench targets built the co-simulation but not the
       layouts that the benches extract.
     - B
     - Every target that simulates depends on ``layout`` and ``cosim``.
       On a fresh clone ``make whole`` built both and ran the whole
       bench at tt in 11.8 minutes (README, section Use).
     - ``make whole`` on a fresh clone of commit 9475985
   * - R4
     - In hold, outp and outn sit at about 0.39 to 0.40 V, because the
       DAC current enters ap and an in hold only, while the latch and
       clkgen benches drove the comparator at 0.30 V.
     - B
     - The DAC keeps its dump in track. The latch and clkgen benches are
       now command benches that first run the sampler without its logic
       through one track and one hold of the search (benches/held_cm.sp)
       and then drive the comparator at the common mode it holds there,
       0.391 to 0.401 V over the corners. A sweep of 0.30 to 0.45 V is recorded
       (doc/latch_sweep.rst). At the held common mode the latch's fine
       staircase needed one change (design notes).
     - latch and clkgen benches in awasub.toml and blocks.toml, rows
       latch_offset, latch_errors, latch_decision_margin; make
       latch-sweep on commit 9475985
   * - R5
     - The model bench fitted k and alpha on the same reference run that
       model_agreement compares with.
     - A
     - k and alpha come from DC hold steps of their own
       (benches/model_steps.sp: six levels at the pins, code 16, strobe
       gated, ADC load). The reference's own fits are printed beside them
       as reference_k_share and reference_alpha. k from the steps is 0.846, 0.853 and 0.838 at tt, ss_cold and ff_hot,
       against 0.844, 0.842 and 0.839 from the reference, and alpha 0.792,
       0.798 and 0.784 against 0.793, 0.800 and 0.785. model_agreement
       reads 0.058, 0.050 and 0.032 dB.
     - model bench, row model_agreement
   * - R6
     - ``$realtime * 1e-9`` gave whole nanoseconds under Verilator 5.046,
       so the model sampled at wrong instants for a clock whose edges fall
       between nanoseconds.
     - A
     - ``$realtime / 1e9`` in the model and its testbench. The unit test
       at a 19.37 MHz clock fails on the old line (time-1.2) and passes
       now. It also found the testbench writing the pins one sample late,
       which is mended (design notes).
     - tests/test_model_time.tcl in make test
   * - R7
     - offset_uncalibrated read mostly the reset code's own trim.
     - C
     - The untrimmed offset is taken at zero trim from the search's own
       holds: the reset holds and the first trial (code 16 with the half
       unit on either side) give one unit of trim, and the second trial
       (16 units further) gives the held output for one unit. The reset
       code's figure is printed beside it as offset_reset_code_mv.
       The untrimmed offset is at most 0.66, 0.43 and 0.92 mV at tt,
       ss_cold and ff_hot (10 samples each), against 2.03, 1.52 and
       2.58 mV read at the reset code.
     - offset bench, row offset_uncalibrated
   * - R8
     - The datasheet gave vcm as 0.15 V and the held common mode as
       vref2, 0.25 to 0.35 V, and HD3 at -10 dBm came from two input
       amplitudes.
     - C
     - The datasheet gives vcm, vref2 and the held common mode from the
       bias and latch benches of the named runs. HD3 at -10 dBm is taken
       at ten times the pins amplitude that the transistor reference
       measures at -30 dBm, both available from the 100 ohm source, in the
       model bench and the model records alike. Both give -21.1 dBc at
       tt (make model-records on commit 044027a).
     - bias bench in blocks.toml; latch bench; model bench and make
       model-records
   * - R9
     - The drawn core's pairs differed by up to 2.2 fF (ap against an),
       and the lower load rings reached vss through the substrate only.
     - C
     - Crossed rails for the pair and sink drains, one gp riser with a
       bridge, equal sampler buses with one outer and one inner bar a net,
       and the rings tied on Metal1. Every pair of the six leaves is
       within 1 % or 0.1 fF (doc/layout.rst, section Extracted
       capacitance).
     - make balance, run by CI
   * - R10
     - Neither core leaf carried the kit's fill-exclusion layers.
     - B
     - Each leaf lists the boxes to keep free of fill, and the chip views
       in build/gds/chip carry them on the metal nofill layers. Activ and
       GatPoly nofill are left out, because Magic reads them as
       obstructions that break LVS, and the extracted GDS stays without
       any, because Magic reads the metal ones back as obstruction layers
       that capture the wiring capacitance (doc/layout.rst, section Fill
       exclusion).
     - make chip-drc, run by CI
   * - R11
     - With a tone on the pins during the search the code follows the
       tone's phase, and cal_done gives no sign of it.
     - B
     - The rule is stated in the datasheet with the figures of a bench
       case, which the design keeps: with a tone through reset and the search at tt the code ends
       on 15, as with no tone, at -60 dBm, on 14 to 17 at -30 dBm and on
       7 to 24 at -10 dBm, over four phases. The RF input must stay at
       -60 dBm or below while cal_en is high (datasheet, section
       Calibration at power-up).
     - make tone-search on commit 9475985
   * - R12
     - With 100 pF of coupling vcm settles through the 7.5 kohm branch
       for microseconds after power-up.
     - C
     - The datasheet's power-up sequence gives the settling time against
       the coupling capacitance: within 1 mV of its final value 0.65 us
       after the supply ramp with 10 pF, 7.5 us with 100 pF and 77 us with
       1 nF at tt, 6.7 to 8.3 us with 100 pF over the corners.
     - make vcm-settle on commit 4ef8aaa
   * - R13
     - The datasheet gave the calibrated offset as at most 1.20 mV, the
       worst of 10 samples a corner, while 30 samples at ff_hot reach
       1.72 mV.
     - C
     - The datasheet gives both figures.
     - make offset-spread on commit 044027a

Review of the plan for the drawn blocks and the I/Q output
----------------------------------------------------------

The plan for the four drawn leaves and the I/Q output was read against
the specification, the built netlists and the sign-off manual. Release
0.4 covers DR18. DR15 to DR17 concern the I/Q output of release 0.5,
which is not built yet, so no run covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 5 30 19

   * - Id
     - Failing case
     - Sev.
     - Fix, or the reason for none
     - Covered by
   * - DR15
     - Image rejection defined from the L1 tone's own leak misses the
       image bands' leak onto L1, and the nearest images are 1584.58 and
       1564.58 MHz.
     - A
     - The plan takes the rejection at the nearest images from g and
       delta of the L1 run, with one image-tone run outside CI.
     - not built (release 0.5)
   * - DR16
     - A 5-bit inverter delay line cannot reach 158.69 ps at ff_hot and
       keep a 3 ps half step at ss_cold.
     - A
     - A 6-bit qcode or a fixed RC part, range 158.69 plus or minus 20 ps
       with mismatch, step at most 6 ps.
     - not built (release 0.5)
   * - DR17
     - Two d_cosim instances of one Verilator library share the shim's
       record of the last outputs and hide each other's changes.
     - A
     - One logic block with both searches in one d_cosim instance.
     - not built (release 0.5)
   * - DR18
     - CI took 206 CPU minutes, and a machine of the project may have 2
       cores against CI's 120 minutes.
     - B
     - .ci/run prints the CPU minutes of each step and of the run. The
       whole benches take a 50 ps step ceiling throughout (a 12.5 ps run
       shows that the SNDR differences are numerical, design notes), the
       offset bench runs 11 cycles in place of 16, the clkgen bench takes
       a 10 ps ceiling in place of 2 ps and the model reference 50 ps.
       Three fresh-clone CI runs of the same circuits (commits 8c6386e,
       99a402b and c4e8a59) printed 116.6, 148.2 and 160.7 CPU minutes in
       all (awasub.toml 103.9 to 141.8, blocks.toml 11.5 to 17.4),
       against 206 for release 0.3 without blocks.toml. The same work
       varies by about 40 % between runs on this machine.
     - .ci/run on a fresh clone
