* awasub s11 bench: differential input reflection in track and in hold, 1.56 to 1.61 GHz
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

* clock level set by alter, track first
Xclock clk 0 awasub_clock_source
Vcal cal_en 0 0
Xclkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd 0 awasub_clkgen
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe 0 awasub_clock_wiring
Xblock_wiring ap an pbias vcm vref2 0 awasub_block_wiring

* differential port, 50 ohm a side, pad estimate
Vsrcp srcp 0 dc 0 ac 0.5
Vsrcn srcn 0 dc 0 ac -0.5
Xrf srcp srcn padp padn rfp rfn 0 awasub_rf_port

Xcore rfp rfn vcm vref2 trk trk_b hld rst rst_b pbias ibias ap an outp outn vdd 0 awasub_core
Xdac lo lo lo lo lo dac_en cal_en pbias ap an vdd 0 awasub_trim_dac
Vlo lo 0 0
Xlatch outp outn strobe comp vdd 0 awasub_latch
Xadc outp outn adcp adcn 0 awasub_adc_model

* In hold, sp/sn with the pair gates gp/gn (through M3/M4) and outp/outn keep only the charge of the last
* track, and the middle of the clock generator's track NOR (pt) sits between two PMOS that are both off.
* None has a DC path, so their operating point is set by leakage alone and Newton fails at ss_cold.
* A 10 Gohm shunt on every node stands for that charge. It is 0.1 nS against about 1 mS for 100 fF at 1.6 GHz.
.option rshunt = 1e10

.control
* each analysis opens a new plot, so the track result is kept in a variable.
* the source's open-circuit voltage is 1 V differential, so gamma = 2 vin - 1
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
alter v.xclock.vclk dc = $vhigh
ac lin 11 1.56e9 1.61e9
let gamma = 2 * (v(padp) - v(padn)) - 1
let s11 = db(gamma)
meas ac s11_track max s11
set s11_track = "$&s11_track"
alter v.xclock.vclk dc = 0
ac lin 11 1.56e9 1.61e9
let gamma = 2 * (v(padp) - v(padn)) - 1
let s11 = db(gamma)
meas ac s11_hold max s11
let s11_db = $s11_track
if s11_hold > $s11_track
  let s11_db = s11_hold
end
echo "s11_track_db = $s11_track"
echo "s11_hold_db = $&s11_hold"
echo "s11_db = $&s11_db"
.endc
.end
