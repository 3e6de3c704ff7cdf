# ============================================================================
# op1.tcl: layout of op1, the core's loop amplifier
# ============================================================================
# Rows of thick-oxide devices. Each row is wired down into its own channel below it: metal2 drops
# from the devices, metal3 tracks along the channel, and metal2 trunks at the sides join the
# channels of one net.

drc off
snap internal

# Start from an empty cell: a stale op1.mag would bring back devices of an earlier run
file delete -force op1.mag
load op1 -silent

# ---- geometry --------------------------------------------------------------
set gap          1.0
set track_pitch  0.8
set ring_width   0.6
set trunk_pitch  1.0

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}]   [expr {$y - 0.2}]   [expr {$x + 0.2}]   [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc label_on {layer x1 y1 x2 y2 name is_port} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    if {$is_port} {
        port make
    }
}

# Tap bar: diffusion, contacts, local interconnect and metal1
proc bar {x1 y1 x2 y2 tap contact} {
    set m 0.17
    rect $tap    $x1 $y1 $x2 $y2
    rect locali  $x1 $y1 $x2 $y2
    rect metal1  $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    rect viali    [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
}

proc ring {x1 y1 x2 y2 tap contact} {
    global ring_width
    set w $ring_width
    bar $x1 $y1 $x2 [expr {$y1 + $w}] $tap $contact
    bar $x1 [expr {$y2 - $w}] $x2 $y2 $tap $contact
    bar $x1 $y1 [expr {$x1 + $w}] $y2 $tap $contact
    bar [expr {$x2 - $w}] $y1 $x2 $y2 $tap $contact
}

# ---- rows ------------------------------------------------------------------
# Each device: name, n or p, W, L, left terminal, gate, right terminal. Rows run bottom to top.
# Dummies (names from D) are shorted to their row's rail and sit at the row ends.
set rows {
    {bias {
        {DN1  n 4 4 VSSA VSSA VSSA}
        {MN1  n 4 4 VSSA IB   PB}
        {MT1  n 4 4 VSSA IB   TAIL}
        {MB0  n 4 4 VSSA IB   IB}
        {MT2  n 4 4 TAIL IB   VSSA}
        {MN2  n 4 4 PCB  IB   VSSA}
        {DN2  n 4 4 VSSA VSSA VSSA}}}
    {pair {
        {DN3  n 5 4 VSSA VSSA VSSA}
        {MIA1 n 5 4 TAIL INP  FA}
        {MIB1 n 5 4 TAIL INN  FB}
        {MIB2 n 5 4 FB   INN  TAIL}
        {MIA2 n 5 4 FA   INP  TAIL}
        {DN4  n 5 4 VSSA VSSA VSSA}}}
    {mirror {
        {DN5  n 4 8 VSSA VSSA VSSA}
        {MNA1 n 4 8 VSSA XA   NA}
        {MNB1 n 4 8 VSSA XA   NB}
        {MNB2 n 4 8 NB   XA   VSSA}
        {MNA2 n 4 8 NA   XA   VSSA}
        {DN6  n 4 8 VSSA VSSA VSSA}}}
    {cascode {
        {DN7  n 4 4 VSSA VSSA VSSA}
        {MNCA n 4 4 NA   NCB  XA}
        {MNCB n 4 4 OUT  NCB  NB}
        {DN8  n 4 4 VSSA VSSA VSSA}
        {MNCD n 1 8 VSSA NCB  NCB}}}
    {sources {
        {DP1  p 16 8 VDDA VDDA VDDA}
        {MPBD p 16 8 VDDA PB   PB}
        {MPA1 p 16 8 VDDA PB   FA}
        {MPB1 p 16 8 VDDA PB   FB}
        {MPB2 p 16 8 FB   PB   VDDA}
        {MPA2 p 16 8 FA   PB   VDDA}
        {MP3  p 16 8 NCB  PB   VDDA}
        {DP2  p 16 8 VDDA VDDA VDDA}}}
    {pcascode {
        {DP3  p 8 4 VDDA VDDA VDDA}
        {MCA  p 8 4 XA   PCB  FA}
        {MCB  p 8 4 OUT  PCB  FB}
        {DP4  p 8 4 VDDA VDDA VDDA}
        {MPCD p 1 8 VDDA PCB  PCB}}}
}
set well_rows   {sources pcascode}
set trunk_sides {TAIL left PB left PCB left FA left XA left FB right NA right NB right NCB right OUT right}
set ports       {INP INN IB OUT}
set probes      {TAIL FA FB NA NB XA}

# ---- floor plan ------------------------------------------------------------
proc row_width {devices} {
    global gap
    set width 0
    foreach device $devices {
        lassign $device name kind w l
        set width [expr {$width + $l + 0.58 + $gap}]
    }
    return [expr {$width - $gap}]
}

proc channel_nets {devices} {
    set nets {}
    foreach device $devices {
        foreach net [lrange $device 4 6] {
            if {[lsearch $nets $net] < 0} {
                lappend nets $net
            }
        }
    }
    return $nets
}

set rows_width 0
foreach row $rows {
    set rows_width [expr {max($rows_width, [row_width [lindex $row 1]])}]
}

set left_trunks  {}
set right_trunks {}
foreach {net side} $trunk_sides {
    lappend ${side}_trunks $net
}
set trunk_zone [expr {[llength $left_trunks] * $trunk_pitch}]

# x: block ring, trunks, well guard ring, well tap ring, rows, and the same mirrored
set block_left   0.0
set trunk_left   [expr {$block_left + $ring_width + 1.0}]
set guard_left   [expr {$trunk_left + $trunk_zone + 0.5}]
set well_left    [expr {$guard_left + $ring_width + 0.6}]
set tap_left     [expr {$well_left + 0.6}]
set rows_left    [expr {$tap_left + $ring_width + 1.4}]
set rows_right   [expr {$rows_left + $rows_width}]
set tap_right    [expr {$rows_right + 1.4 + $ring_width}]
set well_right   [expr {$tap_right + 0.6}]
set guard_right  [expr {$well_right + 0.6 + $ring_width}]
set trunk_right  [expr {$guard_right + 0.5}]
set block_right  [expr {$trunk_right + [llength $right_trunks] * $trunk_pitch + 1.0 + $ring_width}]

set trunk_x {}
set i 0
foreach net $left_trunks {
    dict set trunk_x $net [expr {$trunk_left + 0.5 + $i * $trunk_pitch}]
    incr i
}
set i 0
foreach net $right_trunks {
    dict set trunk_x $net [expr {$trunk_right + 0.5 + $i * $trunk_pitch}]
    incr i
}

# ---- devices and drops -----------------------------------------------------
set tracks {}
set well_bars {}
set substrate_bars {}
set reach  {}
set y [expr {$ring_width + 0.4}]
set well_bottom 0
foreach row $rows {
    lassign $row row_name devices

    if {[lsearch $well_rows $row_name] == 0} {
        # Guard ring bottom, well edge, tap ring bottom
        set guard_bottom [expr {$y + 0.6}]
        set well_bottom  [expr {$guard_bottom + $ring_width + 0.6}]
        set tap_bottom   [expr {$well_bottom + 0.6}]
        set y            [expr {$tap_bottom + $ring_width + 0.4}]
    }

    # Tap bar below the channel: every diffusion within 15 um of a tap. A region's first row has
    # its ring there instead.
    set region [expr {[lsearch $well_rows $row_name] >= 0 ? "well" : "substrate"}]
    if {[info exists first_row($region)]} {
        lappend ${region}_bars [list $y [expr {$y + $ring_width}]]
        set y [expr {$y + $ring_width + 0.4}]
    }
    set first_row($region) $row_name

    # Channel below the row
    set nets [channel_nets $devices]
    set channel_top [expr {$y + 0.4 + [llength $nets] * $track_pitch}]
    set track_y {}
    set index 0
    foreach net $nets {
        dict set track_y $net [expr {$channel_top - 0.6 - $index * $track_pitch}]
        incr index
    }

    # Devices, bottoms aligned
    set row_bottom [expr {$channel_top + 0.2}]
    set x [expr {$rows_left + ($rows_width - [row_width $devices]) / 2.0}]
    set row_height 0
    foreach device $devices {
        lassign $device name kind w l left gate right
        set centre_x [expr {$x + $l / 2.0 + 0.29}]
        set centre_y [expr {$row_bottom + $w / 2.0 + 0.5}]
        if {$kind eq "n"} {
            set half_x [expr {$l / 2.0 + 0.29}]
            set half_y [expr {$w / 2.0 + 0.44}]
            set gate_y [expr {$centre_y - $w / 2.0 - 0.275}]
            box [grid [expr {$centre_x - $half_x}]]um [grid [expr {$centre_y - $half_y}]]um \
                [grid [expr {$centre_x - $half_x}]]um [grid [expr {$centre_y - $half_y}]]um
            magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w $w l $l nf 1 guard 0
        } else {
            set half_x [expr {$l / 2.0 + 0.47}]
            set half_y [expr {$w / 2.0 + 0.5}]
            set gate_y [expr {$centre_y - $w / 2.0 - 0.32}]
            box [grid [expr {$centre_x - $half_x}]]um [grid [expr {$centre_y - $half_y}]]um \
                [grid [expr {$centre_x - $half_x}]]um [grid [expr {$centre_y - $half_y}]]um
            magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name w $w l $l nf 1 guard 0
        }
        set row_height [expr {max($row_height, $w + 1.0)}]

        # Drops: source and drain strips from their lower ends, the gate from its lower strip
        set strip_y [expr {$centre_y - $w / 2.0 + 0.2}]
        foreach {net drop_x drop_y} [list \
                $left  [expr {$centre_x - $l / 2.0 - 0.145}] $strip_y \
                $gate  $centre_x                             $gate_y \
                $right [expr {$centre_x + $l / 2.0 + 0.145}] $strip_y] {
            set track_level [dict get $track_y $net]
            via1 $drop_x $drop_y
            rect metal2 [expr {$drop_x - 0.16}] $track_level [expr {$drop_x + 0.16}] $drop_y
            via2 $drop_x $track_level
            dict lappend reach $row_name,$net $drop_x
        }
        set x [expr {$x + $l + 0.58 + $gap}]
    }

    foreach net $nets {
        lappend tracks [list $row_name $net [dict get $track_y $net] [dict get $reach $row_name,$net]]
    }
    set y [expr {$row_bottom + $row_height + 0.4}]
}
set tap_top   [expr {$y + 0.6 + $ring_width}]
set well_top  [expr {$tap_top + 0.6}]
set guard_top [expr {$well_top + 0.6 + $ring_width}]
set block_top $guard_top

# ---- rings -----------------------------------------------------------------
rect nwell $well_left $well_bottom $well_right $well_top
ring $tap_left $tap_bottom $tap_right $tap_top mvnsubdiff mvnsubdiffcont
ring $guard_left $guard_bottom $guard_right $guard_top mvpsubdiff mvpsubdiffcont
ring $block_left 0 $block_right $block_top mvpsubdiff mvpsubdiffcont
foreach span $well_bars {
    bar $tap_left [lindex $span 0] $tap_right [lindex $span 1] mvnsubdiff mvnsubdiffcont
}
foreach span $substrate_bars {
    bar $block_left [lindex $span 0] $block_right [lindex $span 1] mvpsubdiff mvpsubdiffcont
}

# ---- tracks and trunks -----------------------------------------------------
set trunk_levels {}
foreach track $tracks {
    lassign $track row_name net level reach_x
    set x1 [tcl::mathfunc::min {*}$reach_x]
    set x2 [tcl::mathfunc::max {*}$reach_x]
    if {$net eq "VSSA"} {
        # Rail tracks end on their rings
        set end [expr {$block_left + $ring_width / 2.0}]
        via1 $end $level
        via2 $end $level
        set x1 $end
    } elseif {$net eq "VDDA"} {
        set end [expr {$tap_left + $ring_width / 2.0}]
        via1 $end $level
        via2 $end $level
        set x1 $end
    } elseif {[dict exists $trunk_x $net]} {
        set trunk [dict get $trunk_x $net]
        via2 $trunk $level
        set x1 [expr {min($x1, $trunk)}]
        set x2 [expr {max($x2, $trunk)}]
        dict lappend trunk_levels $net $level
    }
    rect metal3 [expr {$x1 - 0.2}] [expr {$level - 0.2}] [expr {$x2 + 0.2}] [expr {$level + 0.2}]

    if {[lsearch $ports $net] >= 0 && ![info exists labelled($net)]} {
        label_on metal3 [expr {$x1 - 0.2}] [expr {$level - 0.2}] [expr {$x2 + 0.2}] [expr {$level + 0.2}] $net 1
        set labelled($net) 1
    } elseif {[lsearch $probes $net] >= 0 && ![info exists labelled($net)]} {
        label_on metal3 [expr {$x1 - 0.2}] [expr {$level - 0.2}] [expr {$x2 + 0.2}] [expr {$level + 0.2}] $net 0
        set labelled($net) 1
    }
}
dict for {net levels} $trunk_levels {
    set trunk [dict get $trunk_x $net]
    rect metal2 [expr {$trunk - 0.2}] [tcl::mathfunc::min {*}$levels] [expr {$trunk + 0.2}] [tcl::mathfunc::max {*}$levels]
}

# ---- supply ports ----------------------------------------------------------
label_on metal1 $block_left 0 $block_right $ring_width VSSA 1
label_on metal1 $tap_left [expr {$tap_top - $ring_width}] $tap_right $tap_top VDDA 1

# ---- output ----------------------------------------------------------------
gds write op1.gds
quit -noprompt
