* two pairs of wiring capacitance, written by hand for tests/test_pair_caps.tcl
.subckt pairs ap an gp gn vss
Cw0 ap vss 2.0e-14
Cw1 an vss 2.0e-14
Cw2 ap an 5.0e-15
Cw3 gp vss 1.0e-15
Cw4 gn vss 1.05e-15
Cw5 gp ap 2.0e-16
Cw6 gn an 2.0e-16
X0 ap gp vss vss sg13_lv_pmos w=5u l=0.2u
.ends pairs
