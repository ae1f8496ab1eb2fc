# Tests of scripts/pair_caps.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pair_caps.tcl]
set cases [file join $root tests cases]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-20}
}

set totals [paircaps::totals [file join $cases pair_caps_balanced.spice]]

test paircaps-1.1 {each net collects every capacitor on it, both terminals counted} -body {
    list [near [dict get $totals ap] 25.2e-15] [near [dict get $totals an] 25.2e-15] \
        [near [dict get $totals vss] 42.05e-15]
} -result {1 1 1}

test paircaps-1.2 {equal totals are balanced} -body {
    lindex [paircaps::judge $totals ap an] end
} -result 1

test paircaps-1.3 {0.05 fF apart is within the 0.1 fF floor} -body {
    lindex [paircaps::judge $totals gp gn] end
} -result 1

test paircaps-1.4 {1.5 % apart is unbalanced, in either order} -body {
    set apart [dict create p 10.0e-15 n 10.15e-15]
    list [lindex [paircaps::judge $apart p n] end] [lindex [paircaps::judge $apart n p] end]
} -result {0 0}

test paircaps-1.5 {0.9 % apart is balanced, in either order} -body {
    set apart [dict create p 20.0e-15 n 20.18e-15]
    list [lindex [paircaps::judge $apart p n] end] [lindex [paircaps::judge $apart n p] end]
} -result {1 1}

test paircaps-1.6 {the allowed difference follows the larger net, 1 % of 50 fF} -body {
    near [lindex [paircaps::judge [dict create p 50.0e-15 n 1.0e-15] p n] 3] 0.5e-15
} -result 1

test paircaps-2.1 {missing netlist} -body {
    paircaps::totals [file join $cases absent.spice]
} -returnCodes error -match glob -result {*file not found}

test paircaps-2.2 {capacitor line without a value} -body {
    paircaps::totals [file join $cases pair_caps_garbled.spice]
} -returnCodes error -match glob -result {*:4: cannot read*}

test paircaps-2.3 {a net that the netlist does not hold} -body {
    paircaps::judge $totals ap outp
} -returnCodes error -result {net outp has no capacitance in the netlist}

test paircaps-2.4 {a netlist with no capacitors} -body {
    paircaps::totals [file join $cases comments_only.txt]
} -returnCodes error -match glob -result {*no capacitors}

test paircaps-2.5 {the command exits 1 on an unbalanced pair} -body {
    exec tclsh [file join $root scripts pair_caps.tcl] [file join $cases pair_caps_balanced.spice] ap/gp
} -returnCodes error -match glob -result {*UNBALANCED*}

cleanupTests
