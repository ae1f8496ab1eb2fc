# awasub_trim_dac layout, the source array in the south and the steering pairs at the north edge

# device sizes
set unit_length 1.0
set half_length 2.0
set unit_width 0.25
set switch_width 0.5
set msb_switch_width 1.0
set inverter_nmos_width 0.3
set inverter_pmos_width 0.6
set switch_length 0.13

drc off
snap internal
load awasub_trim_dac
file delete -force awasub_trim_dac.nofill

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc place {cell name x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# Row of substrate contacts from x1 to x2 centred on y, with its metal1
proc tap_row {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    select area label
    port make
    select clear
}

# device cells
set fet {guard 0 viasrc 0 viadrn 0 viagate 0}
set unit_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $unit_width l $unit_length nf 1 \
    {*}$fet topc 1 botc 0]
set half_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $unit_width l $half_length nf 1 \
    {*}$fet topc 1 botc 0]
foreach width [list $switch_width $msb_switch_width] {
    set gate_cell($width) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l $switch_length \
        nf 2 {*}$fet conn_gates 0 topc 1 botc 1]
    set steer_cell($width) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width l $switch_length \
        nf 2 {*}$fet conn_gates 0 topc 1 botc 0]
}
set inverter_nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w $inverter_nmos_width \
    l $switch_length nf 1 {*}$fet topc 1 botc 0]
set inverter_pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w $inverter_pmos_width \
    l $switch_length nf 1 {*}$fet topc 0 botc 1]

load awasub_trim_dac
units microns
snap internal

# unit source array, rows from the south, h for the half unit
# Bits 4, 3 and 2 are symmetric about both axes and bit 1 about the centre. Bit 0 and the half
# unit share the last diagonal, so each sits one slot off the centre. A ring of dummies surrounds
# the 32 slots.
set array_map {
    {4 3 4 2 2 4 3 4}
    {4 4 3 1 0 3 4 4}
    {4 4 3 h 1 3 4 4}
    {4 3 4 2 2 4 3 4}
}
set pitch_x [expr {max($unit_length, $half_length) + 1.0}]
set pitch_y 2.8
set array_y 2.0
set ring_x [expr {5 * $pitch_x + 0.5}]
set edge_x [expr {$ring_x + 0.6}]

# one metal4 collector a bit, at the s strip of its gate switches
set switch_x {4 -4.5 3 4.5 2 -6.5 1 6.5 0 -8.5 h 8.5}

proc slot_x {column} {
    global pitch_x
    return [expr {($column - 3.5) * $pitch_x}]
}

proc slot_y {row} {
    global array_y pitch_y
    return [expr {$array_y + ($row + 1) * $pitch_y}]
}

set unit_edge [expr {$unit_length / 2 + 0.22}]
set pbias_x [expr {[slot_x 0] - $unit_edge + 0.145}]

for {set row -1} {$row <= 4} {incr row} {
    set y [slot_y $row]

    # vdd line under the row, out to the ring
    rect m1 [expr {-$ring_x}] [expr {$y - 0.78}] $ring_x [expr {$y - 0.58}]

    set nets {}
    for {set column -1} {$column <= 8} {incr column} {
        set x [slot_x $column]
        set bit d
        if {$row >= 0 && $row <= 3 && $column >= 0 && $column <= 7} {
            set bit [lindex $array_map $row $column]
        }
        if {$bit eq "h"} {
            set length $half_length
            set cell $half_cell
        } else {
            set length $unit_length
            set cell $unit_cell
        }
        place $cell XMA_${row}_$column $x $y
        set edge [expr {$length / 2 + 0.22}]

        if {$bit eq "d"} {
            # dummies tie gate, source and drain to vdd
            foreach side {-1 1} {
                set xs [expr {$x + $side * $edge}]
                rect m1 [expr {$xs - 0.13}] [expr {$y - 0.78}] [expr {$xs + 0.13}] [expr {$y + 0.33}]
            }
            rect m1 [expr {$x - $edge}] [expr {$y + 0.17}] [expr {$x + $edge}] [expr {$y + 0.33}]
            continue
        }

        # drains face the array's vertical axis
        set side [expr {$column <= 3 ? 1 : -1}]
        set xd [expr {$x + $side * $edge}]
        set xs [expr {$x - $side * $edge}]
        rect m1 [expr {$xs - 0.13}] [expr {$y - 0.78}] [expr {$xs + 0.13}] [expr {$y - 0.015}]
        rect m1 [expr {$xd - 0.15}] [expr {$y - 0.37}] [expr {$xd + 0.15}] [expr {$y - 0.015}]
        via via1 $xd [expr {$y - 0.19}]
        if {$bit ni $nets} { lappend nets $bit }
        lappend drains($row,$bit) $xd
    }
    if {$row < 0 || $row > 3} { continue }

    # pbias line over the gate contacts
    rect m1 [expr {[slot_x 0] - $unit_edge}] [expr {$y + 0.17}] \
        [expr {[slot_x 7] + $unit_edge}] [expr {$y + 0.33}]
    via via1 $pbias_x [expr {$y + 0.3}] h

    # one metal3 track a bit below the row, metal2 drops from the drains
    set index 0
    foreach bit [lsort $nets] {
        set yt [expr {$y - 0.95 - 0.5 * $index}]
        set xc [dict get $switch_x $bit]
        set xs [concat $drains($row,$bit) $xc]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$yt - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$yt + 0.14}]
        foreach xd $drains($row,$bit) {
            rect m2 [expr {$xd - 0.13}] [expr {$yt - 0.13}] [expr {$xd + 0.13}] [expr {$y - 0.19}]
            via via2 $xd $yt h
        }
        via via3 $xc $yt h
        if {![info exists collector_low($bit)]} { set collector_low($bit) $yt }
        incr index
    }
}

# pbias up from the south edge to the four rows
rect m2 [expr {$pbias_x - 0.13}] 0 [expr {$pbias_x + 0.13}] [expr {[slot_y 3] + 0.43}]

# n-tap ring and well
set ring_y [expr {([slot_y -1] - 1.3 + [slot_y 4] + 1.0) / 2}]
set ring_h [expr {[slot_y 4] + 1.0 - [slot_y -1] + 1.3}]
set ring_w [expr {2 * $ring_x}]
box values 0 $ring_y 0 $ring_y
sg13g2::guard_ring $ring_w $ring_h [dict merge $sg13g2::ruleset \
    [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]]
set array_top [expr {$ring_y + $ring_h / 2}]
set array_bottom [expr {$ring_y - $ring_h / 2}]
rect nwell [expr {-$ring_x - 0.45}] [expr {$array_bottom - 0.45}] \
    [expr {$ring_x + 0.45}] [expr {$array_top + 0.45}]
nofill [expr {-$ring_x - 0.45}] [expr {$array_bottom - 0.45}] \
    [expr {$ring_x + 0.45}] [expr {$array_top + 0.45}]

# gate switches, the dump on dac_en_b and the series switch on dac_en, one pair a bit
# East of the axis the strips are vss, s and m from west to east, and west of it the same mirrored.
set gate_top [expr {$array_top + 3.8}]
set dump_line [expr {$gate_top - 1.6}]
set enable_line [expr {$gate_top + 0.62}]
set s_via [expr {$gate_top - 2.1}]
set vss_line [expr {$gate_top - 2.6}]
set riser_y [expr {$gate_top + 1.1}]

foreach {bit x} $switch_x {
    set width [expr {$bit eq "4" ? $msb_switch_width : $switch_width}]
    place $gate_cell($width) XMG_$bit $x [expr {$gate_top - $width / 2}]
    set side [expr {$x > 0 ? 1 : -1}]
    set x_vss [expr {$x - $side * 0.51}]
    set x_m [expr {$x + $side * 0.51}]
    set x_dump [expr {$x - $side * 0.255}]
    set x_on [expr {$x + $side * 0.255}]
    set bottom [expr {$gate_top - $width}]

    # s down to its collector
    via via1 $x [expr {$gate_top - 0.25}]
    rect m2 [expr {$x - 0.13}] [expr {$s_via - 0.145}] [expr {$x + 0.13}] [expr {$gate_top - 0.25}]
    stack $x $s_via {via2 via3}
    rect m4 [expr {$x - 0.13}] $collector_low($bit) [expr {$x + 0.13}] $s_via

    # vss down to the tap row
    via via1 $x_vss [expr {$gate_top - 0.25}]
    rect m2 [expr {$x_vss - 0.13}] $vss_line [expr {$x_vss + 0.13}] [expr {$gate_top - 0.25}]
    via via1 $x_vss $vss_line

    # m up to its riser
    via via1 $x_m [expr {$gate_top - 0.25}]
    rect m2 [expr {$x_m - 0.13}] [expr {$gate_top - 0.25}] [expr {$x_m + 0.13}] $riser_y
    stack $x_m $riser_y {via2 via3}
    set riser($bit) $x_m

    # dump gate from below, series gate from above
    # Each gate has a contact at both ends, so the unused pads are widened to the metal1 area rule.
    rect m1 [expr {$x_dump - 0.13}] [expr {$dump_line}] [expr {$x_dump + 0.13}] [expr {$bottom - 0.14}]
    rect m1 [expr {$x_on - 0.13}] [expr {$gate_top + 0.14}] [expr {$x_on + 0.13}] [expr {$enable_line}]
    set x1 [expr {$x_on - $side * 0.13}]
    set x2 [expr {$x_on + $side * 0.45}]
    rect m1 [expr {min($x1, $x2)}] [expr {$bottom - 0.3}] [expr {max($x1, $x2)}] [expr {$bottom - 0.14}]
    set x1 [expr {$x_dump + $side * 0.13}]
    set x2 [expr {$x_dump - $side * 0.45}]
    rect m1 [expr {min($x1, $x2)}] [expr {$gate_top + 0.14}] [expr {max($x1, $x2)}] [expr {$gate_top + 0.3}]
}

# control inverters, inputs on metal3 tracks from the west edge
# The inverters sit outside x = +-4.3, where their metal2 lines clear the steering gate lines.
set inverters {dac_en -11 d4 -9 d3 -7 d2 -5 d1 5 d0 7 cal_en 9}
set nmos_y [expr {$gate_top + 2.05}]
set pmos_y [expr {$nmos_y + 1.4}]
set input_y [expr {($nmos_y + $pmos_y) / 2}]
set west_edge [expr {-$edge_x}]
set east_edge $edge_x
set first_x [expr {[lindex $inverters 1] - 0.8}]
set last_x [expr {[lindex $inverters end] + 0.8}]

set index 0
foreach {net x} $inverters {
    place $inverter_nmos XMIN_$net $x $nmos_y
    place $inverter_pmos XMIP_$net $x $pmos_y

    # sources to the rails
    rect m1 [expr {$x - 0.385}] [expr {$gate_top + 1.0}] [expr {$x - 0.125}] [expr {$nmos_y - 0.015}]
    rect m1 [expr {$x - 0.385}] [expr {$pmos_y + 0.325}] [expr {$x - 0.125}] [expr {$pmos_y + 1.1}]

    # gate and input
    rect m1 [expr {$x - 0.13}] [expr {$nmos_y + 0.195}] [expr {$x + 0.13}] [expr {$pmos_y - 0.345}]
    rect m1 [expr {$x - 0.745}] [expr {$input_y - 0.13}] [expr {$x + 0.13}] [expr {$input_y + 0.13}]
    via via1 [expr {$x - 0.6}] $input_y h
    set input($net) [expr {$x - 0.6}]
    set track($net) [expr {$gate_top + 1.75 + 0.5 * $index}]
    rect m3 $west_edge [expr {$track($net) - 0.13}] [expr {$x - 0.455}] [expr {$track($net) + 0.13}]
    via via2 $input($net) $track($net) h

    # drains to the output
    set output(${net}_b) [expr {$x + 0.255}]
    rect m1 [expr {$x + 0.125}] [expr {$nmos_y - 0.4}] [expr {$x + 0.385}] [expr {$nmos_y - 0.015}]
    via via1 $output(${net}_b) [expr {$nmos_y - 0.2}]
    via via1 $output(${net}_b) [expr {$pmos_y + 0.095}]
    incr index
}

# taps and well of the inverters
tap_row psd psc $first_x $last_x [expr {$gate_top + 1.1}]
rect m1 $last_x [expr {$gate_top + 1.0}] $east_edge [expr {$gate_top + 1.2}]
tap_row nsd nsc $first_x $last_x [expr {$pmos_y + 1.1}]
rect m1 $west_edge [expr {$pmos_y + 1.0}] $first_x [expr {$pmos_y + 1.2}]
rect nwell [expr {$first_x - 0.3}] [expr {$pmos_y - 0.6}] [expr {$last_x + 0.3}] [expr {$pmos_y + 1.5}]

# dac_en and dac_en_b down to the gate switches
set x $input(dac_en)
rect m2 [expr {$x - 0.145}] $enable_line [expr {$x + 0.145}] [expr {max($track(dac_en), $input_y)}]
via via1 $x $enable_line h
set x $output(dac_en_b)
rect m2 [expr {$x - 0.145}] $dump_line [expr {$x + 0.145}] [expr {$pmos_y + 0.095}]
via via1 $x $dump_line

# gate switch lines and tap row
set switch_east [expr {[lindex $switch_x end] + 0.9}]
rect m1 [expr {$input(dac_en) - 0.145}] [expr {$enable_line - 0.1}] $switch_east [expr {$enable_line + 0.1}]
rect m1 [expr {$output(dac_en_b) - 0.145}] [expr {$dump_line - 0.1}] $switch_east [expr {$dump_line + 0.1}]
tap_row psd psc [expr {-$switch_east}] $switch_east $vss_line
rect m1 $switch_east [expr {$vss_line - 0.1}] $east_edge [expr {$vss_line + 0.1}]

# steering pairs, one above the other, ap on the west and an on the east
# Each pair is mirrored about x = 0, and so are its gate lines, the two branches of its m wire
# and the ap and an buses. ap and an therefore see the same switch charge and the same wiring.
set slices {4 d4 d4_b 3 d3 d3_b 2 d2 d2_b 1 d1 d1_b 0 d0 d0_b h cal_en_b cal_en}
set bus_x 4.6
set channel_y [expr {$pmos_y + 1.8}]
set stack_bottom [expr {$channel_y + 6.1}]
set top $stack_bottom

set index 0
foreach {bit west east} $slices {
    set width [expr {$bit eq "4" ? $msb_switch_width : $switch_width}]
    set top [expr {$top + $width + 0.75}]
    set slice_top($bit) $top
    place $steer_cell($width) XMS_$bit 0 [expr {$top - $width / 2 + 0.095}]
    set yc [expr {$top - 0.25}]

    # ap and an out to the buses
    rect m1 [expr {-$bus_x - 0.145}] [expr {$yc - 0.13}] -0.38 [expr {$yc + 0.13}]
    rect m1 0.38 [expr {$yc - 0.13}] [expr {$bus_x + 0.145}] [expr {$yc + 0.13}]
    stack [expr {-$bus_x}] $yc {via1 via2}
    stack $bus_x $yc {via1 via2}

    # m up to metal3 and out to a metal4 branch on each side
    set fork [expr {0.6 + 0.5 * $index}]
    stack 0 $yc {via1 via2}
    rect m3 [expr {-$fork - 0.145}] [expr {$yc - 0.13}] [expr {$fork + 0.145}] [expr {$yc + 0.13}]
    via via3 [expr {-$fork}] $yc h
    via via3 $fork $yc h
    set fork_x($bit) $fork

    # gates out to their lines
    set line [expr {0.9 + 0.5 * $index}]
    rect m1 [expr {-$line - 0.145}] [expr {$top + 0.14}] -0.125 [expr {$top + 0.3}]
    rect m1 0.125 [expr {$top + 0.14}] [expr {$line + 0.145}] [expr {$top + 0.3}]
    via via1 [expr {-$line}] [expr {$top + 0.22}] h
    via via1 $line [expr {$top + 0.22}] h
    set line_x($west) [expr {-$line}]
    set line_x($east) $line
    set line_top($west) [expr {$top + 0.22}]
    set line_top($east) [expr {$top + 0.22}]
    incr index
}
set stack_top [expr {$top + 0.9}]

# buses to the north edge
set north_edge [expr {$stack_top + 0.8}]
rect m3 [expr {-$bus_x - 0.15}] [expr {$slice_top(4) - 0.45}] [expr {-$bus_x + 0.15}] $north_edge
rect m3 [expr {$bus_x - 0.15}] [expr {$slice_top(4) - 0.45}] [expr {$bus_x + 0.15}] $north_edge

# p-tap ring round the pairs, out to the vss spine
set ring_y [expr {($stack_bottom + $stack_top) / 2}]
box values 0 $ring_y 0 $ring_y
sg13g2::guard_ring [expr {2 * $bus_x + 1.4}] [expr {$stack_top - $stack_bottom}] \
    [dict merge $sg13g2::ruleset [dict create plus_diff_type psd plus_contact_type psc sub_type psub]]
rect m1 [expr {$bus_x + 0.7}] [expr {$ring_y - 0.15}] $east_edge [expr {$ring_y + 0.15}]
nofill [expr {-$bus_x - 0.8}] [expr {$stack_bottom - 0.2}] [expr {$bus_x + 0.8}] $north_edge

# channel between the inverters and the pairs
# One metal3 track carries each gate line across. One metal5 track joins the two m branches of a
# pair to the riser from its gate switches.
set index 0
foreach {bit west east} $slices {
    foreach net [list $west $east] {
        set yt [expr {$channel_y + 0.5 * $index}]
        if {[info exists input($net)]} {
            set x $input($net)
            set low [expr {min($track($net), $input_y)}]
        } else {
            set x $output($net)
            set low [expr {$nmos_y - 0.2}]
        }
        rect m2 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $yt
        via via2 $x $yt h
        set xl $line_x($net)
        rect m2 [expr {$xl - 0.13}] $yt [expr {$xl + 0.13}] $line_top($net)
        via via2 $xl $yt h
        rect m3 [expr {min($x, $xl) - 0.145}] [expr {$yt - 0.13}] \
            [expr {max($x, $xl) + 0.145}] [expr {$yt + 0.13}]
        incr index
    }
}

set index 0
foreach {bit west east} $slices {
    set y5 [expr {$channel_y + 0.9 * $index + 0.2}]
    set fork $fork_x($bit)
    set xr $riser($bit)
    foreach x [list [expr {-$fork}] $fork] {
        rect m4 [expr {$x - 0.13}] [expr {$y5 - 0.13}] [expr {$x + 0.13}] [expr {$slice_top($bit) - 0.12}]
        via via4 $x $y5 h
    }
    rect m4 [expr {$xr - 0.13}] $riser_y [expr {$xr + 0.13}] [expr {$y5 + 0.13}]
    via via4 $xr $y5 h
    rect m5 [expr {min(-$fork, $xr) - 0.145}] [expr {$y5 - 0.13}] \
        [expr {max($fork, $xr) + 0.145}] [expr {$y5 + 0.13}]
    incr index
}

# supply spines
rect m1 [expr {-$ring_x - 0.15}] $array_top [expr {-$ring_x + 0.15}] [expr {$pmos_y + 1.2}]
rect m1 [expr {$ring_x - 0.15}] [expr {$vss_line - 0.1}] [expr {$ring_x + 0.15}] [expr {$ring_y + 0.15}]

# ports
pin ap     m3 [expr {-$bus_x}] [expr {$north_edge - 0.2}]
pin an     m3 $bus_x [expr {$north_edge - 0.2}]
foreach net {dac_en d4 d3 d2 d1 d0 cal_en} {
    pin $net m3 [expr {$west_edge + 0.2}] $track($net)
}
pin pbias  m2 $pbias_x 0.2
pin vdd    m1 [expr {-$ring_x}] [expr {$array_top + 1.0}]
pin vss    m1 $ring_x [expr {$ring_y}]

gds write awasub_trim_dac
quit -noprompt
