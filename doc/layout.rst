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

Extracted capacitance
---------------------

The figures below are sums of the coupling capacitors in the netlists of
``signoff extract signoff/core.toml``, for both leaves on 2026-12-21. The
two nets of every differential pair must agree within 1 % or 0.1 fF,
whichever is larger, as ``scripts/pair_caps.tcl`` prints them, for example
``tclsh scripts/pair_caps.tcl build/extracted/awasub_oos_amp.spice gp/gn
ap/an``.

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

Magic writes rppd without its EXTBlock layer (111/0). Both scripts add it
themselves, so the GDS needs no later step.
