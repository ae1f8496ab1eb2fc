* awasub_analog: the whole sampler without its calibration logic
* code and cal_en arrive at logic levels and pass the kit's buffers, as from the logic in awasub_top.
.include cells/awasub_bias.sp
.include cells/awasub_clkgen.sp
.include cells/awasub_core.sp
.include cells/awasub_trim_dac.sp
.include cells/awasub_latch.sp
.include cells/awasub_wiring.sp

.subckt awasub_analog rfp rfn clk ibias code4_l code3_l code2_l code1_l code0_l cal_en_l comp outp outn vdd vss
Xbias ibias pbias vcm vref2 vdd vss awasub_bias
Xclkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd vss awasub_clkgen
Xcore rfp rfn vcm vref2 trk trk_b hld rst rst_b pbias ibias ap an outp outn vdd vss awasub_core
Xdac code4 code3 code2 code1 code0 dac_en cal_en pbias ap an vdd vss awasub_trim_dac
Xlatch outp outn strobe comp vdd vss awasub_latch

* kit buffers, so that no bridge or source drives an analog block
Xbuf4 code4 code4_l vdd vss sg13g2_buf_1
Xbuf3 code3 code3_l vdd vss sg13g2_buf_1
Xbuf2 code2 code2_l vdd vss sg13g2_buf_1
Xbuf1 code1 code1_l vdd vss sg13g2_buf_1
Xbuf0 code0 code0_l vdd vss sg13g2_buf_1
Xbufen cal_en cal_en_l vdd vss sg13g2_buf_1

* wiring between the leaves
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe vss awasub_clock_wiring
Xblock_wiring ap an pbias vcm vref2 vss awasub_block_wiring
XCW4 code4 vss cparasitic c=5f
XCW3 code3 vss cparasitic c=5f
XCW2 code2 vss cparasitic c=5f
XCW1 code1 vss cparasitic c=5f
XCW0 code0 vss cparasitic c=5f
XCWEN cal_en vss cparasitic c=8f                           ; runs to the DAC and the clock generator
XCWCP comp vss cparasitic c=5f
XCWCK clk vss cparasitic c=10f
XCWOP outp vss cparasitic c=8f                            ; core to the ADC and the latch
XCWON outn vss cparasitic c=8f
.ends awasub_analog
