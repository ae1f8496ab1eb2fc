* awasub_latch: dynamic PMOS preamplifier, StrongARM-type latch and NOR SR latch
.subckt awasub_latch inp inn strobe comp vdd vss

* strobe inverter, strong enough for the tail and the reset gates
XMstp strobe_b strobe vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMstn strobe_b strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* preamplifier tail
* Wide, because the tail node carries the gate capacitance of the input pair and sets the start of every evaluation.
XMtail tail strobe_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* input pair
* 6 um2 each for about 1.3 mV sigma of the pair. The wells sit on the tail to drop the body effect, which matters at a 0.45 V common mode.
XMinp preamp_p inp tail tail sg13_lv_pmos w=12u l=0.5u ng=4
XMinn preamp_n inn tail tail sg13_lv_pmos w=12u l=0.5u ng=4

* preamplifier reset
* Small, to limit the charge they throw onto preamp_p and preamp_n as strobe_b falls
XMrpp preamp_p strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrpn preamp_n strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* latch inputs
* 2 um2 each, since their mismatch is divided only by the preamplifier gain of about 3
XMgp foot_p preamp_p vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgn foot_n preamp_n vss vss sg13_lv_nmos w=8u l=0.26u ng=2

* cross-coupled pair, NMOS wide for regeneration, PMOS small as it only restores the winning side
XMlnp latch_p latch_n foot_p vss sg13_lv_nmos w=4u l=0.13u ng=2
XMlnn latch_n latch_p foot_n vss sg13_lv_nmos w=4u l=0.13u ng=2
XMlpp latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlpn latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* latch loads
* Always on. They hold the latch nodes high while the preamplifier ramps, so the pair regenerates well above
* its balance point, where at 1.08 V and -40 C both halves of a CMOS latch sit near threshold.
XMldp latch_p vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMldn latch_n vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* latch reset high, small because reset lasts 45 ns
XMpop latch_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpon latch_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpfp foot_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpfn foot_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* set and reset, low outside evaluation, thresholds below the common-mode dip of the latch nodes
XMisp set latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMisn set latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMirp reset latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMirn reset latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR SR latch, small because it only drives the output stage
XMsp1 set_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsp2 q_b q set_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsn1 q_b set vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsn2 q_b q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrp1 reset_mid reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrp2 q q_b reset_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrn1 q reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrn2 q q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output stage
* A NOR of q_b and reset rather than an inverter on q_b: comp falls straight from reset, without waiting for the
* SR latch to flip both of its nodes.
XMop1 comp_mid q_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMop2 comp reset comp_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMon1 comp q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMon2 comp reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends awasub_latch
