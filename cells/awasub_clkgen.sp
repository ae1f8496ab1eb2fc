* awasub_clkgen: NOR non-overlap pair, delay stages, tapered drivers
.subckt awasub_clkgen clk cal_en trk trk_b rst rst_b hld dac_en strobe vdd vss

* clock inverter
XI0N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XI0P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* track NOR, falls with clkb and rises once hld is low
XNTA trk_int clkb vss vss sg13_lv_nmos w=2u l=0.13u
XNTB trk_int hld vss vss sg13_lv_nmos w=0.3u l=0.13u
XPTA trk_int clkb pt vdd sg13_lv_pmos w=1u l=0.13u
XPTB pt hld vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* track driver
XTP1N trkn trk_int vss vss sg13_lv_nmos w=0.5u l=0.13u
XTP1P trkn trk_int vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4            ; folded to fit the 2 um PMOS row
XTQN trk trkn vss vss sg13_lv_nmos w=14u l=0.13u ng=8             ; folded to fit the 2 um NMOS row
XTQP trk trkn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* trk_b, rst and rst_b
* Each follows the one before, so rst never falls ahead of trk and the dummies switch after their switches.
XTBN trk_b trk vss vss sg13_lv_nmos w=2u l=0.13u ng=2              ; two fingers, so its drain lines up with XTBP's
XTBP trk_b trk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2              ; folded to fit the 2 um PMOS row
XRN rst trk_b vss vss sg13_lv_nmos w=1u l=0.13u
XRP rst trk_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XRBN rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XRBP rst_b rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* copy of the rst path
* Five small inverters from clkb fall with rst but do not depend on hld. Taking rst itself into the hold
* NOR closed a loop through both NORs that, though logically cut by clk in either state, stopped Newton
* and gmin stepping for any static clock.
XL1N late1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u            ; minimum, the copy drives only the next gate
XL1P late1 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; the pair of the other small gates here
XL2N late2 late1 vss vss sg13_lv_nmos w=0.3u l=0.13u            ; minimum, one gate of load
XL2P late2 late1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; as XL1P
XL3N late3 late2 vss vss sg13_lv_nmos w=0.3u l=0.13u            ; minimum, one gate of load
XL3P late3 late2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; as XL1P
XL4N late4 late3 vss vss sg13_lv_nmos w=0.3u l=0.13u            ; minimum, one gate of load
XL4P late4 late3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; as XL1P
XL5N rst_late late4 vss vss sg13_lv_nmos w=0.3u l=0.13u     ; drives only XNHB and XPHB
XL5P rst_late late4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; as XL1P

* hold NOR, falls with clk and rises once the rst copy is low
* XPHB is long and narrow. Its slow pull-up sets the hold gap, sized for ff_hot.
XNHA hld_int clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XNHB hld_int rst_late vss vss sg13_lv_nmos w=0.3u l=0.13u
XPHA hld_int clk ph vdd sg13_lv_pmos w=0.5u l=0.13u
XPHB ph rst_late vdd vdd sg13_lv_pmos w=0.3u l=0.45u

* hold delay
* XH1P charges hld_ramp slowly and sets the latch window, about 1.8 times the comparator decision time at ss_cold
* and more at the other corners. The ramp drives only the small XH2, so the drivers see sharp edges and draw little crossing current.
XH1N hld_ramp hld_int vss vss sg13_lv_nmos w=0.5u l=0.13u
XH1P hld_ramp hld_int vdd vdd sg13_lv_pmos w=0.15u l=2u
XH2N hld_sharp hld_ramp vss vss sg13_lv_nmos w=0.3u l=0.13u
XH2P hld_sharp hld_ramp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XH3N hldn hld_sharp vss vss sg13_lv_nmos w=0.5u l=0.13u
XH3P hldn hld_sharp vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold and DAC drivers
XHN hld hldn vss vss sg13_lv_nmos w=1u l=0.13u
XHP hld hldn vdd vdd sg13_lv_pmos w=2u l=0.13u
XDN dac_en hldn vss vss sg13_lv_nmos w=1u l=0.13u
XDP dac_en hldn vdd vdd sg13_lv_pmos w=2u l=0.13u

* strobe, gated by cal_en, ends when rst_b falls in track
XSNA strobe_n clk sa vss sg13_lv_nmos w=1u l=0.13u
XSNB sa cal_en sb vss sg13_lv_nmos w=1u l=0.13u
XSNC sb rst_b vss vss sg13_lv_nmos w=1u l=0.13u
XSPA strobe_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSPB strobe_n cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSPC strobe_n rst_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XSIN strobe strobe_n vss vss sg13_lv_nmos w=1u l=0.13u
XSIP strobe strobe_n vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends awasub_clkgen
