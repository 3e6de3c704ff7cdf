# ============================================================================
# ztc_core.tcl: layout of the double-ZTC core
# ============================================================================
# Rows of the kit's device cells. Every terminal drops on metal2 into the routing channel beside
# its row, metal3 tracks run along the channels, and metal2 spines at the left join the channels
# of one net. Unit order in each row is set by the tables below.

# Start from an empty cell: a stale ztc_core.mag would bring back old devices
drc off
snap internal
file delete -force ztc_core.mag
load ztc_core -silent

# ---- geometry --------------------------------------------------------------
set track_pitch  1.0
set spine_pitch  1.0
set spine_left   2.0
set body_left    24.0

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc label_on {layer x1 y1 x2 y2 name is_port} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    if {$is_port} {
        port make
    }
}

# ---- devices ---------------------------------------------------------------
# A device cell is placed by its centre; its size follows the kit cell's fixed box.
proc device {name type cx cy args} {
    array set p $args
    switch -glob $type {
        pfet*   { set width [expr {$p(l) + 0.94}]; set height [expr {$p(w) + 1.0}] }
        nfet*   { set width [expr {$p(l) + 0.58}]; set height [expr {$p(w) + 0.88}] }
        res*    { set width 0.35; set height [expr {$p(l) + 4.16}] }
        default { error "no size for $type" }
    }
    if {$type eq "nfet_g5v0d10v5" && [info exists p(nf)] && $p(nf) > 1} {
        set width [expr {$p(nf) * 0.79 + 0.29}]
    }
    set x1 [grid [expr {$cx - $width / 2.0}]]
    set y1 [grid [expr {$cy - $height / 2.0}]]
    box ${x1}um ${y1}um ${x1}um ${y1}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set b [box values]
    set got_x [expr {([lindex $b 0] + [lindex $b 2]) * 0.0025}]
    set got_y [expr {([lindex $b 1] + [lindex $b 3]) * 0.0025}]
    if {abs($got_x - $cx) > 0.003 || abs($got_y - $cy) > 0.003} {
        puts "PLACE $name: centre $got_x $got_y, meant $cx $cy"
    }
    return [list $got_x $got_y]
}

# ---- terminals -------------------------------------------------------------
# A terminal is a via1 at (x, y) whose metal2 runs to a channel: {x y channel net}.
set terminals {}

proc drop {x y channel net} {
    global terminals
    lappend terminals [list [grid $x] [grid $y] $channel $net]
}

# MOS of one finger: source strip left, drain strip right, gate strips above and below.
# side: where each terminal's via sits ("top" near the upper end of its strip, "mid", "bot").
proc mos_terms {centre w l nets channel {sd_at mid} {gate_at top}} {
    lassign $centre cx cy
    lassign $nets source gate drain
    set dx [expr {$l / 2.0 + 0.145}]
    switch $sd_at {
        top { set y [expr {$cy + $w / 2.0 - 0.2}] }
        bot { set y [expr {$cy - $w / 2.0 + 0.2}] }
        default { set y $cy }
    }
    if {$w < 0.6} { set y $cy }
    if {$source ne ""} { drop [expr {$cx - $dx}] $y $channel $source }
    if {$drain ne ""}  { drop [expr {$cx + $dx}] $y $channel $drain }
    set gy [expr {$w / 2.0 + 0.275}]
    if {$gate_at eq "bot"} { set gy [expr {-$gy}] }
    if {$gate ne ""} { drop $cx [expr {$cy + $gy}] $channel $gate }
}

# ---- guard rings -----------------------------------------------------------
# Ring of tap on its centre line; a tap point joins it to a channel.
# The kit's ring draws its diffusion 0.17 um wide; widen it to 0.6 um, so that the thick-oxide
# marker that grows from it is never a sliver.
proc ring {x1 y1 x2 y2 contact diffusion} {
    rect $diffusion [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y1 + 0.3}]
    rect $diffusion [expr {$x1 - 0.3}] [expr {$y2 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect $diffusion [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x1 + 0.3}] [expr {$y2 + 0.3}]
    rect $diffusion [expr {$x2 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::guard_ring_draw $contact $diffusion
}

# Tap column across a ring, for latch-up distance inside tall rows
proc tap_column {x y1 y2 contact diffusion} {
    rect $diffusion [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect locali     [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect $contact   [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
}

proc ring_tap {x y channel net} {
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    drop $x $y $channel $net
}

# ============================================================================
# Floor plan
# ============================================================================
# Bottom to top: channel rb, row R (resistor, RSEL switches, M2), channel rt, row N (M1 and the
# start-up NMOS), channels ml and mu, rows Q and P (PMOS mirror, start-up PMOS column), channel
# top, the compensation capacitor with Ms at its right.
set tracks(rb)  8
set tracks(rt)  10
set tracks(ml)  6
set tracks(mu)  11
set tracks(top) 5

# Channel bottoms and row centres, upward
set y 0.0
set channel_bottom(rb) [expr {$y + 1.0}]
set y [expr {$y + $tracks(rb) * $track_pitch + 2.0}]
set row_r_bottom $y
set row_r_centre [expr {$y + 7.5}]
set y [expr {$y + 15.0}]
set channel_bottom(rt) [expr {$y + 1.0}]
set y [expr {$y + $tracks(rt) * $track_pitch + 2.0}]
set row_n_bottom $y
set row_n_top    [expr {$y + 7.0}]
set y [expr {$row_n_top + 0.0}]
set channel_bottom(ml) [expr {$y + 1.0}]
set y [expr {$y + $tracks(ml) * $track_pitch + 1.0}]
set channel_bottom(mu) [expr {$y + 1.0}]
set y [expr {$y + $tracks(mu) * $track_pitch + 2.0}]
set row_pq_bottom $y
set row_q_centre [expr {$y + 3.0 + 4.5}]
set row_p_centre [expr {$row_q_centre + 9.0 + 2.0}]
set y [expr {$row_p_centre + 4.5 + 3.0}]
set row_pq_top $y
set channel_bottom(top) [expr {$y + 1.0}]
set y [expr {$y + $tracks(top) * $track_pitch + 2.0}]
set cap_bottom $y

# ============================================================================
# PMOS mirror: rows P (mirror units) and Q (cascodes), one n-well
# ============================================================================
# The M1 (1), R-M2 (2) and Ms (S) units interdigitate on one centroid, 1 2 1 2 S 2 1 2 1, with
# dummies at both ends; the other copies sit beside them. Each cascode sits under its unit.
set unit_w  8
set unit_l  4
set pitch_p 6.0
# unit, cascode, the node between them, the cascode's drain
set p_order {
    {PO  QO  CO  IBOUT}
    {PB1 QB1 CB1 IB1}
    {PB2 QB2 CB2 IB2}
    {DUM DUM {}  {}}
    {P1A Q1A C1A VREF5}
    {P2A Q2A C2A N2}
    {P1B Q1B C1B VREF5}
    {P2B Q2B C2B N2}
    {PS  QS  CS  VSENSE}
    {P2C Q2C C2C N2}
    {P1C Q1C C1C VREF5}
    {P2D Q2D C2D N2}
    {P1D Q1D C1D VREF5}
    {DUM DUM {}  {}}
    {PB3 QB3 CB3 IB3}
    {PT1 PCD CT1 {}}
    {PT2 {}  CT2 {}}
    {PT3 {}  CT3 {}}
    {PT4 QT  CT  ITR}
}
set x0 [expr {$body_left + 4.0}]
set index 0
set probe_points {}
foreach entry $p_order {
    lassign $entry p q node out
    set cx [expr {$x0 + $index * $pitch_p + $unit_l / 2.0 + 0.47}]
    set dx [expr {$unit_l / 2.0 + 0.145}]
    set p_centre [device X$p$index pfet_g5v0d10v5 $cx $row_p_centre w $unit_w l $unit_l nf 1 guard 0]
    set q_centre ""
    if {$q ne "" && $q ne "PCD"} {
        set q_centre [device XQ$q$index pfet_g5v0d10v5 $cx $row_q_centre w $unit_w l $unit_l nf 1 guard 0]
    }
    if {$p eq "DUM"} {
        mos_terms $p_centre $unit_w $unit_l {VDDA VDDA VDDA} top top top
        mos_terms $q_centre $unit_w $unit_l {VDDA VDDA VDDA} mu bot bot
    } elseif {[string match PT* $p]} {
        # Trim reference: four units in series, drain to the next source on metal1
        set source [expr {$index == 15 ? "VDDA" : ""}]
        mos_terms $p_centre $unit_w $unit_l [list $source PG ""] top top top
        if {$p ne "PT4"} {
            set ym [lindex $p_centre 1]
            rect metal1 [expr {$cx + $dx}] [expr {$ym - 0.5}] [expr {$cx + $pitch_p - $dx}] [expr {$ym + 0.5}]
        }
    } else {
        mos_terms $p_centre $unit_w $unit_l {VDDA PG ""} top top top
    }
    if {$q_centre ne "" && $p ne "DUM"} {
        # Unit drain down to its cascode on metal2
        set y_p [expr {$row_p_centre - $unit_w / 2.0 + 0.2}]
        set y_q [expr {$row_q_centre + $unit_w / 2.0 - 0.2}]
        via1 [expr {$cx + $dx}] $y_p
        via1 [expr {$cx + $dx}] $y_q
        rect metal2 [expr {$cx + $dx - 0.13}] $y_q [expr {$cx + $dx + 0.13}] $y_p
        mos_terms $q_centre $unit_w $unit_l [list $out PCAS ""] mu bot bot
        if {$node in {C1A C2A}} {
            lappend probe_points [list $node [expr {$cx + $dx}] [expr {($y_p + $y_q) / 2.0}]]
        }
    }
    if {$q eq "PCD"} {
        # Cascode bias diode, W 1 L 4
        set c [device XPCD pfet_g5v0d10v5 $cx $row_q_centre w 1 l 4 nf 1 guard 0]
        mos_terms $c 1 4 {VDDA PCAS PCAS} mu mid bot
    }
    incr index
}
set p_right [expr {$x0 + $index * $pitch_p}]

# Start-up PMOS: ten W 0.42 L 20 in series, a column right of the mirror, first at the top.
# Drains join the next source on metal1 outside the strips, alternately right and left.
set sup_cx  [expr {$p_right + 2.0 + 10.47}]
set sup_top [expr {$row_p_centre + 4.0}]
set sup_dx  10.145
for {set k 1} {$k <= 10} {incr k} {
    set cy [expr {$sup_top - ($k - 1) * 2.0}]
    set c [device XSUP$k pfet_g5v0d10v5 $sup_cx $cy w 0.42 l 20 nf 1 guard 0]
    set gy [expr {$cy + 0.485}]
    via1 $sup_cx $gy
    if {$k < 10} {
        set side [expr {$k % 2 == 1 ? 1 : -1}]
        set xs [expr {$sup_cx + $side * $sup_dx}]
        set xo [expr {$sup_cx + $side * ($sup_dx + 0.75)}]
        set xa [expr {min($xs, $xo)}]
        set xb [expr {max($xs, $xo)}]
        rect metal1 $xa [expr {$cy - 0.1}] $xb [expr {$cy + 0.1}]
        rect metal1 $xa [expr {$cy - 2.1}] $xb [expr {$cy - 1.9}]
        rect metal1 [expr {$xo - 0.15}] [expr {$cy - 2.1}] [expr {$xo + 0.15}] [expr {$cy + 0.1}]
    }
}
drop [expr {$sup_cx - $sup_dx}] $sup_top top VDDA
set sup_bottom [expr {$sup_top - 18.0}]
# SUP10's source is right (even), its drain left: SU
drop [expr {$sup_cx - $sup_dx}] $sup_bottom mu SU
# Gates on one metal2 line down to the channel
rect metal2 [expr {$sup_cx - 0.13}] $sup_bottom [expr {$sup_cx + 0.13}] [expr {$sup_top + 0.485}]
drop $sup_cx [expr {$sup_bottom + 0.485}] mu VREF5

# n-well and its tap ring
set well_x1 [expr {$body_left + 1.0}]
set well_x2 [expr {$sup_cx + 12.5}]
rect nwell $well_x1 $row_pq_bottom $well_x2 $row_pq_top
ring [expr {$well_x1 + 0.8}] [expr {$row_pq_bottom + 0.8}] [expr {$well_x2 - 0.8}] [expr {$row_pq_top - 0.8}] mvnsc mvnsd
foreach x [list [expr {$well_x1 + 1.5}] [expr {$well_x2 - 1.5}]] {
    ring_tap $x [expr {$row_pq_top - 0.8}] top VDDA
}

# ============================================================================
# Row N: M1 with the PCAS-bias copy, start-up NMOS; one tap ring
# ============================================================================
# M1's four units are symmetric about NCS, an M1 copy in the middle; dummies at both ends.
# Every device hangs from the row's top edge and drops into channel ml.
set n_top [expr {$row_n_top - 2.0}]
set x [expr {$body_left + 4.0}]
set m1_order {DUM M1A M1B NCS M1C M1D DUM}
set index 0
foreach name $m1_order {
    set cx [expr {$x + 4.29}]
    set c [device XN$name$index nfet_g5v0d10v5 $cx [expr {$n_top - 0.74}] w 0.6 l 8 nf 1 guard 0]
    switch $name {
        DUM     { mos_terms $c 0.6 8 {VSSA VSSA VSSA} ml }
        NCS     { mos_terms $c 0.6 8 {VSSA VREF5 PCAS} ml }
        default { mos_terms $c 0.6 8 {VSSA VREF5 VREF5} ml }
    }
    set x [expr {$x + 10.0}]
    incr index
}

# Start-up NMOS
set x [expr {$x + 2.0}]
set c [device XSUD nfet_g5v0d10v5 [expr {$x + 0.79}] [expr {$n_top - 1.44}] w 2 l 1 nf 1 guard 0]
mos_terms $c 2 1 {VSSA VREF5 SU} ml top
set x [expr {$x + 4.0}]
set c [device XSU nfet_g5v0d10v5 [expr {$x + 4.29}] [expr {$n_top - 0.65}] w 0.42 l 8 nf 1 guard 0]
mos_terms $c 0.42 8 {VSSA SU PG} ml
set x [expr {$x + 10.0}]
set c [device XSU2 nfet_g5v0d10v5 [expr {$x + 4.29}] [expr {$n_top - 0.65}] w 0.42 l 8 nf 1 guard 0]
mos_terms $c 0.42 8 {VSSA SU PCAS} ml
set x [expr {$x + 10.0}]
set n_right [expr {$x + 1.0}]

ring [expr {$body_left + 1.5}] [expr {$row_n_bottom + 1.0}] $n_right [expr {$row_n_top - 0.8}] mvpsc mvpsd
foreach xt [list [expr {$body_left + 3.0}] [expr {$n_right - 1.5}]] {
    ring_tap $xt [expr {$row_n_top - 0.8}] ml VSSA
}

# ============================================================================
# Row R: resistor units, RSEL switches, M2
# ============================================================================
# R is 28 units of 4.47 um: 21 in the main part, then the switched segments of 4, 2 and 1 units
# at its M2 end. Positions 1-28 between dummies at 0 and 29; the switched units sit symmetric
# about the middle. chain lists the positions in the order that the current runs, from N2.
set res_pitch 2.3
set res_l     4.47
set res_x0    [expr {$body_left + 4.0}]
set chain {1 2 3 4 5 6 8 9 11 12 15 17 18 20 21 23 24 25 26 27 28 7 13 16 22 10 19 14}
set node_name(0)  N2
set node_name(21) S2
set node_name(25) S1
set node_name(27) S0
set node_name(28) VREF18
proc res_x {position} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $position * $res_pitch}]
}
for {set position 0} {$position <= 29} {incr position} {
    set c [device XR$position res_high_po_0p35 [res_x $position] $row_r_centre l $res_l guard 0]
}
set res_top [expr {$row_r_centre + 3.5}]
set res_bot [expr {$row_r_centre - 3.5}]
set res_end [expr {$row_r_centre + ($res_l + 4.16) / 2.0 - 0.3}]
foreach position {0 29} {
    drop [res_x $position] $res_top rt VSSA
    drop [res_x $position] $res_bot rb VSSA
}
# Node k lies between chain units k and k+1: on top for even k, below for odd k
for {set k 0} {$k <= 28} {incr k} {
    set net [expr {[info exists node_name($k)] ? $node_name($k) : "RN$k"}]
    set top [expr {$k % 2 == 0}]
    set ends {}
    if {$k > 0}  { lappend ends [lindex $chain [expr {$k - 1}]] }
    if {$k < 28} { lappend ends [lindex $chain $k] }
    if {[llength $ends] == 2 && abs([lindex $ends 0] - [lindex $ends 1]) == 1 && ![info exists node_name($k)]} {
        # Neighbours: metal1 across the heads
        set xa [expr {[res_x [lindex $ends 0]]}]
        set xb [expr {[res_x [lindex $ends 1]]}]
        set ya [expr {$top ? $res_end - 0.15 : 2 * $row_r_centre - $res_end - 0.15}]
        rect metal1 [expr {min($xa, $xb) - 0.125}] $ya [expr {max($xa, $xb) + 0.125}] [expr {$ya + 0.3}]
        continue
    }
    foreach position $ends {
        if {$top} {
            drop [res_x $position] $res_top rt $net
        } else {
            drop [res_x $position] $res_bot rb $net
        }
    }
}

# RSEL switches: W 60 L 0.5 in six fingers; gate on top, the two sides on metal2 bars
set x [expr {[res_x 29] + 4.0}]
foreach {name side_a side_b gate} {SW2 S2 S1 RS2B SW1 S1 S0 RS1B SW0 S0 VREF18 RS0B} {
    set cx [expr {$x + 2.515}]
    set cy $row_r_centre
    set c [device X$name nfet_g5v0d10v5 $cx $cy w 10 l 0.5 nf 6 guard 0]
    rect metal1 [expr {$cx - 2.205}] [expr {$cy + 5.16}] [expr {$cx + 2.205}] [expr {$cy + 5.39}]
    drop $cx [expr {$cy + 5.275}] rt $gate
    # Side a: strips 0 2 4 6, bar above the middle, dropped left of the device
    foreach finger {0 2 4 6} {
        via1 [expr {$cx - 2.37 + $finger * 0.79}] [expr {$cy + 2.5}]
    }
    rect metal2 [expr {$cx - 3.5}] [expr {$cy + 2.35}] [expr {$cx + 2.5}] [expr {$cy + 2.65}]
    rect metal2 [expr {$cx - 3.5}] [expr {$cy - 5.0}] [expr {$cx - 3.2}] [expr {$cy + 2.65}]
    # Side b: strips 1 3 5, bar below the middle
    foreach finger {1 3 5} {
        via1 [expr {$cx - 2.37 + $finger * 0.79}] [expr {$cy - 2.5}]
    }
    rect metal2 [expr {$cx - 1.71}] [expr {$cy - 2.65}] [expr {$cx + 1.71}] [expr {$cy - 2.35}]
    drop [expr {$cx - 3.35}] [expr {$cy - 5.0}] rb $side_a
    drop $cx [expr {$cy - 2.5}] rb $side_b
    set x [expr {$x + 8.0}]
}
set sw_left  [expr {[res_x 29] + 3.0}]
set sw_right [expr {$x + 0.5}]
ring $sw_left [expr {$row_r_bottom + 0.5}] $sw_right [expr {$row_r_bottom + 14.5}] mvpsc mvpsd
ring_tap [expr {$sw_right - 1.5}] [expr {$row_r_bottom + 14.5}] rt VSSA

# M2: four thin units, W 1 L 8, dummies at both ends, in their own tap ring
set m2_left [expr {$sw_right + 3.0}]
set x [expr {$m2_left + 1.5}]
set index 0
foreach name {DUM M2A M2B M2C M2D DUM} {
    set cx [expr {$x + 4.29}]
    set c [device X$name$index nfet_01v8 $cx [expr {$row_r_centre + 4.0}] w 1 l 8 nf 1 guard 0]
    if {$name eq "DUM"} {
        mos_terms $c 1 8 {VSSA VSSA VSSA} rt
    } else {
        mos_terms $c 1 8 {VSSA VREF18 VREF18} rt
    }
    set x [expr {$x + 10.0}]
    incr index
}
set m2_right [expr {$x + 0.5}]
ring $m2_left [expr {$row_r_centre + 1.5}] $m2_right [expr {$row_r_bottom + 14.5}] psc psd
ring_tap [expr {$m2_left + 0.8}] [expr {$row_r_bottom + 14.5}] rt VSSA

# ============================================================================
# Compensation capacitor: eight 25 x 25 um MIM units, PG on top
# ============================================================================
set cap_pitch_x 28.0
set cap_pitch_y 27.0
set cap_x0 [expr {$body_left + 4.0}]
for {set row 0} {$row < 2} {incr row} {
    for {set col 0} {$col < 4} {incr col} {
        set cx [expr {$cap_x0 + $col * $cap_pitch_x + 13.43}]
        set cy [expr {$cap_bottom + 1.0 + $row * $cap_pitch_y + 12.7}]
        box [grid [expr {$cx - 13.43}]]um [grid [expr {$cy - 12.7}]]um [grid [expr {$cx - 13.43}]]um [grid [expr {$cy - 12.7}]]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC$row$col w 25 l 25
        set cap_centre($row,$col) [list $cx $cy]
    }
}
set cap_x1 $cap_x0
set cap_x2 [expr {$cap_x0 + 3 * $cap_pitch_x + 26.86}]
set cap_y1 [expr {$cap_bottom + 1.0}]
set cap_y2 [expr {$cap_y1 + $cap_pitch_y + 25.4}]
# Bottom plates: one sheet of metal3, down to the VDDA track (the channel's upper one)
rect metal3 $cap_x1 $cap_y1 $cap_x2 $cap_y2
# Top plates: metal4 up each column and down to the PG track
for {set col 0} {$col < 4} {incr col} {
    lassign $cap_centre(0,$col) cx cy
    rect metal4 [expr {$cx - 4.0}] [expr {$channel_bottom(top) - 0.5}] [expr {$cx + 2.0}] [expr {$cy + $cap_pitch_y}]
    lappend cap_drops [expr {$cx - 1.0}]
}

# ============================================================================
# Ms: four units of W 40 L 4 right of the capacitor, dummies at both ends
# ============================================================================
# Ms stands on channel top and drops into it. Tap columns between its units keep every
# diffusion within 15 um of a tap.
set ms_left   [expr {$cap_x2 + 2.5}]
set ms_bottom [expr {$cap_bottom + 1.0}]
set x [expr {$ms_left + 1.5}]
set index 0
set ms_taps {}
foreach name {DUM MSA MSB MSC MSD DUM} {
    set cx [expr {$x + 2.29}]
    set c [device XS$name$index nfet_g5v0d10v5 $cx [expr {$ms_bottom + 20.44}] w 40 l 4 nf 1 guard 0]
    if {$name eq "DUM"} {
        mos_terms $c 40 4 {VSSA VSSA VSSA} top bot bot
    } else {
        mos_terms $c 40 4 {VSSA VSENSE VSENSE} top bot bot
    }
    if {$index < 5} {
        lappend ms_taps [expr {$x + 4.58 + 0.96}]
    }
    set x [expr {$x + 6.5}]
    incr index
}
set ms_right [expr {$x - 0.5}]
set ms_ring_bottom [expr {$cap_bottom - 0.2}]
set ms_ring_top    [expr {$ms_bottom + 40.88 + 1.2}]
ring $ms_left $ms_ring_bottom $ms_right $ms_ring_top mvpsc mvpsd
foreach xt $ms_taps {
    tap_column $xt $ms_ring_bottom $ms_ring_top mvpsc mvpsd
}
foreach xt [list [expr {$ms_left + 0.8}] [expr {$ms_right - 0.8}]] {
    ring_tap $xt $ms_ring_bottom top VSSA
}

# ============================================================================
# Tracks and spines
# ============================================================================
# Tracks of a channel are packed from the left edge: a net takes the lowest free track that it
# fits in. A net in several channels gets a metal2 spine at the left edge.
set fixed_track(top,VDDA) 4
set fixed_track(top,PG)   3
# N2 is the loop's fast node: its track lies at the channel's edge, beside VREF5 alone
set fixed_track(mu,N2)    0
set fixed_track(mu,VREF5) 1

foreach t $terminals {
    lassign $t x y channel net
    lappend channel_nets($channel,$net) $x
    set in_channel($net,$channel) 1
}
foreach {net} {VDDA PG} { lappend channel_nets(top,$net) }
set spine_nets {}
foreach key [array names in_channel] {
    set net [lindex [split $key ,] 0]
    if {[lsearch $spine_nets $net] < 0} {
        set count [llength [array names in_channel $net,*]]
        if {$count > 1} { lappend spine_nets $net }
    }
}
# Spine order, left to right: N2 sits next to the body and beside VREF5 only
set spine_order {VSSA VDDA PG SU PCAS VSENSE VREF18 VREF5 N2}
set spine_nets [concat [lmap net $spine_order {expr {$net in $spine_nets ? $net : [continue]}}] \
                       [lsort [lmap net $spine_nets {expr {$net in $spine_order ? [continue] : $net}}]]]
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {$spine_left + $index * $spine_pitch}]
    incr index
}

proc track_y {channel track} {
    global channel_bottom track_pitch
    return [expr {$channel_bottom($channel) + 0.5 + $track * $track_pitch}]
}

foreach key [lsort [array names channel_nets]] {
    lassign [split $key ,] channel net
    set xs $channel_nets($key)
    if {$channel eq "top"} {
        lappend xs $body_left [expr {$cap_x2}]
    }
    if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
    set span($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
# Left-edge packing, longest first within a channel
foreach channel {rb rt ml mu top} {
    set keys [lsort -command {apply {{a b} {
        global span
        return [expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}]
    }}} [array names span $channel,*]]
    set ends {}
    for {set k 0} {$k < $tracks($channel)} {incr k} { lappend ends -1e9 }
    foreach key [array names fixed_track $channel,*] {
        lset ends $fixed_track($key) 1e9
    }
    foreach key $keys {
        lassign $span($key) x1 x2
        if {[info exists fixed_track($key)]} {
            set track_of($key) $fixed_track($key)
            continue
        }
        set found -1
        for {set k 0} {$k < $tracks($channel)} {incr k} {
            if {[lindex $ends $k] < $x1 - 1.0} { set found $k; break }
        }
        if {$found < 0} { error "channel $channel is full at $key" }
        set track_of($key) $found
        lset ends $found $x2
    }
}

# Draw: drops, tracks, spines
foreach t $terminals {
    lassign $t x y channel net
    set ty [track_y $channel $track_of($channel,$net)]
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
    via2 $x $ty
}
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) x1 x2
    set ty [track_y $channel $track_of($key)]
    rect metal3 [expr {$x1 - 0.25}] [expr {$ty - 0.25}] [expr {$x2 + 0.25}] [expr {$ty + 0.25}]
    lappend track_list($net) $ty
}
foreach net $spine_nets {
    set ys $track_list($net)
    set x $spine_x($net)
    rect metal2 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    foreach ty $ys { via2 $x $ty }
}

# Capacitor: bottom sheet down to the VDDA track, top plates to the PG track
set vdda_y [track_y top $track_of(top,VDDA)]
set pg_y   [track_y top $track_of(top,PG)]
rect metal3 $cap_x1 [expr {$vdda_y - 0.3}] $cap_x2 $cap_y1
foreach x $cap_drops { via3 $x $pg_y }

# Terminal check: drops of different nets must not share a column in one channel
foreach a $terminals {
    foreach b $terminals {
        lassign $a xa ya ca na
        lassign $b xb yb cb nb
        if {$ca eq $cb && $na ne $nb && abs($xa - $xb) < 0.6} {
            set ta [track_y $ca $track_of($ca,$na)]
            set tb [track_y $cb $track_of($cb,$nb)]
            if {!(max($ya, $ta) < min($yb, $tb) - 0.6 || max($yb, $tb) < min($ya, $ta) - 0.6)} {
                puts "CLASH $a $b"
            }
        }
    }
}

# ============================================================================
# Labels
# ============================================================================
set ports {VDDA VSSA PG N2 VREF5 VREF18 VSENSE IBOUT IB1 IB2 IB3 ITR RS0B RS1B RS2B}
foreach net $ports {
    set keys [array names span *,$net]
    set key [lindex [lsort $keys] 0]
    lassign $span($key) x1 x2
    set ty [track_y [lindex [split $key ,] 0] $track_of($key)]
    label_on metal3 [expr {$x2 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}] $net 1
}
# Unused RSEL bits: pads below the rb channel
set x [expr {$body_left + 10.0}]
foreach net {RS0 RS1 RS2} {
    rect metal3 $x 0.0 [expr {$x + 1.0}] 0.6
    label_on metal3 $x 0.0 [expr {$x + 1.0}] 0.6 $net 1
    set x [expr {$x + 3.0}]
}
# Inner nets that benches probe
set key [lindex [lsort [array names span *,SU]] 0]
lassign $span($key) x1 x2
set ty [track_y [lindex [split $key ,] 0] $track_of($key)]
label_on metal3 [expr {$x2 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}] SU 0
set key [lindex [lsort [array names span *,PCAS]] 0]
lassign $span($key) x1 x2
set ty [track_y [lindex [split $key ,] 0] $track_of($key)]
label_on metal3 [expr {$x2 - 0.2}] [expr {$ty - 0.2}] [expr {$x2 + 0.2}] [expr {$ty + 0.2}] PCAS 0
foreach point $probe_points {
    lassign $point net x y
    label_on metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $net 0
}

# ============================================================================
# Write
# ============================================================================
select top cell
port renumber
save ztc_core
drc on
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC $why [llength $boxes]"
    foreach b $boxes { puts "  AT [lmap v $b {expr {$v * 0.005}}]" }
}
gds write ztc_core.gds
quit -noprompt
