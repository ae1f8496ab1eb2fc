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

Schematic at the typical corner (tt, 1.2 V, 27 C; the noise row at 85 C), from `signoff sim signoff/awasub.toml BENCH --corner tt` on 2026-12-20 unless a run says otherwise. Every figure is from transistor-level schematics with estimated wire loads. Nothing is extracted yet.

RESULTS_TABLE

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
