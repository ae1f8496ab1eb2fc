* awasub_sampler: 50 ohm terminations, NMOS track switches, sampling capacitors
.subckt awasub_sampler rfp rfn vcm trk trk_b sp sn vss

* terminations to vcm
XRTP rfp vcm vss rppd w=4u l=0.5u b=0                      ; 50 ohm per side, wide for low parasitic R spread
XRTN rfn vcm vss rppd w=4u l=0.5u b=0

* track switches
XM1 rfp trk sp vss sg13_lv_nmos w=20u l=0.13u ng=10        ; about 80 ohm at ss_cold, track pole above 4 GHz
XM2 rfn trk sn vss sg13_lv_nmos w=20u l=0.13u ng=10

* half-size dummies, driven by trk_b to take back the channel charge
XMD1 sp trk_b sp vss sg13_lv_nmos w=10u l=0.13u ng=5
XMD2 sn trk_b sn vss sg13_lv_nmos w=10u l=0.13u ng=5

* sampling capacitors, four 94 fF units a side for the common centroid
XCS1A sp vss cap_cmim w=7.85u l=7.85u
XCS1B sp vss cap_cmim w=7.85u l=7.85u
XCS1C sp vss cap_cmim w=7.85u l=7.85u
XCS1D sp vss cap_cmim w=7.85u l=7.85u
XCS2A sn vss cap_cmim w=7.85u l=7.85u
XCS2B sn vss cap_cmim w=7.85u l=7.85u
XCS2C sn vss cap_cmim w=7.85u l=7.85u
XCS2D sn vss cap_cmim w=7.85u l=7.85u
.ends awasub_sampler
