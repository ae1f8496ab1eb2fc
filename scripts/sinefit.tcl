# Sine fit at a known frequency, for the sampled outputs of the whole-circuit testbench

namespace eval sinefit {
    namespace export read_samples fit
    variable minimum_samples 8
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read "time value" lines into a flat list of pairs. Blank lines and lines
# starting with # or * are skipped. Anything else must be exactly two numbers,
# so that a stray header or a "nan" from ngspice stops the run.
proc sinefit::read_samples {path} {
    variable minimum_samples
    variable number_pattern

    if {![file isfile $path]} {
        error "$path: file not found"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open ($channel)"
    }
    set text [read $channel]
    close $channel

    set pairs {}
    set line_number 0
    set previous_time {}
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![regexp $number_pattern [lindex $fields 0]]
                || ![regexp $number_pattern [lindex $fields 1]]} {
            error "$path line $line_number: expected two numbers, found \"$line\""
        }
        lassign $fields time value
        set time [expr {double($time)}]
        set value [expr {double($value)}]

        if {$previous_time ne "" && $time <= $previous_time} {
            error "$path line $line_number: time $time does not increase (previous $previous_time)"
        }
        set previous_time $time
        lappend pairs $time $value
    }

    set count [expr {[llength $pairs] / 2}]
    if {$count == 0} {
        error "$path: no samples"
    }
    if {$count < $minimum_samples} {
        error "$path: $count samples, at least $minimum_samples needed"
    }
    return $pairs
}

# Least-squares fit of y = a cos(wt) + b sin(wt) + c to a flat {t y t y ...} list
proc sinefit::fit {pairs frequency} {
    variable minimum_samples

    if {![string is double -strict $frequency] || !($frequency > 0)} {
        error "frequency must be a positive number, got \"$frequency\""
    }
    set count [expr {[llength $pairs] / 2}]
    if {[llength $pairs] % 2 != 0} {
        error "samples must be time and value pairs"
    }
    if {$count < $minimum_samples} {
        error "$count samples, at least $minimum_samples needed"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # Normal equations
    foreach i {0 1 2} {
        set right($i) 0.0
        foreach j {0 1 2} {
            set normal($i,$j) 0.0
        }
    }
    foreach {time value} $pairs {
        set basis [list [expr {cos($omega * $time)}] [expr {sin($omega * $time)}] 1.0]
        foreach i {0 1 2} {
            set row [lindex $basis $i]
            set right($i) [expr {$right($i) + $row * $value}]
            foreach j {0 1 2} {
                set normal($i,$j) [expr {$normal($i,$j) + $row * [lindex $basis $j]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    set scale [expr {max($normal(0,0), $normal(1,1), $normal(2,2))}]
    foreach k {0 1 2} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot,$k))} {
                set pivot $i
            }
        }
        # A zero pivot means the sample times cannot tell cosine, sine and
        # offset apart, as happens at DC or exactly at the Nyquist frequency.
        if {abs($normal($pivot,$k)) < 1e-9 * $scale} {
            error "fit is singular at $frequency Hz"
        }
        if {$pivot != $k} {
            foreach j {0 1 2} {
                set swap $normal($k,$j)
                set normal($k,$j) $normal($pivot,$j)
                set normal($pivot,$j) $swap
            }
            set swap $right($k)
            set right($k) $right($pivot)
            set right($pivot) $swap
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            foreach j {0 1 2} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
            set right($i) [expr {$right($i) - $factor * $right($k)}]
        }
    }
    foreach k {2 1 0} {
        set sum $right($k)
        for {set j [expr {$k + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - $normal($k,$j) * $solution($j)}]
        }
        set solution($k) [expr {$sum / $normal($k,$k)}]
    }
    set a $solution(0)
    set b $solution(1)
    set c $solution(2)

    # Residual
    set squares 0.0
    foreach {time value} $pairs {
        set model [expr {$a * cos($omega * $time) + $b * sin($omega * $time) + $c}]
        set squares [expr {$squares + ($value - $model) ** 2}]
    }
    set residual_rms [expr {sqrt($squares / $count)}]

    # a cos + b sin = A cos(wt + phase) with a = A cos(phase), b = -A sin(phase)
    set amplitude [expr {hypot($a, $b)}]
    set phase [expr {atan2(-$b, $a)}]
    set sndr_db [expr {20.0 * log10(($amplitude / sqrt(2.0)) / $residual_rms)}]

    return [dict create amplitude $amplitude phase $phase offset $c \
        residual_rms $residual_rms sndr_db $sndr_db]
}

# Command line: tclsh scripts/sinefit.tcl FILE FREQ_HZ
if {[info exists ::argv0] && [info script] ne ""
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argc != 2} {
        puts stderr "usage: tclsh [info script] FILE FREQ_HZ"
        exit 2
    }
    lassign $::argv path frequency
    if {[catch {sinefit::fit [sinefit::read_samples $path] $frequency} result]} {
        puts stderr "sinefit: [string map {\n " "} $result]"
        exit 1
    }
    foreach key {amplitude phase offset residual_rms sndr_db} {
        puts [format "%s = %.6g" $key [dict get $result $key]]
    }
}
