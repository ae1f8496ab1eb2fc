# awasub_oos_amp layout, mirrored about x = 0, with sp and sn at the bottom and outp and outn at the top

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Magic writes rppd without EXTBlock (111/0), so we write the two blocks as a small GDS of our
# own and read it back read-only, which copies it unchanged into the output.
proc gds_record {code {data ""}} {
    return [binary format SH4 [expr {4 + [string length $data]}] $code]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc write_block_gds {file cell layer rects} {
    set zero [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set out [gds_record 0002 [binary format S 600]]
    append out [gds_record 0102 $zero]
    append out [gds_record 0206 [gds_string $cell]]
    append out [gds_record 0305 [binary format H16H16 3e4189374bc6a7f0 3944b82fa09b5a54]]
    append out [gds_record 0502 $zero]
    append out [gds_record 0606 [gds_string $cell]]
    foreach r $rects {
        lassign [lmap v $r {expr {round($v * 1000)}}] x1 y1 x2 y2
        append out [gds_record 0800]
        append out [gds_record 0D02 [binary format S $layer]]
        append out [gds_record 0E02 [binary format S 0]]
        append out [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [gds_record 1100]
    }
    append out [gds_record 0700]
    append out [gds_record 0400]
    set f [open $file wb]
    puts -nonewline $f $out
    close $f
}

# EXTBlock 0.18 um around the poly of the four load segments
write_block_gds awasub_oos_amp_extblock.gds awasub_oos_amp_extblock 111 \
    {{-19.34 43.52 -0.82 44.88} {0.82 43.52 19.34 44.88} {-19.34 46.52 -0.82 47.88} {0.82 46.52 19.34 47.88}}
gds readonly true
gds read awasub_oos_amp_extblock.gds
gds readonly false

cellname create awasub_oos_amp
load awasub_oos_amp
units microns
snap internal

box values 0 0 0 0
getcell awasub_oos_amp_extblock child 0 0

proc place {name gen x y {orient 0} args} {
    box values 0 0 0 0
    magic::gencell $gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box values $x $y $x $y
    getcell $def $orient child 0 0
    identify $name
    select clear
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    select area label
    port make
    select clear
}

set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos
set fet {guard 1 viasrc 0 viadrn 0 viagate 0}
# Switch rings open at the bottom, so the gate leaves on metal1 below the device
set switch [concat $fet {gbc 0 full_metal 0}]

# hold and input reset switches
# M5 and M6 sit outside sp and sn, so that rst reaches them from the cell edges without crossing
# sp, sn, gp or gn. vcm crosses sp and sn instead.
place M5  $nmos -9.6 6.0 0 w 1   l 0.13 nf 1 {*}$switch
place M3  $nmos -7.2 6.0 0 w 2   l 0.13 nf 1 {*}$switch
place M5D $nmos -2.4 6.0 0 w 0.5 l 0.13 nf 1 {*}$switch
place M6  $nmos  9.6 6.0 0 w 1   l 0.13 nf 1 {*}$switch
place M4  $nmos  7.2 6.0 0 w 2   l 0.13 nf 1 {*}$switch
place M6D $nmos  2.4 6.0 0 w 0.5 l 0.13 nf 1 {*}$switch

# input pair in one n-well, fingers D A A B B B B A A D
# Both halves share one centroid, and the end dummies give the outer fingers the same neighbours
# as the inner ones.
# The ring sits 0.33 um further out than the default, so that pSD covers the uncontacted gate ends.
place MAB $pmos 0 13.0 0 w 5 l 0.2 nf 10 {*}$fet conn_gates 0 topc 0 botc 1 gbc 0 full_metal 0 \
    set_y_to_guard 0.55

# tail
place MT $pmos 0 25.0 0 w 10 l 1 nf 8 {*}$fet conn_gates 1

# sinks, drains A A B B B B A A for a common centroid
place MS $nmos 0 37.2 0 w 9 l 2 nf 16 {*}$fet conn_gates 1

# loads as two series halves each, A B over B A
# LVS merges the halves back into one rppd of l 34.6 as in the schematic.
place RLA1 sg13g2::rppd -10.08 44.2 90 w 1 l 17.3 bar 0
place RLB1 sg13g2::rppd  10.08 44.2 90 w 1 l 17.3 bar 0
place RLB2 sg13g2::rppd -10.08 47.2 90 w 1 l 17.3 bar 0
place RLA2 sg13g2::rppd  10.08 47.2 90 w 1 l 17.3 bar 0

# Cap and C3/C4, each side one array, mirrored about the axis
set cap sg13g2::cap_cmim
place CAA $cap -10 60.0 0 w 8.1  l 8.1  nx 2 ny 2
place CAB $cap  10 60.0 0 w 8.1  l 8.1  nx 2 ny 2
place C3  $cap -10 93.0 0 w 7.85 l 7.85 nx 2 ny 4
place C4  $cap  10 93.0 0 w 7.85 l 7.85 nx 2 ny 4

# output reset and equaliser
place M9  $nmos -3.0 118.0 0 w 1 l 0.13 nf 1 {*}$switch
place M11 $nmos  0.0 118.0 0 w 1 l 0.13 nf 1 {*}$switch
place M10 $nmos  3.0 118.0 0 w 1 l 0.13 nf 1 {*}$switch

# switch gates, hld and rst_b nested between sp and sn, rst out to the edges
foreach {x y1 y2} {9.6 1.7 5.36  7.2 1.0 4.86  2.4 3.1 5.61} {
    rect m1 [expr {-$x - 0.13}] $y1 [expr {-$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
rect m1 -7.33 1.0 7.33 1.3
rect m1 -2.53 3.1 2.53 3.4

# unused top gate pads widened for metal area
foreach {x y} {9.6 6.64  7.2 7.14  2.4 6.39} {
    rect m1 [expr {-$x - 0.4}] $y [expr {-$x + 0.4}] [expr {$y + 0.16}]
    rect m1 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$y + 0.16}]
}

# sp and sn from the sampler edge
via via1 -7.455 5.215
via via1  7.455 5.215
rect m2 -7.585 0 -7.325 5.36
rect m2  7.325 0  7.585 5.36

# vcm under the switches, over sp and sn on metal3
via via1 -9.345 5.715
via via1  9.345 5.715
rect m2 -9.475 2.4 -9.215 5.86
rect m2  9.215 2.4  9.475 5.86
foreach x {-9.345 -6.4 6.4 9.345} { via via2 $x 2.55 h }
rect m3 -9.49 2.4 -6.255 2.7
rect m3 6.255 2.4 9.49 2.7
rect m2 -6.545 2.4 6.545 2.7

# gp from M5, M3 and M5D
via via1 -9.855 6.285
via via1 -6.945 6.785
via via1 -2.655 6.0
via via1 -2.145 6.0
rect m2 -9.985 6.14 -9.725 7.9
rect m2 -7.075 6.64 -6.815 7.9
rect m2 -2.785 5.855 -2.015 7.9
rect m2 -9.985 7.6 -1.35 7.9

# gn from M6, M4 and M6D
via via1 9.855 6.285
via via1 6.945 6.785
via via1 2.655 6.0
via via1 2.145 6.0
rect m2 9.725 6.14 9.985 8.6
rect m2 6.815 6.64 7.075 8.6
rect m2 2.015 5.855 2.785 8.6
rect m2 -1.0 8.3 9.985 8.6

# pair gates, gp on the outer fingers, gn on the inner ones
# The gp straps are joined on metal2 over the gn strap, where the bridge couples mostly to gn, and gn
# lands on the far end of its strap, so the two rails come out about as long. The gn strap reaches
# down over the well tap to match the coupling to cs that gp gets from the end dummies.
rect m1 -2.16 10.065 -1.32 10.455
rect m1 -1.0 9.55 1.0 10.455
rect m1 1.32 10.065 2.16 10.455
rect m1 -1.65 7.6 -1.35 10.065
rect m1 -1.0 8.3 -0.7 9.55
via via1 -1.5 7.745
via via1 -0.85 8.445
via via1 -1.74 10.245 h
via via1 1.74 10.245 h
rect m2 -1.905 10.095 1.905 10.395

# end dummies tied to cs
rect m1 -3.03 10.295 -2.48 10.455
rect m1 -3.03 10.295 -2.77 10.665
rect m1 2.48 10.295 3.03 10.455
rect m1 2.77 10.295 3.03 10.665

# pair drains and common source
# Each drain rail takes the track next to cs on its own side and the lower track on the other,
# so ap and an see the same neighbours. an steps up at the axis, ap crosses it on metal3.
foreach x {-3.41 -2.9 -2.32 -1.16 0 1.16 2.32 2.9 3.41} { via via1 $x 15.045 }
rect m2 -3.54 14.9 3.54 15.19
via via1 -1.74 14.345
via via1  1.74 13.645
via via1 -0.58 13.645
via via1  0.58 14.345
rect m2 -8.3 14.2 -0.5 14.49
rect m2 0.5 13.5 1.87 13.79
rect m2 -1.87 13.5 0.145 13.79
rect m2 -0.145 13.5 0.145 14.49
rect m2 -0.145 14.2 8.3 14.49
via via2 -0.645 14.345 h
via via2  0.645 13.645 h
rect m3 -0.79 14.2 0.79 14.49
rect m3 0.5 13.5 0.79 14.49

# ap and an up the sides of the tail
rect m3 -8.3 14.2 -8.0 71.5
rect m3 8.0 14.2 8.3 71.5
via via2 -8.15 14.345
via via2 8.15 14.345

# cs into the tail drains
rect m2 -1.51 14.9 -1.25 20.79
rect m2 1.25 14.9 1.51 20.79
foreach x {-4.14 -1.38 1.38 4.14} { via via1 $x 20.645 }
rect m2 -4.27 20.5 4.27 20.79

# tail source and n-well on vdd
foreach x {-6.03 -5.52 -2.76 0 2.76 5.52 6.03} { via via1 $x 29.445 }
rect m2 -6.16 29.3 6.16 29.59

# sink drains A A B B B B A A, sources and ring on vss
# ap takes the lower track on the left and an on the right, and both rails run the full width
# over all 16 gates. They change tracks at the axis, ap over metal3.
foreach x {-16.66 -11.9} { via via1 $x 33.345 }
foreach x {11.9 16.66} { via via1 $x 34.045 }
foreach x {2.38 7.14} { via via1 $x 33.345 }
foreach x {-7.14 -2.38} { via via1 $x 34.045 }
rect m2 -16.79 33.2 -0.5 33.49
rect m2 0.5 33.9 16.79 34.19
rect m2 -16.79 33.9 0.145 34.19
rect m2 -0.145 33.2 0.145 34.19
rect m2 -0.145 33.2 16.79 33.49
via via2 -0.645 33.345 h
via via2  0.645 34.045 h
rect m3 -0.79 33.2 0.79 33.49
rect m3 0.5 33.2 0.79 34.19
via via2 -8.15 33.345
via via2 8.15 33.345
foreach x {-19.55 -19.04 -14.28 -9.52 -4.76 0 4.76 9.52 14.28 19.04 19.55} { via via1 $x 40.945 }
rect m2 -21.8 40.8 21.8 41.09

# loads, ap and an on the outer ends of the lower row, vss on the outer ends of the upper row
rect m2 -19.155 44.055 -8.0 44.345
rect m2 8.0 44.055 19.155 44.345
via via2 -8.15 44.2
via via2 8.15 44.2
rect m1 -21.8 47.05 -18.825 47.35
rect m1 18.825 47.05 21.8 47.35

# lower load rings to the vss rails
rect m1 -21.8 43.5 -19.64 43.8
rect m1 19.64 43.5 21.8 43.8

# RLA halves joined on metal2, RLB halves on metal3 across it
rect m2 -1.375 44.2 -1.005 45.85
rect m2 -1.375 45.55 1.375 45.85
rect m2 1.005 45.55 1.375 47.2
via via2 1.19 44.2
via via2 -1.19 47.2
rect m3 1.04 44.05 1.34 46.3
rect m3 -1.34 46.0 1.34 46.3
rect m3 -1.34 46.0 -1.04 47.35

# Cap bottom plates on vss, one plane out to the rails
rect m5 -10.3 50.1 -9.7 69.9
rect m5 9.7 50.1 10.3 69.9
rect m5 -0.4 50.1 0.4 69.9
rect m5 -21.8 50.1 -19.6 69.9
rect m5 19.6 50.1 21.8 69.9

# C3/C4 bottom plates, joined to the Cap top plates through TopVia1
foreach side {-1 1} {
    set xo [expr {$side * 10.0}]
    rect m5 [expr {$xo - 9.35}] 70.6 [expr {$xo + 9.35}] 73.7
    rect m5 [expr {$xo - 0.3}] 70.6 [expr {$xo + 0.3}] 112.3
    rect m6 [expr {$xo - 8.8}] 69.6 [expr {$xo + 8.8}] 71.74
    rect m6 [expr {$xo - 8.8}] 68.8 [expr {$xo - 1.1}] 69.6
    rect m6 [expr {$xo + 1.1}] 68.8 [expr {$xo + 8.8}] 69.6
    foreach dx {-6 -2 2 6} {
        set x [expr {$xo + $dx}]
        rect via5 [expr {$x - 0.31}] 70.7 [expr {$x + 0.31}] 71.32
    }
    stack [expr {$side * 8.15}] 71.0 {via3 via4}
}

# C3/C4 top plates, outp and outn
# TM1 straps meet the full width of the end units, no notch against the tabs
foreach x {-18.55 -8.9 1.45 11.1} {
    rect m6 $x 111.2 [expr {$x + 7.45}] 112.0
}
rect m6 -18.55 112.0 -1.45 115.0
rect m6 1.45 112.0 18.55 115.0
foreach side {-1 1} {
    set x [expr {$side * 4.2}]
    rect via5 [expr {$x - 0.31}] 113.3 [expr {$x + 0.31}] 113.92
    stack $x 113.61 {via2 via3 via4}
    rect m2 [expr {$x - 0.15}] 113.46 [expr {$x + 0.15}] 117.86
}
rect m2 -4.35 117.57 -0.125 117.86
rect m2 0.125 117.57 4.35 117.86
foreach x {-3.255 -0.255 0.255 3.255} { via via1 $x 117.715 }

# vref2 over the top of the output switches
foreach x {-2.745 2.745} { via via1 $x 118.285 }
rect m2 -2.875 118.14 2.875 118.43

# output switch gates and pads
foreach x {-3.0 0.0 3.0} {
    rect m1 [expr {$x - 0.13}] 115.6 [expr {$x + 0.13}] 117.36
    rect m1 [expr {$x - 0.4}] 118.64 [expr {$x + 0.4}] 118.8
}
rect m1 -3.13 115.6 3.13 115.9

# rst up both outer edges, outside the vss rails
# M9 to M11 sit inside outp and outn, so each branch comes down onto the top gate pad of M9 or M10,
# and the two meet through those gates and the gate line below the switches. The pad vias are only
# 0.21 um tall to clear the drain contacts and the ring.
rect m4 -22.6 0 -22.3 119.8
rect m4 22.3 0 22.6 119.8
rect m1 -22.6 1.7 -9.47 2.0
rect m1 9.47 1.7 22.6 2.0
stack -22.4 1.85 {via1 via2 via3}
stack 22.4 1.85 {via1 via2 via3}
rect m4 -22.6 119.5 -3.11 119.8
rect m4 3.11 119.5 22.6 119.8
rect m2 -3.4 118.615 -3.11 119.8
rect m2 3.11 118.615 3.4 119.8
rect via1 -3.4 118.615 -3.11 118.825
rect via1 3.11 118.615 3.4 118.825
stack -3.255 119.6 {via2 via3}
stack 3.255 119.6 {via2 via3}

# vss rails and ring ties
rect m3 -21.8 0 -21.2 120.0
rect m3 21.2 0 21.8 120.0
rect m1 -21.8 5.85 -10.285 6.15
rect m1 -8.8 5.85 -8.0 6.15
rect m1 -6.4 5.85 -3.2 6.15
rect m1 10.285 5.85 21.8 6.15
rect m1 8.0 5.85 8.8 6.15
rect m1 3.2 5.85 6.4 6.15
rect m1 -21.8 117.85 -3.685 118.15
rect m1 -2.2 117.85 -0.8 118.15
rect m1 0.8 117.85 2.2 118.15
rect m1 3.685 117.85 21.8 118.15
foreach {x y} {-21.5 6.0  21.5 6.0  -21.5 43.65  21.5 43.65  -21.5 47.2  21.5 47.2  -21.5 118.0  21.5 118.0} {
    stack $x $y {via1 via2}
}
foreach x {-21.5 21.5} {
    via via2 $x 40.945
    foreach y {52 56 60 64 68} {
        stack $x $y {via3 via4}
    }
}

# ports
pin sp    m2 -7.455 0.2
pin sn    m2  7.455 0.2
pin vcm   m2  1.0 2.55
pin vref2 m2  0 118.285
pin hld   m1  1.5 1.15
pin rst   m4 -22.45 0.2
pin rst   m4  22.45 0.2
pin rst_b m1  0 3.25
rect m1 -0.3 30.14 0.3 30.3
rect m1 -0.3 41.84 0.3 42.0
pin pbias m1  0 30.22
pin nbias m1  0 41.92
pin ap    m3 -8.15 20.0
pin an    m3  8.15 20.0
pin outp  m6 -10.0 113.5
pin outn  m6  10.0 113.5
pin vdd   m2  1.4 29.445
pin vss   m3 -21.5 58.0

# fill exclusion, written for scripts/nofill.py
# The switches, the pair, the loads and both capacitor arrays fill the whole leaf, so one box covers it
set nofill [open awasub_oos_amp.nofill w]
puts $nofill "-22.6 0.0 22.6 120.0"
close $nofill

gds write awasub_oos_amp
quit -noprompt
