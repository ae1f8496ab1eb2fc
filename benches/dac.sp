* awasub dac bench: trim span at the amplifier input, end codes against mid code
.include benches/fixtures.inc
.include cells/awasub_bias.sp
.include cells/awasub_clkgen.sp
.include cells/awasub_oos_amp.sp
.include cells/awasub_trim_dac.sp
.include cells/awasub_latch.sp
.include cells/awasub_wiring.sp

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias pbias vcm vref2 vdd 0 awasub_bias

* hold: clock held low through its 50 ohm source
Xclock clk 0 awasub_clock_source
Vcal cal_en 0 0
Xclkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd 0 awasub_clkgen
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe 0 awasub_clock_wiring
Xblock_wiring ap an pbias vcm vref2 0 awasub_block_wiring

* code, set by alter
Vd4 d4 0 {vdd}
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

* input at vcm through the 50 ohm terminations
Vinp inp vcm 0
Vinn inm vcm 0
XRSP inp sp 0 rppd w=4u l=0.5u b=0
XRSN inm sn 0 rppd w=4u l=0.5u b=0

Xamp sp sn vcm vref2 hld rst rst_b pbias ibias ap an outp outn vdd 0 awasub_oos_amp
Xdac d4 d3 d2 d1 d0 dac_en cal_en pbias ap an vdd 0 awasub_trim_dac
Xlatch outp outn strobe comp vdd 0 awasub_latch
Xadc outp outn adcp adcn 0 awasub_adc_model

* In hold, outp/outn keep only the charge of the last track, and the middle of the clock generator's track
* NOR (pt) sits between two PMOS that are both off. Neither has a DC path, so at -40 C their operating point
* is set by leakage alone and Newton fails. A 10 Gohm shunt on every node stands for that charge. It is
* 0.1 nS against the 9 kohm loads at ap and an.
.option rshunt = 1e10

.control
alter v.xclock.vclk dc = 0
* each op opens a new plot, so results are carried in variables
op
let vhigh = v(vdd)
let out_mid = v(ap) - v(an)
set vhigh = "$&vhigh"
set out_mid = "$&out_mid"
alter Vinp dc = 0.5m
alter Vinn dc = -0.5m
op
let gain = (v(ap) - v(an) - $out_mid) / 1m
set gain = "$&gain"
alter Vinp dc = 0
alter Vinn dc = 0
alter Vd3 dc = $vhigh
alter Vd2 dc = $vhigh
alter Vd1 dc = $vhigh
alter Vd0 dc = $vhigh
op
let out_top = v(ap) - v(an)
set out_top = "$&out_top"
alter Vd4 dc = 0
alter Vd3 dc = 0
alter Vd2 dc = 0
alter Vd1 dc = 0
alter Vd0 dc = 0
op
let out_bottom = v(ap) - v(an)
set out_bottom = "$&out_bottom"

* the half unit moves from an to ap when cal_en falls, half an LSB up
alter Vd4 dc = $vhigh
alter Vcal dc = $vhigh
op
let out_search = v(ap) - v(an)
let centre_step_lsb = ($out_mid - out_search) / (($out_top - $out_bottom) / 31)
let span_up = abs($out_top - $out_mid) / abs($gain) * 1e3
let span_down = abs($out_mid - $out_bottom) / abs($gain) * 1e3
let span_mv = span_up
if span_down < span_up
  let span_mv = span_down
end
let lsb_mv = (span_up + span_down) / 31
echo "dc_gain = $gain"
echo "span_up_mv = $&span_up"
echo "span_down_mv = $&span_down"
echo "span_mv = $&span_mv"
echo "lsb_mv = $&lsb_mv"
let trim_step_mv = ($out_top - $out_bottom) / 31 * 1e3
echo "trim_step_mv = $&trim_step_mv"
echo "centre_step_lsb = $&centre_step_lsb"
.endc
.end
