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

Release 0.3 is the whole specification. `signoff run signoff/awasub.toml` ends SIGNOFF PASS and `signoff run signoff/core.toml` ends SIGNOFF PASS, and `signoff/pending` is empty. The one row still missed is the stretch row model_hd3, which gates nothing (the datasheet, section Linearity, says by how much and what would close it). The [datasheet](doc/datasheet.rst) gives every row at every corner, the pins, the operating conditions and the calibration sequence.

The sampling network and the OOS amplifier are drawn (Magic scripts in layout/, both DRC and LVS clean), and every bench that includes them simulates their extraction. The clock generator, the DAC, the comparator and the bias stay schematic. The real-number model (model/awasub_sampler.sv) takes its figures from block runs at each corner and is compared with a transistor reference on conversion gain. The table gives each row at tt and at its worst corner of tt, ss_cold (ss, 1.08 V, -40 C) and ff_hot (ff, 1.32 V, 85 C), the noise row at 85 C.

- Schematic: `signoff sim signoff/awasub.toml whole track s11 amp dac noise --schematic --corner tt,ss_cold,ff_hot --samples 0`, run on 2026-12-21 on commit b5bd51d (the same circuits as now). The other rows come from blocks that are schematic in both columns, so only the extracted column gives them.
- Extracted core: `signoff run signoff/awasub.toml` on commit ad1c1ad, 2026-12-21, with mismatch on the offset and comparator rows. It gave the same figures as the fresh-clone CI run of commit 1d3cdfd, because no circuit changed between them. "not run" marks a row that the schematic run left out.
- Model: the model bench in the same sign-off run. The model's conversion gain is 11.54 dB at tt, 12.02 dB at ss_cold and 10.38 dB at ff_hot, against 11.50, 12.06 and 10.41 dB from its transistor reference (the whole sampler without its logic, at mid code, 20 held samples).

| Row | Limit | Bench | Schematic, tt | Schematic, worst corner | Extracted core, tt | Extracted core, worst corner |
|---|---|---|---|---|---|---|
| Conversion gain at 4.58 MHz IF (conversion_gain) | at least 0 dB | whole | 11.36 dB | 10.26 dB (ff_hot) | 11.49 dB | 10.41 dB (ff_hot) |
| Held IF SNDR of the sine fit (if_sndr) | at least 30 dB | whole | 69.7 dB | 64.7 dB (ss_cold) | 69.9 dB | 62.3 dB (ss_cold) |
| Track bandwidth from the pins (track_bandwidth) | at least 2.0 GHz | track | 8.59 GHz | 5.17 GHz (ss_cold) | 7.72 GHz | 4.68 GHz (ss_cold) |
| Input reflection, 1.56 to 1.61 GHz (input_reflection) | at most -8 dB | s11 | -15.8 dB | -15.5 dB (ss_cold) | -15.3 dB | -15.1 dB (ss_cold) |
| Offset after calibration, 10 samples a corner (offset_calibrated) | at most 3 mV | offset | not run | not run | 1.05 mV worst of 10 | 1.30 mV (ff_hot, sample 7) |
| Offset before calibration, printed (offset_uncalibrated) | none | offset | not run | not run | 2.35 mV worst of 10 | 2.94 mV (ff_hot, sample 2) |
| Hold noise at 85 C, an estimate from .noise plus kT/C (hold_noise) | at most 300 uV | noise | 211 uV | 232 uV (ff_hot) | 200 uV | 218 uV (ff_hot) |
| Calibration length (calibration_cycles) | at most 64 cycles | whole | 6 cycles | 6 cycles (tt) | 6 cycles | 6 cycles (tt) |
| Supply power, bias input included (supply_power) | at most 0.9 mW at tt | whole | 0.376 mW | 0.450 mW (ff_hot) | 0.378 mW | 0.378 mW (tt) |
| Amplifier gain in hold (amplifier_gain) | at least 12 dB | amp | 15.00 dB | 13.97 dB (ff_hot) | 15.03 dB | 13.99 dB (ff_hot) |
| DAC span at the amplifier input (dac_span) | at least 15 mV | dac | 23.8 mV | 19.1 mV (ss_cold) | 23.8 mV | 19.1 mV (ss_cold) |
| Conversion gain at a 40 MHz clock (stretch) (conversion_gain_40mhz), 64 fitted cycles in that run, 32 in CI | at least 0 dB | whole40 | not run | not run | 11.77 dB | 10.71 dB (ff_hot) |
| Amplifier input capacitance with Miller (amplifier_input_capacitance) | at most 100 fF | amp | 92.1 fF | 93.3 fF (ss_cold) | 86.4 fF | 88.1 fF (ss_cold) |
| Input pair source-drain voltage in hold (pair_headroom) | at least 0.15 V | amp | 0.458 V | 0.346 V (ff_hot) | 0.457 V | 0.344 V (ff_hot) |
| Trim move at the end of the search (dac_centre_step) | 0.3 to 0.7 LSB | dac | 0.54 LSB | 0.53 to 0.55 LSB | 0.54 LSB | 0.53 to 0.55 LSB |

The model's rows, from the model bench of the same sign-off run, at tt and at its worst corner:

| Row | Limit | Bench | tt | Worst corner |
|---|---|---|---|---|
| Model against transistors on conversion gain (model_agreement) | at most 0.5 dB | model | 0.041 dB | 0.041 dB (tt) |
| Model HD3 at -10 dBm (stretch) (model_hd3) | at most -45 dBc | model | -21.1 dBc, missed | -17.4 dBc (ss_cold), missed |

The calibration logic's rows, from the same sign-off run. They simulate no circuit corner: the logic bench runs RTL, and the flow times its own slow and fast corners with a 5 % derate at 40 MHz.

| Row | Limit | Bench | Figure |
|---|---|---|---|
| Self-checking bench of awasub_cal around the model, 69 cases (logic_bench) | 0 failures | logic | 0 failures |
| Outputs unknown after reset in Icarus (logic_reset) | 0 outputs | logic | 0 outputs |
| Worst setup slack, routed, slow and fast corners (flow_setup_slack) | at least 0 ns | flow | 2.87 ns (slow corner) |
| Worst hold slack, routed, slow and fast corners (flow_hold_slack) | at least 0 ns | flow | 0.128 ns (fast corner) |
| Violations after detailed routing (flow_route_violations) | 0 | flow | 0 |

The clock generator, the comparator and the search logic in d_cosim have benches of their own that hold no drawn block, so their rows have one set of figures, from the same sign-off run:

| Row | Limit | Bench | tt | Worst corner |
|---|---|---|---|---|
| Hold gap (clkgen_hold_gap) | at least 200 ps | clkgen | 419 ps | 313 ps (ff_hot) |
| rst falls after trk (clkgen_reset_order) | at least 0 ps | clkgen | 156 ps | 111 ps (ff_hot) |
| Latch window (clkgen_latch_window) | at least 300 ps | clkgen | 871 ps | 696 ps (ff_hot) |
| Track gap (clkgen_track_gap) | at least 200 ps | clkgen | 637 ps | 456 ps (ff_hot) |
| Comparator decision margin before hld falls (latch_decision_margin) | at least 0 ps | clkgen | 446 ps | 403 ps (ff_hot) |
| Comparator errors, 1 mV of either sign (latch_errors) | 0 | latch | 0 errors | 0 errors (tt) |
| Comparator offset, 10 samples a corner (latch_offset) | at most 4.5 mV | latch | 2.38 mV worst of 10 | 3.62 mV (ff_hot, sample 7) |
| Search logic in d_cosim ends on the expected code (calibration_logic_cosim) | 0 codes | cal | 0 codes | 0 codes (tt) |

The drawn core rows are also judged on their own in signoff/core.toml: track_bandwidth at least 2 GHz on the drawn sampler and amplifier_gain at least 12 dB on the drawn amplifier, both met at the three corners in `signoff run signoff/core.toml` on commit 0ef53ba, 2026-12-21 (track bandwidth 4.68 GHz at ss_cold to 9.58 GHz, amplifier gain 13.99 dB at ff_hot to 15.72 dB), with DRC and LVS clean and the layout fault pair_gate_via caught by LVS. The short benches were also run outside CI at four crossing corners, every row met (doc/crossings.rst), and the offset bench with 30 samples at ff_hot gives mean plus three sigma of 2.21 mV (doc/offset_spread.rst).

![Drawn core: awasub_sampler (left) and awasub_oos_amp (right), made by scripts/layout_png.py from build/gds](doc/awasub_core_layout.png)

Four planted faults are caught, each a patch that signoff applies to a copy: bias_diode_length (the bias diode drawn at half the length of the sinks that copy it, caught by amplifier_gain), dac_unit_length (the DAC units drawn at twice their length, caught by dac_span), cal_comp_sense (the search logic's comparator sense swapped, caught by logic_bench) in awasub.toml, and pair_gate_via (a via left out of the input pair's gate strap, caught by LVS) in core.toml.

`signoff/pending` is empty. CI prints it all the same.

The whole `.ci/run` on a fresh clone of commit 9ac9b8a, with an empty HOME and nothing else running, ended "5 passed, 0 failed" in 31.9 minutes on eight cores, both configurations SIGNOFF PASS (2026-12-21). Its figures are the same as those in the tables, and its 40 MHz bench, with 32 fitted cycles, gave 11.77, 12.33 and 10.71 dB. The longest run of each bench in it, with up to eight runs side by side: whole 26.8 min, whole40 7.9 min, model 7.6 min, offset 3.0 min a sample (30 samples), clkgen 2.4 min, flow 2.0 min, logic 1.4 min, noise 1.1 min, and under 15 s for latch, cal, dac, amp, s11 and track. The whole benches are the critical path.

## Use

Run the main bench (the whole circuit with its logic) at the typical corner:

    make whole

Run the tests:

    make test

`make bench BENCH=amp CORNER=ss_cold` runs any other bench at one corner, for example `make bench BENCH=model` (the model against its transistor reference), `make bench BENCH=logic` (the search logic around the model, and its reset test) or `make bench BENCH=flow` (the logic through OpenROAD). `make layout` draws the two core leaves into build/gds, `make layout-png` redraws the pictures in doc/, `make crossings` runs the short benches at the crossing corners and `make offset-spread` the offset bench with 30 samples at ff_hot, both outside CI. `make model-records` runs the model's records (gain across the band, gain and HD3 against level, SNR against clock jitter, the 40 MHz mode) into build/records. `make datasheet-table` and `make plots` remake the datasheet's row table and plots in doc/ from a sign-off run in build/signoff/awasub, the records and the offset spread.

`.ci/run` is the CI script. It installs the Debian packages it needs, builds the co-simulation library and the layouts, runs `make test`, then `signoff run` on each configuration in `signoff/` (awasub.toml for the whole sampler, core.toml for the drawn core), prints `signoff/pending` and ends with a line of the form `N passed, N failed`. The model and logic benches build their Verilator and Icarus simulations from source inside the sign-off run.

## Tools

The project needs ngspice 45 with XSPICE and `ngspice vlnggen`, Verilator 5 and Icarus Verilog (the model, the logic bench and the reset test), OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` and Yosys (the logic's flow), Magic, Netgen and KLayout (for the layouts and their checks), the IHP SG13G2 PDK under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make, KLayout's Python module in `$PYTHON_EXE` for the layout pictures, Debian's gnuplot-nox for the datasheet plots, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/awasub.toml` judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the levels awasub_core, awasub_analog (the sampler without its logic) and awasub_top |
| layout/ | Magic scripts that draw awasub_sampler and awasub_oos_amp |
| rtl/ | awasub_cal (the search) and its d_cosim wrapper |
| model/ | the real-number model of the sampler and its typical figures |
| benches/ | ngspice testbenches, the model's transistor reference, the SystemVerilog testbenches of the model and the logic, their shared fixtures, and the crossings and offset-spread configurations |
| flow/ | the OpenROAD flow's configuration, constraints and track grid for awasub_cal |
| scripts/ | the sine fit, the whole benches' post script, the model, logic and flow benches, the model records, the datasheet table and plots (Tcl and gnuplot), and the layout pictures (KLayout Python) |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | unit tests of the scripts, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes, model records, crossings, offset spread and layout |
