# Comparator benches at the circuit's own input common mode
#
# usage (as a signoff command bench): tclsh scripts/held_cm_bench.tcl DECK
# Runs benches/held_cm.sp for the common mode of outp and outn late in hold, then DECK with
# comparator_cm set to it, and prints the figures of both. Where the run sets the parameter
# cm_force (a sweep outside CI), DECK runs at that common mode instead.

source [file join [file dirname [file normalize [info script]]] model_common.tcl]

proc forced_cm {} {
    if {![info exists ::env(SIGNOFF_CM_FORCE)] || $::env(SIGNOFF_CM_FORCE) eq ""} {
        return ""
    }
    set cm $::env(SIGNOFF_CM_FORCE)
    if {![model::finite $cm] || $cm <= 0 || $cm >= 1.0} {
        error "cm_force = $cm is not a common mode in V"
    }
    return $cm
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/held_cm_bench.tcl DECK"
    }
    set deck [lindex $arguments 0]
    set folder [model::require_env SIGNOFF_DIR]
    set header [model::require_env SIGNOFF_HEADER]
    set netlist [model::require_env SIGNOFF_NETLIST]

    set held [model::simulate $folder held_cm benches/held_cm.sp $header $netlist]
    set held_cm [model::figure $held held_cm_v]
    set figures [dict create held_cm_v $held_cm \
        track_cm_v [model::figure $held track_cm_v] vref2_v [model::figure $held vref2_v]]

    set cm [forced_cm]
    if {$cm eq ""} {
        set cm $held_cm
    }
    dict set figures comparator_cm_v $cm
    set name [file rootname [file tail $deck]]
    set results [model::simulate $folder $name $deck $header $netlist ".param comparator_cm = $cm\n"]
    if {[dict size $results] == 0} {
        error "$deck printed no figures"
    }
    return [dict merge $figures $results]
}

if {[catch {main $argv} figures]} {
    puts stderr "held_cm_bench: $figures"
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
