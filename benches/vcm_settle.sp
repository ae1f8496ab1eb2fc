* awasub vcm settling at power-up against the input coupling capacitance
.include benches/fixtures.inc
.include cells/awasub_bias.sp
.include cells/awasub_sampler.sp
.param ccoup = 100p ramp = 1u
.csparam ramp = {ramp}
.csparam ccoup = {ccoup}

* supply and bench current ramp up together
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Ibias vdd ibias PWL(0 0 {ramp} 10u)
Xbias ibias pbias vcm vref2 vdd 0 awasub_bias

* the pins through 50 ohm and the coupling capacitors from quiet sources, track switches on
Rsrcp 0 padp 50
Rsrcn 0 padn 50
Ccoupp padp rfp {ccoup}
Ccoupn padn rfn {ccoup}
Cpadp rfp 0 200f
Cpadn rfn 0 200f
Xsampler rfp rfn vcm vdd 0 sp sn 0 awasub_sampler

* the amplifier's tail, so pbias carries its real load
XMtail cs pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8
XRtail cs 0 0 rppd w=1u l=11.5u b=0

.control
save v(vcm) v(vdd)
* 12 time constants of 7.5 kohm on twice the coupling capacitance
let t_stop = const.ramp + 12 * 7.5e3 * 2 * const.ccoup + 10e-6
tran 10n $&t_stop
let final = v(vcm)[length(v(vcm)) - 1]
let settled = final - 1e-3
let t_1mv = -1
meas tran t_1mv when v(vcm)=$&settled rise=last
if t_1mv lt 0
  echo "Error: vcm did not settle"
else
  let settle_us = (t_1mv - const.ramp) * 1e6
  echo "vcm_final_v = $&final"
  echo "settle_1mv_us = $&settle_us"
end
.endc
.end
