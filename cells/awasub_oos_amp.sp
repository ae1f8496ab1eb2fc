* awasub_oos_amp: resistively loaded PMOS pair with output offset storage
.subckt awasub_oos_amp sp sn vcm vref2 hld rst rst_b pbias nbias ap an outp outn vdd vss

* hold switches, Cs onto the pair gates
XM3 sp hld gp vss sg13_lv_nmos w=2u l=0.13u ng=1           ; settles 0.5 pF in well under 1 ns
XM4 sn hld gn vss sg13_lv_nmos w=2u l=0.13u ng=1

* input reset to vcm in track, with half-size dummies
XM5 gp rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1          ; small, only resets Cin
XM6 gn rst vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
XM5D gp rst_b gp vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; half of M5, takes back its channel charge
XM6D gn rst_b gn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail
XMT cs pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=8          ; 20 x reference, 200 uA

* input pair, bulk on the common source in its own n-well
XMA ap gp cs cs sg13_lv_pmos w=20u l=0.2u ng=4            ; gm/Id about 11, Cin with Miller near 90 fF
XMB an gn cs cs sg13_lv_pmos w=20u l=0.2u ng=4

* loads
XRLA ap vss vss rppd w=1u l=34.6u b=0                     ; 9 kohm, with the sinks sets gain and low input-referred noise
XRLB an vss vss rppd w=1u l=34.6u b=0

* sinks beside the loads, so ap and an sit low enough for the pair to stay saturated at ff_hot
XMSA ap nbias vss vss sg13_lv_nmos w=72u l=2u ng=8         ; 9 x the 10 uA bias diode (90 uA), leaves about 0.3 V on ap
XMSB an nbias vss vss sg13_lv_nmos w=72u l=2u ng=8

* output nodes, 0.4 pF each to keep the sampled amplifier noise low, as four 0.1 pF units
XCAA0 ap vss cap_cmim w=8.1u l=8.1u                        ; 8.1 um gives 0.1 pF, four make the 0.4 pF that settles in track
XCAA1 ap vss cap_cmim w=8.1u l=8.1u
XCAA2 ap vss cap_cmim w=8.1u l=8.1u
XCAA3 ap vss cap_cmim w=8.1u l=8.1u
XCAB0 an vss cap_cmim w=8.1u l=8.1u
XCAB1 an vss cap_cmim w=8.1u l=8.1u
XCAB2 an vss cap_cmim w=8.1u l=8.1u
XCAB3 an vss cap_cmim w=8.1u l=8.1u

* offset storage, bottom plate on the low-impedance side, eight 94 fF units a side
XC30 outp ap cap_cmim w=7.85u l=7.85u                      ; 0.75 pF in all, about 0.8 coupling into the ADC and latch
XC31 outp ap cap_cmim w=7.85u l=7.85u
XC32 outp ap cap_cmim w=7.85u l=7.85u
XC33 outp ap cap_cmim w=7.85u l=7.85u
XC34 outp ap cap_cmim w=7.85u l=7.85u
XC35 outp ap cap_cmim w=7.85u l=7.85u
XC36 outp ap cap_cmim w=7.85u l=7.85u
XC37 outp ap cap_cmim w=7.85u l=7.85u
XC40 outn an cap_cmim w=7.85u l=7.85u
XC41 outn an cap_cmim w=7.85u l=7.85u
XC42 outn an cap_cmim w=7.85u l=7.85u
XC43 outn an cap_cmim w=7.85u l=7.85u
XC44 outn an cap_cmim w=7.85u l=7.85u
XC45 outn an cap_cmim w=7.85u l=7.85u
XC46 outn an cap_cmim w=7.85u l=7.85u
XC47 outn an cap_cmim w=7.85u l=7.85u

* output reset to vref2 and equaliser
XM9 outp rst vref2 vss sg13_lv_nmos w=1u l=0.13u ng=1      ; about 2 kohm, settles 0.9 pF in track, small kT/C charge
XM10 outn rst vref2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XM11 outp rst outn vss sg13_lv_nmos w=1u l=0.13u ng=1      ; equaliser, same size as M9 so the two sides see one charge
.ends awasub_oos_amp
