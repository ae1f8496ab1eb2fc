# Tests of the log reader in scripts/logic_bench.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_bench_test_[pid]]
file mkdir $scratch

proc write_log {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A bench log with the given figure lines, as the testbenches print them
proc loop_log {name figures} {
    set text "FAIL offset_high: expected code 12 with cal_done at edge 41, got code 13\n34 check points\n"
    foreach figure $figures {
        append text "$figure\n"
    }
    append text "- benches/awasub_cal_tb.sv:185: Verilog \$finish\n"
    append text "- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28\n"
    write_log $name $text
}

# Reading one figure

test figure-1.1 {one line is read} -body {
    figure [loop_log one.log {"bench_failures = 7"}] bench_failures
} -result 7

test figure-1.2 {each name reads its own line} -body {
    set path [loop_log both.log {"bench_failures = 2" "reset_unknowns = 5"}]
    list [figure $path bench_failures] [figure $path reset_unknowns]
} -result {2 5}

test figure-1.3 {zero} -body {
    figure [loop_log zero.log {"reset_unknowns = 0"}] reset_unknowns
} -result 0

# Bad logs

test figure-2.1 {two lines} -body {
    figure [loop_log two.log {"bench_failures = 0" "bench_failures = 1"}] bench_failures
} -returnCodes error -match glob -result {*two.log holds 2 lines "bench_failures = ...", expected one}

test figure-2.2 {no line} -body {
    figure [loop_log none.log {"reset_unknowns = 0"}] bench_failures
} -returnCodes error -match glob -result {*none.log holds 0 lines "bench_failures = ...", expected one}

test figure-2.3 {not an integer} -body {
    figure [loop_log fraction.log {"bench_failures = 1.5"}] bench_failures
} -returnCodes error -match glob -result {*fraction.log: cannot read "bench_failures = 1.5"}

test figure-2.4 {negative} -body {
    figure [loop_log negative.log {"reset_unknowns = -1"}] reset_unknowns
} -returnCodes error -match glob -result {*negative.log: cannot read "reset_unknowns = -1"}

test figure-2.5 {unknown value from the simulator} -body {
    figure [loop_log unknown.log {"reset_unknowns = x"}] reset_unknowns
} -returnCodes error -match glob -result {*unknown.log: cannot read "reset_unknowns = x"}

test figure-2.6 {missing file} -body {
    figure [file join $scratch absent.log] bench_failures
} -returnCodes error -match glob -result {couldn't open "*absent.log": no such file or directory}

file delete -force $scratch
cleanupTests
