# Sine fit at a known frequency, for the sampled outputs of the whole-circuit testbench

package require math::linearalgebra

namespace eval sinefit {
    namespace export read_samples fit gain_db
    variable minimum_samples 8
    variable singular_ratio 1e-4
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
    variable singular_ratio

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

    # Design matrix
    set design {}
    set values {}
    foreach {time value} $pairs {
        lappend design [list [expr {cos($omega * $time)}] [expr {sin($omega * $time)}] 1.0]
        lappend values $value
    }

    # leastSquaresSVD quietly drops a zero singular value, so we look at the
    # spread of the singular values first. A near-zero one means the sample
    # times cannot tell cosine, sine and offset apart, as at DC or exactly at
    # the Nyquist frequency.
    set singular [lindex [math::linearalgebra::determineSVD $design] 1]
    if {[tcl::mathfunc::min {*}$singular] < $singular_ratio * [tcl::mathfunc::max {*}$singular]} {
        error "fit is singular at $frequency Hz"
    }
    lassign [math::linearalgebra::leastSquaresSVD $design $values] a b c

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

# Gain in dB from the fits of a held tone and of the tone at the pins. Below 1 uV the pins
# carry no tone, usually a source left at zero in the deck.
proc sinefit::gain_db {held_fit pins_fit} {
    set pins [dict get $pins_fit amplitude]
    if {![string is double -strict $pins] || !($pins > 1e-6 && $pins < 1e300)} {
        error [format "input amplitude is %s V, no tone" $pins]
    }
    return [expr {20.0 * log10([dict get $held_fit amplitude] / $pins)}]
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
