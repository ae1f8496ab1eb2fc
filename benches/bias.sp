* awasub bias bench: vcm, vref2 and the copied currents with the blocks that they feed
.include benches/fixtures.inc
.include cells/awasub_bias.sp
.include cells/awasub_clkgen.sp
.include cells/awasub_sampler.sp
.include cells/awasub_oos_amp.sp
.include cells/awasub_trim_dac.sp
.include cells/awasub_wiring.sp

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Xbias ibias pbias vcm vref2 vdd 0 awasub_bias

* track, with the clock held high through its 50 ohm source, after calibration at mid code
Xclock clk 0 awasub_clock_source
Vcal cal_en 0 0
Xclkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd 0 awasub_clkgen
Xclock_wiring trk trk_b rst rst_b hld dac_en strobe 0 awasub_clock_wiring
Xblock_wiring ap an pbias vcm vref2 0 awasub_block_wiring
Vhi hi 0 {vdd}
Vlo lo 0 0

* the pins quiet and AC-coupled, so they sit at vcm through the terminations
Xrf 0 0 padp padn rfp rfn 0 awasub_rf_port
Xsampler rfp rfn vcm trk trk_b sp sn 0 awasub_sampler
Xamp sp sn vcm vref2 hld rst rst_b pbias ibias ap an outp outn vdd 0 awasub_oos_amp
Xdac hi lo lo lo lo dac_en cal_en pbias ap an vdd 0 awasub_trim_dac

* Copies of the amplifier's tail and of one sink, each at its drain voltage in the amplifier, read the
* currents that the two mirrors give. The amplifier's own devices cannot be probed once extracted.
XMtail tail_copy pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
Vtail tail_copy 0 0.85
XMsink sink_copy ibias 0 0 sg13_lv_nmos w=72u l=2u ng=8
Vsink vdd_sink sink_copy 0
Vsinkd vdd_sink 0 0.3

.control
op
let tail_ua = i(vtail) * 1e6
let sink_ua = i(vsink) * 1e6
echo "vcm_v = $&v(vcm)"
echo "vref2_v = $&v(vref2)"
echo "pbias_v = $&v(pbias)"
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
.endc
.end
