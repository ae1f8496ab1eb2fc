# Sampling instants of the model at a clock whose edges fall between nanoseconds

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]
source [file join $root scripts model_common.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_time_test_[pid]]
file mkdir $scratch

# 19.37 MHz: a period of 51.6262 ns, so every edge after the first lies between two nanoseconds
set f_clock 19.37e6
set period [expr {1.0 / $f_clock}]
set amplitude 0.02
set f_input 1575.42e6
set pi [expr {acos(-1)}]

set binary [model::build [file join $scratch build] [dict create FCLK $f_clock]]
lassign [model::run $binary $scratch $amplitude 4 12] held pins

# worst distance of the written instants from (n + 0.5) periods, in s
proc instant_error {samples first} {
    global period
    set worst 0.0
    set n $first
    foreach {time value} $samples {
        set error [expr {abs($time - ($n + 0.5) * $period)}]
        if {$error > $worst} {
            set worst $error
        }
        incr n
    }
    return $worst
}

# worst difference between the model's pins and the tone at the written instant, in V
proc tone_error {samples} {
    global amplitude f_input pi
    set worst 0.0
    foreach {time value} $samples {
        set error [expr {abs($value - $amplitude * cos(2.0 * $pi * $f_input * $time))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

test time-1.1 {the pins are written at the falling edges, within 1 ps} -body {
    expr {[llength $pins] == 24 && [instant_error $pins 4] < 1e-12}
} -result 1

test time-1.2 {the model samples the tone at that instant, within 1 uV of 20 mV} -body {
    expr {[tone_error $pins] < 1e-6}
} -result 1

test time-1.3 {the held values are written 1 ns before each hold ends} -body {
    set worst 0.0
    set n 4
    foreach {time value} $held {
        set error [expr {abs($time - ($n + 1) * $period + 1e-9)}]
        if {$error > $worst} {
            set worst $error
        }
        incr n
    }
    expr {$worst < 1e-12}
} -result 1

file delete -force $scratch
cleanupTests
