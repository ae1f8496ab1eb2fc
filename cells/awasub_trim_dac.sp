* awasub_trim_dac: 5-bit binary-weighted current trim at the amplifier load
.subckt awasub_trim_dac d4 d3 d2 d1 d0 dac_en cal_en pbias ap an vdd vss

* control inverters
XMINEN dac_en_b dac_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1          ; minimum inverters, the loads are a few switch gates
XMIPEN dac_en_b dac_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMINCAL cal_en_b cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIPCAL cal_en_b cal_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN0 d0_b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP0 d0_b d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN1 d1_b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP1 d1_b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN2 d2_b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP2 d2_b d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN3 d3_b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP3 d3_b d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN4 d4_b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP4 d4_b d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 0, 1 unit
XMU0_0 s0 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1          ; 0.25/1 of the 4/1 reference, about 0.75 uA, separate instances for mismatch
XMDU0 s0 dac_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; dump in track keeps 1 unit flowing between holds, NMOS since ap and an sit near 0.3 V
XMON0 s0 dac_en m0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; series switch in hold, 0.5 um like the dump so the source sees one load in both phases
XMP0 m0 d0 ap vss sg13_lv_nmos w=0.5u l=0.13u ng=1                     ; steers 1 unit to ap, 0.5 um wide, the least gate charge on ap that passes it in triode
XMN0 m0 d0_b an vss sg13_lv_nmos w=0.5u l=0.13u ng=1                   ; steers 1 unit to an, the same size as its ap twin so both sides see one switch charge

* bit 1, 2 units
XMU1_0 s1 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU1_1 s1 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMDU1 s1 dac_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; dump in track keeps 2 units flowing between holds, 0.5 um like the hold path
XMON1 s1 dac_en m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; series switch in hold, 0.5 um like the dump so the source sees one load in both phases
XMP1 m1 d1 ap vss sg13_lv_nmos w=0.5u l=0.13u ng=1                     ; steers 2 units to ap, 0.5 um wide, the least gate charge on ap that passes it in triode
XMN1 m1 d1_b an vss sg13_lv_nmos w=0.5u l=0.13u ng=1                   ; steers 2 units to an, the same size as its ap twin so both sides see one switch charge

* bit 2, 4 units
XMU2_0 s2 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU2_1 s2 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU2_2 s2 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU2_3 s2 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMDU2 s2 dac_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; dump in track keeps 4 units flowing between holds, 0.5 um like the hold path
XMON2 s2 dac_en m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; series switch in hold, 0.5 um like the dump so the source sees one load in both phases
XMP2 m2 d2 ap vss sg13_lv_nmos w=0.5u l=0.13u ng=1                     ; steers 4 units to ap, 0.5 um wide, the least gate charge on ap that passes it in triode
XMN2 m2 d2_b an vss sg13_lv_nmos w=0.5u l=0.13u ng=1                   ; steers 4 units to an, the same size as its ap twin so both sides see one switch charge

* bit 3, 8 units
XMU3_0 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU3_1 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU3_2 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU3_3 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU3_4 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU3_5 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU3_6 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU3_7 s3 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMDU3 s3 dac_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; dump in track keeps 8 units flowing between holds, 0.5 um like the hold path
XMON3 s3 dac_en m3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; series switch in hold, 0.5 um like the dump so the source sees one load in both phases
XMP3 m3 d3 ap vss sg13_lv_nmos w=0.5u l=0.13u ng=1                     ; steers 8 units to ap, 0.5 um wide, the least gate charge on ap that passes it in triode
XMN3 m3 d3_b an vss sg13_lv_nmos w=0.5u l=0.13u ng=1                   ; steers 8 units to an, the same size as its ap twin so both sides see one switch charge

* bit 4, 16 units
XMU4_0 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_1 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_2 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_3 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_4 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_5 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_6 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_7 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_8 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_9 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_10 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_11 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_12 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_13 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_14 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMU4_15 s4 pbias vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1
XMDU4 s4 dac_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1                  ; dump in track, twice the width for the 12 uA of the MSB
XMON4 s4 dac_en m4 vss sg13_lv_nmos w=1u l=0.13u ng=1                  ; series switch in hold, 1 um like the dump so the source sees one load in both phases
XMP4 m4 d4 ap vss sg13_lv_nmos w=1u l=0.13u ng=1                       ; steers 16 units to ap, 1 um wide, the least gate charge on ap that passes it in triode
XMN4 m4 d4_b an vss sg13_lv_nmos w=1u l=0.13u ng=1                     ; steers 16 units to an, the same size as its ap twin so both sides see one switch charge

* half unit, on an during the search and on ap afterwards, so the residue is centred
XMUH sh pbias vdd vdd sg13_lv_pmos w=0.25u l=2u ng=1           ; twice the unit length, about half a unit
XMDUH sh dac_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1             ; dump in track keeps the half unit flowing between holds, 0.5 um like the hold path
XMONH sh dac_en mh vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; series switch in hold, 0.5 um like the dump so the source sees one load in both phases
XMPH mh cal_en_b ap vss sg13_lv_nmos w=0.5u l=0.13u ng=1               ; steers the half unit to ap, 0.5 um wide, the least gate charge on ap that passes it in triode
XMNH mh cal_en an vss sg13_lv_nmos w=0.5u l=0.13u ng=1                 ; steers the half unit to an, the same size as its ap twin so both sides see one switch charge
.ends awasub_trim_dac
