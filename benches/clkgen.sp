awasub clkgen phase bench
.include benches/fixtures.inc
.include cells/awasub_clkgen.sp
.include cells/awasub_latch.sp
.include cells/awasub_wiring.sp

* supplies
* The loads, the comparator and the cal_en buffer sit on vddl, so Vdd carries the clock generator current alone.
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 0.15
Vref2 vref2 0 0.3
Vdac vdac 0 0.6

* clock, 20 MHz from 50 ohm, high is track
Xclock clk vss awasub_clock_source delay=5n

* cal_en through the kit buffer
* It rises in the first hold, so the evaluation at 80 ns is the first one and starts from comp low.
Vcal cal_src 0 PULSE(0 {vdd} 40n 100p 100p 1 2)
XBCAL cal_en cal_src vddl vss sg13g2_buf_1

XDUT clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd vss awasub_clkgen

* wiring from the clock generator to the other leaves, estimated
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe vss awasub_clock_wiring

* track switches and dummies
XM1 vcm trk vcm vss sg13_lv_nmos w=20u l=0.13u ng=10
XM2 vcm trk vcm vss sg13_lv_nmos w=20u l=0.13u ng=10
XMD1 vcm trk_b vcm vss sg13_lv_nmos w=10u l=0.13u ng=5
XMD2 vcm trk_b vcm vss sg13_lv_nmos w=10u l=0.13u ng=5

* reset switches M5, M6, M9-M11 and their dummies
XM5 vcm rst vcm vss sg13_lv_nmos w=1u l=0.13u
XM6 vcm rst vcm vss sg13_lv_nmos w=1u l=0.13u
XM9 vref2 rst vref2 vss sg13_lv_nmos w=1u l=0.13u
XM10 vref2 rst vref2 vss sg13_lv_nmos w=1u l=0.13u
XM11 vref2 rst vref2 vss sg13_lv_nmos w=1u l=0.13u
XMD5 vcm rst_b vcm vss sg13_lv_nmos w=0.5u l=0.13u
XMD6 vcm rst_b vcm vss sg13_lv_nmos w=0.5u l=0.13u

* hold switches M3, M4
XM3 vcm hld vcm vss sg13_lv_nmos w=2u l=0.13u
XM4 vcm hld vcm vss sg13_lv_nmos w=2u l=0.13u

* trim DAC steering switches
XMS1 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS2 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS3 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS4 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS5 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS6 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS7 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS8 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS9 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS10 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS11 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u
XMS12 vdac dac_en vdac vddl sg13_lv_pmos w=0.5u l=0.13u

* held amplifier output, +1 mV about comparator_cm, which scripts/held_cm_bench.tcl takes from
* the circuit late in hold
Vsrcp srcp 0 {comparator_cm + 0.5m}
Vsrcn srcn 0 {comparator_cm - 0.5m}

* amplifier source resistance, output capacitor and ADC sampler
XRsp srcp inp vss rppd w=1u l=19.2u b=0
XCoutp inp vss cap_cmim w=22.36u l=22.36u

XRsn srcn inn vss rppd w=1u l=19.2u b=0
XCoutn inn vss cap_cmim w=22.36u l=22.36u
Xadc inp inn adcp adcn vss awasub_adc_model

* rst wiring inside the drawn amplifier, round both edges to M5, M6 and M9 to M11 (its extraction)
XCrstw rst vss cparasitic c=30f

* comparator on strobe and its next stage
Xlatch inp inn strobe comp vddl vss awasub_latch
XCcomp comp vss cparasitic c=5f
XBcomp comp_buf comp vddl vss sg13g2_buf_1

* Without these nodesets the operating point fails at ss_cold and ngspice falls back to a transient one.
.nodeset v(trk)={vdd} v(trk_b)=0 v(rst)={vdd} v(rst_b)=0 v(hld)=0 v(dac_en)=0 v(strobe)=0

* comp and the SR latch start low, so the measured evaluation is a 0 to 1 decision
.ic v(comp)=0 v(xlatch.q)=0

.control
save v(vdd) v(trk) v(rst) v(hld) v(dac_en) v(strobe) v(comp) i(Vdd)
* A 10 ps ceiling gives the gaps of a 2 ps one within 2 ps at ss_cold, in a quarter of the time.
tran 2p 106n 0 10p

let half = v(vdd)[0]/2
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]

* edges of the second cycle, hold from 55 ns and track from 80 ns
* A failed meas keeps the old value, so each one is seeded with -1 and checked below.
let t_trk_fall = -1
let t_rst_fall = -1
let t_hld_rise = -1
let t_dac_rise = -1
let t_strobe_rise = -1
let t_strobe_fall = -1
let t_hld_fall = -1
let t_dac_fall = -1
let t_trk_rise = -1
let t_rst_rise = -1
let t_comp_rise = -1
let t_trk_edge = -1
let i_period = 1
meas tran t_trk_fall when v(trk)=$&half fall=1 td=50n
meas tran t_rst_fall when v(rst)=$&half fall=1 td=50n
meas tran t_hld_rise when v(hld)=$&half rise=1 td=50n
meas tran t_dac_rise when v(dac_en)=$&half rise=1 td=50n
meas tran t_strobe_rise when v(strobe)=$&half rise=1 td=50n
meas tran t_strobe_fall when v(strobe)=$&half fall=1 td=50n
meas tran t_hld_fall when v(hld)=$&half fall=1 td=50n
meas tran t_dac_fall when v(dac_en)=$&half fall=1 td=50n
meas tran t_trk_rise when v(trk)=$&half rise=1 td=50n
meas tran t_rst_rise when v(rst)=$&half rise=1 td=50n
meas tran t_comp_rise when v(comp)=$&half rise=1 td=50n
meas tran t_trk_edge trig v(trk) val=$&high fall=1 td=50n targ v(trk) val=$&low fall=1 td=50n
meas tran i_period avg i(Vdd) from=55n to=105n

let failed = 0
foreach name t_trk_fall t_rst_fall t_hld_rise t_dac_rise t_strobe_rise t_strobe_fall t_hld_fall t_dac_fall t_trk_rise t_rst_rise t_comp_rise t_trk_edge
  if $name lt 0
    echo "measure $name failed"
    let failed = failed + 1
  end
end
if i_period ge 0
  echo "measure i_period failed"
  let failed = failed + 1
end

* comp must rise in the evaluation that starts at 80 ns, not before it
if t_comp_rise lt t_strobe_rise or t_comp_rise gt t_strobe_fall
  echo "comp did not decide inside the strobe"
  let failed = failed + 1
end

* figures
if failed eq 0
  let gap_hold_ps = (min(t_hld_rise, t_dac_rise) - max(t_trk_fall, t_rst_fall))*1e12
  let gap_rst_ps = (t_rst_fall - t_trk_fall)*1e12
  let latch_window_ps = (min(t_hld_fall, t_dac_fall) - t_strobe_rise)*1e12
  let gap_track_ps = (min(t_trk_rise, t_rst_rise) - max(t_hld_fall, t_dac_fall))*1e12
  let decision_ps = (t_comp_rise - t_strobe_rise)*1e12
  let decision_margin_ps = (min(t_hld_fall, t_dac_fall) - t_comp_rise)*1e12
  let trk_fall_ps = t_trk_edge*1e12
  let strobe_width_ns = (t_strobe_fall - t_strobe_rise)*1e9
  let clkgen_current_ua = -i_period*1e6
  echo "gap_hold_ps = $&gap_hold_ps"
  echo "gap_rst_ps = $&gap_rst_ps"
  echo "latch_window_ps = $&latch_window_ps"
  echo "gap_track_ps = $&gap_track_ps"
  echo "decision_ps = $&decision_ps"
  echo "decision_margin_ps = $&decision_margin_ps"
  echo "trk_fall_ps = $&trk_fall_ps"
  echo "strobe_width_ns = $&strobe_width_ns"
  echo "clkgen_current_ua = $&clkgen_current_ua"
end
.endc
.end
