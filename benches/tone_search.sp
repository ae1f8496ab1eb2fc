* awasub tone during the search: RF on through reset and the search, then removed
.include benches/fixtures.inc
.param fclk = 20e6 rf_dbm = -30 rf_phase = 0
.include cells/awasub_top.sp
.model awasub_cal_logic d_cosim simulation="$ROOT/build/cosim/awasub_cal_cosim.so" delay=20p
.csparam fclk = {fclk}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xclock clk 0 awasub_clock_source fclk={fclk} delay={0.5/fclk}

* reset released in track of cycle 2, so the search runs in the holds of cycles 2 to 6
Vrst rst_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 {2.2/fclk} 0 {2.2/fclk + 100p} {vdd})

* tone from the start, available from a 100 ohm differential source, removed in track of cycle 9
* rf_phase in degrees sets where the tone sits against the clock.
.param rf_level = {rf_dbm}
.param rf_amplitude = {sqrt(8 * 100 * 1e-3 * 10 ** (rf_level / 10)) / 2}
.param t_off = {9.2 / fclk}
Bsrcp srcp 0 v = time < {t_off} ? {rf_amplitude} * sin(2 * pi * 1575.42e6 * time + {rf_phase} * pi / 180) : 0
Bsrcn srcn 0 v = -v(srcp)
Xrf srcp srcn padp padn rfp rfn 0 awasub_rf_port

Xtop rfp rfn clk rst_n ibias outp outn cal_done vdd 0 awasub_top
Xadc outp outn adcp adcn 0 awasub_adc_model

.control
save v(vdd) v(cal_done) v(adcp) v(adcn)
save v(xtop.xanalog.code4) v(xtop.xanalog.code3) v(xtop.xanalog.code2) v(xtop.xanalog.code1) v(xtop.xanalog.code0)
let period = 1 / const.fclk
let t_stop = 12 * period
tran 10p $&t_stop 0 50p

let half = v(vdd)[0] / 2
let t_check = 8 * period
meas tran done_at_8 find v(cal_done) at=$&t_check
if done_at_8 < half
  echo "Error: cal_done is not high at cycle 8"
end

* held output once the tone has gone, two holds
let held_diff = v(adcp) - v(adcn)
let t_a = 11 * period - 1e-9
let t_b = 12 * period - 1e-9
meas tran held_a find held_diff at=$&t_a
meas tran held_b find held_diff at=$&t_b
let held_offset_mv = (held_a + held_b) / 2 * 1e3
echo "held_offset_mv = $&held_offset_mv"

meas tran bit4 find v(xtop.xanalog.code4) at=$&t_b
meas tran bit3 find v(xtop.xanalog.code3) at=$&t_b
meas tran bit2 find v(xtop.xanalog.code2) at=$&t_b
meas tran bit1 find v(xtop.xanalog.code1) at=$&t_b
meas tran bit0 find v(xtop.xanalog.code0) at=$&t_b
let final_code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
echo "final_code = $&final_code"
.endc
.end
