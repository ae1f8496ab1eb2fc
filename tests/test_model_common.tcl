# Tests of the measurement procedures in scripts/model_common.tcl

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sinefit.tcl]
source [file join $root scripts model_common.tcl]

set pi [expr {acos(-1)}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_common_test_[pid]]
file mkdir $scratch

proc write_scratch {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative_error {value expected} {
    expr {abs($value - $expected) / abs($expected)}
}

# Amplifier sweep as ngspice wrdata writes it, input from -80 mV to 80 mV
proc sweep_lines {a1 a3 {step 2e-3}} {
    set lines {}
    set count [expr {round(80e-3 / $step)}]
    for {set k -$count} {$k <= $count} {incr k} {
        set x [expr {$k * $step}]
        set y [expr {0.6 + $a1 * $x - 3.0 * $x * $x + $a3 * $x ** 3}]
        lappend lines [format " %.9e  %.9e  %.9e  %.9e" $x $x $x $y]
    }
    return $lines
}

proc sweep_file {name a1 a3 {step 2e-3}} {
    write_scratch $name [join [sweep_lines $a1 $a3 $step] \n]\n
}

# Held samples of the L1 tone and its third harmonic, 256 periods of the 20 MHz clock
proc held_tones {fundamental third} {
    global pi
    set pairs {}
    for {set k 0} {$k < 256} {incr k} {
        set time [expr {4 * 50e-9 + $k * 50e-9}]
        set phase [expr {2 * $pi * 1575.42e6 * $time}]
        lappend pairs $time [expr {0.004 + $fundamental * cos($phase + 0.4)
            + $third * cos(3 * $phase - 1.1)}]
    }
    return $pairs
}

# deck_body reads relative to model::root, so we point it at the scratch folder
proc deck_lines {path {dropped {}}} {
    global scratch
    set saved $model::root
    set model::root $scratch
    try {
        set body [model::deck_body $path 1 $dropped]
    } finally {
        set model::root $saved
    }
    lsearch -all -inline -not [split $body \n] {}
}

# Alias

test alias-1.1 {L1 at the 20 MHz clock folds to 4.58 MHz} -body {
    near [model::alias 1575.42e6 20e6] 4.58e6 1.0
} -result 1

test alias-1.2 {third harmonic of L1 folds to 6.26 MHz} -body {
    near [model::alias [expr {3 * 1575.42e6}] 20e6] 6.26e6 1.0
} -result 1

test alias-1.3 {L1 at a 40 MHz clock folds to 15.42 MHz} -body {
    near [model::alias 1575.42e6 40e6] 15.42e6 1.0
} -result 1

test alias-1.4 {tones either side of a clock harmonic give the same positive alias} -body {
    list [near [model::alias 1584.58e6 20e6] 4.58e6 1.0] [near [model::alias 1575.42e6 20e6] 4.58e6 1.0]
} -result {1 1}

test alias-1.5 {tone on a clock harmonic folds to DC} -body {
    model::alias 1580e6 20e6
} -result 0.0

# Line fit

test line-1.1 {slope with an offset present} -body {
    near [model::line_fit {-3 -1 0 2 5} {-7.2 -2.2 0.3 5.3 12.8}] 2.5 1e-12
} -result 1

test line-1.2 {negative slope with a large offset} -body {
    near [model::line_fit {-0.004 -0.002 0.0 0.002 0.004} {4.012 4.006 4.0 3.994 3.988}] -3.0 1e-9
} -result 1

# Cubic fit

test cubic-1.1 {a1 and a3 of an inverting amplifier} -body {
    lassign [model::cubic_fit [sweep_file amp.txt -4.2 55.0] 0.12] a1 a3
    list [expr {[relative_error $a1 -4.2] < 1e-3}] [expr {[relative_error $a3 55.0] < 0.01}]
} -result {1 1}

test cubic-1.2 {an expansive cubic keeps its sign} -body {
    lassign [model::cubic_fit [sweep_file expansive.txt -4.2 -55.0] 0.12] a1 a3
    list [expr {[relative_error $a1 -4.2] < 1e-3}] [expr {[relative_error $a3 -55.0] < 0.01}]
} -result {1 1}

test cubic-1.3 {doubled gain and cubic come back doubled} -body {
    lassign [model::cubic_fit [sweep_file double.txt -8.4 110.0] 0.12] a1 a3
    list [expr {[relative_error $a1 -8.4] < 1e-3}] [expr {[relative_error $a3 110.0] < 0.01}]
} -result {1 1}

test cubic-1.4 {a narrower span reads the same cubic} -body {
    lassign [model::cubic_fit [sweep_file narrow.txt -4.2 55.0] 0.05] a1 a3
    list [expr {[relative_error $a1 -4.2] < 1e-3}] [expr {[relative_error $a3 55.0] < 0.01}]
} -result {1 1}

test cubic-2.1 {missing file} -body {
    model::cubic_fit [file join $scratch absent.txt] 0.12
} -returnCodes error -match glob -result {*absent.txt: file not found}

test cubic-2.2 {line with three columns} -body {
    set lines [sweep_lines -4.2 55.0]
    lappend lines " 8.2e-02  8.2e-02  -0.2"
    model::cubic_fit [write_scratch short_line.txt [join $lines \n]\n] 0.12
} -returnCodes error -match glob -result {*short_line.txt: expected 4 numbers*}

test cubic-2.3 {text in the transfer column at zero input} -body {
    set lines [sweep_lines -4.2 55.0]
    lset lines 40 3 abc
    model::cubic_fit [write_scratch text_sweep.txt [join $lines \n]\n] 0.12
} -returnCodes error -match glob -result *

test cubic-2.4 {nan in the transfer column at 60 mV} -body {
    set lines [sweep_lines -4.2 55.0]
    lset lines 70 3 nan
    model::cubic_fit [write_scratch nan_sweep.txt [join $lines \n]\n] 0.12
} -returnCodes error -match glob -result *

test cubic-2.5 {5 mV steps leave too few points near zero} -body {
    model::cubic_fit [sweep_file coarse.txt -4.2 55.0 5e-3] 0.12
} -returnCodes error -match glob -result {*coarse.txt: too few points near zero*}

test cubic-2.6 {a 10 mV span holds too few points for the cubic} -body {
    model::cubic_fit [sweep_file amp.txt -4.2 55.0] 0.01
} -returnCodes error -match glob -result {*amp.txt: too few points within 0.01 V*}

test cubic-2.7 {empty file} -body {
    model::cubic_fit [write_scratch empty_sweep.txt ""] 0.12
} -returnCodes error -match glob -result {*empty_sweep.txt: no rows*}

# Columns

test columns-1.1 {rows of six numbers} -body {
    model::read_columns [write_scratch six.txt "1 2 3 4 5 6\n-1e-3 .5 +2 0 7.0 1E+2\n"] 6
} -result {{1 2 3 4 5 6} {-1e-3 .5 +2 0 7.0 1E+2}}

test columns-2.1 {five numbers where six are expected} -body {
    model::read_columns [write_scratch five.txt "1 2 3 4 5 6\n1 2 3 4 5\n"] 6
} -returnCodes error -match glob -result {*five.txt: expected 6 numbers, found "1 2 3 4 5"}

test columns-2.2 {seven numbers where six are expected} -body {
    model::read_columns [write_scratch seven.txt "1 2 3 4 5 6 7\n"] 6
} -returnCodes error -match glob -result {*seven.txt: expected 6 numbers*}

test columns-2.3 {text field} -body {
    model::read_columns [write_scratch text.txt "1 2 3\n4 five 6\n"] 3
} -returnCodes error -match glob -result {*text.txt: "five" is not a number}

test columns-2.4 {nan from ngspice} -body {
    model::read_columns [write_scratch nan.txt "1 nan 3\n"] 3
} -returnCodes error -match glob -result {*nan.txt: "nan" is not a number}

test columns-2.5 {empty file} -body {
    model::read_columns [write_scratch empty.txt ""] 3
} -returnCodes error -match glob -result {*empty.txt: no rows}

test columns-2.6 {missing file} -body {
    model::read_columns [file join $scratch absent.txt] 3
} -returnCodes error -match glob -result {*absent.txt: file not found}

# Deck body

write_scratch benches/stimulus.inc "* stimulus\nVdd vdd 0 1.2\n.end\n"
write_scratch benches/first_line.inc ".param supply=1.2\nVdd vdd 0 supply\n"
write_scratch benches/deck.sp [join {
    {.title test deck}
    {.include benches/stimulus.inc}
    {.include cells/awasub_latch.sp}
    {.include "cells/awasub_oos_amp.sp"}
    {.subckt load a}
    {R1 a 0 1k}
    {.ends}
    {.tran 1n 10n}
    {.END}
} \n]\n
write_scratch benches/first_line.sp "* test deck\n.include benches/first_line.inc\n.op\n.end\n"
write_scratch benches/broken.sp "* test deck\n.include benches/absent.inc\n.end\n"

test deck-1.1 {leaf cells dropped, stimulus inlined, title and .end gone, .ends kept} -body {
    deck_lines benches/deck.sp
} -result {{* from benches/stimulus.inc} {* stimulus} {Vdd vdd 0 1.2} {.subckt load a} {R1 a 0 1k} .ends {.tran 1n 10n}}

test deck-1.2 {an included file keeps its first line, which is no title} -body {
    deck_lines benches/first_line.sp
} -result {{* from benches/first_line.inc} {.param supply=1.2} {Vdd vdd 0 supply} .op}

test deck-2.1 {missing include} -body {
    deck_lines benches/broken.sp
} -returnCodes error -match glob -result {*benches/absent.inc: file not found}

test deck-2.2 {missing deck} -body {
    deck_lines benches/absent.sp
} -returnCodes error -match glob -result {*benches/absent.sp: file not found}

test deck-1.3 {only the cells named are dropped, so the amplifier is read and, absent, fails} -body {
    lrange [deck_lines benches/deck.sp {awasub_latch}] 0 3
} -returnCodes error -match glob -result {*cells/awasub_oos_amp.sp: file not found}

write_scratch cells.spice [join {
    {* two cells}
    {.subckt awasub_latch inp inn strobe comp vdd vss}
    {.ends awasub_latch}
    {.SUBCKT awasub_bias ibias pbias vcm vref2 vdd vss}
    {.ends}
} \n]\n
write_scratch empty.spice "* no cells\n"

test supplied-1.1 {every subcircuit of a netlist, in either case} -body {
    model::supplied_cells [file join $scratch cells.spice]
} -result {awasub_latch awasub_bias}

test supplied-2.1 {a netlist with no subcircuit fails} -body {
    model::supplied_cells [file join $scratch empty.spice]
} -returnCodes error -match glob -result {*no subcircuits}

write_scratch benches/sets_supply.sp "* test deck\n.param vdd=1.2\nVdd vdd 0 {vdd}\n.op\n.end\n"

test simulate-2.1 {a deck that sets the supply itself is refused before ngspice runs} -body {
    set saved $model::root
    set model::root $scratch
    try {
        model::simulate [file join $scratch runs] supply benches/sets_supply.sp \
            [file join $scratch empty.spice] [file join $scratch cells.spice]
    } finally {
        set model::root $saved
    }
} -returnCodes error -match glob -result {benches/sets_supply.sp sets the supply itself*}

# HD3

test hd3-1.1 {third harmonic at -30 dBc within 0.1 dB} -body {
    set dbc [model::hd3_dbc [held_tones 0.05 [expr {0.05 * 10 ** (-30 / 20.0)}]] 4.58e6 6.26e6]
    near $dbc -30.0 0.1
} -result 1

test hd3-1.2 {third harmonic at -20 dBc within 0.1 dB} -body {
    set dbc [model::hd3_dbc [held_tones 0.02 [expr {0.02 * 10 ** (-20 / 20.0)}]] 4.58e6 6.26e6]
    near $dbc -20.0 0.1
} -result 1

test hd3-1.3 {aliases from model::alias give the same figure} -body {
    set fundamental [model::alias 1575.42e6 20e6]
    set third [model::alias [expr {3 * 1575.42e6}] 20e6]
    near [model::hd3_dbc [held_tones 0.05 [expr {0.05 * 10 ** (-30 / 20.0)}]] $fundamental $third] -30.0 0.1
} -result 1

test hd3-1.4 {a clean tone gives a very low figure} -body {
    expr {[model::hd3_dbc [held_tones 0.05 0.0] 4.58e6 6.26e6] < -150}
} -result 1

# Figures

set figures [dict create gain_db -1.25 sndr_db nan trim_step_mv inf offset_mv abc]

test figure-1.1 {present figure} -body {
    model::figure $figures gain_db
} -result -1.25

test figure-2.1 {missing figure} -body {
    model::figure $figures track_lf_db
} -returnCodes error -result {figure track_lf_db is missing or not a number}

test figure-2.2 {nan} -body {
    model::figure $figures sndr_db
} -returnCodes error -result {figure sndr_db is missing or not a number}

test figure-2.3 {infinity} -body {
    model::figure $figures trim_step_mv
} -returnCodes error -result {figure trim_step_mv is missing or not a number}

test figure-2.4 {text} -body {
    model::figure $figures offset_mv
} -returnCodes error -result {figure offset_mv is missing or not a number}

file delete -force $scratch
cleanupTests
