# awasub_bias layout: mirrors and resistors between the two capacitor arrays, pins on the north edge

# device sizes
set diode_length 2.0
set diode_width 8.0
set mirror_length 1.0
set mirror_width 4.0
set segment_length 14.4
set segment_width 1.0
set cap_unit 18.2

drc off
snap internal
load awasub_bias
file delete -force awasub_bias.nofill

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc place {cell name x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# Horizontal and vertical wires of the usual track widths, ends squared off past the end points
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.145}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.145}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.145}]
}

proc pin {name index layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    select area label
    port make $index
    select clear
}

# device cells
# Gate contacts on the north side only, so that the sources drop straight to the ring. The NMOS
# ring then sits 0.33 um further out than the default, for the pSD rules at the open gate ends.
set fet {viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 1 botc 0}
set diode_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $diode_width l $diode_length nf 2 \
    {*}$fet guard 1 set_y_to_guard 0.55]
set pair_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $mirror_width l $mirror_length nf 2 \
    {*}$fet guard 0]
set single_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $mirror_width l $mirror_length nf 1 \
    {*}$fet guard 0]
set segment_cell [magic::gencell_makecell sg13g2::rppd w $segment_width l $segment_length bar 0]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_unit l $cap_unit nx 2 ny 2]

# Magic writes rppd without EXTBlock (111/0), which the extraction needs to see a resistor, so the
# segment cell carries it as a mask hint, poly plus 0.18 um (Rppd.d). In the top cell Magic wrote
# only the first box of a list of eight.
load $segment_cell
set hint_x [expr {$segment_width / 2 + 0.18}]
set hint_y [expr {$segment_length / 2 + 0.61}]
property MASKHINTS_EXTBLOCK "-${hint_x}um -${hint_y}um ${hint_x}um ${hint_y}um"

load awasub_bias
units microns
snap internal

# Levels of a generated device with north gate contacts, from its origin: centre of the source and
# drain strips, their ends, the gate bar, and the bars of a ring set 0.55 um out
proc row_levels {width} {
    set half [expr {$width / 2}]
    return [list -0.095 [expr {-$half - 0.025}] [expr {$half - 0.165}] [expr {$half + 0.045}] \
        [expr {-$half - 0.745}] [expr {$half + 0.825}] [expr {$half + 0.975}]]
}

# floorplan, from the south: vss plane, resistor segments, NMOS mirror, PMOS mirror
set column_edge 13.5
set rail_x 13.0
set branch_x 9.5
set segment_pitch 3.0
set segment_y [expr {$segment_length / 2 + 3.4}]
set segment_top [expr {$segment_y + $segment_length / 2 + 1.14}]
lassign [row_levels $diode_width] - - - - - - diode_ring
set diode_y [expr {$segment_top + 0.6 + $diode_ring}]
lassign [row_levels $mirror_width] - - - - - - mirror_ring
set mirror_y [expr {$diode_y + $diode_ring + 1.6 + $mirror_ring}]
set column_top [expr {$mirror_y + $mirror_ring + 0.31}]
set cap_half [expr {$cap_unit + 1.5}]
set cap_x [expr {$column_edge + 1.3 + $cap_half}]
set cap_y [expr {$cap_half + 1.4}]
set north [expr {max($cap_y + $cap_half + 0.3, $column_top + 2.5)}]
set wire_end [expr {$north - 0.145}]

# resistor segments, D R2 CM R2 R2 CM R2 D from the west
# RCM and RR2 share one centroid on the axis, and the dummies give the end segments the same
# neighbours as the inner ones.
set index 0
foreach kind {D R2 CM R2 R2 CM R2 D} {
    set x [expr {($index - 3.5) * $segment_pitch}]
    place $segment_cell XR$index $x $segment_y
    lappend segment_x($kind) $x
    incr index
}
lassign $segment_x(CM) cm_west cm_east
lassign $segment_x(R2) r2_west r2_inner_west r2_inner_east r2_east
set head [expr {$segment_length / 2 + 0.24}]
set ring_bar [expr {$segment_length / 2 + 0.99}]
set top_y [expr {$segment_y + $head}]
set bottom_y [expr {$segment_y - $head}]

# heads tied to their own ring: the dummies, and the vss ends of RCM and RR2
proc head_to_ring {x side} {
    global segment_y head ring_bar
    set y1 [expr {$segment_y + $side * ($head + 0.145)}]
    set y2 [expr {$segment_y + $side * ($ring_bar - 0.08)}]
    rect m1 [expr {$x - 0.48}] [expr {min($y1, $y2)}] [expr {$x + 0.48}] [expr {max($y1, $y2)}]
}
foreach x $segment_x(D) {
    head_to_ring $x 1
    head_to_ring $x -1
}
head_to_ring $r2_west 1
head_to_ring $cm_east 1

# north links on metal3: vcm in, the middle of RR2, vref2 in
foreach x [list $cm_west $r2_inner_west $r2_inner_east $r2_east] { via via2 $x $top_y h }
hwire m3 [expr {-$branch_x}] $cm_west $top_y
hwire m3 $r2_inner_west $r2_inner_east $top_y
hwire m3 $r2_east $branch_x $top_y

# south links, RCM across on metal3 and the two RR2 pairs on metal2 below the rings
foreach x [list $cm_west $cm_east] { via via2 $x $bottom_y h }
hwire m3 $cm_west $cm_east $bottom_y
set link_y [expr {$segment_y - $segment_length / 2 - 1.5}]
foreach {x1 x2} [list $r2_west $r2_inner_west $r2_inner_east $r2_east] {
    vwire m2 $x1 $link_y $bottom_y
    vwire m2 $x2 $link_y $bottom_y
    hwire m2 $x1 $x2 $link_y
}

# segment rings joined on metal1 to the vss rails
foreach side {1 -1} {
    set y [expr {$segment_y + $side * $ring_bar}]
    rect m1 [expr {-$rail_x}] [expr {$y - 0.08}] $rail_x [expr {$y + 0.08}]
    stack [expr {-$rail_x}] $y {via1 via2}
    stack $rail_x $y {via1 via2}
}

# NMOS mirror, XMN0 and XMN1 one finger each on either side of their shared source
# They are not split into interleaved fingers because the copy into the amplifier's 9 um sink
# fingers needs wide fingers here. Two 4 um fingers a device raise the sink current from 93 to
# 112 uA at tt.
place $diode_cell XMN 0 $diode_y
lassign [row_levels $diode_width] centre strip_low strip_high gate_bar ring_low ring_high
set pitch [expr {$diode_length + 0.38}]
set diode_track [expr {$diode_y + $centre}]
set ibias_x [expr {-$pitch}]
set pbias_x [expr {($mirror_length + 0.38) / 2}]
rect m1 -0.13 [expr {$diode_y + $ring_low - 0.03}] 0.13 [expr {$diode_y + $strip_low + 0.03}]
rect m1 [expr {$ibias_x - 0.13}] [expr {$diode_y + $strip_high - 0.03}] [expr {$ibias_x + 0.13}] [expr {$diode_y + $gate_bar + 0.16}]
via via1 $ibias_x $diode_track
via via2 $ibias_x $diode_track
rect m2 [expr {$ibias_x - 0.3}] [expr {$diode_track - 0.145}] [expr {$ibias_x + 0.3}] [expr {$diode_track + 0.145}]
via via1 $pitch $diode_track
hwire m2 $pbias_x $pitch $diode_track
via via2 $pbias_x $diode_track h

# NMOS ring out to the vss rails
set ring_x [expr {$pitch + 0.43}]
foreach side {1 -1} {
    rect m1 [expr {$side * $ring_x}] [expr {$diode_y - 0.15}] [expr {$side * $rail_x}] [expr {$diode_y + 0.15}]
    stack [expr {$side * $rail_x}] $diode_y {via1 via2}
}

# PMOS mirror, drains XMP1 XMP2 | XMP0 | XMP2 XMP1
# Two pairs that share their sources, with XMP0 alone between them, so all three share one
# centroid. Their pSD regions overlap and their wells and rings are one.
lassign [row_levels $mirror_width] centre strip_low strip_high gate_bar ring_low ring_high
set pitch [expr {$mirror_length + 0.38}]
set pair_x [expr {1.5 * $pitch + 0.55}]
place $pair_cell XMPW [expr {-$pair_x}] $mirror_y
place $single_cell XMP0 0 $mirror_y
place $pair_cell XMPE $pair_x $mirror_y
set vcm_y [expr {$mirror_y + $centre}]
set vref2_y [expr {$vcm_y - 0.55}]
set diode_pad [expr {$vcm_y + 0.58}]
set outer_x [expr {$pair_x + $pitch}]
set inner_x [expr {$pair_x - $pitch}]

# sources down to the ring, XMP0 up to the gate bar, which joins the three devices
foreach x [list [expr {-$pair_x}] [expr {-$pbias_x}] $pair_x] {
    rect m1 [expr {$x - 0.13}] [expr {$mirror_y + $ring_low - 0.03}] [expr {$x + 0.13}] [expr {$mirror_y + $strip_low + 0.03}]
}
rect m1 [expr {$pbias_x - 0.13}] [expr {$mirror_y + $strip_high - 0.03}] [expr {$pbias_x + 0.13}] [expr {$mirror_y + $gate_bar + 0.16}]
rect m1 [expr {-$outer_x}] [expr {$mirror_y + $gate_bar}] $outer_x [expr {$mirror_y + $gate_bar + 0.16}]

# drains: vcm and vref2 on metal2 out to their lines, pbias up to metal3
foreach x [list [expr {-$outer_x}] $outer_x] { via via1 $x $vcm_y }
foreach x [list [expr {-$inner_x}] $inner_x] { via via1 $x $vref2_y }
rect m2 [expr {-$branch_x - 0.15}] [expr {$vcm_y - 0.145}] [expr {$outer_x + 0.13}] [expr {$vcm_y + 0.145}]
rect m2 [expr {-$inner_x - 0.13}] [expr {$vref2_y - 0.145}] [expr {$branch_x + 0.15}] [expr {$vref2_y + 0.145}]
via via2 [expr {-$branch_x}] $vcm_y h
via via2 $branch_x $vref2_y h
via via1 $pbias_x $diode_pad
via via2 $pbias_x $diode_pad
rect m2 [expr {$pbias_x - 0.3}] [expr {$diode_pad - 0.145}] [expr {$pbias_x + 0.3}] [expr {$diode_pad + 0.145}]

# n-tap ring and well round the row
set ring_half [expr {$outer_x + 0.9}]
box values 0 $mirror_y 0 $mirror_y
sg13g2::guard_ring [expr {2 * $ring_half}] [expr {2 * $ring_high}] [dict merge $sg13g2::ruleset \
    [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]]

# vcm and vref2 from the resistors to the north edge
vwire m3 [expr {-$branch_x}] $top_y $wire_end
vwire m3 $branch_x $top_y $wire_end

# pbias from the NMOS drain through the PMOS diode, jogged to its pin above the PMOS
set pbias_pin 3.0
set jog_y [expr {$column_top + 1.0}]
vwire m3 $pbias_x $diode_track $jog_y
hwire m3 $pbias_x $pbias_pin $jog_y
vwire m3 $pbias_pin $jog_y $wire_end

# ibias from the NMOS diode, jogged the same way
set ibias_pin -2.5
vwire m3 $ibias_x $diode_track $jog_y
hwire m3 $ibias_x $ibias_pin $jog_y
vwire m3 $ibias_pin $jog_y $wire_end

# vdd from the west side of the n-tap ring to the north edge
set vdd_x -6.0
set vdd_y [expr {$mirror_y + 1.2}]
rect m1 $vdd_x [expr {$vdd_y - 0.13}] [expr {-$ring_half}] [expr {$vdd_y + 0.13}]
stack $vdd_x $vdd_y {via1 via2}
vwire m3 $vdd_x $vdd_y $wire_end

# capacitor arrays, vcm west and vref2 east
# The generator joins only the units of one column, so the two columns are joined here: the bottom
# plates through the gap between them, the top plates by a TopMetal1 square at the centre.
foreach {name side} {XCCM -1 XCR2 1} {
    set xc [expr {$side * $cap_x}]
    place $cap_cell $name $xc $cap_y
    rect m5 [expr {$xc - 0.3}] [expr {$cap_y - $cap_half}] [expr {$xc + 0.3}] [expr {$cap_y + $cap_half}]
    rect m6 [expr {$xc - 3.0}] [expr {$cap_y - 3.0}] [expr {$xc + 3.0}] [expr {$cap_y + 3.0}]

    # bottom tabs down to the vss plane
    foreach dx [list [expr {-$cap_unit / 2 - 0.9}] [expr {$cap_unit / 2 + 0.9}]] {
        rect m5 [expr {$xc + $dx - 0.5}] 0.5 [expr {$xc + $dx + 0.5}] [expr {$cap_y - $cap_half}]
    }

    # top plates through TopVia1 beside the column, then on metal4 to the vcm or vref2 line
    set xv [expr {$side * ($column_edge + 0.4)}]
    set xb [expr {$side * $branch_x}]
    set x_inner [expr {$xc - $side * ($cap_half - 2.7)}]
    rect m6 [expr {min($x_inner, $xv - $side * 0.8)}] [expr {$cap_y - 3.0}] \
        [expr {max($x_inner, $xv - $side * 0.8)}] [expr {$cap_y + 3.0}]
    rect m5 [expr {$xv - 0.6}] [expr {$cap_y - 0.6}] [expr {$xv + 0.6}] [expr {$cap_y + 0.6}]
    rect via5 [expr {$xv - 0.45}] [expr {$cap_y - 0.45}] [expr {$xv + 0.45}] [expr {$cap_y + 0.45}]
    via via4 $xv $cap_y h
    rect m4 [expr {min($xv, $xb) - 0.2}] [expr {$cap_y - 0.2}] [expr {max($xv, $xb) + 0.2}] [expr {$cap_y + 0.2}]
    via via3 $xb $cap_y h
}

# vss plane along the south edge, and the two rails
# The plane stays 0.6 um clear of the plates (M5.f) and meets only their tabs.
set east_edge [expr {$cap_x + $cap_half}]
rect m5 [expr {-$east_edge}] 0 $east_edge 0.8
foreach side {1 -1} {
    set x [expr {$side * $rail_x}]
    rect m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $north
    stack $x 0.4 {via3 via4}
}

# ports
pin ibias 1 m3 $ibias_pin [expr {$north - 0.2}]
pin pbias 2 m3 $pbias_pin [expr {$north - 0.2}]
pin vcm   3 m3 [expr {-$branch_x}] [expr {$north - 0.2}]
pin vref2 4 m3 $branch_x [expr {$north - 0.2}]
pin vdd   5 m3 $vdd_x [expr {$north - 0.2}]
pin vss   6 m3 [expr {-$rail_x}] [expr {$north - 0.2}]

# fill exclusion over the mirrors and the resistors
nofill [expr {-$column_edge}] 0 $column_edge $column_top

gds write awasub_bias
quit -noprompt
