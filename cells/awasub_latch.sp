* awasub_latch: dynamic PMOS preamplifier, StrongARM-type latch and NOR SR latch
.subckt awasub_latch inp inn strobe comp vdd vss

* Most of the offset came from the latch stage seen through a preamplifier gain of only about 1.5, so we
* doubled that gain rather than only enlarging the latch: a wide pair runs toward moderate inversion behind
* a current-limiting tail.

* strobe inverters
* The strobe pin sees only XMstp and XMstn. strobe_b falls fast, strobe_d drives the latch reset later.
XMstp strobe_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMstn strobe_b strobe vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMsdp strobe_d strobe_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsdn strobe_d strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* preamplifier tail
* Sized to limit the current, so the tail settles near 1 V and the pair runs at a gm/Id of about 6 at tt.
XMtail tail strobe_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* input pair, 48/0.35 um a side
* Each side is eight two-finger instances, drawn as a two-row common-centroid array. The kit draws its
* mismatch once an instance, and one 16-finger instance here and in the latch inputs gave about 3.1 mV sigma
* at ff_hot in place of about 1.0 mV (latch bench, 10 samples).
* The wells sit on vdd to keep the tail node light.
XMinp0 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinp1 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinp2 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinp3 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinp4 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinp5 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinp6 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinp7 preamp_p inp tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn0 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn1 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn2 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn3 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn4 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn5 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn6 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2
XMinn7 preamp_n inn tail vdd sg13_lv_pmos w=6u l=0.35u ng=2

* preamplifier reset, small to limit the charge it throws on the outputs
XMrpp preamp_p strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrpn preamp_n strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* latch inputs, 32/0.26 um a side in four instances
XMgp0 foot_p preamp_p vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgp1 foot_p preamp_p vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgp2 foot_p preamp_p vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgp3 foot_p preamp_p vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgn0 foot_n preamp_n vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgn1 foot_n preamp_n vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgn2 foot_n preamp_n vss vss sg13_lv_nmos w=8u l=0.26u ng=2
XMgn3 foot_n preamp_n vss vss sg13_lv_nmos w=8u l=0.26u ng=2

* neutralizing capacitors, gate on one preamplifier output, channel on the opposite foot
* When the latch regenerates, the feet swing apart and couple through the latch inputs' gate-drain
* capacitance to the preamplifier outputs and on through the pair to the held inputs. These cancel
* most of that differential kick.
XMkp foot_n preamp_p foot_n vss sg13_lv_nmos w=8u l=0.26u ng=2
XMkn foot_p preamp_n foot_p vss sg13_lv_nmos w=8u l=0.26u ng=2

* cross-coupled pair, NMOS wide for regeneration, PMOS small as it only restores the winning side
* The feet are not reset. They float up to a threshold below vdd through XMlnp and XMlnn, so the feet
* start closer to where the latch turns on and the cross-coupled NMOS matter less.
XMlnp latch_p latch_n foot_p vss sg13_lv_nmos w=8u l=0.13u ng=4
XMlnn latch_n latch_p foot_n vss sg13_lv_nmos w=8u l=0.13u ng=4
XMlpp latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlpn latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* latch loads
* Always on. They hold the latch nodes high while the preamplifier ramps, so the pair regenerates well above
* its balance point, where at 1.08 V and -40 C both halves of a CMOS latch sit near threshold. Long to keep
* their current mismatch small.
XMldp latch_p vss vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1
XMldn latch_n vss vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1

* latch reset high, small because reset lasts 45 ns
XMpop latch_p strobe_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMpon latch_n strobe_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* set and reset, low outside evaluation, thresholds below the common-mode dip of the latch nodes
XMisp set latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMisn set latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMirp reset latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMirn reset latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* NOR SR latch, small because it only drives the output stage
XMsp1 set_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsp2 q_b q set_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsn1 q_b set vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMsn2 q_b q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMrp1 reset_mid reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrp2 q q_b reset_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrn1 q reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrn2 q q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output stage
* A NOR of q_b and reset rather than an inverter on q_b: comp falls straight from reset, without waiting for the
* SR latch to flip both of its nodes.
XMop1 comp_mid q_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMop2 comp reset comp_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMon1 comp q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMon2 comp reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends awasub_latch
