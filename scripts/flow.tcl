# Place and route of the calibration logic in ORFS, with its slack and routing figures

namespace eval flow {}

# The DRC report and the router's metric should agree. We take the larger, so neither can hide a violation.
proc flow::violations {drc_text json_text} {
    set drc [regexp -all -line {^\s*violation type:} $drc_text]
    if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $json_text -> counted]} {
        error "no detailedroute__route__drc_errors"
    }
    return [expr {max($drc, $counted)}]
}

# Setup and hold slack from one OpenSTA log
proc flow::slack {text} {
    set result {}
    foreach check {max min} {
        if {![regexp "worst slack $check (\\S+)" $text -> value]} {
            error "no worst slack $check"
        }
        # An unconstrained check reads INF, which Tcl would take as a number
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "worst slack $check reads \"$value\""
        }
        lappend result $value
    }
    return $result
}

proc flow::worst {values} {
    tcl::mathfunc::min {*}$values
}

# The flow runs only when this file is the program, so that tests can source it for the readers above.
if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]
if {$argc > 0} {
    set config [file normalize [lindex $argv 0]]
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set work [file join $root build flow]
}
set log [file join $work flow.log]

proc fail {message {tail ""}} {
    if {$tail eq ""} {
        set tail $::log
    }
    if {[file exists $tail]} {
        set channel [open $tail]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-40 end] \n]
    }
    puts stderr "flow: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    return $path
}

proc slurp {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the ORFS flow folder"
}
file delete -force $work
file mkdir $work

# Stock flow
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work \
        PROJECT_ROOT=$root NUM_CORES=2 >& $log}]} {
    fail "make failed, log in $log"
}
set results [file join $work results ihp-sg13g2 awasub_cal base]
set reports [file join $work reports ihp-sg13g2 awasub_cal base]
set logs [file join $work logs ihp-sg13g2 awasub_cal base]

# Routing violations
if {[catch {flow::violations [slurp [file join $reports 5_route_drc.rpt]] \
        [slurp [file join $logs 5_2_route.json]]} violations]} {
    fail "$violations in 5_2_route.json"
}

# Slack at each corner
# The flow's final report gives only the worst slack over both corners, so we time the routed
# design again in one OpenROAD session for each corner, with that corner's Liberty alone.
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set odb [need [file join $results 6_final.odb]]
set sdc [need [file join $results 6_final.sdc]]
set spef [need [file join $results 6_final.spef]]
set setup {}
set hold {}
foreach {corner liberty} {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
} {
    set script [file join $work sta_$corner.tcl]
    set output [file join $work sta_$corner.log]
    set channel [open $script w]
    puts $channel "read_db $odb"
    puts $channel "read_liberty [need [file join $kit $liberty]]"
    puts $channel "read_sdc $sdc"
    puts $channel "read_spef $spef"
    puts $channel "report_worst_slack -max -digits 4"
    puts $channel "report_worst_slack -min -digits 4"
    close $channel

    if {[catch {exec openroad -exit -no_init -threads 2 $script >& $output}]} {
        fail "timing at the $corner corner failed" $output
    }
    if {[catch {flow::slack [slurp $output]} slack]} {
        fail "$slack in $output" $output
    }
    lassign $slack late early
    puts stderr "flow: $corner corner, setup $late ns, hold $early ns"
    lappend setup $late
    lappend hold $early
}

puts "setup_slack_ns = [flow::worst $setup]"
puts "hold_slack_ns = [flow::worst $hold]"
puts "route_violations = $violations"
