# Drawing procedures shared by the leaf scripts; coordinates in the calling script's units

# fill-exclusion box, written beside the GDS for scripts/nofill.py
proc nofill {x1 y1 x2 y2} {
    set file [open [cellname list self].nofill a]
    puts $file "$x1 $y1 $x2 $y2"
    close $file
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via of one cut centred at x y, long side along dir (h or v)
proc via {type x y {dir v}} {
    if {$dir eq "v"} {
        rect $type [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    } else {
        rect $type [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
    }
}

# Stacked vias, each metal in between padded to its minimum area
proc stack {x y vias} {
    set pads {via1 m2 via2 m3 via3 m4 via4 m5}
    foreach v [lrange $vias 0 end-1] {
        set m [dict get $pads $v]
        rect $m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach v $vias { via $v $x $y h }
}
