* awasub held common mode: the comparator's input common mode late in hold, during the search
.include benches/fixtures.inc
.param fclk = 20e6
.include cells/awasub_analog.sp
.csparam fclk = {fclk}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xclock clk 0 awasub_clock_source fclk={fclk} delay={0.5/fclk}

* first trial of the search: code 16, cal_en high, strobe running, RF quiet
Vhigh high 0 {vdd}
Vlow low 0 0
Xrf 0 0 padp padn rfp rfn 0 awasub_rf_port

Xchain rfp rfn clk ibias high low low low low high comp outp outn vdd 0 awasub_analog
Xadc outp outn adcp adcn 0 awasub_adc_model

.control
save v(outp) v(outn) v(xchain.vref2)
let period = 1 / const.fclk
let t_stop = 2 * period
tran 10p $&t_stop 0 200p

* late in the second hold, before the strobe, and late in the track before it
let t_hold = 2 * period - 1e-9
let t_track = 1.5 * period - 1e-9
let cm = (v(outp) + v(outn)) / 2
let held_cm_v = -1
let track_cm_v = -1
let vref2_v = -1
meas tran held_cm_v find cm at=$&t_hold
meas tran track_cm_v find cm at=$&t_track
meas tran vref2_v find v(xchain.vref2) at=$&t_track
if held_cm_v le 0 or track_cm_v le 0 or vref2_v le 0
  echo "Error: common mode not measured"
else
  echo "held_cm_v = $&held_cm_v"
  echo "track_cm_v = $&track_cm_v"
  echo "vref2_v = $&vref2_v"
end
.endc
.end
