# Tests of scripts/sinefit.tcl and scripts/whole_post.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set post [file join $root scripts whole_post.tcl]
source [file join $root scripts sinefit.tcl]

set pi [expr {acos(-1)}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sinefit_test_[pid]]
file mkdir $scratch

# Signals

# 64 samples of the 20 MHz clock, starting at 2 us, plus an optional noise list
proc sampled_sine {amplitude phase offset {noise {}}} {
    global pi
    set pairs {}
    for {set k 0} {$k < 64} {incr k} {
        set time [expr {2e-6 + $k * 50e-9}]
        set value [expr {$amplitude * cos(2 * $pi * 4.58e6 * $time + $phase) + $offset}]
        if {[llength $noise]} {
            set value [expr {$value + [lindex $noise $k]}]
        }
        lappend pairs $time $value
    }
    return $pairs
}

# Fixed linear congruential sequence, scaled to exactly the given rms
proc pseudo_noise {count rms seed} {
    set state $seed
    set values {}
    set squares 0.0
    for {set k 0} {$k < $count} {incr k} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set value [expr {2.0 * $state / 2147483648.0 - 1.0}]
        lappend values $value
        set squares [expr {$squares + $value * $value}]
    }
    set gain [expr {$rms / sqrt($squares / $count)}]
    return [lmap value $values {expr {$gain * $value}}]
}

proc scale_values {pairs factor} {
    set scaled {}
    foreach {time value} $pairs {
        lappend scaled $time [expr {$factor * $value}]
    }
    return $scaled
}

# Checks

proc relative_error {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# Phase difference wrapped into (-pi, pi]
proc phase_difference {first second} {
    global pi
    set difference [expr {fmod($first - $second, 2 * $pi)}]
    if {$difference > $pi} {
        set difference [expr {$difference - 2 * $pi}]
    } elseif {$difference <= -$pi} {
        set difference [expr {$difference + 2 * $pi}]
    }
    return $difference
}

proc fit_case {name} {
    global cases
    sinefit::fit [sinefit::read_samples [file join $cases $name]] 4.58e6
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs whole_post in a fresh folder holding the given case files, which are
# named as held.txt and pins.txt. An empty name leaves that file out.
# Returns the exit code, stdout and stderr.
proc run_post {held pins {arguments 4.58e6} {use_environment 1}} {
    global cases scratch post env
    set folder [file join $scratch post[incr ::post_runs]]
    file mkdir $folder
    foreach {source target} [list $held held.txt $pins pins.txt] {
        if {$source eq "<empty>"} {
            write_file [file join $folder $target] ""
        } elseif {$source ne ""} {
            file copy [file join $cases $source] [file join $folder $target]
        }
    }

    set saved_directory [pwd]
    set saved_environment [array get env SIGNOFF_DIR]
    if {$use_environment} {
        set env(SIGNOFF_DIR) $folder
    } else {
        unset -nocomplain env(SIGNOFF_DIR)
        cd $folder
    }
    set output_file [file join $folder stdout.txt]
    set error_file [file join $folder stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] $post {*}$arguments > $output_file 2> $error_file} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    cd $saved_directory
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved_environment

    set result [list $code]
    foreach path [list $output_file $error_file] {
        set channel [open $path r]
        lappend result [string trimright [read $channel] \n]
        close $channel
    }
    return $result
}

# Known sine

test fit-1.1 {known sine: amplitude and phase within 0.1 %, offset close} -body {
    set result [sinefit::fit [sampled_sine 0.0375 0.7 0.003] 4.58e6]
    list [expr {[relative_error [dict get $result amplitude] 0.0375] < 1e-3}] \
        [expr {[relative_error [dict get $result phase] 0.7] < 1e-3}] \
        [expr {abs([dict get $result offset] - 0.003) < 1e-6}]
} -result {1 1 1}

test fit-1.2 {noiseless sine leaves no residual} -body {
    set result [sinefit::fit [sampled_sine 0.0375 0.7 0.003] 4.58e6]
    list [expr {[dict get $result residual_rms] < 1e-12}] [expr {[dict get $result sndr_db] > 200}]
} -result {1 1}

test fit-1.3 {sndr from 0.5 mV rms noise on 37.5 mV is 34.47 dB within 0.5 dB} -body {
    set noise [pseudo_noise 64 0.5e-3 20240611]
    set result [sinefit::fit [sampled_sine 0.0375 0.7 0.003 $noise] 4.58e6]
    set expected [expr {20 * log10((0.0375 / sqrt(2)) / 0.5e-3)}]
    list [expr {abs([dict get $result sndr_db] - $expected) < 0.5}] \
        [expr {[relative_error [dict get $result amplitude] 0.0375] < 0.02}] \
        [expr {[relative_error [dict get $result residual_rms] 0.5e-3] < 0.06}]
} -result {1 1 1}

test fit-1.4 {a phase near pi is reported in (-pi, pi]} -body {
    set result [sinefit::fit [sampled_sine 0.02 3.1 0.0] 4.58e6]
    expr {abs([phase_difference [dict get $result phase] 3.1]) < 1e-6}
} -result 1

# Scale and sign

test fit-2.1 {doubled input gives doubled amplitude, not the same} -body {
    set pairs [sampled_sine 0.0375 0.7 0.003]
    set single [dict get [sinefit::fit $pairs 4.58e6] amplitude]
    set double [dict get [sinefit::fit [scale_values $pairs 2.0] 4.58e6] amplitude]
    list [expr {[relative_error [expr {$double / $single}] 2.0] < 1e-3}] \
        [expr {[relative_error $double $single] > 0.5}]
} -result {1 1}

test fit-2.2 {negated input keeps amplitude and shifts phase by pi} -body {
    set pairs [sampled_sine 0.0375 0.7 0.003]
    set plain [sinefit::fit $pairs 4.58e6]
    set negated [sinefit::fit [scale_values $pairs -1.0] 4.58e6]
    list [expr {[relative_error [dict get $negated amplitude] [dict get $plain amplitude]] < 1e-9}] \
        [expr {abs(abs([phase_difference [dict get $negated phase] [dict get $plain phase]]) - $pi) < 1e-6}] \
        [expr {abs([dict get $negated offset] + 0.003) < 1e-6}]
} -result {1 1 1}

test fit-2.3 {sign swap of the pins file shows in the phase only} -body {
    set plain [fit_case pins_40mv.txt]
    set negated [fit_case pins_40mv_negated.txt]
    list [expr {[relative_error [dict get $negated amplitude] 0.040] < 1e-3}] \
        [expr {abs(abs([phase_difference [dict get $negated phase] [dict get $plain phase]]) - $pi) < 1e-3}]
} -result {1 1}

# Reading files

test read-1.1 {generated case reads as 64 pairs} -body {
    llength [sinefit::read_samples [file join $cases held_50mv.txt]]
} -result 128

test read-1.2 {comments, blank lines, tabs and plain numbers are accepted} -body {
    set path [file join $scratch mixed.txt]
    set text "* ngspice\n\n   # comment\n"
    for {set k 0} {$k < 8} {incr k} {
        append text "\t[expr {$k + 1}]e-7 \t -.5E-3\n"
    }
    write_file $path $text
    sinefit::read_samples $path
} -result {1e-7 -0.0005 2e-7 -0.0005 3e-7 -0.0005 4e-7 -0.0005 5e-7 -0.0005 6e-7 -0.0005 7e-7 -0.0005 8e-7 -0.0005}

test read-2.1 {missing file} -body {
    sinefit::read_samples [file join $cases absent.txt]
} -returnCodes error -match glob -result {*absent.txt: file not found}

test read-2.2 {empty file} -body {
    set path [file join $scratch empty.txt]
    write_file $path ""
    sinefit::read_samples $path
} -returnCodes error -match glob -result {*empty.txt: no samples}

test read-2.3 {file with comments only} -body {
    sinefit::read_samples [file join $cases comments_only.txt]
} -returnCodes error -match glob -result {*comments_only.txt: no samples}

test read-2.4 {garbled line is named} -body {
    sinefit::read_samples [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 12: expected two numbers, found "2.495000e-06  abc"}

test read-2.5 {nan from ngspice is refused} -body {
    sinefit::read_samples [file join $cases nan_value.txt]
} -returnCodes error -match glob -result {*nan_value.txt line 20: expected two numbers*}

test read-2.6 {three columns are refused} -body {
    sinefit::read_samples [file join $cases three_columns.txt]
} -returnCodes error -match glob -result {*three_columns.txt line 5: expected two numbers*}

test read-2.7 {too few samples} -body {
    sinefit::read_samples [file join $cases few_samples.txt]
} -returnCodes error -match glob -result {*few_samples.txt: 5 samples, at least 8 needed}

test read-2.8 {time that does not increase} -body {
    sinefit::read_samples [file join $cases time_backwards.txt]
} -returnCodes error -match glob -result {*time_backwards.txt line 33: time * does not increase*}

test fit-3.1 {fit refuses fewer than 8 samples} -body {
    sinefit::fit [lrange [sampled_sine 0.0375 0.7 0.0] 0 13] 4.58e6
} -returnCodes error -result {7 samples, at least 8 needed}

test fit-3.2 {fit refuses a bad frequency} -body {
    sinefit::fit [sampled_sine 0.0375 0.7 0.0] 0
} -returnCodes error -result {frequency must be a positive number, got "0"}

test fit-3.3 {fit at the Nyquist frequency is singular} -body {
    sinefit::fit [sampled_sine 0.0375 0.7 0.0] 10e6
} -returnCodes error -result {fit is singular at 10e6 Hz}

# Command line of sinefit.tcl

test cli-1.1 {sinefit.tcl prints the five figures} -body {
    set output [exec [info nameofexecutable] [file join $root scripts sinefit.tcl] \
        [file join $cases held_50mv.txt] 4.58e6]
    regexp -all -line {^(amplitude|phase|offset|residual_rms|sndr_db) = \S+$} $output
} -result 5

test cli-1.2 {sinefit.tcl fails on a garbled file} -body {
    exec [info nameofexecutable] [file join $root scripts sinefit.tcl] \
        [file join $cases garbled.txt] 4.58e6
} -returnCodes error -match glob -result {sinefit: *line 12*}

# whole_post

test post-1.1 {50 mV held over 40 mV pins gives +1.938 dB} -body {
    run_post held_50mv.txt pins_40mv.txt
} -match glob -result [list 0 "gain_db = 1.9382\nsndr_db = 14?.????\npins_amplitude_mv = 40.0000\nheld_amplitude_mv = 50.0000" ""]

test post-1.2 {40 mV held over 50 mV pins gives -1.938 dB} -body {
    lindex [run_post held_40mv.txt pins_50mv.txt] 1
} -match glob -result "gain_db = -1.9382\nsndr_db = *\npins_amplitude_mv = 50.0000\nheld_amplitude_mv = 40.0000"

test post-1.3 {sign-swapped pins leave the gain unchanged} -body {
    lindex [run_post held_50mv.txt pins_40mv_negated.txt] 1
} -match glob -result "gain_db = 1.9382\n*"

test post-1.4 {without SIGNOFF_DIR the current folder is read} -body {
    lindex [run_post held_40mv.txt pins_50mv.txt 4.58e6 0] 1
} -match glob -result "gain_db = -1.9382\n*"

test post-2.1 {missing held.txt} -body {
    run_post "" pins_40mv.txt
} -match glob -result {1 {} {whole_post: */held.txt: file not found}}

test post-2.2 {missing pins.txt} -body {
    run_post held_50mv.txt ""
} -match glob -result {1 {} {whole_post: */pins.txt: file not found}}

test post-2.3 {empty held.txt} -body {
    run_post <empty> pins_40mv.txt
} -match glob -result {1 {} {whole_post: */held.txt: no samples}}

test post-2.4 {garbled pins.txt} -body {
    run_post held_50mv.txt garbled.txt
} -match glob -result {1 {} {whole_post: */pins.txt line 12: expected two numbers*}}

test post-2.5 {nan in held.txt} -body {
    run_post nan_value.txt pins_40mv.txt
} -match glob -result {1 {} {whole_post: */held.txt line 20: expected two numbers*}}

test post-2.6 {too few samples} -body {
    run_post few_samples.txt pins_40mv.txt
} -match glob -result {1 {} {whole_post: */held.txt: 5 samples, at least 8 needed}}

test post-2.7 {time that does not increase} -body {
    run_post held_50mv.txt time_backwards.txt
} -match glob -result {1 {} {whole_post: */pins.txt line 33: time * does not increase*}}

test post-2.8 {no tone at the pins} -body {
    run_post held_50mv.txt pins_zero.txt
} -match glob -result {1 {} {whole_post: */pins.txt: input amplitude is * V, no tone at 4.58e6 Hz}}

test post-2.9 {missing frequency argument} -body {
    run_post held_50mv.txt pins_40mv.txt {}
} -match glob -result {1 {} {whole_post: usage: *}}

test post-2.10 {a held output without tone reports a very low gain, not an error} -body {
    lassign [run_post pins_zero.txt pins_40mv.txt] code output
    list $code [expr {[lindex [split $output] 2] < -200}]
} -result {0 1}

file delete -force $scratch
cleanupTests
