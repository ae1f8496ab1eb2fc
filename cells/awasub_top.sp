* awasub_top: the whole sampler with its calibration logic
* The deck that includes this level defines the model awasub_cal_logic (d_cosim),
* because only the deck knows where the built library lies.
.include cells/awasub_analog.sp

.subckt awasub_top rfp rfn clk rst_n ibias outp outn cal_done vdd vss
Xanalog rfp rfn clk ibias code4_l code3_l code2_l code1_l code0_l cal_en_l comp outp outn vdd vss awasub_analog

* calibration logic, bridged in and out with explicit edges
.model awasub_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model awasub_to_cells dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
Ain [clk rst_n comp] [clk_d rst_n_d comp_d] awasub_to_logic
Acal [clk_d rst_n_d comp_d] [code4_d code3_d code2_d code1_d code0_d cal_en_d cal_done_d] awasub_cal_logic
Aout [code4_d code3_d code2_d code1_d code0_d cal_en_d cal_done_d]
+ [code4_l code3_l code2_l code1_l code0_l cal_en_l cal_done_l] awasub_to_cells

Xbufdone cal_done cal_done_l vdd vss sg13g2_buf_1
.ends awasub_top
