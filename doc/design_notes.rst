Design notes
============

Short notes on what failed during design, why, and what was changed. Each
names the run that showed it.

Input pair out of saturation
----------------------------

The first amplifier had 5 kohm loads carrying the pair current and the
DAC current. In hold, ap and an sat at 0.60 V while the common source was
at 0.73 V, so the pair had 0.13 V across it at tt and 0.09 V at ff_hot.
The gain was 4 dB at tt and -3 dB at ff_hot (scratch .ac run of the
amplifier with bias, the three corners). We added an NMOS sink beside each
load and raised the loads to 9 kohm, so that the loads carry only about
30 uA and ap and an sit near 0.3 V. The amp bench now shows at least
0.33 V across the pair and 13.9 dB at ff_hot.

Sinks that did not match their bias
-----------------------------------

The first sinks were 2 um long while the bias diode that sets their
current was 1 um long. At the same W/L the longer device carried far more
than its share, which pulled ap to 0.11 V at tt and 0.07 V at ss_cold and
put the pair in triode (gain 6.5 dB at tt, 1 dB at ss_cold, scratch run).
The bias diode and its copy are now 8/2 um, the same length as the 72/2 um
sinks, so the ratio holds over the corners. The fault bias_diode_length
plants the same slip on the drawn core, with the diode at 4/1 um. There
the sinks leave saturation (ap at 0.09 V at tt) and shunt the loads, and
the gain falls to 3.0, -1.8 and 7.9 dB at tt, ss_cold and ff_hot (signoff
sim, amp bench on a patched copy).

DAC span too wide
-----------------

With 0.3/1 um unit sources the span at the amplifier input was 28 mV at
tt and 33 mV at ff_hot (dac bench), twice the 15 mV needed, and the LSB at
ff_hot was 2.2 mV. Narrow PMOS devices carry more than their W/L says.
The units are now 0.25/1 um, which gives 19.1 mV at ss_cold and an LSB of
1.9 mV at ff_hot at the amplifier input.

Noise estimate too high
-----------------------

The first noise bench printed 311 uV at tt and 360 uV at ff_hot (85 C).
Two parts of the estimate were wrong, not the circuit. The gate reset
noise was counted as kT/Cin times (Cin/Cs) squared. The charge frozen on
the gate node in track is kT C_gate, and it spreads over Cs in hold, so
the term is kT C_gate / Cs squared, a quarter of the former. Second,
.noise integrated from 1 kHz, where the floating nodes of the hold phase
(gp, outp) have leakage noise that rises as 1/f squared. Those nodes are
reset every period and OOS subtracts samples 25 ns apart, so the bench now
integrates from fclk/4. With both corrected the estimate is 221 uV at tt,
201 uV at ss_cold and 239 uV at ff_hot (noise bench).

Poly resistors in .noise
------------------------

A lone 5 kohm rppd gives 9.106 nV/rtHz at 27 C in ngspice .noise, against
9.104 nV/rtHz for 4kTR, so the kit's rppd model does make thermal noise
(scratch deck, tt).

Operating point at -40 C with the clock generator held static
-------------------------------------------------------------

After the latch window was lengthened, the track and s11 benches found no
operating point at ss_cold. Gmin and source stepping failed and the
transient fallback stopped with "timestep too small", while the whole and
offset benches, which start from a pulse, still converged. Run alone with
its clock held high or low, the clock generator needed source stepping even
at tt. The cause was the non-overlap loop. rst followed trk, the hold NOR
took rst, and the track NOR took hld, so the two NORs and their drivers
formed a ring of ten inversions. The static clock cuts that ring logically
in either state, but Newton and gmin stepping still see a positive feedback
loop with a large gain, and they wander off to NaN. A chain of four plain
inverters already needs gmin stepping with the kit's PSP models here, so
there is little margin to start with. Removing single devices or even a
wire capacitor moved the outcome between success and failure (scratch
deck of the clock generator alone at ss_cold), which is how a badly
conditioned loop behaves.

The hold NOR now takes a copy of the rst path instead of rst itself. Five
small inverters from clkb fall with rst and do not depend on hld, so the
ring is open. The track NOR still waits for hld, so trk rises after hld
and dac_en fall by causality. The start of hold is now ordered by the
delay of the copy plus the slow pull-up of XPHB. The clkgen bench shows a
hold gap of 471, 686 and 349 ps at tt, ss_cold and ff_hot against 200 ps,
and the other gaps as before. The clock generator alone converges by gmin
stepping in both states, and the track bench gives 5.2 GHz at ss_cold
(signoff sim, track, ss_cold).

Operating point of the static benches in hold
---------------------------------------------

In hold, sp and sn, the pair gates behind M3 and M4, and outp and outn keep
only the charge of the last track. The middle node of the clock
generator's track NOR (pt) sits between two PMOS that are both off. None
of these has a DC path, so their operating point is set by leakage alone,
which at -40 C is far below what Newton resolves. The s11 and noise
benches in hold fell back to a transient operating point, and the dac
bench, once it took hold from the clock generator, found none at all for
three of its five steps at ss_cold (first crossings run, doc/crossings.rst).
A 1 Tohm shunt on every node did not help. A 10 Gohm path on the gates
alone fixed the s11 deck, and on outp and pt alone the dac deck (scratch
decks at ss_cold). The static hold benches (s11, noise, amp, dac) now
carry `.option rshunt = 1e10` with a note that names these nodes. At
1.6 GHz it is 0.1 nS against about 1 mS for 100 fF, its corner on 100 fF
is 160 Hz, far below the fclk/4 from which noise is integrated, and it is
0.1 nS against the 9 kohm loads. The whole and offset benches start in
track and carry no shunt.

Operating point in hold
-----------------------

With the clock low at time zero the whole and offset benches did not find
an operating point at ss_cold, because sp, the amplifier gates and outp
float in hold. The clock sources now start high, so the operating point
is found in track, with the same edge times as before.

Comparator too slow for the latch window
----------------------------------------

The first comparator took 441 ps at tt and 697 ps at ss_cold to decide a
1 mV input (latch bench), but the clock generator kept hld and dac_en high
for only 440 and 584 ps after the strobe. A decision after dac_en falls
reads an output from which the trim is already decaying. A single
StrongARM was slower still (596 ps at tt). We lengthened the latch window
to 858, 1162 and 685 ps at tt, ss_cold and ff_hot with a slow inverter and
two sharpening inverters before hld. The clkgen bench now drives the real
comparator and prints decision_margin_ps, at least 369 ps (ff_hot).

Comparator offset
-----------------

That comparator had about 4 to 6 mV sigma at its input (scratch mismatch
check), and its offset, not the DAC, set the calibrated offset. In the
worst sample of the 0.1 CI run the held output was +5.0 mV on the first
trial, the comparator read it as negative, and the search ended on the
reset code, so calibration changed nothing (2.55 mV before and after).
Most of the offset came from the latch stage, seen through a preamplifier
gain of only about 1.5. The preamplifier pair is now 48/0.35 um a side
behind a current-limiting tail, which doubles that gain, and the latch
inputs got neutralising devices against the kick back onto the held
inputs. Both pairs are separate instances, because the kit draws its
mismatch once an instance. The latch bench now finds the switching point
with a staircase and gives at most 3.62 mV in 10 samples a corner (CI run
of 2026-12-21, against 4.5 mV), and the calibrated offset is at most
1.30 mV in that run.

Model bench figures overwritten by a loop variable
--------------------------------------------------

The first run of the model bench at tt stopped after its 11-minute
transistor reference with "figure track_in_db is missing". The loop that
forms the hold steps used ``track`` as its variable and overwrote the
track bench's figures. The loop variable was renamed, and the fit was then
replayed on the same run's files: the model's gain was 0.04 dB from the
reference's (scratch run, signoff sim of the model bench at tt,
2026-12-21).

Included files that lost their first line
-----------------------------------------

The model bench inlines every include of a deck that is not a leaf cell,
and it dropped the first line of each inlined file as if it were a title.
ngspice treats only the first line of the deck itself as a title, so a
file that starts with a statement would have lost it without a warning.
No file inlined today starts with one, so no figure was wrong. The unit
test deck-1.2 showed it, and only the deck's own first line is dropped
now.

Third harmonic at -10 dBm
-------------------------

The model's HD3 at -10 dBm is -17 to -21 dBc over the corners against the
stretch row's -45 dBc. The amplifier's DC sweep in hold shows why: its
output at 96 mV of differential input is 0.43 V against 0.54 V from the
small-signal gain, so the undegenerated pair is well into compression at
the 0.12 V that -10 dBm puts on it. The gain rows and the offset budget
were set first, and degeneration would cost gain that the ff_hot corner
does not have, so the stretch row is left missed (datasheet, section
Linearity).

A nan taken as a number in the datasheet table
----------------------------------------------

The datasheet's row table took a value of nan in values.csv as a number,
because Tcl's string is double accepts nan and inf. A failed sample would
then have dropped out of a corner's worst figure without a word. The unit
test input-2.3 showed it. The table now refuses any value that is not a
plain decimal number, as the sine fit already did.

Model instants in whole nanoseconds
-----------------------------------

The model took its sampling instant as ``$realtime * 1e-9``, which
Verilator 5.046 evaluates in whole nanoseconds, so at 30.547410 ns it
sampled the tone at 30 ns. Every clock edge of the benches fell on a
whole nanosecond, which hid it. The unit test time-1.2 runs the model at
19.37 MHz, where the edges fall between nanoseconds, and failed on the old
line. The model and its testbench now divide by 1e9. The same test found
that the testbench wrote the pins one sample late: it read pins at the
very edge at which the model updates it, and Verilator ran the testbench
first. It now reads 1 ps after the edge. The gain fits use amplitudes
only, so no earlier gain figure changed.

Fill exclusion read back as obstructions
----------------------------------------

The first fill-exclusion boxes were drawn into the GDS that signoff
extracts, on all nine nofill layers. Magic reads Activ.nofill and
GatPoly.nofill as obstructions around the devices, and LVS then lost the
resistors and split the transistors. With the metal layers alone LVS
passed, but the extraction gave ap 8.3 fF instead of 47.2 fF, because
Magic reads the metal nofill layers as obstruction layers that take most
of the wiring capacitance to themselves. The boxes now go into a
separate view for the chip, build/gds/chip, on the metal nofill layers
only, and signoff extracts the GDS without them (doc/layout.rst, section
Fill exclusion).

Comparator offset not measured at the held common mode
------------------------------------------------------

At the held common mode of about 0.39 V, one mismatch sample at ss_cold
gave no offset (latch bench, 10 samples). The coarse staircase found the
switching point between 0 and 1 mV, but the fine run, which began by
repeating the last low step, read high there. A decision that close to
the switching point follows the input of the strobe before it, and the
repeated step had none. The fine run now climbs in eight steps of
0.25 mV from one coarse step below the last low one, and every sample is
measured (0.125 mV for that sample).

A bench that set its own supply
-------------------------------

The clkgen deck carried ``.param vdd=1.2``. As a plain deck signoff
overrides it with the corner's supply, but the command bench that now
runs it at the held common mode places the deck after the corner's
header, where the deck's own value would win and every corner would run
at 1.2 V. The line is gone, and the command benches refuse a deck that
sets vdd (unit test simulate-2.1).

Hold delay slowed by the clock generator's wiring
-------------------------------------------------

The first routing of the drawn clock generator put 2.5 fF on hld_ramp,
the node that XH1P charges slowly, and 2.75 fF on hld_int. The hold gap
grew to 668 ps and the latch window to 1503 ps at tt (clkgen bench on the
extraction, scratch run), which delays the next track. Flipping the hold
NOR and the first delay stage and moving rst_b onto Metal3 brought the two
nodes to 1.1 and 1.9 fF, and the hold gap to 581 ps.

Bias diode in narrow fingers
----------------------------

Interleaving the bias diode with its copy in four 2 um fingers each moved
the current of the amplifier's sinks, which copy the diode in 9 um
fingers, from 93 uA to 126 to 138 uA over the corners, and two 4 um
fingers gave 112 uA (bias bench on the extraction, scratch runs). The
models' width dependence is steep below a few um. The diode and its copy
are one 8 um finger each, mirrored about a shared source, and the sinks
carry 91 to 95 uA again.

Junctions of a device whose source is its drain
-----------------------------------------------

Each neutralising device of the comparator has its source and drain on
one net. Drawn as one two-finger device, the extraction gave one finger
no source area, the model then took both of that finger's junctions as
outer strips, and foot_p carried about 0.6 um2 more junction than foot_n.
That is about 0.3 mV of offset that the layout does not have. Each is now
two single fingers, which the extraction sizes alike.

Pairs that mirroring does not balance
-------------------------------------

Mirroring the core about its axis left ap 2.2 fF above an, gp 0.37 fF
above gn and sp 1.2 fF above sn, because a common-centroid row is
symmetric for each net, not mirrored from one net to the other, and two
rails that share two tracks cannot both have the near one. The rails now
take one track on their own side and the other beyond the axis, crossing
on the next metal (doc/layout.rst, section Extracted capacitance), and
make balance holds every pair within 1 % or 0.1 fF.

Step ceiling of the whole benches
---------------------------------

The whole benches ran at a 25 ps step ceiling, and a 50 ps trial in
release 0.2 moved the SNDR by 3.4 dB, so it was not taken. We ran the
whole bench's body with 16 fitted cycles at 12.5, 25 and 50 ps side by
side (scratch configuration, core extracted, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Ceiling
     - Gain at tt
     - SNDR at tt
     - Gain at ss_cold
     - SNDR at ss_cold
     - Time at tt
   * - 12.5 ps
     - 11.628 dB
     - 67.4 dB
     - 12.022 dB
     - 67.1 dB
     - 463 s
   * - 25 ps
     - 11.628 dB
     - 70.1 dB
     - 12.025 dB
     - 63.5 dB
     - 272 s
   * - 50 ps
     - 11.630 dB
     - 70.2 dB
     - 12.029 dB
     - 66.1 dB
     - 206 s

The gain moves by at most 0.007 dB. The SNDR does not converge as the
step shrinks, and the finest step gives neither the highest nor the
lowest figure, so its spread of a few dB is numerical error of the
residue, far above the 30 dB row. The whole benches and the model
reference now run at 50 ps.
