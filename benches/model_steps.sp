* awasub model steps: DC hold steps of the sampler without its logic, for k and alpha of the model
.include benches/fixtures.inc
.param fclk = 20e6 step = 4m
.include cells/awasub_analog.sp
.csparam fclk = {fclk}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xclock clk 0 awasub_clock_source fclk={fclk} delay={0.5/fclk}

* code 16 after the search: strobe gated off, half unit on ap
Vhigh high 0 {vdd}
Vlow low 0 0

* DC input at the pins, one level each cycle: 0, +1, -1, +2, -2 and +3 steps, changed in track
Vsrcp srcp xref.vcm PWL(0 0 {1/fclk} 0 {1/fclk + 1n} {step/2} {2/fclk} {step/2} {2/fclk + 1n} {-step/2}
+ {3/fclk} {-step/2} {3/fclk + 1n} {step} {4/fclk} {step} {4/fclk + 1n} {-step} {5/fclk} {-step} {5/fclk + 1n} {1.5*step})
Vsrcn srcn xref.vcm PWL(0 0 {1/fclk} 0 {1/fclk + 1n} {-step/2} {2/fclk} {-step/2} {2/fclk + 1n} {step/2}
+ {3/fclk} {step/2} {3/fclk + 1n} {-step} {4/fclk} {-step} {4/fclk + 1n} {step} {5/fclk} {step} {5/fclk + 1n} {-1.5*step})
Xrf srcp srcn rfp rfn 0 awasub_rf_port_dc

Xref rfp rfn clk ibias high low low low low low comp outp outn vdd 0 awasub_analog
Xadc outp outn adcp adcn 0 awasub_adc_model

.control
save v(vdd) v(adcp) v(adcn) v(xref.ap) v(xref.an) v(xref.trk) v(xref.hld)
save v(xref.xcore.sp) v(xref.xcore.sn) v(xref.xcore.xamp.gp) v(xref.xcore.xamp.gn)
let period = 1 / const.fclk
let t_stop = 7 * period
* The input is DC, so the clock edges set the steps.
tran 10p $&t_stop 0 100p

* Cs is read between trk falling and hld rising, once the switch is off and before the charge is shared
let half = v(vdd)[0] / 2
meas tran t_trk when v(xref.trk)=$&half fall=1
meas tran t_hld when v(xref.hld)=$&half rise=1
let t_cs = (t_trk + t_hld) / 2

let held_diff = v(adcp) - v(adcn)
let cs_diff = v(xref.xcore.sp) - v(xref.xcore.sn)
let g_diff = v(xref.xcore.xamp.gp) - v(xref.xcore.xamp.gn)
let ap_diff = v(xref.ap) - v(xref.an)
shell rm -f step.txt
let k = 1
while k < 7
  let t_cycle = k * period
  let t_held = t_cycle + period - 1e-9
  let t_track = t_cycle + period / 2 - 1e-9
  let t_sample = t_cycle + t_cs
  meas tran cs find cs_diff at=$&t_sample
  meas tran g find g_diff at=$&t_held
  meas tran ap_hold find ap_diff at=$&t_held
  meas tran ap_track find ap_diff at=$&t_track
  meas tran adc_hold find held_diff at=$&t_held
  meas tran adc_track find held_diff at=$&t_track
  echo "$&cs $&g $&ap_hold $&ap_track $&adc_hold $&adc_track" >> step.txt
  let k = k + 1
end
.endc
.end
