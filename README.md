# awasub

awasub is a differential subharmonic track-and-hold for a GPS L1 direct-digitization receiver on IHP SG13G2. It samples the 1575.42 MHz carrier with a 20 MHz clock, so the carrier folds straight to a 4.58 MHz IF (1575.42 MHz is 15.42 MHz above the 78th clock harmonic), with no mixer, PLL or LO. The held sample goes to an ADC on the same die. The amplifier uses output offset storage, and a 5-bit trim DAC, set at power-up by a StrongARM comparator and a successive-approximation search, trims the offset that remains. It runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 85 C.

```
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
```

In track (clk high) the switches M1/M2 connect the sampling capacitors to the pins, the amplifier inputs sit at vcm, and the amplifier's own offset is stored on C3/C4 while outp and outn are held at vref2. The falling trk edge is the sampling instant. In hold the held charge is shared onto the amplifier inputs, the output moves by the gain times the sample, and the stored offset is subtracted. The trim DAC steers its current into the load only in hold. After reset the calibration logic runs a fixed six-cycle search with the RF input quiet, then gates the comparator off and asserts cal_done.

## Results

Release 0.4 draws every block. `signoff run` ends SIGNOFF PASS on all three configurations: signoff/awasub.toml (the whole specification), signoff/core.toml (the sampler and the OOS amplifier) and signoff/blocks.toml (the trim DAC, the comparator, the clock generator and the bias). `signoff/pending` holds only the assembled macro, which is not built yet (below). The one row still missed is the stretch row model_hd3, which gates nothing (the datasheet, section Linearity, says by how much and what would close it). The [datasheet](doc/datasheet.rst) gives every row at every corner, the pins, the operating conditions and the calibration sequence.

All six leaves are drawn by Magic scripts in layout/, DRC and LVS clean, and every bench of awasub.toml simulates their six extractions. Only the wiring between the leaves is still an estimate (cells/awasub_wiring.sp and the levels awasub_core and awasub_analog), and the kit's buffers come from their own netlists. signoff's row lines in awasub.toml read "met on the schematic" for benches that hold those buffers, because no kit cell has a layout here. The real-number model (model/awasub_sampler.sv) takes its figures from block runs at each corner, k and alpha from DC hold steps of their own, and is compared with a transistor reference on conversion gain.

The tables give each row at tt and at its worst corner of tt, ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 85 C), the noise row at 85 C. Every figure comes from `signoff run signoff/awasub.toml` on commit 9475985, 2026-12-21, all six leaves extracted, with mismatch on the offset and comparator rows.

| Row | Limit | Bench | tt | Worst corner |
|---|---|---|---|---|
| Conversion gain at 4.58 MHz IF (conversion_gain) | at least 0 dB | whole | 11.35 dB | 10.28 dB (ff_hot) |
| Held IF SNDR of the sine fit (if_sndr) | at least 30 dB | whole | 62.2 dB | 55.4 dB (ss_cold) |
| Track bandwidth from the pins (track_bandwidth) | at least 2.0 GHz | track | 7.66 GHz | 4.64 GHz (ss_cold) |
| Input reflection, 1.56 to 1.61 GHz (input_reflection) | at most -8 dB | s11 | -15.2 dB | -15.1 dB (ss_cold) |
| Offset after calibration, 10 samples a corner (offset_calibrated) | at most 3 mV | offset | 0.92 mV worst of 10 | 1.20 mV (ff_hot, sample 7) |
| Offset with zero trim, printed (offset_uncalibrated) | none | offset | 0.66 mV worst of 10 | 0.92 mV (ff_hot, sample 9) |
| Hold noise at 85 C, an estimate from .noise plus kT/C (hold_noise) | at most 300 uV | noise | 197 uV | 214 uV (ff_hot) |
| Calibration length (calibration_cycles) | at most 64 cycles | whole | 6 cycles | 6 cycles (tt) |
| Supply power, bias input included (supply_power) | at most 0.9 mW at tt | whole | 0.379 mW | 0.379 mW (tt) |
| Amplifier gain in hold (amplifier_gain) | at least 12 dB | amp | 15.02 dB | 14.00 dB (ff_hot) |
| DAC span at the amplifier input (dac_span) | at least 15 mV | dac | 23.8 mV | 19.1 mV (ss_cold) |
| Conversion gain at a 40 MHz clock (stretch) (conversion_gain_40mhz), 32 fitted cycles | at least 0 dB | whole40 | 11.54 dB | 10.53 dB (ff_hot) |
| Amplifier input capacitance with Miller (amplifier_input_capacitance) | at most 100 fF | amp | 86.2 fF | 87.8 fF (ss_cold) |
| Input pair source-drain voltage in hold (pair_headroom) | at least 0.15 V | amp | 0.458 V | 0.346 V (ff_hot) |
| Trim move at the end of the search (dac_centre_step) | 0.3 to 0.7 LSB | dac | 0.54 LSB | 0.53 to 0.55 LSB |
| Model against transistors on conversion gain (model_agreement) | at most 0.5 dB | model | 0.058 dB | 0.058 dB (tt) |
| Model HD3 at -10 dBm (stretch) (model_hd3) | at most -45 dBc | model | -21.1 dBc, missed | -17.3 dBc (ss_cold), missed |
| Hold gap (clkgen_hold_gap) | at least 200 ps | clkgen | 581 ps | 422 ps (ff_hot) |
| rst falls after trk (clkgen_reset_order) | at least 0 ps | clkgen | 157 ps | 111 ps (ff_hot) |
| Latch window (clkgen_latch_window) | at least 300 ps | clkgen | 1114 ps | 892 ps (ff_hot) |
| Track gap (clkgen_track_gap) | at least 200 ps | clkgen | 643 ps | 450 ps (ff_hot) |
| Comparator decision margin before hld falls (latch_decision_margin) | at least 0 ps | clkgen | 561 ps | 520 ps (ss_cold) |
| Comparator errors, 1 mV of either sign (latch_errors) | 0 | latch | 0 errors | 0 errors (tt) |
| Comparator offset, 10 samples a corner (latch_offset) | at most 4.5 mV | latch | 2.38 mV worst of 10 | 3.38 mV (ff_hot, sample 8) |
| Search logic in d_cosim ends on the expected code (calibration_logic_cosim) | 0 codes | cal | 0 codes | 0 codes (tt) |

The comparator rows are judged at the common mode that the circuit holds on outp and outn late in hold, 0.391 to 0.401 V over the corners, which the latch and clkgen benches take from a run of the sampler without its logic. `make latch-sweep` runs the comparator from 0.30 to 0.45 V (doc/latch_sweep.rst). The untrimmed offset is taken at zero trim from the search's own first holds (datasheet, section Performance).

The calibration logic's rows simulate no circuit corner: the logic bench runs RTL, and the flow times its own slow and fast corners with a 5 % derate at 40 MHz. In the same run: 69 cases of the self-checking bench with 0 failures (logic_bench), 0 unknown outputs after reset in Icarus (logic_reset), setup slack 2.87 ns at the slow corner (flow_setup_slack), hold slack 0.128 ns at the fast corner (flow_hold_slack) and 0 violations after detailed routing (flow_route_violations).

Each leaf's own rows, on its extraction, from `signoff run signoff/core.toml` and `signoff run signoff/blocks.toml` on commit 9475985, 2026-12-21, both SIGNOFF PASS with DRC and LVS clean:

| Leaf | Row | Limit | Figures over tt, ss_cold, ff_hot |
|---|---|---|---|
| awasub_sampler | track_bandwidth | at least 2 GHz | 4.64 to 9.52 GHz |
| awasub_oos_amp | amplifier_gain | at least 12 dB | 13.99 to 15.71 dB |
| awasub_trim_dac | dac_span | at least 15 mV | 19.10 to 28.61 mV |
| awasub_latch | latch_offset, 10 samples a corner | at most 4.5 mV | 3.38 mV worst (ff_hot, sample 8) |
| awasub_clkgen | clkgen_hold_gap | at least 200 ps | 422 to 865 ps |
| awasub_bias | bias_vcm | 0.12 to 0.20 V | 0.166 to 0.171 V |
| awasub_bias | bias_vref2 | 0.25 to 0.36 V | 0.331 to 0.340 V |
| awasub_bias | bias_tail_current | 160 to 250 uA | 186 to 226 uA |
| awasub_bias | bias_sink_current | 80 to 100 uA | 91 to 95 uA |

Every differential pair of the drawn leaves agrees within 1 % or 0.1 fF in the extraction (`make balance`, doc/layout.rst), and each leaf has a view for the chip with the kit's metal fill-exclusion layers (`make chip-drc`). Both run in CI.

![Drawn core: awasub_sampler (left) and awasub_oos_amp (right), made by scripts/layout_png.py from build/gds](doc/awasub_core_layout.png)

Four planted faults are caught, each a patch that signoff applies to a copy: bias_diode_length (the bias diode drawn at half the length of the sinks that copy it, in the schematic and the layout script, caught by amplifier_gain), dac_unit_length (the DAC units drawn at twice their length, schematic and layout script, caught by dac_span), cal_comp_sense (the search logic's comparator sense swapped, caught by logic_bench) in awasub.toml, and pair_gate_via (a via left out of the input pair's gate strap, caught by LVS) in core.toml. The two circuit faults rebuild the layouts with `make layout`.

Outside CI, with the six leaves extracted: `make crossings` (every row met at the four crossing corners but the bias bench's vcm and vref2 windows at fast_wcs, listed with their reason in doc/crossings.rst), `make offset-spread` (30 samples at ff_hot, worst 1.72 mV, mean plus three sigma 1.93 mV, doc/offset_spread.rst), `make latch-sweep`, `make vcm-settle` and `make tone-search` (datasheet, section Calibration at power-up).

`signoff/pending` holds two rows, both for the single-channel macro that is not built yet: the input reflection row of signoff/macro.limits.toml (the locked limits of the macro, whose configuration signoff/macro.toml and s11 bench on the macro's extraction do not exist yet) and the macro cell awasub_analog itself (its layout, the wiring between the six leaves and its LEF). CI prints the list.

The whole `.ci/run` on a fresh clone of commit 8c6386e, with an empty HOME and nothing else running, ended "8 passed, 0 failed" in 16.8 minutes on eight cores, all three configurations SIGNOFF PASS (2026-12-21). It printed 116.6 CPU minutes in all (user plus system): awasub.toml 103.9, blocks.toml 11.5, core.toml 0.6, and under 1 for the builds, the balance and chip DRC checks and the unit tests together. Two more fresh-clone runs, with the same circuits and nothing else running, ended "8 passed, 0 failed" too: commit 99a402b in 21.0 minutes and 148.2 CPU minutes (awasub.toml 134.1, blocks.toml 12.4), and commit c4e8a59 (script and comment mends of the review) in 23.8 minutes and 160.7 CPU minutes (awasub.toml 141.8, blocks.toml 17.4). The CPU time of the same work varies by about 40 % on this machine, so the budget of 180 CPU minutes keeps less margin than the first run suggests. By those CPU times a machine with two cores would need one to one and a half hours of the 120 minutes that CI gets. Its figures are the same as those in the tables, because no circuit or layout changed between commit 9475985 and 8c6386e (the layout scripts were refactored with the same geometry).

## Use

Run the main bench (the whole circuit with its logic) at the typical corner:

    make whole

It builds the co-simulation library and the six layouts first. On a fresh clone it took 11.8 minutes on one core (11.1 CPU minutes, 2026-12-21, commit 9475985), almost all of it in the transient of 76 clock cycles.

Run the tests:

    make test

`make bench BENCH=amp CORNER=ss_cold` runs any other bench at one corner, for example `make bench BENCH=model` (the model against its transistor reference), `make bench BENCH=logic` (the search logic around the model, and its reset test) or `make bench BENCH=flow` (the logic through OpenROAD), and `make bench CONFIG=signoff/blocks.toml BENCH=bias` a bench of another configuration. Both targets build what they simulate. `make layout` draws the six leaves into build/gds and their chip views with fill exclusion into build/gds/chip, `make balance` prints the extracted capacitance of every differential pair, `make chip-drc` runs the kit's DRC on the chip views and `make layout-png` redraws the pictures in doc/.

Outside CI, `make crossings` runs the short benches at the crossing corners, `make offset-spread` the offset bench with 30 samples at ff_hot, `make latch-sweep` the comparator over input common modes of 0.30 to 0.45 V, `make vcm-settle` the settling of vcm at power-up against the coupling capacitance and `make tone-search` the search with a tone on the pins. `make model-records` runs the model's records (gain across the band, gain and HD3 against level, SNR against clock jitter, the 40 MHz mode) into build/records. `make datasheet-table` and `make plots` remake the datasheet's row table and plots in doc/ from a sign-off run in build/signoff/awasub, the records and the offset spread.

`.ci/run` is the CI script. It installs the Debian packages it needs, builds the co-simulation library and the layouts, checks the pair balance and the chip views' DRC, runs `make test`, then `signoff run` on each configuration in `signoff/` (awasub.toml for the whole sampler, core.toml and blocks.toml for the drawn leaves), prints `signoff/pending` and the CPU minutes of each step and of the whole run, and ends with a line of the form `N passed, N failed`. The model and logic benches build their Verilator and Icarus simulations from source inside the sign-off run.

## Tools

The project needs ngspice 45 with XSPICE and `ngspice vlnggen`, Verilator 5 and Icarus Verilog (the model, the logic bench and the reset test), OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` and Yosys (the logic's flow), Magic, Netgen and KLayout (for the layouts and their checks), the IHP SG13G2 PDK under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make, KLayout's Python module in `$PYTHON_EXE` for the chip views and the layout pictures, Debian's gnuplot-nox for the datasheet plots, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/awasub.toml` judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the estimated wiring between the leaves, and the levels awasub_core, awasub_analog (the sampler without its logic) and awasub_top |
| layout/ | Magic scripts that draw the six leaves, and the configuration for the DRC of the chip views |
| rtl/ | awasub_cal (the search) and its d_cosim wrapper |
| model/ | the real-number model of the sampler and its typical figures |
| benches/ | ngspice testbenches, the model's transistor reference and hold steps, the SystemVerilog testbenches of the model and the logic, their shared fixtures, and the configurations of the records outside CI |
| flow/ | the OpenROAD flow's configuration, constraints and track grid for awasub_cal |
| scripts/ | the sine fit, the whole benches' post script, the model, logic and flow benches, the comparator benches at the held common mode, the model records, the datasheet table and plots (Tcl and gnuplot), the pair capacitance sums, and the chip views and layout pictures (KLayout Python) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | unit tests of the scripts, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes, model records, crossings, offset spread, comparator sweep and layout |
