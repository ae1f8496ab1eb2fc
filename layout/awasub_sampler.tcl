# awasub_sampler layout: terminations, track switches and sampling capacitors

drc off
snap internal
load awasub_sampler

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

proc pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# device cells
# Guard rings come from our own ring around the group, so the devices have none.
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 5 \
    guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 7.85 l 7.85]
set res [magic::gencell_makecell sg13g2::rppd w 4 l 0.5 bar 0]

load awasub_sampler

# switch row
# M1 (A) and M2 (B) as A B B A, each device as two nf 5 halves, dummies at the ends
set row {MD1 -9.0 MD2 9.0 M1A -5.4 M2A -1.8 M2B 1.8 M1B 5.4}
foreach {name x} $row {
    place $nmos X$name $x 0
}

# source and drain strips of an nf 5 device, pin side and sampling side
set pin_strips {-1.275 -0.255 0.765}
set cs_strips {-0.765 0.255 1.275}

foreach {name x} $row {
    # bar to sp or sn above the channel
    rect metal2 [expr {$x - 1.405}] 0.35 [expr {$x + 1.405}] 0.75
    if {[string match MD* $name]} {
        set strips [concat $pin_strips $cs_strips]
    } else {
        set strips $cs_strips
    }
    foreach s $strips {
        rect via1 [expr {$x + $s - 0.1}] 0.45 [expr {$x + $s + 0.1}] 0.65
    }

    # gate strap below the channel, widened for its via row
    rect metal1 [expr {$x - 1.275}] -1.62 [expr {$x + 1.275}] -1.14
    rect metal2 [expr {$x - 1.275}] -1.62 [expr {$x + 1.275}] -1.28
    rect via1 [expr {$x - 1.2}] -1.55 [expr {$x + 1.2}] -1.35

    if {[string match MD* $name]} {
        # dummy gate goes down on metal3 to trk_b, across the trk line
        rect via2 [expr {$x - 0.25}] -1.55 [expr {$x + 0.25}] -1.35
        rect metal3 [expr {$x - 0.3}] -4.6 [expr {$x + 0.3}] -1.28
        rect via2 [expr {$x - 0.25}] -4.5 [expr {$x + 0.25}] -4.3
    } else {
        # pin-side bar and its drop on metal3
        rect metal2 [expr {$x - 1.405}] -0.75 [expr {$x + 1.405}] -0.35
        foreach s $pin_strips {
            rect via1 [expr {$x + $s - 0.1}] -0.65 [expr {$x + $s + 0.1}] -0.45
        }
        rect via2 [expr {$x - 0.1}] -0.65 [expr {$x + 0.1}] -0.45
        # gate straight down to the trk line
        rect metal2 [expr {$x - 1.275}] -2.6 [expr {$x + 1.275}] -1.28
    }
}

# guard ring around the switches, tied to vss
# The kit's helper centres the ring on the box; its sizes are between contact centres.
box values 0um -0.125um 0um -0.125um
sg13g2::guard_ring 22.6 4.35 [dict merge $sg13g2::ruleset \
    [dict create plus_diff_type psd plus_contact_type psc sub_type psub]]

# clock lines
# trk is wide because its falling edge is the sampling instant. Both clocks stay
# south of the switches, so they never cross sp or sn.
rect metal2 -23.0 -3.6 6.8 -2.6
rect metal2 -9.6 -4.6 23.0 -4.2

# pin-side drops and buses
# rfp runs on the upper bus and rfn on the lower one, so the M2 drops are the longer ones, and
# rfn's bus runs 0.65 um past the mirror of rfp's. Both make up for the M1 drops, which sit beside
# the dummy gate drops and the termination rings.
foreach {name x} {M1A -5.4 M1B 5.4} {
    rect metal3 [expr {$x - 0.25}] -6.0 [expr {$x + 0.25}] -0.35
    rect via3 [expr {$x - 0.2}] -5.85 [expr {$x + 0.2}] -5.65
}
foreach {name x} {M2A -1.8 M2B 1.8} {
    rect metal3 [expr {$x - 0.25}] -7.2 [expr {$x + 0.25}] -0.35
    rect via3 [expr {$x - 0.2}] -7.05 [expr {$x + 0.2}] -6.85
}
rect metal4 -7.75 -6.0 5.65 -5.5
rect metal4 -6.3 -7.2 7.75 -6.7

# terminations, mirrored about the axis
place $res XRTP -7.5 -9.2
place $res XRTN 7.5 -9.2

# Magic writes rppd without EXTBlock (111/0), which the extraction needs to see a
# resistor, so we add it as a mask hint over each body: poly plus 0.18 um (Rppd.d).
set hints {}
foreach x {-7.5 7.5} {
    foreach v [list [expr {$x - 2.18}] -10.06 [expr {$x + 2.18}] -8.34] {
        lappend hints ${v}um
    }
}
property MASKHINTS_EXTBLOCK $hints

# resistor guard rings to the switch ring
rect metal1 -10.14 -8.0 -9.84 -2.3
rect metal1 9.84 -8.0 10.14 -2.3

# top terminals to the pins, both up to the upper bus so that they match
rect metal3 -7.75 -11.0 -7.25 -5.5
rect via3 -7.7 -5.85 -7.3 -5.65
rect via2 -7.7 -8.81 -7.3 -8.61
rect metal3 7.25 -11.0 7.75 -5.5
rect via3 7.3 -7.05 7.7 -6.85
rect via2 7.3 -8.81 7.7 -8.61

# bottom terminals joined on the axis
rect metal2 -9.43 -9.895 9.43 -9.525
rect metal2 -0.3 -11.0 0.3 -9.525

# sampling-side drops and buses
# Each bus runs on the lower track on its own trunk's side and on the upper track on the other,
# so sp and sn see the same neighbours. sn steps up at the axis, sp crosses it on metal4.
foreach {name x} {MD1 -9.0 M1A -5.4 M2B 1.8 MD2 9.0} {
    rect metal2 [expr {$x - 0.25}] 0.35 [expr {$x + 0.25}] 3.5
    rect via2 [expr {$x - 0.2}] 3.15 [expr {$x + 0.2}] 3.35
}
foreach {name x} {M2A -1.8 M1B 5.4} {
    rect metal2 [expr {$x - 0.25}] 0.35 [expr {$x + 0.25}] 4.6
    rect via2 [expr {$x - 0.2}] 4.25 [expr {$x + 0.2}] 4.45
}
rect metal3 -23.0 3.0 -0.7 3.5
rect metal3 0.7 4.1 5.65 4.6
rect metal3 -5.65 4.1 0.25 4.6
rect metal3 -0.25 3.0 0.25 4.6
rect metal3 -0.25 3.0 23.0 3.5
rect via3 -1.15 3.05 -0.75 3.45
rect via3 0.75 4.15 1.15 4.55
rect metal4 -1.2 3.0 1.2 3.5
rect metal4 0.7 3.0 1.2 4.6

# sampling capacitors, A B B A over B A A B (A on sp, B on sn)
# Each net has one TopMetal2 bar on the outer edge of the array and one on the
# inner edge of a row. Each bar reaches only the caps it serves, which still gives
# sp and sn the same total length.
# row centre, nets left to right, then each bar's bottom edge and span
set cap_rows {
    19.3 {sp sn sn sp} 21.05 {-23.0 15.35} 15.55 {-5.75 23.0}
    9.7 {sn sp sp sn} 11.45 {-23.0 5.75} 5.95 {-15.35 23.0}
}
set cap_columns {-14.4 -4.8 4.8 14.4}
set index 0
foreach {y nets sp_low sp_span sn_low sn_span} $cap_rows {
    foreach x $cap_columns net $nets {
        incr index
        place $cap XCS$index $x $y
        set low [expr {$net eq "sp" ? $sp_low : $sn_low}]
        rect via6 [expr {$x - 0.95}] [expr {$low + 0.05}] [expr {$x + 0.95}] [expr {$low + 1.95}]
    }
    rect metal7 [lindex $sp_span 0] $sp_low [lindex $sp_span 1] [expr {$sp_low + 2.0}]
    rect metal7 [lindex $sn_span 0] $sn_low [lindex $sn_span 1] [expr {$sn_low + 2.0}]
}

# bottom plates on one vss plane
rect metal5 -18.925 5.175 18.925 23.825

# sp and sn trunks, down to the buses
foreach x {-22.0 22.0} {
    rect metal7 [expr {$x - 1.0}] 2.5 [expr {$x + 1.0}] 25.5
    rect metal3 [expr {$x - 1.0}] 2.5 [expr {$x + 1.0}] 4.6
    rect metal4 [expr {$x - 1.0}] 2.5 [expr {$x + 1.0}] 4.6
    rect metal5 [expr {$x - 1.0}] 2.5 [expr {$x + 1.0}] 4.6
    rect metal6 [expr {$x - 1.0}] 2.5 [expr {$x + 1.0}] 4.6
    rect via3 [expr {$x - 0.6}] 2.95 [expr {$x + 0.6}] 4.15
    rect via4 [expr {$x - 0.6}] 2.95 [expr {$x + 0.6}] 4.15
    rect via5 [expr {$x - 0.6}] 2.95 [expr {$x + 0.6}] 4.15
    rect via6 [expr {$x - 0.95}] 2.6 [expr {$x + 0.95}] 4.5
}

# vss from the guard ring to the plane, one stack a side
foreach x {-11.05 11.05} {
    rect metal1 [expr {$x - 0.45}] 1.7 [expr {$x + 0.45}] 2.6
    rect metal2 [expr {$x - 0.45}] 1.7 [expr {$x + 0.45}] 2.6
    rect metal3 [expr {$x - 0.45}] 1.7 [expr {$x + 0.45}] 2.6
    rect metal4 [expr {$x - 0.45}] 1.7 [expr {$x + 0.45}] 2.6
    rect metal5 [expr {$x - 0.45}] 1.7 [expr {$x + 0.45}] 5.175
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 0.25}] 1.9 [expr {$x + 0.25}] 2.4
    }
}

# ports
pin rfp 1 metal3 -7.75 -11.0 -7.25 -10.5
pin rfn 2 metal3 7.25 -11.0 7.75 -10.5
pin vcm 3 metal2 -0.3 -11.0 0.3 -10.5
pin trk 4 metal2 -23.0 -3.6 -22.0 -2.6
pin trk_b 5 metal2 22.0 -4.6 23.0 -4.2
pin sp 6 metal7 -23.0 24.5 -21.0 25.5
pin sn 7 metal7 21.0 24.5 23.0 25.5
pin vss 8 metal5 -1.0 22.825 1.0 23.825

# Magic's own DRC count, for the log
select top cell
drc on
drc catchup
drc count total
# fill exclusion, written for scripts/nofill.py
# The switch row, cs and the sp and sn routes fill the whole leaf, so one box covers it
set nofill [open awasub_sampler.nofill w]
puts $nofill "-23.0 -11.0 23.0 25.5"
close $nofill

gds write awasub_sampler
quit -noprompt
