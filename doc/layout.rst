Drawn leaves
============

Every block of awasub is drawn as a leaf: the sampler and the OOS
amplifier (the core), the trim DAC, the comparator, the clock generator
and the bias. Each is placed and wired by a short Magic script in
layout/, which calls the kit's device generators, and ``make layout``
writes build/gds/CELL.gds. Every leaf passes the kit's KLayout DRC and
matches its schematic in LVS (signoff/core.toml for the core,
signoff/blocks.toml for the other four), and every bench simulates the
six Magic extractions (capacitance only). Only the wiring between the
leaves is still an estimate, in cells/awasub_wiring.sp and in the levels
awasub_core and awasub_analog. Each leaf's pins sit on the edge that faces
the block it joins.

.. figure:: awasub_core_layout.png

   awasub_sampler (left, turned so that sp and sn face the amplifier) and
   awasub_oos_amp (right). Made by scripts/layout_png.py with ``make
   layout-png`` from the GDS of ``make layout``.

Sampling network
----------------

The sampler is 46 by 36.5 um (1679 um2). The switches sit in one row,
MD1, M1, M2, M2, M1, MD2: each of M1 and M2 is two halves of five 2 um
fingers in an A B B A order, and the half-size dummies take the ends. One
ptap ring around the row is tied to vss. The eight 94 fF units of Cs form
a 2 by 4 array, A B B A over B A A B, with their bottom plates on one
vss plane and their top plates strapped to sp and sn on TopMetal2 with
equal lengths. The two terminations are mirrored about the axis, rfp and
rfn leave on the south edge with vcm on the axis, and sp and sn leave on
the north edge. trk runs on a 1 um Metal2 line south of the switch row.
It crosses the rf connections but neither sp nor sn.

.. figure:: awasub_sampler_layout.png

   awasub_sampler, made by scripts/layout_png.py.

OOS amplifier
-------------

The amplifier is 45.2 by 120 um (5424 um2) with one axis of symmetry.
From the sampler edge up: the hold and reset switches (M5, M3, M5D on the
left from the edge inwards, M6, M4, M6D on the right), the input pair, the
tail, the sinks, the two loads, the two Cap arrays, the C3/C4 arrays and
the output switches M9, M11 and M10 at the far edge, where outp and outn
leave.

- The pair is drawn as D A A B B B B A A D in one n-well tied to cs, so
  both halves share one centroid and the end dummies give the outer
  fingers the same neighbours as the inner ones. gp and gn run about 9
  and 11 um on Metal2 from M5 and M6 to the gate straps, and the two gp
  straps are joined by a Metal2 bridge over the gn strap.
- The sinks are eight 9 um fingers a side, A A B B B B A A. The
  schematic lists them with ng=8 to match.
- RLA and RLB are each drawn as two halves of 17.3 um in series, placed
  A B over B A, so the two loads share one centroid. The RLA halves are
  joined on Metal2 and the RLB halves on Metal3, because the two links
  cross on the axis. LVS merges each pair of halves into the schematic's
  single rppd of l 34.6. The extra heads add about 70 ohm to each load,
  which raises the gain by about 0.03 dB. The guard rings of the lower
  halves are tied to the vss rails on Metal1.
- Cap and C3/C4 are one array a side, mirrored about the axis. The C3/C4
  bottom plates join the Cap top plates through TopVia1.
- rst crosses none of the differential nets. M5 and M6 sit outside M3
  and M4, where their gates can be reached from the cell edges. From
  there rst runs on Metal4 up both outer edges, outside the vss rails,
  and comes down onto the top gate pads of M9 and M10. The two branches
  are joined through the gates of M9, M11 and M10, which share one Metal1
  line below the switches. Each lower corner carries an rst pin, and
  both pins are on this one net. The price is that vcm now crosses sp and
  sn, on Metal3 just above the south edge, to reach M5 and M6.

.. figure:: awasub_oos_amp_layout.png

   awasub_oos_amp, made by scripts/layout_png.py.

Trim DAC
--------

The trim DAC is 32.2 by 41.85 um (1348 um2). From the south edge up it
holds the source array, one row of gate switches, the seven control
inverters, a routing channel and the six steering pairs, with ap and an
leaving on the north edge toward the amplifier. d4 to d0, cal_en and
dac_en enter on the west edge and pbias on the south edge.

- The 31 unit sources (0.25/1 um) and the half unit (0.25/2 um) fill a
  4 by 8 array in one n-well, surrounded by 28 dummies with gate, source
  and drain on vdd and by an n-tap ring. The slot pitch is set by the
  longer half unit, so the half unit sits in a slot like any unit. Bits
  4, 3 and 2 are symmetric about both axes of the array, bit 1 about its
  centre, and bit 0 and the half unit share the remaining diagonal of the
  four centre slots, so each of those two is one slot off the centre.
- Each pair of a dump switch (on dac_en_b) and a series switch (on dac_en)
  is one two-finger device, east of the axis for bits 3, 1 and the half
  unit and mirrored to the west for bits 4, 2 and 0.
- The steering pairs are stacked on the axis, ap on the west finger and an
  on the east one. Each pair is mirrored about the axis, and so are its
  gate lines (d on the west, d_b on the east), the two Metal4 branches of
  its middle node and the ap and an buses, so ap and an see the same
  switch charge and wire.

.. figure:: awasub_trim_dac_layout.png

   awasub_trim_dac, made by scripts/layout_png.py.

Comparator
----------

The comparator is 32.8 by 49.5 um (1623 um2) with one axis of symmetry
from inp and inn, which enter on the south edge facing the amplifier's
outputs, to the SR latch. comp and strobe are on the north edge.

- The input pair is two rows of eight two-finger units a side,
  A B B A A B B A over B A A B B A A B, with a dummy on vdd at each end,
  so both halves share one centroid in both directions. The gates of both
  rows face a shared channel that carries inp and inn.
- The latch inputs are one row, A B B A A B B A, with the two neutralising
  devices mirrored at its ends. The cross-coupled pair is drawn as P N over
  N P with vss dummies at the row ends, because a single interleaved row
  left latch_p about 0.8 fF heavier than latch_n.
- Magic couples Metal2 lines up to about 8 um apart, so vss shields flank
  the preamplifier and cross-coupled gate tracks and every net of a pair
  has the same neighbours. The shields add about 3 fF to each
  preamplifier node, and the drawn comparator decides about 19 % slower
  than its schematic (scratch runs of the latch bench at the held common
  mode, 559 against 471 ps at tt).
- Each neutralising device is two single fingers rather than one
  two-finger device. With source and drain on one net the extraction gave
  one finger no source area, the model then sized both of its junctions
  as outer strips, and foot_p carried 0.6 um2 more junction than foot_n,
  about 0.3 mV of offset that the layout does not have.

The set and reset nodes and q and q_b are not balanced (2.4 against
4.5 fF and 5.1 against 7.2 fF), because reset and q_b also drive the
output NOR. They are left out of the balance check, since the decision is
made before them.

.. figure:: awasub_latch_layout.png

   awasub_latch, made by scripts/layout_png.py.

Clock generator
---------------

The clock generator is 26.6 by 14.8 um (392 um2), two rows of gates on
shared rails. The south row is the track path in signal order: the clock
inverter, the five inverters of the rst copy, the track NOR, the first
trk stage and the trk driver. The north row is mirrored and holds the
strobe gate, the hold NOR, the three hold-delay stages, the hld and dac_en
drivers and the trk_b, rst and rst_b stages. The PMOS halves of both rows
share one vdd rail in the middle, and a ptap ring round the leaf is vss.

The trk driver (eight 1.75 um fingers) sits on the east edge, which faces
the sampler, and its drains share one 1 um wide Metal2 plate that runs
straight to the trk pin, because that falling edge is the sampling
instant. trk, trk_b, rst, rst_b, hld and dac_en leave on the east edge,
the strobe on the north edge toward the comparator, and clk and cal_en
enter from the west. The first routing put 2.5 fF on the slow node
hld_ramp and lengthened the hold gap to 668 ps at tt. Flipping the hold
NOR and the first delay stage and moving rst_b onto Metal3 brought it to
1.1 fF. The extraction still adds wiring to hld_int and hld_ramp, so the
hold gap and the latch window are about a third longer than on the
schematic, which is the safe direction for both.

.. figure:: awasub_clkgen_layout.png

   awasub_clkgen, made by scripts/layout_png.py.

Bias
----

The bias is 108.4 by 41.1 um. The vcm capacitor array lies on the west,
the vref2 array on the east, and the 27 um column between them holds,
from the south, the resistor segments, the NMOS mirror and the PMOS
mirror. All six pins (vss, vcm, vdd, ibias, pbias and vref2) leave on the
north edge, which faces the amplifier.

- The PMOS reference and its two branches are one row of 4 um fingers,
  XMP1 XMP2 XMP0 XMP2 XMP1, in one well and ring, so all three share one
  centroid.
- The NMOS diode and its copy are one 8 um finger each, mirrored about a
  shared source. Interleaving them in narrower fingers moved the
  amplifier's sink current out of its window (four 2 um fingers gave 126
  to 138 uA against 90 uA), because the sinks that copy the diode use
  9 um fingers and the models' width dependence is steep there.
- The two resistors are eight segments of 14.4 um in the order
  D R2 CM R2 R2 CM R2 D, so the vcm and vref2 resistors share one
  centroid and the end segments have the same neighbours as the inner
  ones. LVS merges the segments in series.
- Each 2 pF capacitor is four cap_cmim units of 18.2 um, and the schematic
  lists the same units. The extra heads of the resistor segments raise vcm
  and vref2 by about 1 % against the schematic.

.. figure:: awasub_bias_layout.png

   awasub_bias, made by scripts/layout_png.py.

Fill exclusion
--------------

A chip's metal fill (Metal1 to Metal4 at 35 % or more) would otherwise be
placed beside the switch row, the input pair, the comparator's inputs and
the differential routes, where no extraction has seen it. Each script
lists the boxes to keep free of fill, and ``make layout`` writes a second
view of every leaf, build/gds/chip/CELL.gds, with those boxes on the
kit's metal fill-exclusion layers Metal1.nofill to TopMetal2.nofill
(8/23, 10/23, 30/23, 50/23, 67/23, 126/23 and 134/23). ``make chip-drc``
runs the kit's DRC on those views, and CI runs it.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Excluded
     - Why
   * - awasub_sampler, awasub_oos_amp
     - the whole leaf
     - switches, Cs, the pair, the loads and both capacitor arrays fill each leaf
   * - awasub_trim_dac
     - the source array and the steering block up to the north edge
     - unit matching sets the DNL, and fill beside the steering pairs would load ap and an unequally
   * - awasub_latch
     - the input pairs, the latch inputs and the cross-coupled pair
     - these devices and their nets set the comparator's offset
   * - awasub_clkgen
     - the whole leaf
     - every gap that the benches judge is a delay of this leaf's own wiring
   * - awasub_bias
     - the mirror column
     - mirror matching sets vcm, vref2 and the copied currents

Two fill-exclusion layers are left out. Magic reads Activ.nofill (1/23)
and GatPoly.nofill (5/23) as obstructions around the devices, and the
extraction then loses the resistors and splits the transistors. The
metal layers are only in the chip views, because Magic reads them back
as obstruction layers that take most of the wiring capacitance to
themselves (ap fell from 47.2 to 8.3 fF in a trial). The GDS that signoff
extracts is the same layout without them.

Extracted capacitance
---------------------

The two nets of every differential pair must agree within 1 % or 0.1 fF,
whichever is larger. ``make balance`` extracts the six leaves and prints
each pair with scripts/pair_caps.tcl, which sums the coupling capacitors
of the extracted netlist, and it fails on any pair outside that bound. CI
runs it. On commit 9475985 every pair was within it:

.. list-table::
   :header-rows: 1

   * - Leaf
     - Pair
     - Totals
   * - awasub_sampler
     - sp, sn and rfp, rfn
     - 28.38, 28.34 fF and 9.62, 9.59 fF
   * - awasub_oos_amp
     - sp, sn, gp, gn, ap, an and outp, outn
     - 1.12, 1.12, 4.32, 4.29, 48.88, 48.88 and 16.89, 16.89 fF
   * - awasub_trim_dac
     - ap, an
     - 5.41, 5.42 fF
   * - awasub_latch
     - inp, inn, preamp_p, preamp_n, foot_p, foot_n and latch_p, latch_n
     - 18.20, 18.28, 26.43, 26.48, 24.55, 24.54 and 20.82, 20.82 fF

The core's nets break down as below (``signoff extract signoff/core.toml``
on the same commit).

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - sp, sn
     - 28.4, 28.3 fF
     - vss 12.4 each, each other 10.7, rfp or rfn 3.5
   * - rfp, rfn
     - 9.6, 9.6 fF
     - sp or sn 3.5, vss 1.9 and 2.1, trk 1.8 and 1.7, each other 1.3
   * - gp, gn
     - 4.3, 4.3 fF
     - vss 1.4 and 1.5, cs 1.1 and 1.0, each other 0.52, ap or an 0.39 and 0.36
   * - ap, an
     - 48.9, 48.9 fF
     - vss 23.2 and 23.1, outp or outn 9.5, each other 7.3, nbias 4.6 each
   * - rst
     - 30.0 fF
     - vss 28.1, outp or outn 0.33, ap or an 0.25

Mirroring alone cannot balance these nets, because a common-centroid row
is symmetric for each net rather than mirrored from one net to the other.
Where the two rails of a pair share two tracks (the pair drains, the sink
drains and the sampler's sp and sn buses), each rail takes one track on
its own side and the other track beyond the axis, and one of them crosses
the other on the next metal. Both sink rails run over all 16 nbias gates,
and each sp and sn has one TopMetal2 bar on the outer edge of the Cs array
and one on the inner edge of a row. These choices raise the coupling
between the two nets of a pair (ap to an from 4.9 to 7.3 fF, sp to sn from
9.8 to 10.7 fF), which adds the same to both totals.

Some differences come from the devices, so the wiring makes up for them.
gp has the outer fingers of the pair, next to the end dummies on cs, and
must reach both sides of the axis. Its two straps are joined on Metal2
right over the gn strap, and the gn strap reaches down over the well tap.
In the sampler the M1 drops sit beside the dummy gate drops and the
termination rings, so rfp takes the shorter drops and rfn's bus runs
0.65 um further out than the mirror of rfp's.

The 0.39 fF from gp to ap counts about six times through Miller. Most of
it lies inside the pair, where each gate finger runs beside a drain. On
the extracted amplifier the input capacitance with Miller reads 84 to
88 fF at the three CI corners, below the schematic's 91 to 93 fF, because
the schematic's devices carry the kit's own estimate of their wiring.

Routing rst round the edges gives it about 30 fF of wiring, against
18 fF on the earlier route up the axis. Benches that include the core see
it in the extraction. The clkgen bench, which loads the clock generator
with models of the switches only, carries the same 30 fF on rst.

Magic writes rppd without its EXTBlock layer (111/0). The scripts that
draw resistors add it themselves, so the GDS needs no later step.
