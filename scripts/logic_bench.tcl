# Calibration logic bench, the Verilator closed loop around the sampler model and the Icarus reset test

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command with its output in LOG; a non-zero exit or a signal is an error
proc run {what log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        error "$what failed ($message), see $log"
    }
}

# The one "NAME = integer" line of a log
proc figure {log name} {
    set lines [regexp -all -inline -line "^$name = .*\$" [read_file $log]]
    if {[llength $lines] != 1} {
        error "$log holds [llength $lines] lines \"$name = ...\", expected one"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> value]} {
        error "$log: cannot read \"[lindex $lines 0]\""
    }
    return $value
}

proc main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    set rtl [file join $root rtl awasub_cal.sv]

    # Start from empty folders, so that an old binary can never stand in for a failed build.
    set loop [file join $folder loop]
    set reset [file join $folder reset]
    file delete -force $loop $reset
    file mkdir $loop $reset

    # The closed loop is built with --timescale because awasub_cal has no timescale of its own.
    run "Verilator build" [file join $loop build.log] \
        verilator --binary --timing --timescale 1ns/1fs -O1 -j 1 --top-module awasub_cal_tb \
        -Mdir [file join $loop obj] -I[file join $root model] $rtl [file join $root model awasub_sampler.sv] \
        [file join $root benches awasub_cal_tb.sv]
    set binary [file join $loop obj Vawasub_cal_tb]
    if {![file executable $binary]} {
        error "Verilator build left no binary in $loop"
    }
    set log [file join $loop run.log]
    run "closed-loop run" $log $binary
    set failures [figure $log bench_failures]
    foreach line [split [read_file $log] \n] {
        if {[string match "FAIL *" $line]} {
            puts stderr $line
        }
    }

    # reset test
    set compiled [file join $reset awasub_cal_reset.vvp]
    run "Icarus build" [file join $reset build.log] \
        iverilog -g2012 -o $compiled $rtl [file join $root benches awasub_cal_reset_tb.sv]
    set log [file join $reset run.log]
    run "reset run" $log vvp -n $compiled
    set unknowns [figure $log reset_unknowns]

    return [list $failures $unknowns]
}

# Command line: tclsh scripts/logic_bench.tcl
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main result]} {
        puts stderr "logic_bench: $result"
        exit 1
    }
    lassign $result failures unknowns
    puts "bench_failures = $failures"
    puts "reset_unknowns = $unknowns"
}
