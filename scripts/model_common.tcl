# Shared procedures of the model bench and the model records

package require math::linearalgebra

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable f_in 1575.42e6
    variable f_clk 20e6
    variable f_if 4.58e6
    variable leaves {awasub_sampler awasub_oos_amp awasub_bias awasub_clkgen awasub_trim_dac awasub_latch}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# A variable that signoff sets for a command bench
proc model::require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; this bench runs under signoff"
    }
    return $::env($name)
}

proc model::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

proc model::read_file {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Tone folded into the first Nyquist zone
proc model::alias {frequency clock} {
    expr {abs($frequency - $clock * round($frequency / $clock))}
}

# Straight line through (x, y) pairs, y = slope x + intercept
proc model::line_fit {xs ys} {
    set rows {}
    foreach x $xs {
        lappend rows [list $x 1.0]
    }
    lassign [math::linearalgebra::leastSquaresSVD $rows $ys] slope intercept
    return $slope
}

# A1 is the slope at zero, so the small-signal gain is exact. A3 is the cubic that then fits the
# whole sweep, which holds the pair's compression up to the -10 dBm input.
proc model::cubic_fit {path span} {
    set points {}
    foreach row [read_columns $path 4] {
        lappend points [lindex $row 1] [lindex $row 3]
    }
    set centre {}
    foreach {x y} $points {
        if {abs($x) <= 0.0041} {
            lappend centre $x $y
        }
    }
    if {[llength $centre] < 6} {
        error "$path: too few points near zero for the slope"
    }
    set xs {}
    set ys {}
    foreach {x y} $centre {
        lappend xs $x
        lappend ys $y
    }
    set a1 [line_fit $xs $ys]

    set rows {}
    set residues {}
    foreach {x y} $points {
        if {abs($x) <= $span} {
            lappend rows [list 1.0 [expr {$x * $x}] [expr {$x ** 3}]]
            lappend residues [expr {$y - $a1 * $x}]
        }
    }
    if {[llength $rows] < 20} {
        error "$path: too few points within $span V for the cubic term"
    }
    lassign [math::linearalgebra::leastSquaresSVD $rows $residues] offset square cube
    return [list $a1 $cube]
}

# Rows of exactly COUNT numbers
proc model::read_columns {path count} {
    variable number
    set rows {}
    foreach line [split [string trim [read_file $path]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path: expected $count numbers, found \"$line\""
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# A deck as signoff would run it: leaf cells come from its netlist, so their .include lines are
# dropped, and every other include is inlined so that the run needs no search path. DROPPED names
# the cells that the netlist supplies, by default every leaf.
proc model::deck_body {path {title 1} {dropped {}}} {
    variable root
    variable leaves
    if {[llength $dropped] == 0} {
        set dropped $leaves
    }
    set body {}
    set lines [split [read_file [file join $root $path]] \n]
    if {$title} {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {[file rootname [file tail $included]] in $dropped} {
                continue
            }
            append body "* from $included\n" [deck_body $included 0 $dropped]
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            append body $line \n
        }
    }
    return $body
}

# Names of the subcircuits that a netlist defines
proc model::supplied_cells {netlist} {
    set cells {}
    foreach {line name} [regexp -all -line -inline -nocase {^\s*\.subckt\s+(\S+)} [read_file $netlist]] {
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        error "$netlist: no subcircuits"
    }
    return $cells
}

# One ngspice run in its own folder, returning the "name = value" figures that it printed.
# EXTRA is deck text placed after the netlists, such as a .param line.
proc model::simulate {folder name deck header netlist {extra ""}} {
    variable root
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run

    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach library {mosvar psp103 psp103_nqs r3_cmc} {
        append init "osdi [file join $osdi $library.osdi]\n"
    }
    write_file [file join $run .spiceinit] $init

    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text "* $name for the model bench, from $deck\n"
    set body [deck_body $deck 1 [supplied_cells $netlist]]
    if {[regexp -line -nocase {^\s*\.param\s+vdd\s*=.*$} $body line]} {
        error "$deck sets the supply itself (\"$line\"), which the corner sets"
    }
    append text ".include $header\n.include $netlist\n.include $stdcells\n"
    append text $extra $body ".end\n"
    write_file [file join $run run.sp] $text

    set status [catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"} message]
    set log [read_file [file join $run run.log]]
    if {$status || [regexp -line {^\s*(Error|ERROR)\b.*$} $log failure]
            || [regexp -line {.*(aborted|[Tt]imestep too small).*$} $log failure]} {
        if {![info exists failure]} {
            set failure $message
        }
        error "$name: ngspice failed in $run: $failure"
    }

    set figures [dict create]
    foreach {line figure value} [regexp -all -line -inline {^(\w+) = (\S+)\s*$} $log] {
        dict set figures $figure $value
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name] || ![finite [dict get $figures $name]]} {
        error "figure $name is missing or not a number"
    }
    return [dict get $figures $name]
}

# Verilator build of the model testbench, one folder a parameter set
proc model::build {folder parameters} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set command [list verilator --binary --timing -O1 -j 1 -Wno-fatal --top-module awasub_sampler_tb \
        -Mdir [file join $folder obj] -I[file join $root model] \
        [file join $root model awasub_sampler.sv] [file join $root benches awasub_sampler_tb.sv]]
    dict for {name value} $parameters {
        lappend command -G$name=$value
    }
    if {[catch {exec {*}$command > [file join $folder build.log] 2>@1} message]} {
        error "model build failed, see [file join $folder build.log]"
    }
    set binary [file join $folder obj Vawasub_sampler_tb]
    if {![file executable $binary]} {
        error "model build left no binary in $folder"
    }
    return $binary
}

proc model::run {binary folder amplitude first count} {
    set held [file join $folder held.txt]
    set pins [file join $folder pins.txt]
    file delete $held $pins
    if {[catch {exec $binary +amplitude=$amplitude +first=$first +count=$count +held=$held +pins=$pins} message]} {
        error "model run failed: $message"
    }
    return [list [sinefit::read_samples $held] [sinefit::read_samples $pins]]
}

proc model::run_gain {binary folder amplitude first count {frequency {}}} {
    variable f_if
    if {$frequency eq ""} {
        set frequency $f_if
    }
    lassign [run $binary $folder $amplitude $first $count] held pins
    set held_fit [sinefit::fit $held $frequency]
    set pins_fit [sinefit::fit $pins $frequency]
    return [dict create \
        gain_db [sinefit::gain_db $held_fit $pins_fit] \
        sndr_db [dict get $held_fit sndr_db]]
}

# Third harmonic over the fundamental of a sampled tone, in dBc: the residue of the fundamental's fit
# is fitted again at the third harmonic's alias
proc model::hd3_dbc {samples fundamental third} {
    set fit [sinefit::fit $samples $fundamental]
    set omega [expr {2.0 * acos(-1) * $fundamental}]
    set residue {}
    foreach {time value} $samples {
        lappend residue $time [expr {$value - [dict get $fit offset]
            - [dict get $fit amplitude] * cos($omega * $time + [dict get $fit phase])}]
    }
    set harmonic [sinefit::fit $residue $third]
    return [expr {20.0 * log10([dict get $harmonic amplitude] / [dict get $fit amplitude])}]
}

proc model::run_hd3 {binary folder amplitude {f_input {}} {f_clock {}}} {
    variable f_in
    variable f_clk
    if {$f_input eq ""} {
        set f_input $f_in
    }
    if {$f_clock eq ""} {
        set f_clock $f_clk
    }
    lassign [run $binary $folder $amplitude 4 256] held
    return [hd3_dbc $held [alias $f_input $f_clock] [alias [expr {3.0 * $f_input}] $f_clock]]
}
