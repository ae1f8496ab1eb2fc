* awasub noise bench: input-referred hold noise, an estimate from .noise plus kT/C
.include benches/fixtures.inc
.include cells/awasub_bias.sp
.include cells/awasub_clkgen.sp
.include cells/awasub_trim_dac.sp
.include cells/awasub_latch.sp
.include cells/awasub_core.sp
.include cells/awasub_wiring.sp
.param fclk = 20e6
.csparam fclk = {fclk}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias pbias vcm vref2 vdd 0 awasub_bias

* clock: held high (track) and low (hold) for .noise, then a short run for the chain gains
Xclock clk 0 awasub_clock_source fclk={fclk} delay={0.5/fclk}
Vcal cal_en 0 0
Xclkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd 0 awasub_clkgen
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe 0 awasub_clock_wiring
Xblock_wiring ap an pbias vcm vref2 0 awasub_block_wiring

* DC-coupled differential source at vcm, 50 ohm a side: +2 mV then -2 mV at the pins
.param step = 4m
Vsrcp srcp vcm PWL(0 {step/2} {3/fclk} {step/2} {3/fclk + 1n} {-step/2}) ac 0.5
Vsrcn srcn vcm PWL(0 {-step/2} {3/fclk} {-step/2} {3/fclk + 1n} {step/2}) ac -0.5
Xrf srcp srcn rfp rfn 0 awasub_rf_port_dc

Xcore rfp rfn vcm vref2 trk trk_b hld rst rst_b pbias ibias ap an outp outn vdd 0 awasub_core
Xdac hi lo lo lo lo dac_en cal_en pbias ap an vdd 0 awasub_trim_dac
Vlo lo 0 0
Vhi hi 0 {vdd}
Xlatch outp outn strobe comp vdd 0 awasub_latch

* ADC model
Xadc outp outn adcp adcn 0 awasub_adc_model

* In hold, sp/sn with the pair gates gp/gn and outp/outn keep only the charge of the last track, and the
* middle of the clock generator's track NOR (pt) sits between two PMOS that are both off. None has a DC
* path, so the hold operating point fell back to a transient at ss_cold. A 10 Gohm shunt on every node stands
* for that charge. Its corner on 100 fF is 160 Hz, far below the fclk/4 where the noise is integrated from,
* and it leaks 2.5e-5 of a held sample on 100 fF in a 25 ns hold, less on the larger nodes.
.option rshunt = 1e10

.control
* Noise is integrated from fclk/4. Each node is reset every period and the OOS takes the difference of
* samples 25 ns apart, which cancels slower noise (flicker, and the leakage of floating nodes that
* .noise would otherwise integrate down to dc).
let f_low = const.fclk / 4

* track: noise frozen on Cs at trk fall, on the gates and on C3/C4 at rst fall
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
alter v.xclock.vclk dc = $vhigh
noise v(xcore.sp, xcore.sn) Vsrcp dec 10 $&f_low 300e9
let n_cs = onoise_total^2
set n_cs = "$&n_cs"
noise v(xcore.xamp.gp, xcore.xamp.gn) Vsrcp dec 10 $&f_low 300e9
let n_gate = onoise_total^2
set n_gate = "$&n_gate"
noise v(ap, outp) Vsrcp dec 10 $&f_low 300e9
let n_c3_track = 2 * onoise_total^2
set n_c3_track = "$&n_c3_track"

* hold: noise on the held output, without the ADC's own kT/C on its sampling capacitor
alter v.xclock.vclk dc = 0
noise v(outp, outn) Vsrcp dec 10 $&f_low 300e9
let n_out_hold = onoise_total^2
set n_out_hold = "$&n_out_hold"

* chain gains from a DC step: Cs to the gates (k), gates to ap (A), ap to outp (alpha)
save v(vdd) v(xcore.sp) v(xcore.sn) v(xcore.xamp.gp) v(xcore.xamp.gn) v(ap) v(an) v(outp) v(outn)
let t_stop = 6 / const.fclk
tran 10p $&t_stop 0 50p
let period = 1 / const.fclk
let cs_diff = v(xcore.sp) - v(xcore.sn)
let gate_diff = v(xcore.xamp.gp) - v(xcore.xamp.gn)
let amp_diff = v(ap) - v(an)
let out_diff = v(outp) - v(outn)
let t_track_a = 2.5 * period - 0.5e-9
let t_track_b = 5.5 * period - 0.5e-9
let t_hold_a = 3 * period - 1e-9
let t_hold_b = 6 * period - 1e-9
meas tran cs_a find cs_diff at=$&t_track_a
meas tran cs_b find cs_diff at=$&t_track_b
meas tran gate_a find gate_diff at=$&t_hold_a
meas tran gate_b find gate_diff at=$&t_hold_b
meas tran amp_a find amp_diff at=$&t_hold_a
meas tran amp_b find amp_diff at=$&t_hold_b
meas tran out_a find out_diff at=$&t_hold_a
meas tran out_b find out_diff at=$&t_hold_b
let share = (gate_a - gate_b) / (cs_a - cs_b)
let amp_gain = (amp_a - amp_b) / (gate_a - gate_b)
let coupling = (out_a - out_b) / (amp_a - amp_b)
let chain = share * amp_gain * coupling
set share = "$&share"
set chain = "$&chain"
set coupling = "$&coupling"
echo "share = $share"
echo "amp_gain = $&amp_gain"
echo "coupling = $coupling"

* referred to Cs, which equals the pins at low frequency. The gate noise is frozen as charge on the
* gate node in track and spread over Cs in hold, so it counts as kT C_gate / Cs^2, with both
* capacitances read from the kT/C that .noise gives on each node.
let n_gate_input = $n_cs^2 / $n_gate
let n_input = $n_cs + n_gate_input + (($coupling)^2 * $n_c3_track + $n_out_hold) / ($chain)^2
let noise_uv = sqrt(n_input) * 1e6
let cs_uv = sqrt($n_cs) * 1e6
let gate_uv = sqrt(n_gate_input) * 1e6
let track_uv = sqrt($n_c3_track) * abs($coupling / $chain) * 1e6
let hold_uv = sqrt($n_out_hold) / abs($chain) * 1e6
echo "note: noise_uv is an estimate from .noise in track and hold plus kT/C, not a periodic noise analysis"
echo "cs_uv = $&cs_uv"
echo "gate_uv = $&gate_uv"
echo "track_uv = $&track_uv"
echo "hold_uv = $&hold_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
