* awasub track bench: track-mode bandwidth from the pins to the sampling capacitors
.include benches/fixtures.inc
.include cells/awasub_bias.sp
.include cells/awasub_clkgen.sp
.include cells/awasub_trim_dac.sp
.include cells/awasub_latch.sp
.include cells/awasub_core.sp
.include cells/awasub_wiring.sp

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias pbias vcm vref2 vdd 0 awasub_bias

* clock held high: track
Xclock clk 0 awasub_clock_source
Vcal cal_en 0 0
Xclkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd 0 awasub_clkgen
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe 0 awasub_clock_wiring
Xblock_wiring ap an pbias vcm vref2 0 awasub_block_wiring

* differential source, 50 ohm a side, pad estimate, AC-coupled at vcm
Vsrcp srcp 0 dc 0 ac 0.5
Vsrcn srcn 0 dc 0 ac -0.5
Xrf srcp srcn padp padn rfp rfn 0 awasub_rf_port

Xcore rfp rfn vcm vref2 trk trk_b hld rst rst_b pbias ibias ap an outp outn vdd 0 awasub_core
Xdac lo lo lo lo lo dac_en cal_en pbias ap an vdd 0 awasub_trim_dac
Vlo lo 0 0
Xlatch outp outn strobe comp vdd 0 awasub_latch
Xadc outp outn adcp adcn 0 awasub_adc_model

.control
ac dec 40 10e6 40e9
let pins = v(rfp) - v(rfn)
let held = v(xcore.sp) - v(xcore.sn)
let response = db(held / pins)
wrdata track_response.txt response
let response_lf = response[0]
let edge = response_lf - 3
meas ac f3db when response = edge fall = 1
let bw_ghz = f3db / 1e9
echo "bw_ghz = $&bw_ghz"
meas ac response_in find response at=1575.42e6
echo "track_lf_db = $&response_lf"
echo "track_in_db = $&response_in"
.endc
.end
