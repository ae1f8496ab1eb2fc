# Datasheet plots, drawn by scripts/plots.gp from the data files of the runs

package require csv

set here [file dirname [file normalize [info script]]]
source [file join $here sinefit.tcl]

set usage "usage: tclsh scripts/plots.tcl KIND PNG FOOTNOTE ...
    track PNG FOOTNOTE RUN/track_response.txt...    one curve a corner, named by its run folder
    held PNG FOOTNOTE held.txt \[FREQ_HZ\]            samples and their sine fit, 4.58e6 Hz unless given
    histogram PNG FOOTNOTE values.csv ROW LIMIT     values of one signoff row, with its limit
    gain PNG FOOTNOTE FILE                          \"frequency_hz gain_db\" lines"

proc need_file {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
}

# Unit of the row and the number of its values
proc row_unit {path row} {
    set channel [open $path r]
    set header [gets $channel]
    if {[csv::split $header] ne {row where value unit netlist}} {
        close $channel
        error "$path: not a values.csv of signoff"
    }
    set unit ""
    set count 0
    while {[gets $channel line] >= 0} {
        lassign [csv::split $line] name where value row_unit
        if {$name eq $row} {
            set unit $row_unit
            incr count
        }
    }
    close $channel
    if {$count == 0} {
        error "$path: no values of row $row"
    }
    return $unit
}

proc plot_arguments {kind rest} {
    switch -- $kind {
        track {
            if {[llength $rest] == 0} {
                error "track needs at least one data file"
            }
            set arguments {}
            foreach path $rest {
                need_file $path
                lappend arguments [file tail [file dirname [file normalize $path]]] $path
            }
            return $arguments
        }
        held {
            if {[llength $rest] ni {1 2}} {
                error "held needs held.txt and an optional frequency"
            }
            lassign $rest path frequency
            if {$frequency eq ""} {
                set frequency 4.58e6
            }
            set result [sinefit::fit [sinefit::read_samples $path] $frequency]
            return [list $path $frequency {*}[lmap key {amplitude phase offset} {dict get $result $key}]]
        }
        histogram {
            if {[llength $rest] != 3} {
                error "histogram needs values.csv, a row name and its limit"
            }
            lassign $rest path row limit
            need_file $path
            if {![string is double -strict $limit]} {
                error "limit must be a number, got \"$limit\""
            }
            return [list $path $row $limit [row_unit $path $row]]
        }
        gain {
            if {[llength $rest] != 1} {
                error "gain needs one data file"
            }
            need_file [lindex $rest 0]
            return $rest
        }
        default {
            error "unknown plot \"$kind\""
        }
    }
}

if {$argc < 4} {
    puts stderr $usage
    exit 2
}
lassign $argv kind png footnote
if {[catch {plot_arguments $kind [lrange $argv 3 end]} arguments]} {
    puts stderr "plots: $arguments"
    exit 1
}

# gnuplot opens the picture before it reads any data, so a failed plot leaves an empty file, which we remove
file mkdir [file dirname $png]
if {[catch {exec gnuplot -c [file join $here plots.gp] $kind $png $footnote {*}$arguments 2>@ stderr}]
        || ![file exists $png] || [file size $png] == 0} {
    file delete $png
    puts stderr "plots: gnuplot made no $png"
    exit 1
}
