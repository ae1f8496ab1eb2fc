# Wiring capacitance of differential pairs in an extracted netlist, and whether each pair agrees
# within 1 % or 0.1 fF, whichever is larger
#
# usage: tclsh scripts/pair_caps.tcl NETLIST P/N [P/N ...]
# Prints one line a pair and exits 1 if a pair disagrees, a net is absent or a line cannot be read.

namespace eval paircaps {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable relative 0.01
    variable absolute 0.1e-15
}

# Total capacitance on each net from the two-terminal wiring capacitors (Cw...) of Magic's extraction
proc paircaps::totals {path} {
    variable number
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set totals [dict create]
    set count 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp -nocase {^\s*c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![regexp $number [lindex $fields 3]]} {
            error "$path:$line_number: cannot read \"$line\""
        }
        lassign $fields name first second value
        if {$value < 0} {
            error "$path:$line_number: negative capacitance"
        }
        foreach net [list $first $second] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
        incr count
    }
    if {$count == 0} {
        error "$path: no capacitors"
    }
    return $totals
}

# One pair: its two totals, the difference, the allowed difference and 1 where it is within it
proc paircaps::judge {totals positive negative} {
    variable relative
    variable absolute
    foreach net [list $positive $negative] {
        if {![dict exists $totals $net]} {
            error "net $net has no capacitance in the netlist"
        }
    }
    set a [dict get $totals $positive]
    set b [dict get $totals $negative]
    set allowed [expr {max($relative * max($a, $b), $absolute)}]
    set difference [expr {abs($a - $b)}]
    return [list $a $b $difference $allowed [expr {$difference <= $allowed}]]
}

proc paircaps::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh scripts/pair_caps.tcl NETLIST P/N \[P/N ...\]"
        return 2
    }
    set arguments [lassign $arguments path]
    if {[catch {totals $path} totals]} {
        puts stderr $totals
        return 1
    }
    set status 0
    foreach pair $arguments {
        if {![regexp {^([^/]+)/([^/]+)$} $pair -> positive negative]} {
            puts stderr "pair \"$pair\" is not written P/N"
            return 2
        }
        if {[catch {judge $totals $positive $negative} result]} {
            puts stderr "[file tail $path]: $result"
            set status 1
            continue
        }
        lassign $result a b difference allowed within
        puts [format "%-20s %-8s %7.2f fF  %-8s %7.2f fF  difference %5.2f fF, allowed %5.2f fF  %s" \
            [file rootname [file tail $path]] $positive [expr {$a * 1e15}] $negative [expr {$b * 1e15}] \
            [expr {$difference * 1e15}] [expr {$allowed * 1e15}] [expr {$within ? "balanced" : "UNBALANCED"}]]
        if {!$within} {
            set status 1
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [paircaps::main $argv]
}
