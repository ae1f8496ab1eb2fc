* awasub amp bench: OOS amplifier gain and input capacitance in hold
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

* hold: clock held low through its 50 ohm source, after calibration
Xclock clk 0 awasub_clock_source
Vcal cal_en 0 0
Xclkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd 0 awasub_clkgen
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe 0 awasub_clock_wiring
Xblock_wiring ap an pbias vcm vref2 0 awasub_block_wiring

* mid code
Vhi hi 0 {vdd}
Vlo lo 0 0

* input at vcm through the 50 ohm termination, small differential AC
Vinp inp vcm dc 0 ac 0.5
Einn inm vcm inp vcm -1
XRSP inp sp 0 rppd w=4u l=0.5u b=0
XRSN inm sn 0 rppd w=4u l=0.5u b=0

Xamp sp sn vcm vref2 hld rst rst_b pbias ibias ap an outp outn vdd 0 awasub_oos_amp
Xdac hi lo lo lo lo dac_en cal_en pbias ap an vdd 0 awasub_trim_dac

* next stages: latch and ADC model
Xlatch outp outn strobe comp vdd 0 awasub_latch
Xadc outp outn adcp adcn 0 awasub_adc_model

* In hold, outp/outn keep only the charge of the last track, and the middle of the clock generator's track
* NOR (pt) sits between two PMOS that are both off. Neither has a DC path, so at -40 C their operating point
* is set by leakage alone and Newton fails. A 10 Gohm shunt on every node stands for that charge. It is
* 0.1 nS against the 9 kohm loads at ap and an.
.option rshunt = 1e10

.control
alter v.xclock.vclk dc = 0
op
let vsd_pair = v(xamp.cs) - v(ap)
if v(an) > v(ap)
  let vsd_pair = v(xamp.cs) - v(an)
end
echo "vsd_pair = $&vsd_pair"
ac lin 1 4.58e6 4.58e6
let gain = mag(v(ap) - v(an)) / mag(v(xamp.gp) - v(xamp.gn))
let gain_db = db(gain)
let cin = imag(i(vinp)) / (2 * pi * 4.58e6 * mag(v(xamp.gp) - v(xamp.gn)))
let cin_ff = abs(cin) * 1e15 * 2
let gain_db_real = real(gain_db)
let cin_ff_real = real(cin_ff)
echo "gain_db = $&gain_db_real"
echo "cin_ff = $&cin_ff_real"

* large-signal transfer in hold, for the model's cubic term
dc Vinp -80m 80m 2m
let input = v(inp) - v(inm)
let transfer = v(ap) - v(an)
wrdata amp_sweep.txt input transfer
.endc
.end
