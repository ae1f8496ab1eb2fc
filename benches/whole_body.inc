* Shared body of the whole-circuit benches. The including deck sets fclk, fif, the RF start cycle,
* the fit start cycle and count, and the transient's step ceiling.
.include benches/fixtures.inc
.include cells/awasub_top.sp
.model awasub_cal_logic d_cosim simulation="$ROOT/build/cosim/awasub_cal_cosim.so" delay=20p
.csparam fclk = {fclk}
.csparam fif = {fif}
.csparam rf_cycle = {rf_cycle}
.csparam fit_cycle = {fit_cycle}
.csparam fit_count = {fit_count}
.csparam max_step = {max_step}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u

* clock: 50 ohm source, 100 ps edges, high (track) first, so that the operating point is found in track
Xclock clk 0 awasub_clock_source fclk={fclk} delay={0.5/fclk}

* reset: the logic model sees a falling rst_n only, so it falls at 1 ns; released in track of cycle 2
Vrst rst_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 {2/fclk + 0.2/fclk} 0 {2/fclk + 0.2/fclk + 100p} {vdd})

* RF: -30 dBm available from a 100 ohm differential source, 50 ohm a side, AC-coupled, pad estimate
.param rf_amplitude = {sqrt(8 * 100 * 1e-6) / 2}
Vrfp srcp 0 SIN(0 {rf_amplitude} 1575.42e6 {rf_cycle/fclk} 0 0)
Vrfn srcn 0 SIN(0 {-rf_amplitude} 1575.42e6 {rf_cycle/fclk} 0 0)
Xrf srcp srcn padp padn rfp rfn 0 awasub_rf_port

Xtop rfp rfn clk rst_n ibias outp outn cal_done vdd 0 awasub_top

* ADC model
Xadc outp outn adcp adcn 0 awasub_adc_model


.control
save v(vdd) v(clk) v(rst_n) v(cal_done) v(rfp) v(rfn) v(adcp) v(adcn) i(vdd)
let period = 1 / const.fclk
let t_rf = const.rf_cycle * period
let t_fit = const.fit_cycle * period
let t_stop = (const.fit_cycle + const.fit_count) * period
tran 10p $&t_stop 0 $&const.max_step

let vsupply = v(vdd)[0]
let half = vsupply / 2

* calibration length, in falling clock edges from reset release to cal_done
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
let points = length(time)
let last = points - 1
let previous = last - 1
let clk_high = v(clk) gt half
let falls = clk_high[0,previous] and not clk_high[1,last]
let window = (time[1,last] gt t_release) and (time[1,last] le t_done)
let cal_cycles = floor(mean(falls and window) * last + 0.5)
echo "cal_cycles = $&cal_cycles"

* RF may only start once calibration is done
meas tran done_at_rf find v(cal_done) at=$&t_rf
if done_at_rf < half
  echo "Error: cal_done is not high when the RF starts"
end

* held samples late in each hold, and the pins once a period
let held_diff = v(adcp) - v(adcn)
let pins_diff = v(rfp) - v(rfn)
shell rm -f held.txt pins.txt
let k = 0
while k < const.fit_count
  let t_held = t_fit + (k + 1) * period - 1e-9
  let t_pins = t_fit + (k + 0.5) * period + 100e-12
  meas tran held find held_diff at=$&t_held
  meas tran pins find pins_diff at=$&t_pins
  echo "$&t_held $&held" >> held.txt
  echo "$&t_pins $&pins" >> pins.txt
  let k = k + 1
end

* supply power over the fitted cycles, bias input included
meas tran supply_current avg i(vdd) from=$&t_fit to=$&t_stop
let power_mw = -supply_current * vsupply * 1e3
echo "power_mw = $&power_mw"
.endc
