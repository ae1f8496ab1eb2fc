Crossing corners
================

The three CI corners pair the slow transistors with the cold end and the
low supply, and the fast transistors with the hot end and the high supply,
with the resistors, capacitors and HBTs following the transistors. The
supply and temperature ranges of awasub (1.08 to 1.32 V, -40 to 85 C) also
allow the other pairings, so we run the short block benches once at four
crossing corners, outside CI, against the same limits as signoff.

The corners, benches and rows are kept in ``benches/crossings.toml``. It
must stay out of ``signoff/``, because CI runs every configuration there.
The sampler and the OOS amplifier are simulated from their Magic
extraction, as in CI, and the other cells from their schematics.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - res, cap, hbt
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Note that slow_cold is the same corner as ss_cold in CI. It is repeated
here so that the slow transistors are seen with both corners of the
passives in one run.

Running
-------

The run is started from the project root with::

   make crossings

which builds the layout and the co-simulation library if needed and then
calls::

   signoff sim benches/crossings.toml track s11 amp dac clkgen latch -j 4 --out build/crossings

The command exits non-zero when a row misses or a run gives no figure.
The decks, logs and ``spec/table.md`` are left in ``build/crossings``,
which is not committed. The run takes about 7 minutes on four cores.

Results
-------

The figures below come from ``make crossings`` started on Mon Dec 21
01:37:02 UTC 2026 on the circuits and layouts of commit b0b435a. Every row meets its limit at every
crossing corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - track_bandwidth
     - track.bw_ghz
     - at least 2 GHz
     - 4.68
     - 6.95
     - 6.23
     - 7.77
   * - input_reflection
     - s11.s11_db
     - at most -8 dB
     - -15.10
     - -15.54
     - -15.71
     - -14.72
   * - amplifier_gain
     - amp.gain_db
     - at least 12 dB
     - 15.71
     - 13.81
     - 14.72
     - 14.91
   * - amplifier_input_capacitance
     - amp.cin_ff
     - at most 100 fF
     - 88.1
     - 82.4
     - 83.6
     - 88.7
   * - pair_headroom
     - amp.vsd_pair
     - at least 0.15 V
     - 0.573
     - 0.382
     - 0.566
     - 0.335
   * - dac_span
     - dac.span_mv
     - at least 15 mV
     - 19.10
     - 27.52
     - 18.94
     - 28.56
   * - dac_centre_step
     - dac.centre_step_lsb
     - 0.3 to 0.7 LSB
     - 0.549
     - 0.543
     - 0.552
     - 0.535
   * - clkgen_hold_gap
     - clkgen.gap_hold_ps
     - at least 200 ps
     - 599.9
     - 442.2
     - 617.5
     - 304.0
   * - clkgen_reset_order
     - clkgen.gap_rst_ps
     - at least 0 ps
     - 247.5
     - 149.7
     - 227.4
     - 120.7
   * - clkgen_latch_window
     - clkgen.latch_window_ps
     - at least 300 ps
     - 1179.0
     - 959.6
     - 1177.7
     - 696.6
   * - clkgen_track_gap
     - clkgen.gap_track_ps
     - at least 200 ps
     - 1027.3
     - 628.9
     - 1023.1
     - 457.7
   * - latch_decision_margin
     - clkgen.decision_margin_ps
     - at least 0 ps
     - 491.0
     - 527.1
     - 488.2
     - 402.6
   * - latch_errors
     - latch.latch_errors
     - at most 0
     - 0
     - 0
     - 0
     - 0

The smallest margins are the amplifier gain at fast_hot_low (1.8 dB above
its limit), the amplifier input capacitance at fast_wcs (11.3 fF under
it) and the DAC span at slow_bcs (18.9 mV against 15 mV). The clock rows
are all closest to their limits at fast_wcs, where the hold gap keeps
104 ps above its 200 ps. The gap is about 40 ps shorter than in the
first runs, because the clkgen bench now carries the 30 fF of rst wiring
inside the drawn amplifier.

DAC bench at the slow corners
-----------------------------

The first run of the crossings (Sun Dec 20 23:46:30 UTC 2026, commit
9e1a8b7) found no operating point for some of the dac bench's five
``op`` steps at slow_cold and slow_bcs, so dac_span and dac_centre_step
had no figure there, and the same happened at ss_cold in CI's own
configuration. In hold, outp and outn keep only their charge, and the
middle node of the clock generator's track NOR sits between two PMOS
that are both off. At -40 C their operating point is set by leakage
alone. A scratch run of the failing deck converged on every step once
those two nodes, and only they, had a 10 Gohm path. The amp and dac
benches now carry a 10 Gohm node shunt with a note that names the nodes,
like the s11 and noise benches, and the run above gives 19.1 mV at
slow_cold and 18.9 mV at slow_bcs.

Not run
-------

Only the six short benches were run, once at each crossing corner and
without mismatch. The offset, noise, calibration and whole-circuit
benches and the comparator offset were not run at these corners.
