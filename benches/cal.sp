awasub calibration logic co-simulated with ngspice d_cosim
.include benches/fixtures.inc

Vdd vdd 0 {vdd}

* latch decisions, MSB first, 1 clears the trial bit
.param comp4=1 comp3=0 comp2=1 comp1=1 comp0=0
.csparam code_expected = {16*(1-comp4) + 8*(1-comp3) + 4*(1-comp2) + 2*(1-comp1) + (1-comp0)}

* stimulus
Xclock clk 0 awasub_clock_source
* The model sees reset only on a falling rst_n, so we start rst_n high and
* drop it at 1 ns to load the reset state before the first clock edge.
Vrst rst_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 100n 0 100.1n {vdd})

* Each decision appears 2 ns after the rising edge that ends its hold phase
* and is sampled at the falling edge that follows.
Vcomp comp 0 PWL(0 0 152n 0 152.1n {comp4*vdd} 202n {comp4*vdd} 202.1n {comp3*vdd}
+ 252n {comp3*vdd} 252.1n {comp2*vdd} 302n {comp2*vdd} 302.1n {comp1*vdd}
+ 352n {comp1*vdd} 352.1n {comp0*vdd})

* bridges and RTL
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model cal_logic d_cosim simulation="$ROOT/build/cosim/awasub_cal_cosim.so" delay=50p

Ainputs [clk rst_n comp] [clk_d rst_n_d comp_d] to_digital
Acal [clk_d rst_n_d comp_d] [code4_d code3_d code2_d code1_d code0_d cal_en_d cal_done_d] cal_logic
Aoutputs [code4_d code3_d code2_d code1_d code0_d cal_en_d cal_done_d]
+ [code4_a code3_a code2_a code1_a code0_a cal_en_a cal_done_a] to_analog

* output buffers and wire load
Xbuf4 code4 code4_a vdd 0 sg13g2_buf_1
Xbuf3 code3 code3_a vdd 0 sg13g2_buf_1
Xbuf2 code2 code2_a vdd 0 sg13g2_buf_1
Xbuf1 code1 code1_a vdd 0 sg13g2_buf_1
Xbuf0 code0 code0_a vdd 0 sg13g2_buf_1
Xbuf_en cal_en cal_en_a vdd 0 sg13g2_buf_1
Xbuf_done cal_done cal_done_a vdd 0 sg13g2_buf_1
XCw4 code4 0 cparasitic c=3f
XCw3 code3 0 cparasitic c=3f
XCw2 code2 0 cparasitic c=3f
XCw1 code1 0 cparasitic c=3f
XCw0 code0 0 cparasitic c=3f
XCw_en cal_en 0 cparasitic c=3f
XCw_done cal_done 0 cparasitic c=3f

.control
save v(vdd) v(clk) v(rst_n) v(code4) v(code3) v(code2) v(code1) v(code0) v(cal_done)
tran 50p 500n

let half = mean(v(vdd))/2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1

* falling clock edges from reset release up to cal_done
let points = length(time)
let last = points - 1
let previous = last - 1
let clk_high = v(clk) gt half
let falls = clk_high[0,previous] and not clk_high[1,last]
let window = (time[1,last] gt t_release) and (time[1,last] le t_done)
let cal_cycles = floor(mean(falls and window) * last + 0.5)
echo "cal_cycles = $&cal_cycles"

* final code from the buffer outputs
let cal_code = 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half)
+ + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
let cal_code_expected = const.code_expected
echo "cal_code = $&cal_code"
echo "cal_code_expected = $&cal_code_expected"
let cal_code_error = abs(cal_code - cal_code_expected)
echo "cal_code_error = $&cal_code_error"
.endc

.end
