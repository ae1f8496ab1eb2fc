* a capacitor line with no value, written by hand for tests/test_pair_caps.tcl
.subckt pairs ap an vss
Cw0 ap vss 2.0e-14
Cw1 an vss
.ends pairs
