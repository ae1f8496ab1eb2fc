awasub latch: decision time, held result, kickback and offset
.include benches/fixtures.inc
.include cells/awasub_latch.sp

* comparator_cm, the input common mode, comes from scripts/held_cm_bench.tcl, which takes it from
* the circuit late in hold
.param vdiff=1m coarse_start=-8m coarse_step=1m fine_step=0.25m
.csparam coarse_start=coarse_start coarse_step=coarse_step fine_step=fine_step

Vdd vdd 0 {vdd}
Vss vss 0 0

* differential input
* The first run holds +vdiff, -vdiff and +vdiff for three evaluations, then climbs a staircase from
* coarse_start in coarse_step steps, one a strobe period. Each step ramps in 1 ns at 10 ns after a strobe
* rises, so it has settled 40 ns before the next one. The fine search moves the staircase by altering
* the three sources below, stair_delay in ns.
Vpattern pattern 0 pwl(0 {vdiff} 51n {vdiff} 52n {-vdiff} 101n {-vdiff} 102n {vdiff} 125n {vdiff}
+ 126n {coarse_start-coarse_step})
Vstair_start stair_start 0 {coarse_start}
Vstair_step stair_step 0 {coarse_step}
Vstair_delay stair_delay 0 130
Bphase phase 0 v = (time - v(stair_delay)*1n)/50n
Bdiff diff 0 v = v(phase) < 0 ? v(pattern) : v(stair_start)
+ + v(stair_step)*(floor(v(phase)) - 1 + min(1, 50*(v(phase) - floor(v(phase)))))
Bsrcp srcp 0 v = {comparator_cm} + v(diff)/2
Bsrcn srcn 0 v = {comparator_cm} - v(diff)/2

* amplifier source resistance, hold capacitor, ADC sampler and wire
XRsp srcp inp vss rppd w=1u l=19.2u b=0
XCholdp inp vss cap_cmim w=22.36u l=22.36u
XCwp inp vss cparasitic c=5f

XRsn srcn inn vss rppd w=1u l=19.2u b=0
XCholdn inn vss cap_cmim w=22.36u l=22.36u
Xadc inp inn adcp adcn vss awasub_adc_model
XCwn inn vss cparasitic c=5f

* strobe from the clock generator's gates, 2 ns wide every 50 ns
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 1.9n 50n)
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

* The quiet 48 ns between strobes need no fine steps. The edges are breakpoints and the decisions are
* held to the truncation error, which keeps the delay within 1 ps of a run with a 20 ps maximum step.
tran 5n 985n

let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
compose expected values 1 0 1

let ncycles = 3
let delay_max = 0
let ndecisions = 0
let errors = 0
let kick_max = 0
let failed = 0

* A failed meas keeps the value the name held before, so every measure is
* seeded with an impossible value and checked. Crossings of comp are searched
* only where the held levels show there is one, because under mismatch a
* 1 mV input may leave comp where it was.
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
    let t_rise = t_start + 1n
    let t_fall = t_rise + 2n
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
  if state_after ne state_before
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(comp)=$&half cross=1 from=$&t_rise to=$&t_end
    meas tran t_last when v(comp)=$&half cross=last from=$&t_rise to=$&t_end
    if t_first lt 0 or t_last lt 0
      echo "no decision in cycle $&k"
      let failed = failed + 1
    else
      let delay = t_last - t_rise
      let ndecisions = ndecisions + 1
      if delay gt delay_max
        let delay_max = delay
      end
      if t_last - t_first gt 1p
        echo "comp glitched in cycle $&k"
        let errors = errors + 1
      end
    end
  else
    let comp_max = -99
    let comp_min = 99
    meas tran comp_max max v(comp) from=$&t_rise to=$&t_end
    meas tran comp_min min v(comp) from=$&t_rise to=$&t_end
    if comp_max lt -9 or comp_min gt 9
      echo "comp not measured in cycle $&k"
      let failed = failed + 1
    end
    if comp_max gt half and comp_min lt half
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

* offset, coarse: 17 steps of 1 mV from -8 mV, comp read 10 ns after each strobe
let nsteps = 17
let first_high = -1
let monotonic = 1
let j = 0
while j lt nsteps
  let t_read = 180n + j*50n
  let comp_level = -99
  meas tran comp_level find v(comp) at=$&t_read
  if comp_level lt -9
    echo "comp not sampled at coarse step $&j"
    let failed = failed + 1
  end
  if comp_level gt half
    if first_high lt 0
      let first_high = j
    end
  else
    if first_high ge 0
      let monotonic = 0
    end
  end
  let j = j + 1
end

let offset_found = 0
if first_high lt 0
  echo "offset not measured: comp stayed low up to +8 mV"
else
  if first_high eq 0
    echo "offset not measured: comp was already high at -8 mV"
  else
    if monotonic eq 0
      echo "offset not measured: comp is not monotonic along the coarse staircase"
    else
      let offset_found = 1
    end
  end
end

* Vectors live in the plot of the run that made them, so the first run's results
* are carried across the second run as control variables.
let latch_delay_ps = delay_max*1e12
let kickback_mv = kick_max*1e3
set latch_delay_ps = "$&latch_delay_ps"
set ndecisions = "$&ndecisions"
set latch_errors = "$&errors"
set kickback_mv = "$&kickback_mv"
set failed = "$&failed"
set offset_found = "$&offset_found"

* offset, fine: a second run climbs in eight fine steps from one coarse step below the last low one
* to the first high one. Repeating the last low step alone read high in one sample at ss_cold,
* because a decision that close to the switching point follows the input of the strobe before it.
if offset_found
  let fine_start = coarse_start + (first_high - 2)*coarse_step
  set fine_start = "$&fine_start"
  alter vstair_start dc = $&fine_start
  alter vstair_step dc = $&fine_step
  alter vstair_delay dc = -20
  tran 5n 385n

  let half = v(vdd)[0]/2
  let fine_start = $fine_start
  let failed = $failed
  let offset_found = 1
  let fine_high = 8
  let j = 0
  while j lt 8
    let t_read = 30n + j*50n
    let comp_level = -99
    meas tran comp_level find v(comp) at=$&t_read
    if comp_level lt -9
      echo "comp not sampled at fine step $&j"
      let failed = failed + 1
    end
    if comp_level gt half
      if fine_high eq 8
        let fine_high = j
      end
    else
      if fine_high lt 8
        let offset_found = 0
      end
    end
    let j = j + 1
  end
  if fine_high eq 0
    let offset_found = 0
  end
  if offset_found
    let offset_mv = abs(fine_start + (fine_high - 0.5)*fine_step)*1e3
    set offset_mv = "$&offset_mv"
  else
    echo "offset not measured: comp is not monotonic along the fine staircase"
  end
  set failed = "$&failed"
  set offset_found = "$&offset_found"
end

if $failed gt 0
  echo "$failed measurements failed, no figures printed"
else
  if $ndecisions gt 0
    echo "latch_delay_ps = $latch_delay_ps"
  else
    echo "no decision to time: comp kept its level in every 1 mV evaluation"
  end
  echo "latch_errors = $latch_errors"
  echo "kickback_mv = $kickback_mv"
  if $offset_found
    echo "offset_mv = $offset_mv"
  end
end
.endc
.end
