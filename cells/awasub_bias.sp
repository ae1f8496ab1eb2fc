* awasub_bias: bench current to pbias, vcm and vref2
.subckt awasub_bias ibias pbias vcm vref2 vdd vss

* input mirror
XMN0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1      ; 10 uA diode, same L as the amplifier sinks that it biases
XMN1 pbias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1      ; 1:1 copy into the PMOS reference

* PMOS reference
XMP0 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1      ; unit for tail, DAC and reference branches

* The 2 pF capacitors are drawn as 2 x 2 arrays of 18.2 um units. LVS compares parallel cap_cmim by
* summed area and perimeter, so the units are listed one by one.

* vcm branch
XMP1 vcm pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2        ; 20 uA
XRCM vcm vss vss rppd w=1u l=28.8u b=0                     ; 7.5 kohm, 0.166 to 0.171 V over the corners (bias bench), drawn as two 14.4 um segments
XCCM0 vcm vss cap_cmim w=18.2u l=18.2u                     ; 0.5 pF, four make the 2 pF that absorbs switch kicks from the sampler and M5/M6
XCCM1 vcm vss cap_cmim w=18.2u l=18.2u
XCCM2 vcm vss cap_cmim w=18.2u l=18.2u
XCCM3 vcm vss cap_cmim w=18.2u l=18.2u

* vref2 branch
XMP2 vref2 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2      ; 20 uA
XRR2 vref2 vss vss rppd w=1u l=57.6u b=0                   ; 15 kohm, 0.331 to 0.340 V over the corners (bias bench), drawn as four 14.4 um segments
XCR20 vref2 vss cap_cmim w=18.2u l=18.2u                   ; 0.5 pF, four make the 2 pF that absorbs M9/M10 reset charge
XCR21 vref2 vss cap_cmim w=18.2u l=18.2u
XCR22 vref2 vss cap_cmim w=18.2u l=18.2u
XCR23 vref2 vss cap_cmim w=18.2u l=18.2u
.ends awasub_bias
