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
All six leaves are simulated from their Magic extraction, as in CI.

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

   signoff sim benches/crossings.toml track s11 amp dac clkgen latch bias -j 4 --out build/crossings

The command exits non-zero when a row misses or a run gives no figure.
The decks, logs and ``spec/table.md`` are left in ``build/crossings``,
which is not committed. The run takes about 2 minutes on four cores.

Results
-------

The figures below come from ``make crossings`` on commit 044027a
(2026-12-21, 10:55 UTC), with all six leaves extracted. Every row meets
its limit at every crossing corner but two windows of the bias, both at
fast_wcs, which are listed below. The comparator was driven at the
common mode that the circuit holds there: 0.391, 0.366, 0.325 and 0.480 V.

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
     - 4.64
     - 6.89
     - 6.16
     - 7.73
   * - input_reflection
     - s11.s11_db
     - at most -8 dB
     - -15.09
     - -15.51
     - -15.68
     - -14.70
   * - amplifier_gain
     - amp.gain_db
     - at least 12 dB
     - 15.70
     - 13.81
     - 14.71
     - 14.91
   * - amplifier_input_capacitance
     - amp.cin_ff
     - at most 100 fF
     - 87.8
     - 82.2
     - 83.4
     - 88.5
   * - pair_headroom
     - amp.vsd_pair
     - at least 0.15 V
     - 0.575
     - 0.384
     - 0.567
     - 0.337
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
     - 865.4
     - 601.1
     - 883.1
     - 413.2
   * - clkgen_reset_order
     - clkgen.gap_rst_ps
     - at least 0 ps
     - 249.5
     - 150.1
     - 229.5
     - 120.9
   * - clkgen_latch_window
     - clkgen.latch_window_ps
     - at least 300 ps
     - 1487.9
     - 1229.0
     - 1486.7
     - 892.7
   * - clkgen_track_gap
     - clkgen.gap_track_ps
     - at least 200 ps
     - 1065.6
     - 627.4
     - 1061.5
     - 451.5
   * - latch_decision_margin
     - clkgen.decision_margin_ps
     - at least 0 ps
     - 519.8
     - 684.1
     - 614.2
     - 516.3
   * - latch_errors
     - latch.latch_errors
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - bias_vcm
     - bias.vcm_v
     - 0.12 to 0.20 V
     - 0.171
     - 0.155
     - 0.141
     - 0.202 (missed)
   * - bias_vref2
     - bias.vref2_v
     - 0.25 to 0.36 V
     - 0.339
     - 0.309
     - 0.279
     - 0.402 (missed)
   * - bias_tail_current
     - bias.tail_ua
     - 160 to 250 uA
     - 186.1
     - 199.0
     - 186.1
     - 225.5
   * - bias_sink_current
     - bias.sink_ua
     - 80 to 100 uA
     - 91.0
     - 94.7
     - 91.0
     - 94.7

The smallest margins are the amplifier gain at fast_hot_low (1.8 dB above
its limit), the amplifier input capacitance at fast_wcs (11.5 fF under
it) and the DAC span at slow_bcs (18.9 mV against 15 mV). The clock rows
are all closest to their limits at fast_wcs, where the hold gap keeps
213 ps above its 200 ps. The drawn clock generator's own wiring slows its
hold delay, so the gaps are longer than in the run of release 0.2.

Bias windows at fast_wcs
------------------------

vcm and vref2 are the mirrored currents times rppd, so they follow the
resistors' corner. At fast_wcs the resistors are at their high end and
vcm reads 0.202 V against the window's 0.20 V and vref2 0.402 V against
0.36 V. Both upper bounds stand for the slow transistors: above 0.20 V
the input pair's headroom at ss_cold falls under 40 mV, and above 0.36 V
the held common mode leaves the comparator's swept range. At fast_wcs the
transistors are fast, the pair keeps 0.337 V (pair_headroom) and the
comparator, driven at the 0.480 V that the circuit holds there, makes no
error and leaves 516 ps of decision margin. The misses are listed here and
not mended. The design change that would remove them is a vcm and vref2
set by a resistor ratio rather than by a current into one resistor.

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
