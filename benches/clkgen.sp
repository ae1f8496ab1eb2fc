awasub clkgen phase bench
.include cells/awasub_clkgen.sp
.param vdd=1.2

* supplies
* The loads and the cal_en buffer sit on vddl, so Vdd carries the clock generator current alone.
Vdd vdd 0 {vdd}
Vload vddl 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 0.15
Vref2 vref2 0 0.3
Vdac vdac 0 0.6

* clock, 20 MHz from 50 ohm, high is track
Vclk clk_src 0 PULSE({vdd} 0 5n 100p 100p 24.9n 50n)
Rclk clk_src clk 50

* cal_en through the kit buffer
Vcal cal_src 0 PULSE(0 {vdd} 1n 100p 100p 1 2)
XBCAL cal_en cal_src vddl vss sg13g2_buf_1

XDUT clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd vss awasub_clkgen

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

* latch clock
XLINV latch_clkb strobe vddl vss sg13g2_inv_2
XLCK vddl strobe vddl vddl sg13_lv_pmos w=4u l=0.13u

* Without these nodesets the operating point fails at ss_cold and ngspice falls back to a transient one.
.nodeset v(trk)={vdd} v(trk_b)=0 v(rst)={vdd} v(rst_b)=0 v(hld)=0 v(dac_en)=0 v(strobe)=0
.save v(trk) v(rst) v(hld) v(dac_en) v(strobe) i(Vdd)
.tran 2p 106n

* edges of the second cycle, hold from 55 ns and track from 80 ns
.meas tran t_trk_fall WHEN v(trk)='vdd/2' FALL=1 TD=50n
.meas tran t_rst_fall WHEN v(rst)='vdd/2' FALL=1 TD=50n
.meas tran t_hld_rise WHEN v(hld)='vdd/2' RISE=1 TD=50n
.meas tran t_dac_rise WHEN v(dac_en)='vdd/2' RISE=1 TD=50n
.meas tran t_strobe_rise WHEN v(strobe)='vdd/2' RISE=1 TD=50n
.meas tran t_strobe_fall WHEN v(strobe)='vdd/2' FALL=1 TD=50n
.meas tran t_hld_fall WHEN v(hld)='vdd/2' FALL=1 TD=50n
.meas tran t_dac_fall WHEN v(dac_en)='vdd/2' FALL=1 TD=50n
.meas tran t_trk_rise WHEN v(trk)='vdd/2' RISE=1 TD=50n
.meas tran t_rst_rise WHEN v(rst)='vdd/2' RISE=1 TD=50n
.meas tran t_trk_edge TRIG v(trk) VAL='0.9*vdd' FALL=1 TD=50n TARG v(trk) VAL='0.1*vdd' FALL=1 TD=50n
.meas tran i_period AVG i(Vdd) FROM=55n TO=105n

* figures
.meas tran gap_hold_ps param='(min(t_hld_rise, t_dac_rise) - max(t_trk_fall, t_rst_fall))*1e12'
.meas tran gap_rst_ps param='(t_rst_fall - t_trk_fall)*1e12'
.meas tran latch_window_ps param='(min(t_hld_fall, t_dac_fall) - t_strobe_rise)*1e12'
.meas tran gap_track_ps param='(min(t_trk_rise, t_rst_rise) - max(t_hld_fall, t_dac_fall))*1e12'
.meas tran trk_fall_ps param='t_trk_edge*1e12'
.meas tran strobe_width_ns param='(t_strobe_fall - t_strobe_rise)*1e9'
.meas tran clkgen_current_ua param='-i_period*1e6'
.end
