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

Every figure below is from the schematic (transistors with estimated wire loads, nothing extracted yet), taken from the sign-off run that `.ci/run` made on a fresh clone on 2026-12-20. The tt column is the typical corner (1.2 V, 27 C; the noise row at 85 C). The first twelve rows are the specification's, the rest are the design's own.

| Row | Limit | tt | Bench | Status |
|---|---|---|---|---|
| Conversion gain at 4.58 MHz IF (conversion_gain, if_gain_typical) | at least 0 dB | 11.75 dB | whole | met at all three corners (10.61 dB at ff_hot) |
| Held IF SNDR of the sine fit (if_sndr) | at least 30 dB | 71.7 dB | whole | met at all three corners |
| Track bandwidth from the pins (track_bandwidth) | at least 2.0 GHz | 8.53 GHz | track | pending: no operating point at ss_cold |
| Input reflection, 1.56 to 1.61 GHz (input_reflection) | at most -8 dB | -15.6 dB | s11 | pending: no operating point at ss_cold |
| Offset after calibration, 10 samples (offset_calibrated) | at most 3 mV | 0.98 mV worst | offset | met at all three corners (2.55 mV worst, ff_hot) |
| Offset before calibration, 10 samples (offset_uncalibrated) | printed | 2.82 mV worst | offset | printed |
| Hold noise at 85 C, an estimate from .noise plus kT/C (hold_noise) | at most 300 uV | 221 uV | noise | met at all three corners (239 uV at ff_hot) |
| Calibration length (calibration_cycles) | at most 64 cycles | 6 cycles | whole | met |
| Supply power, bias input included (supply_power) | at most 0.9 mW | 0.376 mW | whole | met |
| Amplifier gain in hold (amplifier_gain) | at least 12 dB | 15.0 dB | amp | met (13.9 dB at ff_hot) |
| DAC span at the amplifier input (dac_span) | at least 15 mV | 23.8 mV | dac | met (19.1 mV at ss_cold) |
| Conversion gain at 40 MHz clock (conversion_gain_40mhz, stretch) | at least 0 dB | 12.09 dB | whole40 | met at all three corners |
| Model agreement, model HD3, logic bench, reset test, flow slack and routing | | | | pending: not built yet |
| Amplifier input capacitance with Miller | at most 100 fF | 95.5 fF | amp | met (97.3 fF at ss_cold) |
| Input pair source-drain voltage in hold | at least 0.15 V | 0.436 V | amp | met (0.329 V at ff_hot) |
| Trim move at the end of the search | 0.3 to 0.7 LSB | 0.54 LSB | dac | met |
| Clock phase gaps: hold, reset order, latch window, track | 200, 0, 300, 200 ps | 519, 107, 858, 637 ps | clkgen | met |
| Comparator decision margin before hld falls | at least 0 ps | 424 ps | clkgen | met |
| Comparator errors, 1 mV either sign | 0 | 0 | latch | met |
| Comparator offset, 10 samples | at most 4.5 mV | | latch | pending: the offset measurement does not work yet |
| Search logic in d_cosim ends on the expected code | 0 codes | 0 | cal | met |

Wall time of each bench at tt in that run, with eight runs in parallel: whole 18.3 min, whole40 9.4 min, offset 3.1 min a sample, clkgen 2.2 min, noise 38 s, s11, latch and cal 9 s each, amp, dac and track under 3 s. A standalone whole run at tt took 13.8 min of CPU. The whole `.ci/run` took 27 min on eight cores (159 CPU minutes), against the plan's 40 minutes.

The rows that are not met yet, and every part not built yet, are in `signoff/pending`, which CI prints.

## Use

Run the main bench (the whole circuit with its logic) at the typical corner:

    make whole

Run the tests:

    make test

`make bench BENCH=amp CORNER=ss_cold` runs any other bench at one corner. `.ci/run` is the CI script. It builds the co-simulation library, runs `make test`, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and ends with a line of the form `N passed, N failed`.

## Tools

The project needs ngspice 45 with XSPICE and `ngspice vlnggen`, Verilator, the IHP SG13G2 PDK under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/awasub.toml` judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the levels awasub_core and awasub_top |
| rtl/ | awasub_cal (the search) and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a figure group |
| scripts/ | the sine fit and the post script of the whole benches (Tcl) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the scripts, their cases, and the planted faults |
| doc/ | design review and design notes |
