* awasub_core: sampling network and OOS amplifier, the drawn core
.include cells/awasub_sampler.sp
.include cells/awasub_oos_amp.sp

.subckt awasub_core rfp rfn vcm vref2 trk trk_b hld rst rst_b pbias nbias ap an outp outn vdd vss
Xsampler rfp rfn vcm trk trk_b sp sn vss awasub_sampler
Xamp sp sn vcm vref2 hld rst rst_b pbias nbias ap an outp outn vdd vss awasub_oos_amp

* abutment between the two leaves
XCWSP sp vss cparasitic c=2f
XCWSN sn vss cparasitic c=2f
.ends awasub_core
