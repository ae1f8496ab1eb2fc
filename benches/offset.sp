* awasub offset bench: held output at zero input before and after calibration, referred to the pins
.include benches/fixtures.inc
.param fclk = 20e6
.include cells/awasub_top.sp
.model awasub_cal_logic d_cosim simulation="$ROOT/build/cosim/awasub_cal_cosim.so" delay=20p
.csparam fclk = {fclk}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* clock: 50 ohm source, 100 ps edges, high (track) first, so that the operating point is found in track
Xclock clk 0 awasub_clock_source fclk={fclk} delay={0.5/fclk}

* reset held through cycle 1 for the untrimmed output, released in track of cycle 2
Vrst rst_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 {2.2/fclk} 0 {2.2/fclk + 100p} {vdd})

* DC-coupled differential source at vcm, 50 ohm a side: zero, then +2 mV and -2 mV at the pins after calibration
.param step = 4m
Vsrcp srcp xtop.xanalog.vcm PWL(0 0 {9/fclk} 0 {9/fclk + 1n} {step/2} {10/fclk} {step/2} {10/fclk + 1n} {-step/2})
Vsrcn srcn xtop.xanalog.vcm PWL(0 0 {9/fclk} 0 {9/fclk + 1n} {-step/2} {10/fclk} {-step/2} {10/fclk + 1n} {step/2})
Xrf srcp srcn rfp rfn 0 awasub_rf_port_dc

Xtop rfp rfn clk rst_n ibias outp outn cal_done vdd 0 awasub_top

* ADC model
Xadc outp outn adcp adcn 0 awasub_adc_model


.control
save v(vdd) v(cal_done) v(rfp) v(rfn) v(adcp) v(adcn)
save v(xtop.xanalog.code4) v(xtop.xanalog.code3) v(xtop.xanalog.code2) v(xtop.xanalog.code1) v(xtop.xanalog.code0)
let period = 1 / const.fclk
let t_stop = 11 * period
* No RF here, so the clock edges set the steps. A 200 ps ceiling gives the same held offsets as 50 ps
* within 0.1 uV at ff_hot (scratch run of both) in two thirds of the time.
tran 10p $&t_stop 0 200p

let vsupply = v(vdd)[0]
let half = vsupply / 2
let t_check = 8 * period
meas tran done_at_8 find v(cal_done) at=$&t_check
if done_at_8 < half
  echo "Error: cal_done is not high at cycle 8"
end

* Held output 1 ns before the end of hold, and the pins. The search's first trial is the hold that
* ends at 3 periods and its second the hold that ends at 4.
let held_diff = v(adcp) - v(adcn)
let pins_diff = v(rfp) - v(rfn)
let t_reset_a = 1 * period - 1e-9
let t_reset_b = 2 * period - 1e-9
let t_trial_1 = 3 * period - 1e-9
let t_trial_2 = 4 * period - 1e-9
let t_cal_a = 8 * period - 1e-9
let t_cal_b = 9 * period - 1e-9
let t_plus = 10 * period - 1e-9
let t_minus = 11 * period - 1e-9
meas tran reset_a find held_diff at=$&t_reset_a
meas tran reset_b find held_diff at=$&t_reset_b
meas tran trial_1 find held_diff at=$&t_trial_1
meas tran trial_2 find held_diff at=$&t_trial_2
meas tran cal_a find held_diff at=$&t_cal_a
meas tran cal_b find held_diff at=$&t_cal_b
meas tran plus_held find held_diff at=$&t_plus
meas tran plus_pins find pins_diff at=$&t_plus
meas tran minus_held find held_diff at=$&t_minus
meas tran minus_pins find pins_diff at=$&t_minus

* gain from the pins by the two DC steps
let gain = (plus_held - minus_held) / (plus_pins - minus_pins)
let gain_db = db(abs(gain))
echo "dc_gain_db = $&gain_db"

* Untrimmed offset. Code c steers 2c - 31 units more to ap than to an, and the half unit adds or
* takes half a unit. The reset holds (code 16, half unit on ap) and the first trial (code 16, half
* unit on an) average to one unit with the half unit cancelled. The second trial moves 16 units
* (code 24 or 8), which gives the held output for one unit, so the held output at zero trim is
* their average less one unit.
meas tran trial_bit4 find v(xtop.xanalog.code4) at=$&t_trial_2
meas tran trial_bit3 find v(xtop.xanalog.code3) at=$&t_trial_2
if trial_bit3 < half
  echo "Error: the second trial does not set bit 3"
end
let units_moved = -16
if trial_bit4 gt half
  let units_moved = 16
end
let held_unit = (trial_2 - trial_1) / units_moved
let held_untrimmed = (reset_a + reset_b) / 4 + trial_1 / 2 - held_unit
let held_reset_code = (reset_a + reset_b) / 2
let offset_uncal_mv = abs(held_untrimmed / gain) * 1e3
let offset_reset_code_mv = abs(held_reset_code / gain) * 1e3
let offset_cal_mv = abs((cal_a + cal_b) / 2 / gain) * 1e3
let unit_at_pins_mv = abs(held_unit / gain) * 1e3
echo "offset_uncal_mv = $&offset_uncal_mv"
echo "offset_reset_code_mv = $&offset_reset_code_mv"
echo "unit_at_pins_mv = $&unit_at_pins_mv"
echo "offset_cal_mv = $&offset_cal_mv"

* trim code that the search left
meas tran bit4 find v(xtop.xanalog.code4) at=$&t_cal_b
meas tran bit3 find v(xtop.xanalog.code3) at=$&t_cal_b
meas tran bit2 find v(xtop.xanalog.code2) at=$&t_cal_b
meas tran bit1 find v(xtop.xanalog.code1) at=$&t_cal_b
meas tran bit0 find v(xtop.xanalog.code0) at=$&t_cal_b
let final_code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
echo "final_code = $&final_code"
.endc
.end
