awasub latch: decision time, held result and kickback
.include cells/awasub_latch.sp

.param vcm=0.3 vdiff=1m

Vdd vdd 0 {vdd}
Vss vss 0 0

* held amplifier output: +vdiff, -vdiff, +vdiff, switched between evaluations
Vsrcp srcp 0 pwl(0 {vcm+vdiff/2} 51n {vcm+vdiff/2} 52n {vcm-vdiff/2} 101n {vcm-vdiff/2} 102n {vcm+vdiff/2})
Vsrcn srcn 0 pwl(0 {vcm-vdiff/2} 51n {vcm-vdiff/2} 52n {vcm+vdiff/2} 101n {vcm+vdiff/2} 102n {vcm-vdiff/2})

* amplifier source resistance, hold capacitor, ADC sampler and wire
XRsp srcp inp vss rppd w=1u l=19.2u b=0
XCholdp inp vss cap_cmim w=22.36u l=22.36u
XRadcp inp adcp vss rppd w=2u l=1.28u b=0
XCadcp adcp vss cap_cmim w=8.165u l=8.165u
XCwp inp vss cparasitic c=5f

XRsn srcn inn vss rppd w=1u l=19.2u b=0
XCholdn inn vss cap_cmim w=22.36u l=22.36u
XRadcn inn adcn vss rppd w=2u l=1.28u b=0
XCadcn adcn vss cap_cmim w=8.165u l=8.165u
XCwn inn vss cparasitic c=5f

* strobe from the clock generator's gates
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 5n 50n)
Rclk clk clk_in 50
Xinv1 strobe_b clk_in vdd vss sg13g2_inv_1
Xinv2 strobe strobe_b vdd vss sg13g2_inv_1
XCws strobe vss cparasitic c=5f

Xdut inp inn strobe comp vdd vss awasub_latch

* next stage
XCwc comp vss cparasitic c=5f
Xload comp_buf comp vdd vss sg13g2_buf_1

* comp starts low, with strobe low and the latch in reset
.ic v(comp)=0 v(xdut.q)=0

.control
save v(inp) v(inn) v(strobe) v(comp) v(vdd)
tran 5p 170n 0 20p

let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
compose expected values 1 0 1

let ncycles = 3
let delay_max = 0
let errors = 0
let kick_max = 0
let failed = 0

* A failed meas keeps the value the name held before, so every measure is
* seeded with an impossible value and checked.
let k = 0
while k lt ncycles
  * strobe edges
  let t_start = 20n + k*50n - 1n
  let t_end = t_start + 49n
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(strobe)=$&half rise=1 from=$&t_start to=$&t_end
  meas tran t_fall when v(strobe)=$&half fall=1 from=$&t_start to=$&t_end
  if t_rise lt 0 or t_fall lt 0
    echo "strobe edge not found in cycle $&k"
    let failed = failed + 1
  end

  * result held to the end of reset
  let comp_before = -99
  let comp_after = -99
  meas tran comp_before find v(comp) at=$&t_rise
  meas tran comp_after find v(comp) at=$&t_end
  if comp_before lt -9 or comp_after lt -9
    echo "comp not sampled in cycle $&k"
    let failed = failed + 1
  end
  let state_before = comp_before gt half
  let state_after = comp_after gt half
  if state_after ne expected[k]
    let errors = errors + 1
  end

  * decision time, and any extra crossing of comp counted as an error
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(comp)=$&half cross=1 from=$&t_rise to=$&t_end
  meas tran t_last when v(comp)=$&half cross=last from=$&t_rise to=$&t_end
  if state_after ne state_before
    if t_last lt 0
      echo "no decision in cycle $&k"
      let failed = failed + 1
    else
      let delay = t_last - t_rise
      if delay gt delay_max
        let delay_max = delay
      end
      if t_last - t_first gt 1p
        echo "comp glitched in cycle $&k"
        let errors = errors + 1
      end
    end
  else
    if t_first gt 0
      echo "comp glitched in cycle $&k"
      let errors = errors + 1
    end
  end

  * kickback while strobe is high
  let diff_before = -99
  let diff_max = -99
  let diff_min = 99
  meas tran diff_before find diff at=$&t_rise
  meas tran diff_max max diff from=$&t_rise to=$&t_fall
  meas tran diff_min min diff from=$&t_rise to=$&t_fall
  if diff_before lt -9 or diff_max lt -9 or diff_min gt 9
    echo "input difference not measured in cycle $&k"
    let failed = failed + 1
  end
  let kick_up = diff_max - diff_before
  let kick_down = diff_before - diff_min
  if kick_up gt kick_max
    let kick_max = kick_up
  end
  if kick_down gt kick_max
    let kick_max = kick_down
  end

  let k = k + 1
end

if failed gt 0
  echo "$&failed measurements failed, no figures printed"
else
  let latch_delay_ps = delay_max*1e12
  let kickback_mv = kick_max*1e3
  echo "latch_delay_ps = $&latch_delay_ps"
  echo "latch_errors = $&errors"
  echo "kickback_mv = $&kickback_mv"
end
.endc
.end
