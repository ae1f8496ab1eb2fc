# awasub_clkgen layout: two rows of gates on shared rails, the trk driver on the east (sampler) edge

drc off
snap internal
load awasub_clkgen
file delete -force awasub_clkgen.nofill

# device sizes: finger width, length, fingers
# The schematic lists the same devices with w = finger width times fingers.
set size {
    I0N  {0.5  0.13 1}
    I0P  {1.0  0.13 1}
    NTA  {2.0  0.13 1}
    NTB  {0.3  0.13 1}
    PTA  {1.0  0.13 1}
    PTB  {0.3  0.13 1}
    TP1N {0.5  0.13 1}
    TP1P {1.5  0.13 4}
    TQN  {1.75 0.13 8}
    TQP  {2.0  0.13 2}
    TBN  {1.0  0.13 2}
    TBP  {2.0  0.13 2}
    RN   {1.0  0.13 1}
    RP   {2.0  0.13 1}
    RBN  {0.3  0.13 1}
    RBP  {0.5  0.13 1}
    L1N  {0.3  0.13 1}
    L1P  {0.5  0.13 1}
    L2N  {0.3  0.13 1}
    L2P  {0.5  0.13 1}
    L3N  {0.3  0.13 1}
    L3P  {0.5  0.13 1}
    L4N  {0.3  0.13 1}
    L4P  {0.5  0.13 1}
    L5N  {0.3  0.13 1}
    L5P  {0.5  0.13 1}
    NHA  {0.5  0.13 1}
    NHB  {0.3  0.13 1}
    PHA  {0.5  0.13 1}
    PHB  {0.3  0.45 1}
    H1N  {0.5  0.13 1}
    H1P  {0.15 2.0  1}
    H2N  {0.3  0.13 1}
    H2P  {0.3  0.13 1}
    H3N  {0.5  0.13 1}
    H3P  {1.0  0.13 1}
    HN   {1.0  0.13 1}
    HP   {2.0  0.13 1}
    DN   {1.0  0.13 1}
    DP   {2.0  0.13 1}
    SNA  {1.0  0.13 1}
    SNB  {1.0  0.13 1}
    SNC  {1.0  0.13 1}
    SPA  {0.5  0.13 1}
    SPB  {0.5  0.13 1}
    SPC  {0.5  0.13 1}
    SIN  {1.0  0.13 1}
    SIP  {2.0  0.13 1}
}

proc nofill {x1 y1 x2 y2} {
    set file [open [cellname list self].nofill a]
    puts $file "$x1 $y1 $x2 $y2"
    close $file
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# single cut of via1 or via2, centred at x y
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# floorplan, in um
# Row A (south) holds the track path and row B (north, mirrored) the hold path. The PMOS halves of
# both rows share the vdd rail in the middle, and the ptap ring is the vss rail on the outer edges.
set width 26.2
set height 14.4
set rail_vdd 7.5
set top_na 2.6
set tracks(A) {3.35 3.75 4.15}
set bottom_pa 4.9
set top_pb 10.1
set tracks(B) {10.85 11.25 11.65 12.05}
set bottom_nb 12.8
set edge 0.15

# half rows: channel-side edge of the active, direction towards the channel, rail
# Devices are aligned on the channel side, where their drains are picked up.
set half [dict create \
    NA [list $top_na 1 0.0] \
    PA [list $bottom_pa -1 $rail_vdd] \
    PB [list $top_pb 1 $rail_vdd] \
    NB [list $bottom_nb -1 $height]]
set rail_net {N vss P vdd}

# nets joined on metal1 between neighbouring strips (series stacks)
set bridges {pt ph sa sb}

# columns, west to east: centre, gate net, its track, N device and strip nets, P device and strip nets
set columns(A) {
    1.9  clk       1 I0N  {vss clkb}       I0P  {vdd clkb}
    3.5  clkb      0 L1N  {vss late1}      L1P  {vdd late1}
    5.1  late1     1 L2N  {vss late2}      L2P  {vdd late2}
    6.7  late2     1 L3N  {vss late3}      L3P  {vdd late3}
    8.3  late3     1 L4N  {vss late4}      L4P  {vdd late4}
    9.9  late4     1 L5N  {vss rst_late}   L5P  {vdd rst_late}
    12.0 clkb      0 NTA  {trk_int vss}    PTA  {trk_int pt}
    13.6 hld       1 NTB  {vss trk_int}    PTB  {pt vdd}
    19.4 trk_int   2 TP1N {vss trkn}       TP1P {vdd trkn vdd trkn vdd}
    23.0 trkn      1 TQN  {vss trk vss trk vss trk vss trk vss} TQP {vdd trk vdd}
}
set columns(B) {
    1.9  clk       0 SNA  {strobe_n sa}    SPA  {strobe_n vdd}
    3.5  cal_en    3 SNB  {sa sb}          SPB  {vdd strobe_n}
    5.1  rst_b     3 SNC  {sb vss}         SPC  {strobe_n vdd}
    6.7  strobe_n  1 SIN  {vss strobe}     SIP  {vdd strobe}
    8.3  rst_late  3 NHB  {hld_int vss}    PHB  {vdd ph}
    9.9  clk       0 NHA  {vss hld_int}    PHA  {ph hld_int}
    13.0 hld_int   1 H1N  {vss hld_ramp}   H1P  {vdd hld_ramp}
    15.4 hld_ramp  2 H2N  {vss hld_sharp}  H2P  {vdd hld_sharp}
    17.0 hld_sharp 2 H3N  {vss hldn}       H3P  {vdd hldn}
    18.6 hldn      2 HN   {vss hld}        HP   {vdd hld}
    20.2 hldn      2 DN   {vss dac_en}     DP   {vdd dac_en}
    21.8 trk       1 TBN  {vss trk_b vss}  TBP  {vdd trk_b vdd}
    23.4 trk_b     2 RN   {vss rst}        RP   {vdd rst}
    25.0 rst       2 RBN  {vss rst_b}      RBP  {vdd rst_b}
}

# track of each net in each channel
set track(A) {clk 1 clkb 0 late1 1 late2 1 late3 1 late4 1 rst_late 1 hld 1 trk_int 2 trkn 1}
set track(B) {clk 0 cal_en 3 rst_b 3 strobe_n 1 hld_int 1 rst_late 3 hld_ramp 2 hld_sharp 2
    hldn 2 hld 1 trk 1 trk_b 2 rst 2}

# links between the channels on metal2, in gaps of both PMOS halves
set links {clk 0.9 rst_late 11.1 hld 16.2}
set trk_link 24.2

# east exits on metal3, at heights inside channel B
set exits {hld 10.35 dac_en 10.8 trk_b 11.25 rst 12.15}

# rst_b runs back to the strobe gate on metal3 over the north NMOS half, so that no long line
# runs beside the slow hold nodes (hld_int, hld_ramp) in channel B
set overhead rst_b
set rst_b_y 13.6
set rst_b_drop 4.5

# devices
# The gates are drawn without contacts. Each column's poly runs straight across the channel, as in
# a standard cell, and is contacted on the track of its input net.
proc device {name type x y} {
    global size
    lassign [dict get $size $name] w l nf
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 conn_gates 0]
    load awasub_clkgen
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify X$name
}

set strips {}
set taps {}

foreach row {A B} {
    foreach {x gate index ndev nnets pdev pnets} $columns($row) {
        foreach type {N P} dev [list $ndev $pdev] nets [list $nnets $pnets] {
            lassign [dict get $half $type$row] edge_y dir rail
            lassign [dict get $size $dev] w l nf
            set pitch [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}]
            set reach [expr {max($w / 2.0 - 0.07, 0.08)}]
            set yc [expr {$edge_y - $dir * $w / 2.0}]
            device $dev [string tolower $type]mos $x $yc

            for {set i 0} {$i <= $nf} {incr i} {
                set xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
                lappend strips [list $type$row [lindex $nets $i] $xs \
                    [expr {$yc - $reach}] [expr {$yc + $reach}]]
            }

            # fingers joined by a poly bar on the channel side
            if {$nf > 1} {
                set first [expr {$x + (0.5 - $nf / 2.0) * $pitch}]
                set last [expr {$x - (0.5 - $nf / 2.0) * $pitch}]
                rect poly [expr {$first - $l / 2.0}] [expr {$edge_y + $dir * 0.1}] \
                    [expr {$last + $l / 2.0}] [expr {$edge_y + $dir * 0.3}]
            }
            set poly_end($type) [expr {$edge_y + $dir * 0.1}]
            set fingers($type) $nf
            set pitches($type) $pitch
        }

        # gate poly across the channel, contacted just west of the line
        set xg [expr {$fingers(N) % 2 ? $x : $x - $pitches(N) / 2.0}]
        rect poly [expr {$xg - 0.065}] $poly_end(N) [expr {$xg + 0.065}] $poly_end(P)
        if {[dict get $track($row) $gate] != $index} { error "$gate is not on track $index" }
        set ty [lindex $tracks($row) $index]
        set xc [expr {$xg - 0.3}]
        rect poly [expr {$xc - 0.15}] [expr {$ty - 0.15}] [expr {$xg + 0.065}] [expr {$ty + 0.15}]
        rect pc [expr {$xc - 0.08}] [expr {$ty - 0.08}] [expr {$xc + 0.08}] [expr {$ty + 0.08}]
        lappend taps [list $row $gate $xc]
    }
}

# strips
# Sources go straight to their rail on metal1. Every other strip gets a via on its channel side,
# except the inner nodes of the series stacks, which are bridged on metal1.
set vias {}
foreach strip $strips {
    lassign $strip key net xs low high
    lassign [dict get $half $key] edge_y dir rail
    if {$net eq [dict get $rail_net [string index $key 0]]} {
        rect m1 [expr {$xs - 0.13}] [expr {min($low, $rail)}] [expr {$xs + 0.13}] [expr {max($high, $rail)}]
    } elseif {$net in $bridges} {
        dict lappend bridge_strips $key,$net [list $xs $low $high]
    } else {
        set yv [expr {$edge_y - $dir * 0.16}]
        rect m1 [expr {$xs - 0.13}] [expr {$yv - 0.18}] [expr {$xs + 0.13}] [expr {$yv + 0.18}]
        rect m2 [expr {$xs - 0.13}] [expr {$yv - 0.18}] [expr {$xs + 0.13}] [expr {$yv + 0.18}]
        via via1 $xs $yv
        dict lappend vias $key $net $xs
        dict lappend via_x $key,$net $xs
    }
}
dict for {key list} $bridge_strips {
    foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
        lassign $a x1 low1 high1
        lassign $b x2 low2 high2
        rect m1 [expr {$x1 - 0.13}] [expr {max($low1, $low2)}] [expr {$x2 + 0.13}] [expr {min($high1, $high2)}]
    }
}

# drains of one net in one half joined on metal2
dict for {key list} $via_x {
    lassign [split $key ,] half_key net
    set list [lsort -real $list]
    set xmin [lindex $list 0]
    set xmax [lindex $list end]
    if {$xmax > $xmin} {
        foreach {other xs} [dict get $vias $half_key] {
            if {$other ne $net && $xs > $xmin && $xs < $xmax} { error "$net bar crosses $other" }
        }
        lassign [dict get $half $half_key] edge_y dir
        set yv [expr {$edge_y - $dir * 0.16}]
        rect m2 [expr {$xmin - 0.13}] [expr {$yv - 0.18}] [expr {$xmax + 0.13}] [expr {$yv + 0.18}]
    }
    dict set via_x $key $list
}

# drops from the drains to the channel
# A drop lands on its net's track, or, for a net with no track in this channel, on the drain of
# the other half. Where the other half has a drain of the same net under this bar, we drop there
# so that the two drops form one straight line.
set drops {}
dict for {key list} $via_x {
    lassign [split $key ,] half_key net
    set type [string index $half_key 0]
    set row [string index $half_key 1]
    set other [expr {$type eq "N" ? "P" : "N"}]$row
    lassign [dict get $half $half_key] edge_y dir
    set xd [lindex $list 0]
    if {[dict exists $via_x $other,$net]} {
        foreach xs [dict get $via_x $other,$net] {
            if {$xs >= [lindex $list 0] && $xs <= [lindex $list end]} { set xd $xs }
        }
    }
    if {[dict exists $track($row) $net] && !($row eq "B" && $net eq $overhead)} {
        set ty [lindex $tracks($row) [dict get $track($row) $net]]
        rect m2 [expr {$xd - 0.11}] [expr {$edge_y - $dir * 0.16}] [expr {$xd + 0.11}] [expr {$ty + $dir * 0.15}]
        via via1 $xd $ty
        lappend taps [list $row $net $xd]
    } elseif {[dict exists $via_x $other,$net]} {
        lassign [dict get $half $other] other_y other_dir
        rect m2 [expr {$xd - 0.11}] [expr {$edge_y - $dir * 0.16}] [expr {$xd + 0.11}] [expr {$other_y - $other_dir * 0.16}]
    }
    dict set drops $row,$net $xd
}

# links between the channels
foreach {net x} $links {
    set low [lindex $tracks(A) [dict get $track(A) $net]]
    set high [lindex $tracks(B) [dict get $track(B) $net]]
    rect m2 [expr {$x - 0.11}] [expr {$low - 0.15}] [expr {$x + 0.11}] [expr {$high + 0.15}]
    via via1 $x $low
    via via1 $x $high
    lappend taps [list A $net $x] [list B $net $x]
}

# trk driver output
# The falling trk edge is the sampling instant, so the driver sits on the east edge and its
# drains are joined by one wide metal2 plate that runs out to the pin.
set trk_x [dict get $via_x NA,trk]
set trk_p [dict get $drops A,trk]
rect m2 [expr {[lindex $trk_x 0] - 0.13}] [expr {$top_na - 1.0}] [expr {$width + $edge}] $top_na
rect m2 [expr {$trk_p - 0.3}] [expr {$top_na - 0.15}] [expr {$trk_p + 0.3}] [expr {$bottom_pa + 0.15}]
rect via2 [expr {$width - 1.2}] [expr {$top_na - 0.9}] [expr {$width - 0.1}] [expr {$top_na - 0.1}]
rect m3 [expr {$width - 1.3}] [expr {$top_na - 1.0}] [expr {$width + $edge}] $top_na

# trk up to channel B for trk_b
set ty [lindex $tracks(B) [dict get $track(B) trk]]
rect m2 [expr {$trk_link - 0.11}] [expr {$top_na - 0.3}] [expr {$trk_link + 0.11}] [expr {$ty + 0.15}]
via via1 $trk_link $ty
lappend taps [list B trk $trk_link]

# west entries, clk on its link and cal_en on its track
rect m2 [expr {-$edge}] [expr {$rail_vdd - 0.15}] 1.0 [expr {$rail_vdd + 0.15}]
set ty [lindex $tracks(B) [dict get $track(B) cal_en]]
via via1 0.9 $ty
rect m2 [expr {-$edge}] [expr {$ty - 0.11}] 1.05 [expr {$ty + 0.11}]
lappend taps [list B cal_en 0.9]

# rst_b over the north half, down to the strobe gate
set x [dict get $drops B,rst_b]
rect m2 [expr {$x - 0.11}] [expr {$bottom_nb + 0.16}] [expr {$x + 0.11}] [expr {$rst_b_y + 0.15}]
via via2 $x $rst_b_y
rect m3 [expr {$rst_b_drop - 0.15}] [expr {$rst_b_y - 0.11}] [expr {$width + $edge}] [expr {$rst_b_y + 0.11}]
set ty [lindex $tracks(B) [dict get $track(B) rst_b]]
via via2 $rst_b_drop $rst_b_y
rect m2 [expr {$rst_b_drop - 0.11}] [expr {$ty - 0.15}] [expr {$rst_b_drop + 0.11}] [expr {$rst_b_y + 0.15}]
via via1 $rst_b_drop $ty
lappend taps [list B rst_b $rst_b_drop]

# channel tracks
foreach row {A B} {
    set spans {}
    foreach tap $taps {
        lassign $tap tap_row net x
        if {$tap_row ne $row} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set used {}
    dict for {net span} $spans {
        lassign $span low high
        set index [dict get $track($row) $net]
        set low [expr {$low - 0.15}]
        set high [expr {$high + 0.15}]
        foreach {other other_index other_low other_high} $used {
            if {$other_index == $index && $low < $other_high + 0.18 && $high > $other_low - 0.18} {
                error "tracks of $net and $other overlap in channel $row"
            }
        }
        lappend used $net $index $low $high
        set ty [lindex $tracks($row) $index]
        rect m1 $low [expr {$ty - 0.11}] $high [expr {$ty + 0.11}]
    }
}

# east exits
foreach {net y} $exits {
    set x [dict get $drops B,$net]
    via via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$width + $edge}] [expr {$y + 0.11}]
}

# strobe out through the north edge
set strobe_x [dict get $drops B,strobe]
rect m2 [expr {$strobe_x - 0.11}] [expr {$bottom_nb + 0.16}] [expr {$strobe_x + 0.11}] [expr {$height + $edge}]

# ptap ring on vss, its south and north sides widened into rails
# The ring helper paints psub over its whole area, so it goes down before the n-well.
box values [um [expr {$width / 2.0}]] [um [expr {$height / 2.0}]] [um [expr {$width / 2.0}]] [um [expr {$height / 2.0}]]
sg13g2::guard_ring $width $height [dict merge $sg13g2::ruleset \
    [dict create plus_diff_type psd plus_contact_type psc sub_type psub]]
rect m1 -0.13 -0.13 [expr {$width + 0.13}] 0.13
rect m1 -0.13 [expr {$height - 0.13}] [expr {$width + 0.13}] [expr {$height + 0.13}]

# vdd rail on an ntap strip, with a metal2 stub out to the east edge
rect nwell 0.5 [expr {$bottom_pa - 0.5}] [expr {$width - 0.45}] [expr {$top_pb + 0.5}]
rect nsd 0.8 [expr {$rail_vdd - 0.15}] [expr {$width - 0.8}] [expr {$rail_vdd + 0.15}]
rect nsc 0.9 [expr {$rail_vdd - 0.08}] [expr {$width - 0.9}] [expr {$rail_vdd + 0.08}]
rect m1 0.8 [expr {$rail_vdd - 0.13}] [expr {$width - 0.8}] [expr {$rail_vdd + 0.13}]
via via1 [expr {$width - 1.1}] $rail_vdd
rect m2 [expr {$width - 1.25}] [expr {$rail_vdd - 0.15}] [expr {$width + $edge}] [expr {$rail_vdd + 0.15}]

# ports
set east [expr {$width + $edge}]
pin clk     1  metal2 [expr {-$edge}] [expr {$rail_vdd - 0.15}] [expr {0.3 - $edge}] [expr {$rail_vdd + 0.15}]
set ty [lindex $tracks(B) [dict get $track(B) cal_en]]
pin cal_en  2  metal2 [expr {-$edge}] [expr {$ty - 0.11}] [expr {0.3 - $edge}] [expr {$ty + 0.11}]
pin trk     3  metal3 [expr {$east - 0.5}] [expr {$top_na - 1.0}] $east $top_na
foreach {net index} {trk_b 4 rst 5 rst_b 6 hld 7 dac_en 8} {
    set y [expr {$net eq $overhead ? $rst_b_y : [dict get $exits $net]}]
    pin $net $index metal3 [expr {$east - 0.5}] [expr {$y - 0.11}] $east [expr {$y + 0.11}]
}
pin strobe  9  metal2 [expr {$strobe_x - 0.11}] [expr {$height + $edge - 0.3}] [expr {$strobe_x + 0.11}] [expr {$height + $edge}]
pin vdd     10 metal2 [expr {$east - 0.5}] [expr {$rail_vdd - 0.15}] $east [expr {$rail_vdd + 0.15}]
pin vss     11 metal1 [expr {$width / 2.0 - 0.5}] -0.13 [expr {$width / 2.0 + 0.5}] 0.13

# fill exclusion
# Every gap that the clkgen bench judges is a delay of this leaf's own gates and wires, and fill
# would add wiring capacitance that the extraction does not see, so the whole leaf is excluded.
nofill [expr {-$edge}] [expr {-$edge}] $east [expr {$height + $edge}]

# Magic's own DRC count, for the log
select top cell
drc on
drc catchup
drc count total
gds write awasub_clkgen
quit -noprompt
