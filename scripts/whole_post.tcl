# Conversion gain and SNDR of the whole-circuit testbench, run by signoff after each run

source [file join [file dirname [file normalize [info script]]] sinefit.tcl]

proc finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

proc whole_post {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/whole_post.tcl IF_FREQ_HZ"
    }
    set frequency [lindex $arguments 0]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [pwd]
    }

    foreach name {held pins} {
        set path($name) [file join $folder $name.txt]
        set samples [sinefit::read_samples $path($name)]
        if {[catch {sinefit::fit $samples $frequency} result]} {
            error "$path($name): $result"
        }
        set fit($name) $result
    }

    if {[catch {sinefit::gain_db $fit(held) $fit(pins)} gain]} {
        error "$path(pins): $gain at $frequency Hz"
    }
    set pins_amplitude [dict get $fit(pins) amplitude]
    set held_amplitude [dict get $fit(held) amplitude]

    set figures [dict create \
        gain_db $gain \
        sndr_db [dict get $fit(held) sndr_db] \
        pins_amplitude_mv [expr {1e3 * $pins_amplitude}] \
        held_amplitude_mv [expr {1e3 * $held_amplitude}]]
    dict for {name value} $figures {
        if {![finite $value]} {
            error "$name = $value is not a finite number"
        }
    }
    return $figures
}

if {[catch {whole_post $argv} figures]} {
    puts stderr "whole_post: [string map {\n " "} $figures]"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
