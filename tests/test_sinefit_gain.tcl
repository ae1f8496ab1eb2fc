# Tests of sinefit::gain_db

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts sinefit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test gain-1.1 {held twice the pins gives 6.02 dB} -body {
    near [sinefit::gain_db {amplitude 0.04} {amplitude 0.02}] 6.0206 1e-3
} -result 1

test gain-1.2 {held half the pins gives -6.02 dB, the ratio is not swapped} -body {
    near [sinefit::gain_db {amplitude 0.01} {amplitude 0.02}] -6.0206 1e-3
} -result 1

test gain-2.1 {no tone at the pins fails} -body {
    sinefit::gain_db {amplitude 0.04} {amplitude 1e-9}
} -returnCodes error -match glob -result {input amplitude is 1e-9 V, no tone}

test gain-2.2 {nan at the pins fails} -body {
    sinefit::gain_db {amplitude 0.04} {amplitude nan}
} -returnCodes error -match glob -result {input amplitude is nan V, no tone}

cleanupTests
