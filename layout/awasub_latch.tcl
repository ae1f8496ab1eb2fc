# awasub_latch layout, mirrored about x = 0, with inp and inn at the bottom and comp at the top

# device sizes, w per finger
set pair_w 3.0;    set pair_l 0.35    ;# XMinp*, XMinn*, ng 2
set tail_w 4.0;    set tail_l 0.13    ;# XMtail, ng 4
set preset_w 0.3;  set preset_l 0.13  ;# XMrpp, XMrpn
set gate_w 4.0;    set gate_l 0.26    ;# XMgp*, XMgn* (ng 2), XMkp, XMkn (two single fingers each)
set cross_w 2.0;   set cross_l 0.13   ;# XMlnp, XMlnn, each as two units of ng 2
set load_w 2.4;    set load_l 0.5     ;# XMldp, XMldn
set pull_w 1.0;    set pull_l 0.13    ;# XMlpp, XMlpn
set reset_w 0.5;   set reset_l 0.13   ;# XMpop, XMpon
set logic_l 0.13
set stb_pw 1.0;    set stb_nw 3.0     ;# XMstp, XMstn
set dly_pw 1.0;    set dly_nw 0.5     ;# XMsdp, XMsdn
set inv_pw 1.0;    set inv_nw 0.5     ;# XMisp, XMisn, XMirp, XMirn
set nor_pw 1.0                        ;# XMsp1, XMsp2, XMrp1, XMrp2
set nor_nw1 2.0;   set nor_nw2 1.0    ;# XMsn1, XMrn1 and XMsn2, XMrn2
set out_pw 2.0;    set out_nw 1.0     ;# XMop1, XMop2 (ng 2) and XMon1, XMon2

# signal columns and supply rails, mirrored: latch and foot columns beside the cross-coupled pair,
# the others outside the devices
set col_latch 5.5
set col_foot 6.2
set col_signal 13.6
set col_input 14.3
set rail_vdd 15.2
set rail_vss 16.1
set edge 16.5

cellname create awasub_latch
load awasub_latch
units microns
snap internal
file delete -force awasub_latch.nofill

proc nofill {x1 y1 x2 y2} {
    set file [open [cellname list self].nofill a]
    puts $file "$x1 $y1 $x2 $y2"
    close $file
}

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

# 5 nm grid
proc grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Via of one cut centred at x y, long side along dir (h or v)
proc via {type x y {dir v}} {
    if {$dir eq "v"} {
        rect $type [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    } else {
        rect $type [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
    }
}

# Stacked vias, each metal in between padded to its minimum area on a 0.29 um column
proc stack {x y vias} {
    set pads {via1 m2 via2 m3 via3 m4 via4 m5}
    foreach v [lrange $vias 0 end-1] {
        rect [dict get $pads $v] [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    }
    foreach v $vias { via $v $x $y h }
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
    select area label
    port make
    select clear
}

# Generator geometry: contacted strips at l + 0.38, guard ring 0.51 beyond the outer strips and
# 0.59 beyond the channel ends, gate pads 0.22 beyond them.
proc strip {x l nf i} { expr {$x + ($i - $nf / 2.0) * ($l + 0.38)} }
proc half_x {l nf} { expr {$nf * ($l + 0.38) / 2.0 + 0.51} }
proc half_y {w} { expr {$w / 2.0 + 0.59} }
proc pad {w} { expr {$w / 2.0 + 0.22} }
proc reach {w} { expr {max(0.08, $w / 2.0 - 0.07)} }
proc guard_y {w half} { expr {$half - $w / 2.0 - 0.37} }
proc guard_x {l nf half} { expr {$half - $nf * ($l + 0.38) / 2.0 - 0.15} }

set fet_options {guard 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 full_metal 0}

proc fet {name type x y w l nf args} {
    global fet_options
    place $name sg13g2::sg13_lv_$type $x $y 0 w $w l $l nf $nf {*}$fet_options {*}$args
    # a single finger's gate pads are under the metal1 area rule
    if {$nf == 1} {
        foreach side {-1 1} {
            set yp [expr {$y + $side * [pad $w]}]
            rect m1 [expr {$x - 0.3}] [expr {$yp - 0.08}] [expr {$x + 0.3}] [expr {$yp + 0.08}]
        }
    }
}

# source strip tied to the guard ring beside it
proc bridge {xs xr y w} {
    set h [reach $w]
    rect m1 $xs [expr {$y - $h}] $xr [expr {$y + $h}]
}

# gate stub from a pad to a track, with its via
proc stub {x y_pad y_track} {
    if {$y_track > $y_pad} {
        rect m1 [expr {$x - 0.13}] [expr {$y_pad - 0.08}] [expr {$x + 0.13}] [expr {$y_track + 0.145}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y_track - 0.145}] [expr {$x + 0.13}] [expr {$y_pad + 0.08}]
    }
    via via1 $x $y_track
}

# horizontal tracks drawn once every via on them is known
set tracks {}
proc on {track x} {
    global tracks
    dict lappend tracks $track $x
}
proc draw_track {track layer y} {
    global tracks
    set xs [dict get $tracks $track]
    hwire $layer $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
}

# The two tracks of a differential pair are drawn as mirror images, each as long as the longer.
proc mirror {a b} {
    global tracks
    set xa [dict get $tracks $a]
    set xb [dict get $tracks $b]
    foreach x $xb { dict lappend tracks $a [expr {-$x}] }
    foreach x $xa { dict lappend tracks $b [expr {-$x}] }
}

proc sign {x} { expr {$x < 0 ? -1 : 1} }

# input pair, two rows of eight two-finger units a side with a dummy at each end
# A (inp) and B (inn) as A B B A A B B A over B A A B B A A B: one centroid in both axes, and each
# half mirrors the other. The gates face each other across a channel that holds inp and inn.
set px [half_x $pair_l 2]
set py [half_y $pair_w]
set y0 [expr {$py + 1.0}]
set y_inp [expr {$y0 + [pad $pair_w] + 0.58}]
set y_inn [expr {$y_inp + 0.51}]
set y1 [expr {$y_inn + 0.5 + [pad $pair_w]}]
set step [expr {min(0.9, [reach $pair_w] - 0.145)}]
set pair_rows [list \
    0 $y0 {D A B B A A B B A D} gtc [expr {$y0 - $step}] $y0 [expr {$y0 + $step}] \
    1 $y1 {D B A A B B A A B D} gbc [expr {$y1 + $step}] [expr {$y1 - $step}] $y1]
set pair_y {}
foreach {row y pattern open y_tail y_a y_b} $pair_rows {
    set y_pad [expr {$y + ($row == 0 ? 1 : -1) * [pad $pair_w]}]
    set shift [expr {$row == 0 ? -0.35 : 0.35}]
    for {set c 0} {$c < 10} {incr c} {
        set x [expr {($c - 4.5) * 2 * $px}]
        set kind [lindex $pattern $c]
        fet MP$row$c pmos $x $y $pair_w $pair_l 2 $open 0
        if {$kind eq "D"} {
            # dummy shorted to vdd through its ring
            set toward [expr {$row == 0 ? 1 : -1}]
            rect m1 [expr {$x - $px - 0.08}] [expr {$y - $toward * ($py + 0.08)}] [expr {$x + $px + 0.08}] \
                [expr {$y_pad + $toward * 0.08}]
            continue
        }
        set xs [expr {$x + $shift * [sign $x]}]
        set track [expr {$kind eq "A" ? "inp" : "inn"}]
        stub $xs $y_pad [expr {$kind eq "A" ? $y_inp : $y_inn}]
        on $track $xs
        set drain [strip $x $pair_l 2 1]
        via via1 $drain [expr {$kind eq "A" ? $y_a : $y_b}]
        on pair${row}_$kind $drain
        foreach i {0 2} {
            via via1 [strip $x $pair_l 2 $i] $y_tail
            on pair${row}_tail [strip $x $pair_l 2 $i]
        }
    }
    on pair${row}_tail 0
    draw_track pair${row}_tail m2 $y_tail
    on pair${row}_A [expr {-$col_signal}]
    on pair${row}_B $col_signal
    via via2 [expr {-$col_signal}] $y_a
    via via2 $col_signal $y_b
    via via2 0 $y_tail
    dict set pair_y $row [list $y_a $y_b]

    # ring to vdd at both ends
    foreach side {-1 1} {
        set xe [expr {$side * 10 * $px}]
        via via1 $xe $y_tail
        hwire m2 $y_tail $xe [expr {$side * ($rail_vdd + 0.15)}]
        via via2 [expr {$side * $rail_vdd}] $y_tail
    }
}
mirror pair0_A pair1_B
mirror pair0_B pair1_A
foreach row {0 1} {
    lassign [dict get $pair_y $row] y_a y_b
    draw_track pair${row}_A m2 $y_a
    draw_track pair${row}_B m2 $y_b
}
set pair_top [expr {$y1 + $py}]
rect nwell [expr {-10 * $px - 0.46}] [expr {$y0 - $py - 0.46}] [expr {10 * $px + 0.46}] [expr {$pair_top + 0.46}]

# inp and inn from the bottom edge
on inp [expr {-$col_input}]
on inn $col_input
mirror inp inn
draw_track inp m2 $y_inp
draw_track inn m2 $y_inn
via via2 [expr {-$col_input}] $y_inp
via via2 $col_input $y_inn
foreach side {-1 1} { vwire m3 [expr {$side * $col_input}] 0 [expr {$y_inn + 0.15}] }

# tail, its ring joined to the pair's, gate on the axis
set tx [half_x $tail_l 4]
set ty [half_y $tail_w]
set yt [expr {$pair_top + 0.6 + $ty}]
set y_sb [expr {$yt + $ty + 0.6}]
fet MT pmos 0 $yt $tail_w $tail_l 4 gtc 0
bridge [strip 0 $tail_l 4 0] [expr {-$tx}] $yt $tail_w
bridge [strip 0 $tail_l 4 4] $tx $yt $tail_w
foreach i {0 2 4} { via via1 [strip 0 $tail_l 4 $i] [expr {$yt + 0.9}] }
hwire m2 [expr {$yt + 0.9}] [expr {[strip 0 $tail_l 4 0] - 0.15}] [expr {[strip 0 $tail_l 4 4] + 0.15}]
foreach i {1 3} { via via1 [strip 0 $tail_l 4 $i] [expr {$yt - 0.9}] }
hwire m2 [expr {$yt - 0.9}] [expr {[strip 0 $tail_l 4 1] - 0.15}] [expr {[strip 0 $tail_l 4 3] + 0.15}]
via via2 0 [expr {$yt - 0.9}]
vwire m3 0 [expr {$y0 - $step - 0.15}] [expr {$yt - 0.75}]
foreach x {-1.0 1.0} {
    rect m1 [expr {$x - 0.15}] [expr {$pair_top - 0.08}] [expr {$x + 0.15}] [expr {$yt - $ty + 0.08}]
}
stub 0 [expr {$yt + [pad $tail_w]}] $y_sb
rect m2 -0.145 [expr {$y_sb - 0.25}] 0.145 [expr {$y_sb + 0.25}]
stack 0 $y_sb {via2 via3}

# preamplifier resets, mirrored, drains out to the preamp columns
# The ring is widened so that the drain's metal1 can reach its minimum area beside a 0.3 um strip,
# and made taller to leave room for its via to vss. Their strobe_b runs on metal4 at the tail's
# height, well away from the preamp gate tracks, whose unequal distances to it gave an offset.
set rx 1.205
set ry 1.2
set xr 11.0
set yr [expr {max($yt - 0.7, $pair_top + 0.9 + $ry)}]
set y_strobe_b [expr {$yr + 1.7}]
foreach side {-1 1} name {MRP MRN} {
    set x [expr {$side * $xr}]
    fet $name nmos $x $yr $preset_w $preset_l 1 gtc 0 set_x_to_guard [guard_x $preset_l 1 $rx] \
        set_y_to_guard [guard_y $preset_w $ry]
    set xd [expr {$x + $side * ($preset_l + 0.38) / 2.0}]
    set xs [expr {$x - $side * ($preset_l + 0.38) / 2.0}]
    rect m1 [expr {$xd - $side * 0.13}] [expr {$yr - 0.105}] [expr {$xd + $side * 0.6}] [expr {$yr + 0.105}]
    rect via1 [expr {$xd + $side * 0.2}] [expr {$yr - 0.105}] [expr {$xd + $side * 0.49}] [expr {$yr + 0.105}]
    hwire m2 $yr [expr {$xd + $side * 0.2}] [expr {$side * ($col_signal + 0.15)}]
    via via2 [expr {$side * $col_signal}] $yr
    bridge $xs [expr {$x - $side * $rx}] $yr $preset_w
    stub $x [expr {$yr + [pad $preset_w]}] $y_strobe_b
    rect m2 [expr {$x - 0.145}] [expr {$y_strobe_b - 0.25}] [expr {$x + 0.145}] [expr {$y_strobe_b + 0.25}]
    stack $x $y_strobe_b {via2 via3}
    set xg [expr {$x + $side * $rx}]
    via via1 $xg [expr {$yr - 0.55}]
    hwire m2 [expr {$yr - 0.55}] $xg [expr {$side * ($rail_vss + 0.15)}]
    via via2 [expr {$side * $rail_vss}] [expr {$yr - 0.55}]
}
hwire m4 $y_strobe_b [expr {-$xr - 0.15}] [expr {$xr + 0.15}]

# latch inputs and neutralising devices in one row
# gp (A) and gn (B) as A B B A A B B A, XMkp and XMkn mirrored at the ends.
# XMkp and XMkn are drawn as two single fingers each. Their source and drain are one net, so the
# extraction leaves one finger without source area and the model sizes both of its junctions as
# outer strips. With a shared inner strip that came out larger on one side than on the other.
set gx [half_x $gate_l 2]
set kx [half_x $gate_l 1]
set gy [half_y $gate_w]
set y_pl [expr {$y_sb + 0.62}]
set y_gn [expr {$y_pl + 0.7}]
set y_gp [expr {$y_gn + 0.7}]
set y_pu [expr {$y_gp + 0.7}]
set yl [expr {$y_pu + 0.5 + [pad $gate_w]}]

# vss shields on both sides of the preamp gate tracks, so that each track has the other and a
# shield as its neighbours, and neither sees the feet above or strobe_b below
foreach y [list $y_pl $y_pu] {
    hwire m2 $y [expr {-$rail_vss - 0.15}] [expr {$rail_vss + 0.15}]
    foreach side {-1 1} { via via2 [expr {$side * $rail_vss}] $y }
}
# foot_p takes the lower track here and the upper one over the cross-coupled pair, so that the
# two feet have the same neighbours
set y_fp [expr {$yl - 0.6}]
set y_fn [expr {$yl + 0.6}]
set y_pad [expr {$yl - [pad $gate_w]}]
set units {}
set pattern {A B B A A B B A}
for {set c 0} {$c < 8} {incr c} {
    lappend units MG$c [lindex $pattern $c] [expr {($c - 3.5) * 2 * $gx}] 2
}
foreach side {-1 1} kind {KP KN} {
    foreach k {1 2} {
        lappend units M$kind$k $kind [expr {$side * (8 * $gx + (2 * $k - 1) * $kx)}] 1
    }
}
set s3_end [expr {8 * $gx + 4 * $kx}]
foreach {name kind x nf} $units {
    fet $name nmos $x $yl $gate_w $gate_l $nf gbc 0
    if {$kind in {A KP}} {
        # as long as the stubs that run on to the farther track
        stub $x $y_pad $y_gp
        rect m1 [expr {$x - 0.13}] [expr {$y_gn - 0.145}] [expr {$x + 0.13}] $y_gp
        on preamp_p $x
    } else {
        stub $x $y_pad $y_gn
        on preamp_n $x
    }
    switch $kind {
        A - B {
            set y_d [expr {$kind eq "A" ? $y_fp : $y_fn}]
            via via1 [strip $x $gate_l 2 1] $y_d
            on [expr {$kind eq "A" ? "foot_p" : "foot_n"}] [strip $x $gate_l 2 1]
            bridge [strip $x $gate_l 2 0] [expr {$x - $gx}] $yl $gate_w
            bridge [strip $x $gate_l 2 2] [expr {$x + $gx}] $yl $gate_w
        }
        KP - KN {
            set y_d [expr {$kind eq "KP" ? $y_fn : $y_fp}]
            foreach i {0 1} {
                via via1 [strip $x $gate_l 1 $i] $y_d
                on [expr {$kind eq "KP" ? "foot_n" : "foot_p"}] [strip $x $gate_l 1 $i]
            }
        }
    }
}
on preamp_p [expr {-$col_signal}]
on preamp_n $col_signal
on foot_p [expr {-$col_foot}]
on foot_n $col_foot
mirror preamp_p preamp_n
mirror foot_p foot_n
draw_track preamp_p m2 $y_gp
draw_track preamp_n m2 $y_gn
draw_track foot_p m2 $y_fp
draw_track foot_n m2 $y_fn
via via2 [expr {-$col_signal}] $y_gp
via via2 $col_signal $y_gn
via via2 [expr {-$col_foot}] $y_fp
via via2 $col_foot $y_fn
foreach side {-1 1} { vwire m3 [expr {$side * $col_signal}] [expr {$y0 - 0.15}] [expr {$y_gp + 0.15}] }
foreach side {-1 1} {
    set xg [expr {$side * $s3_end}]
    via via1 $xg $yl
    hwire m2 $yl $xg [expr {$side * ($rail_vss + 0.15)}]
    via via2 [expr {$side * $rail_vss}] $yl
}

# cross-coupled pair, lnp (P) and lnn (N) as P N over N P with a dummy at each end
# Both rows carry latch_n, foot_n, foot_p and latch_p from the bottom up. The gates of the lower row
# face down and those of the upper row face up, so each net sits once beside a row's gate side and
# once beside the shared ring, as the input pair's tracks do. latch_p has the nearer gate track
# below and latch_n the nearer one above, for the same reason.
set cx [half_x $cross_l 2]
set cy [half_y $cross_w]
set y_sa [expr {$yl + $gy}]
set y_ga2 [expr {$y_sa + 0.8}]
set y_ga1 [expr {$y_ga2 + 0.9}]
set yca [expr {$y_ga1 + 0.58 + [pad $cross_w]}]
set ycb [expr {$yca + 2 * $cy}]
set y_gb1 [expr {$ycb + [pad $cross_w] + 0.58}]
set y_gb2 [expr {$y_gb1 + 0.9}]
set y_sb2 [expr {$y_gb2 + 0.8}]

# vss shields outside the gate tracks, over the ring of the row below and under the row above,
# so that the outer gate tracks see the same neighbour
hwire m2 $y_sa -6.5 6.5
hwire m2 $y_sb2 -6.5 6.5
# vias only 0.21 um tall, to clear the gate pads under the ring
foreach x [list [expr {-3 * $gx}] [expr {-$gx}] $gx [expr {3 * $gx}]] {
    rect via1 [expr {$x - 0.145}] [expr {$y_sa - 0.105}] [expr {$x + 0.145}] [expr {$y_sa + 0.105}]
}
set offsets {latch_n -0.765 foot_n -0.255 foot_p 0.255 latch_p 0.765}
# row, centre, units, open side, gate tracks of latch_p and latch_n
set cross_rows [list \
    a $yca {D P N D} gbc $y_ga1 $y_ga2 \
    b $ycb {D N P D} gtc $y_gb2 $y_gb1]
foreach {row y pattern open y_gate_p y_gate_n} $cross_rows {
    set toward [expr {$row eq "a" ? -1 : 1}]
    set y_pad [expr {$y + $toward * [pad $cross_w]}]
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {($c - 1.5) * 2 * $cx}]
        set kind [lindex $pattern $c]
        fet MX$row$c nmos $x $y $cross_w $cross_l 2 $open 0
        if {$kind eq "D"} {
            # dummy shorted to vss through its ring
            rect m1 [expr {$x - $cx - 0.08}] [expr {$y - $toward * ($cy + 0.08)}] [expr {$x + $cx + 0.08}] \
                [expr {$y_pad + $toward * 0.08}]
            continue
        }
        set net [expr {$kind eq "P" ? "p" : "n"}]
        foreach i {0 2} {
            via via1 [strip $x $cross_l 2 $i] [expr {$y + [dict get $offsets foot_$net]}]
            on cross_${row}_foot_$net [strip $x $cross_l 2 $i]
        }
        via via1 [strip $x $cross_l 2 1] [expr {$y + [dict get $offsets latch_$net]}]
        on cross_${row}_latch_$net [strip $x $cross_l 2 1]
        set xs [expr {$x + 0.3 * [sign $x]}]
        if {$kind eq "P"} {
            stub $xs $y_pad $y_gate_n
            on gate_${row}_n $xs
        } else {
            stub $xs $y_pad $y_gate_p
            on gate_${row}_p $xs
        }
    }

    # ring to vss at both ends
    foreach side {-1 1} {
        set xe [expr {$side * 4 * $cx}]
        set ye [expr {$y - $toward * 1.3}]
        via via1 $xe $ye
        hwire m2 $ye $xe [expr {$side * ($rail_vss + 0.15)}]
        via via2 [expr {$side * $rail_vss}] $ye
    }
}

# latch loads, pull-ups and resets, ldp pop lpp | lpn pon ldn, one ring height
set hx_ld [half_x $load_l 1]
set hx_po [half_x $reset_l 1]
set hx_lp [half_x $pull_l 1]
set y_half [tcl::mathfunc::max [half_y $load_w] [half_y $reset_w] [half_y $pull_w]]
set y5 [expr {$y_sb2 + 0.5 + [pad $load_w]}]
set y_sd [expr {$y5 + $y_half + 0.4}]
foreach side {-1 1} net {p n} other {n p} {
    set x_lp [expr {$side * $hx_lp}]
    set x_po [expr {$side * (2 * $hx_lp + $hx_po)}]
    set x_ld [expr {$side * (2 * $hx_lp + 2 * $hx_po + $hx_ld)}]
    set end [expr {$side * (2 * $hx_lp + 2 * $hx_po + 2 * $hx_ld)}]
    fet ML$net pmos $x_ld $y5 $load_w $load_l 1 gbc 0 set_y_to_guard [guard_y $load_w $y_half]
    fet MR$net pmos $x_po $y5 $reset_w $reset_l 1 gtc 0 set_y_to_guard [guard_y $reset_w $y_half]
    fet MU$net pmos $x_lp $y5 $pull_w $pull_l 1 gbc 0 set_y_to_guard [guard_y $pull_w $y_half]
    foreach x [list $x_ld $x_po $x_lp] l [list $load_l $reset_l $pull_l] w [list $load_w $reset_w $pull_w] \
        hx [list $hx_ld $hx_po $hx_lp] {
        # outer strip to the ring, inner strip to the latch node
        set outer [expr {$x - $side * ($l + 0.38) / 2.0}]
        set inner [expr {$x + $side * ($l + 0.38) / 2.0}]
        bridge $outer [expr {$x - $side * $hx}] $y5 $w
        via via1 $inner $y5
        on top_$net $inner
    }
    on top_$net [expr {$side * $col_latch}]
    draw_track top_$net m2 $y5
    via via2 [expr {$side * $col_latch}] $y5

    # load gate down on metal1 to the vss plate of the dummy below it, reset gate to strobe_d,
    # pull-up gate across to the other latch node
    set xs [expr {$side * min(abs($x_ld), 4 * $cx - 0.05)}]
    rect m1 [expr {$xs - 0.13}] [expr {$ycb + [pad $cross_w]}] [expr {$xs + 0.13}] \
        [expr {$y5 - [pad $load_w] + 0.08}]
    via via1 $xs $y_sb2
    stub $x_po [expr {$y5 + [pad $reset_w]}] $y_sd
    set xs [expr {$x_lp - $side * (($pull_l + 0.38) / 2.0 - 0.13)}]
    if {$net eq "p"} {
        stub $xs [expr {$y5 - [pad $pull_w]}] $y_gb1
        on gate_b_n $xs
    } else {
        # as long as its mirror image, which runs on to the lower track
        stub $xs [expr {$y5 - [pad $pull_w]}] $y_gb2
        rect m1 [expr {$xs - 0.13}] [expr {$y_gb1 - 0.145}] [expr {$xs + 0.13}] $y_gb2
        on gate_b_p $xs
    }

    via via1 $end [expr {$y5 - 1.0}]
    hwire m2 [expr {$y5 - 1.0}] $end [expr {$side * ($rail_vdd + 0.15)}]
    via via2 [expr {$side * $rail_vdd}] [expr {$y5 - 1.0}]
}
set s5_end [expr {2 * $hx_lp + 2 * $hx_po + 2 * $hx_ld}]

# cross-coupled pair's tracks, all from column to column, so that the two rows are images of each
# other with p and n exchanged
foreach row {a b} {
    foreach net {p n} {
        foreach side {-1 1} {
            on cross_${row}_latch_$net [expr {$side * $col_latch}]
            on cross_${row}_foot_$net [expr {$side * $col_foot}]
            on gate_${row}_$net [expr {$side * $col_latch}]
        }
    }
}
foreach row {a b} y [list $yca $ycb] {
    foreach net {p n} side {-1 1} {
        foreach kind {latch foot} column [list $col_latch $col_foot] {
            set yt [expr {$y + [dict get $offsets ${kind}_$net]}]
            draw_track cross_${row}_${kind}_$net m2 $yt
            via via2 [expr {$side * $column}] $yt
        }
    }
}
foreach track {gate_a_p gate_a_n gate_b_p gate_b_n} y [list $y_ga1 $y_ga2 $y_gb2 $y_gb1] \
        side {-1 1 -1 1} {
    draw_track $track m2 $y
    via via2 [expr {$side * $col_latch}] $y
}
foreach side {-1 1} {
    vwire m3 [expr {$side * $col_foot}] [expr {min($y_fp, $y_fn) - 0.15}] [expr {$ycb + 0.405}]
    vwire m3 [expr {$side * $col_latch}] [expr {$y_ga2 - 0.15}] [expr {$y5 + 0.15}]
}

# logic: PMOS row, channel, NMOS row, in columns that share a gate line
# op1 op2 irp rp1 rp2 stp | sdp sp2 sp1 isp; the set and reset sides mirror about the axis.
set y_ph [half_y $out_pw]
set y_nh [tcl::mathfunc::max [half_y $stb_nw] [half_y $nor_nw1] [half_y $out_nw]]
set y_p [expr {$y_sd + 0.5 + $y_ph}]
set t1 [expr {$y_p + $y_ph + 0.2}]
set t2 [expr {$t1 + 0.55}]
set t3 [expr {$t2 + 0.55}]
set t4 [expr {$t3 + 0.55}]
set y_n [expr {$t4 + 0.35 + $y_nh}]
set top [expr {$y_n + $y_nh + 0.5}]
set hx1 [half_x $logic_l 1]
set hx2 [half_x $logic_l 2]

# name, PMOS w, NMOS w, PMOS fingers
set columns [list \
    OP1 $out_pw $out_nw 2 \
    OP2 $out_pw $out_nw 2 \
    IR $inv_pw $inv_nw 1 \
    R1 $nor_pw $nor_nw1 1 \
    R2 $nor_pw $nor_nw2 1 \
    ST $stb_pw $stb_nw 1 \
    SD $dly_pw $dly_nw 1 \
    S2 $nor_pw $nor_nw2 1 \
    S1 $nor_pw $nor_nw1 1 \
    IS $inv_pw $inv_nw 1]
set x_col {}
set x [expr {-4 * 2 * $hx1 - 2 * 2 * $hx2}]
set logic_left $x
foreach {name wp wn nf} $columns {
    set hx [expr {$nf == 2 ? $hx2 : $hx1}]
    set x [expr {$x + $hx}]
    dict set x_col $name $x
    # the set and reset inverters take their latch node from below, through their bottom gate pad
    set open [expr {$name in {IR IS} ? {gtc 0 gbc 0} : {gtc 0}}]
    fet P$name pmos $x $y_p $wp $logic_l $nf {*}$open set_y_to_guard [guard_y $wp $y_ph]
    if {$nf == 2} {
        fet N$name nmos $x $y_n $wn $logic_l 1 gbc 0 set_y_to_guard [guard_y $wn $y_nh] \
            set_x_to_guard [guard_x $logic_l 1 $hx2]
    } else {
        fet N$name nmos $x $y_n $wn $logic_l 1 gbc 0 set_y_to_guard [guard_y $wn $y_nh]
    }
    rect m1 [expr {$x - 0.13}] [expr {$y_p + [pad $wp] - 0.08}] [expr {$x + 0.13}] [expr {$y_n - [pad $wn] + 0.08}]
    dict set x_col ${name}_wp $wp
    dict set x_col ${name}_wn $wn
    set x [expr {$x + $hx}]
}
set logic_right $x

proc col {name} { global x_col; dict get $x_col $name }
proc left {name} { expr {[col $name] - ($::logic_l + 0.38) / 2.0} }
proc right {name} { expr {[col $name] + ($::logic_l + 0.38) / 2.0} }

# sources to the rings
foreach {name p_side n_side} {IR left left R1 left left R2 {} left ST left left SD left left \
        S2 {} right S1 right right IS right right} {
    foreach row {p n} sidekey [list $p_side $n_side] {
        if {$sidekey eq ""} continue
        set y [expr {$row eq "p" ? $y_p : $y_n}]
        set w [dict get $x_col ${name}_w$row]
        if {$sidekey eq "left"} {
            bridge [left $name] [expr {[col $name] - $hx1}] $y $w
        } else {
            bridge [right $name] [expr {[col $name] + $hx1}] $y $w
        }
    }
}
foreach i {0 2} {
    bridge [strip [col OP1] $logic_l 2 $i] [expr {[col OP1] + ($i - 1) * $hx2}] $y_p $out_pw
}
bridge [left OP1] [expr {[col OP1] - $hx2}] $y_n $out_nw
bridge [right OP2] [expr {[col OP2] + $hx2}] $y_n $out_nw

# outputs: PMOS and NMOS drains joined by one metal3 line
proc output {x y1 y2} {
    stack $x $y1 {via1 via2}
    stack $x $y2 {via1 via2}
    vwire m3 $x [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}] 0.29
}
output [right IR] $y_p $y_n
output [right R2] $y_p $y_n
output [right ST] $y_p $y_n
output [left S2] $y_p $y_n
output [left IS] $y_p $y_n
# strobe_d continues down to the latch resets
stack [right SD] $y_p {via1 via2}
stack [right SD] $y_n {via1 via2}
vwire m3 [right SD] [expr {$y_sd - 0.15}] [expr {$y_n + 0.25}] 0.29
via via2 [right SD] $y_sd
hwire m2 $y_sd [expr {-$hx_lp * 2 - $hx_po - 0.15}] [expr {$hx_lp * 2 + $hx_po + 0.15}]

# series nodes of the NOR latch on metal2 across the shared ring
foreach {a b y} [list [right R1] [left R2] $y_p [left S1] [right S2] $y_p \
        [right R1] [right R2] $y_n [left S1] [left S2] $y_n] {
    via via1 $a $y h
    via via1 $b $y h
    hwire m2 $y [expr {min($a, $b) - 0.145}] [expr {max($a, $b) + 0.145}]
}

# output NOR: comp_mid between the PMOS pairs, comp on metal3 to the top edge
set y_mid [expr {$y_p - 0.5}]
foreach x [list [strip [col OP1] $logic_l 2 1] [strip [col OP2] $logic_l 2 0] [strip [col OP2] $logic_l 2 2]] {
    via via1 $x $y_mid
}
hwire m2 $y_mid [expr {[col OP1] - 0.145}] [expr {[strip [col OP2] $logic_l 2 2] + 0.145}]
stack [col OP2] [expr {$y_p + 0.5}] {via1 via2}
vwire m3 [col OP2] [expr {$y_p + 0.25}] $top 0.29
via via1 [right OP1] $y_n h
via via1 [left OP2] $y_n h
via via2 [col OP2] $y_n h
hwire m2 $y_n [expr {[right OP1] - 0.145}] [expr {[col OP2] + 0.145}]

# latch nodes up from the row below to the set and reset inverters
foreach name {IR IS} {
    set x [expr {[col $name] + 0.1 * [sign [col $name]]}]
    stub $x [expr {$y_p - [pad $inv_pw]}] $y5
}

# channel tracks
# t1 q_b, t2 q, t3 reset, strobe_b and set, t4 strobe
foreach {x y type} [list \
        [col OP1] $t1 via1  [col R2] $t1 via1  [left S2] $t1 via2 \
        [right R2] $t2 via2  [col S2] $t2 via1 \
        [col OP2] $t3 via1  [right IR] $t3 via2  [col R1] $t3 via1 \
        [right ST] $t3 via2  [col SD] $t3 via1 \
        [col S1] $t3 via1  [left IS] $t3 via2 \
        [col ST] $t4 via1] {
    via $type $x $y [expr {$type eq "via1" ? "v" : "h"}]
}
hwire m2 $t1 [expr {[col OP1] - 0.15}] [expr {[left S2] + 0.15}]
hwire m2 $t2 [expr {[right R2] - 0.15}] [expr {[col S2] + 0.15}]
hwire m2 $t3 [expr {[col OP2] - 0.15}] [expr {[col R1] + 0.15}]
hwire m2 $t3 [expr {[right ST] - 0.15}] [expr {[col SD] + 0.15}]
# set runs on past the inverter's gate as reset does on its side
hwire m2 $t3 [expr {[col S1] - 0.15}] [expr {-[col OP2] + 0.15}]

# strobe in from the top edge, strobe_b down the axis on metal4 to the tail
set x_strobe [expr {[col ST] - 0.635}]
via via2 $x_strobe $t4 h
hwire m2 $t4 [expr {$x_strobe - 0.15}] [expr {[col ST] + 0.15}]
vwire m3 $x_strobe [expr {$t4 - 0.15}] $top 0.29
stack 0 $t3 {via2 via3}
vwire m4 0 [expr {$y_strobe_b - 0.15}] [expr {$t3 + 0.15}]

# logic rings to the rails
via via1 $logic_left [expr {$y_p - 1.0}]
hwire m2 [expr {$y_p - 1.0}] $logic_left [expr {-$rail_vdd - 0.15}]
via via2 [expr {-$rail_vdd}] [expr {$y_p - 1.0}]
via via1 $logic_right [expr {$y_p - 1.0}]
hwire m2 [expr {$y_p - 1.0}] $logic_right [expr {$rail_vdd + 0.15}]
via via2 $rail_vdd [expr {$y_p - 1.0}]
via via1 $logic_left [expr {$y_n + 1.0}]
hwire m2 [expr {$y_n + 1.0}] $logic_left [expr {-$rail_vss - 0.15}]
via via2 [expr {-$rail_vss}] [expr {$y_n + 1.0}]
via via1 $logic_right [expr {$y_n + 1.0}]
hwire m2 [expr {$y_n + 1.0}] $logic_right [expr {$rail_vss + 0.15}]
via via2 $rail_vss [expr {$y_n + 1.0}]

# one n-well from the latch PMOS row to the logic PMOS row
rect nwell [expr {-$s5_end - 0.46}] [expr {$y5 + $y_half}] [expr {$s5_end + 0.46}] [expr {$y_p - $y_ph}]

# rails
foreach side {-1 1} {
    vwire m3 [expr {$side * $rail_vdd}] 0 $top 0.6
    vwire m3 [expr {$side * $rail_vss}] 0 $top 0.6
}

# matched devices and the differential nets kept free of fill
nofill [expr {-$edge}] 0 $edge [grid [expr {$y5 + $y_half}]]

# ports
pin inp    m3 [expr {-$col_input}] 0.2
pin inn    m3 $col_input 0.2
pin strobe m3 $x_strobe [expr {$top - 0.2}]
pin comp   m3 [col OP2] [expr {$top - 0.2}]
pin vdd    m3 $rail_vdd [expr {$top / 2}]
pin vss    m3 [expr {-$rail_vss}] [expr {$top / 2}]

gds write awasub_latch
quit -noprompt
