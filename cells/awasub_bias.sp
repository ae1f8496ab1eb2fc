* awasub_bias: bench current to pbias, vcm and vref2
.subckt awasub_bias ibias pbias vcm vref2 vdd vss

* input mirror
XMN0 ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1      ; 10 uA diode, same L as the amplifier sinks that it biases
XMN1 pbias ibias vss vss sg13_lv_nmos w=8u l=2u ng=1      ; 1:1 copy into the PMOS reference

* PMOS reference
XMP0 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1      ; unit for tail, DAC and reference branches

* vcm branch
XMP1 vcm pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2        ; 20 uA
XRCM vcm vss vss rppd w=1u l=28.8u b=0                     ; 7.5 kohm gives 0.15 V
XCCM vcm vss cap_cmim w=36.5u l=36.5u                      ; 2 pF, absorbs switch kicks from the sampler and M5/M6

* vref2 branch
XMP2 vref2 pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2      ; 20 uA
XRR2 vref2 vss vss rppd w=1u l=57.6u b=0                   ; 15 kohm gives 0.3 V
XCR2 vref2 vss cap_cmim w=36.5u l=36.5u                    ; 2 pF, absorbs M9/M10 reset charge

* wire loads
XCW1 pbias vss cparasitic c=20f                            ; pbias runs to the tail and 32 DAC units
XCW2 vcm vss cparasitic c=15f
XCW3 vref2 vss cparasitic c=10f
.ends awasub_bias
