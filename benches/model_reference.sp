* awasub model reference: the whole sampler without its logic at mid code, -30 dBm at 1575.42 MHz
.include benches/fixtures.inc
.param fclk = 20e6 rf_cycle = 1 fit_cycle = 4 fit_count = 20
.include cells/awasub_analog.sp
.csparam fclk = {fclk}
.csparam fit_cycle = {fit_cycle}
.csparam fit_count = {fit_count}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xclock clk 0 awasub_clock_source fclk={fclk} delay={0.5/fclk}

* code 16 after the search: strobe gated off, half unit on ap
Vhigh high 0 {vdd}
Vlow low 0 0

.param rf_amplitude = {sqrt(8 * 100 * 1e-6) / 2}
Vrfp srcp 0 SIN(0 {rf_amplitude} 1575.42e6 {rf_cycle/fclk} 0 0)
Vrfn srcn 0 SIN(0 {-rf_amplitude} 1575.42e6 {rf_cycle/fclk} 0 0)
Xrf srcp srcn padp padn rfp rfn 0 awasub_rf_port

Xref rfp rfn clk ibias high low low low low low comp outp outn vdd 0 awasub_analog
Xadc outp outn adcp adcn 0 awasub_adc_model

.control
save v(vdd) v(clk) v(rfp) v(rfn) v(adcp) v(adcn) v(xref.ap) v(xref.an) v(xref.trk) v(xref.hld)
save v(xref.xcore.sp) v(xref.xcore.sn) v(xref.xcore.xamp.gp) v(xref.xcore.xamp.gn)
let period = 1 / const.fclk
let t_fit = const.fit_cycle * period
let t_stop = (const.fit_cycle + const.fit_count) * period
tran 10p $&t_stop 0 50p

* Cs is read between trk falling and hld rising, once the switch is off and before the charge is shared
let half = v(vdd)[0] / 2
meas tran t_trk when v(xref.trk)=$&half fall=1
meas tran t_hld when v(xref.hld)=$&half rise=1
let t_cs = (t_trk + t_hld) / 2

let held_diff = v(adcp) - v(adcn)
let pins_diff = v(rfp) - v(rfn)
let cs_diff = v(xref.xcore.sp) - v(xref.xcore.sn)
let g_diff = v(xref.xcore.xamp.gp) - v(xref.xcore.xamp.gn)
let ap_diff = v(xref.ap) - v(xref.an)
shell rm -f held.txt pins.txt step.txt
let k = 0
while k < const.fit_count
  let t_cycle = t_fit + k * period
  let t_held = t_cycle + period - 1e-9
  let t_track = t_cycle + period / 2 - 1e-9
  let t_pins = t_cycle + period / 2 + 100e-12
  let t_sample = t_cycle + t_cs
  meas tran held find held_diff at=$&t_held
  meas tran pins find pins_diff at=$&t_pins
  meas tran cs find cs_diff at=$&t_sample
  meas tran g find g_diff at=$&t_held
  meas tran ap_hold find ap_diff at=$&t_held
  meas tran ap_track find ap_diff at=$&t_track
  meas tran adc_track find held_diff at=$&t_track
  echo "$&t_held $&held" >> held.txt
  echo "$&t_pins $&pins" >> pins.txt
  echo "$&cs $&g $&ap_hold $&ap_track $&held $&adc_track" >> step.txt
  let k = k + 1
end
.endc
.end
