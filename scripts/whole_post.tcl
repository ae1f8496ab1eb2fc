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

    # Below 1 uV the pins carry no tone, usually a source left at zero in the deck
    set pins_amplitude [dict get $fit(pins) amplitude]
    set held_amplitude [dict get $fit(held) amplitude]
    if {!([finite $pins_amplitude] && $pins_amplitude > 1e-6)} {
        error [format "%s: input amplitude is %.3g V, no tone at %s Hz" $path(pins) $pins_amplitude $frequency]
    }

    set figures [dict create \
        gain_db [expr {20.0 * log10($held_amplitude / $pins_amplitude)}] \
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
