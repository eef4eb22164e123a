# sar_cdac.tcl -----------------------------------------------------------
# One DAC side: common-centroid MIM array and its drivers
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

# ------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------
# The row pitch leaves 0.3 um of Metal5 between plates and room for a
# via4 0.83 um clear of the MIM (MIM.i). The columns stand 1 um apart:
# at 0.3 um the plates of neighbouring groups coupled 0.2 pF (b7 to b8),
# which the resting groups' vcm gates had to restore after the 256-unit
# step, and the step missed its 0.1 LSB by 0.27 LSB at the slow corner.
set unit_side       2.0
set pitch_x         4.2
set pitch_y         4.0
set columns         32
set rows            16
set plate_half      1.6
set tab_bottom      -2.1
set via4_y          -1.93

# Driver rows: the finger pitch is the kit generator's at L 0.13 um
set driver_row_step 13.5
set finger          0.51
set slice_pitch     2.4
set switch_pitch    4.6
set group_gap       0.6

# ------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Wires run 0.05 past the vias at their ends (V1.c1 to V4.c1).
proc horizontal {layer y x0 x1 {width 0.2}} {
    set end [expr {$width / 2.0 + 0.05}]
    rect $layer [expr {min($x0, $x1) - $end}] [expr {$y - $width / 2.0}] \
        [expr {max($x0, $x1) + $end}] [expr {$y + $width / 2.0}]
}

proc vertical {layer x y0 y1 {width 0.2}} {
    set end [expr {$width / 2.0 + 0.05}]
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y0, $y1) - $end}] \
        [expr {$x + $width / 2.0}] [expr {max($y0, $y1) + $end}]
}

proc via {layer x y} {
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to a metal3 track; the upright metal2 pad keeps M2.d.
proc track_via {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    via via2 $x $y
}

proc label_on {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------
# Generated devices, cached by their parameters
# ------------------------------------------------------------------------
set generated [dict create]

proc generated_cell {kind parameters} {
    global generated
    if {![dict exists $generated $kind$parameters]} {
        dict set generated $kind$parameters [magic::gencell_makecell sg13g2::$kind {*}$parameters]
    }
    return [dict get $generated $kind$parameters]
}

# Placed by channel centre, with no gate contacts: every gate is reached
# through poly drawn here.
proc device {kind w l nf x y} {
    set cell [generated_cell $kind [list w $w l $l nf $nf m 1 guard 0 viasrc 0 viadrn 0 \
        viagate 0 conn_gates 0 topc 0 botc 0]]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc capacitor {x y} {
    global unit_side
    set cell [generated_cell cap_cmim [list w $unit_side l $unit_side guard 0]]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

drc off
load sar_cdac_drawn
box 0 0 0 0

# ------------------------------------------------------------------------
# Floorplan: columns of one group, mirrored about the array centre
# ------------------------------------------------------------------------
# Column pairs from the centre outwards, interleaved two by two so that
# few group 8 columns border another group. Columns 15 and 16 hold group
# 4 at their ends and the small groups between, one dummy (-1) among them.
set pair_groups {5 6 7 7 8 8 7 7 8 8 6 8 8 8 8}
set centre_left  {4 4 4 4 3 3 2 1 0 2 3 3 4 4 4 4}
set centre_right {4 4 4 4 3 3 2 -1 1 2 3 3 4 4 4 4}

set column_units [dict create]
for {set i 1} {$i <= 15} {incr i} {
    set group [lindex $pair_groups [expr {$i - 1}]]
    dict set column_units [expr {15 - $i}] [lrepeat $rows $group]
    dict set column_units [expr {16 + $i}] [lrepeat $rows $group]
}
dict set column_units 15 $centre_left
dict set column_units 16 $centre_right

# Bottom-plate lines under the centre columns, mirrored
set line_offsets [dict create]
foreach group {4 3 2 1 0 -1} offset {-0.84 -0.42 0 0.42 0.84 0.84} {
    dict set line_offsets 15,$group $offset
    dict set line_offsets 16,$group [expr {-$offset}]
}

proc net_of {group} {
    return [expr {$group < 0 ? "vcm" : "b$group"}]
}

# Buses under the bottom ring, where the lines meet their drivers
set bus_nets {vcm b0 b1 b2 b3 b4 b5 b6 b7 b8}
set bus_y [dict create]
foreach net $bus_nets {
    dict set bus_y $net [expr {-8.0 - 0.5 * [lsearch $bus_nets $net]}]
}
set bus_ends [dict create]
proc bus_reach {net x} {
    global bus_ends
    if {[dict exists $bus_ends $net]} {
        lassign [dict get $bus_ends $net] low high
        dict set bus_ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set bus_ends $net [list $x $x]
    }
}

set array_right [expr {($columns - 1) * $pitch_x}]
set array_top   [expr {($rows - 1) * $pitch_y}]

# ------------------------------------------------------------------------
# Unit capacitors
# ------------------------------------------------------------------------
# Every unit has its own plate, tab and via, so that each sees the same
# top plate above it. The lines run under the plates and never under a
# gap that TopMetal1 crosses.
set drop_x {}
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    set line_top [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch_y}]
        set group [lindex [dict get $column_units $c] $r]
        capacitor $x $y
        rect metal5 [expr {$x - $plate_half}] [expr {$y + $tab_bottom}] \
            [expr {$x + $plate_half}] [expr {$y - $plate_half}]
        set offset [expr {[dict exists $line_offsets $c,$group] ? [dict get $line_offsets $c,$group] : 0.0}]
        via via4 [expr {$x + $offset}] [expr {$y + $via4_y}]
        dict set line_top $offset [list $group [expr {$y + $via4_y}]]
    }
    dict for {offset entry} $line_top {
        lassign $entry group y
        set net [net_of $group]
        set line_x [expr {$x + $offset}]
        vertical metal4 $line_x $y [dict get $bus_y $net]
        via via3 $line_x [dict get $bus_y $net]
        bus_reach $net $line_x
        lappend drop_x $line_x
    }
}

# ------------------------------------------------------------------------
# Top plate: one TopMetal1 strap along each row, joined at both sides
# ------------------------------------------------------------------------
# No top metal crosses a row gap, where the lines of the centre columns
# would see it. The straps run on 8.5 um past the outer columns before
# they are joined, beyond the extraction's 8 um fringe halo: a join 0.8 um
# from the outer columns gave each of their units 0.06 fF more coupling
# to the top plate than an inner unit, and group 8 a DNL of 0.28 LSB.
set join_inner 10.1
set join_outer 11.74
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect metal6 -$join_outer [expr {$y - 0.82}] [expr {$array_right + $join_outer}] [expr {$y + 0.82}]
}
foreach x [list [expr {-$join_outer}] [expr {$array_right + $join_inner}]] {
    rect metal6 $x -0.82 [expr {$x + $join_outer - $join_inner}] [expr {$array_top + 0.82}]
}

# ------------------------------------------------------------------------
# Ring of dummy units, both plates on vss
# ------------------------------------------------------------------------
# The side units sit outboard of the joins, 1.64 um of TopMetal1 away.
# No Metal5 lies under the straps' run-out, which would add to the top
# plate's parasitic, except a 1 um strip that faces the outer columns as
# a neighbouring plate would.
set side_x      14.2
set band_inner  [expr {$pitch_x - $plate_half}]
set band_outer  [expr {$side_x + $unit_side / 2.0 + 0.6}]
set ring_bottom [expr {-$pitch_y}]
set ring_top    [expr {$array_top + $pitch_y}]
set ring_left   [expr {-$side_x}]
set ring_right  [expr {$array_right + $side_x}]

for {set c 0} {$c < $columns} {incr c} {
    capacitor [expr {$c * $pitch_x}] $ring_bottom
    capacitor [expr {$c * $pitch_x}] $ring_top
}
for {set r -1} {$r <= $rows} {incr r} {
    capacitor $ring_left  [expr {$r * $pitch_y}]
    capacitor $ring_right [expr {$r * $pitch_y}]
}

# Metal5 band, shaped as the units' plates where it faces the array
rect metal5 -$band_outer [expr {$ring_bottom + $tab_bottom}] [expr {$array_right + $band_outer}] \
    [expr {$ring_bottom + $plate_half}]
rect metal5 -$band_outer [expr {$ring_top + $tab_bottom}] [expr {$array_right + $band_outer}] \
    [expr {$ring_top + $plate_half}]
set band_side [expr {$side_x - $unit_side / 2.0 - 0.6}]
foreach {inner outer} [list $band_inner [expr {$band_inner + 1.0}] $band_side $band_outer] {
    rect metal5 -$outer [expr {$ring_bottom + $tab_bottom}] -$inner [expr {$ring_top + $plate_half}]
    rect metal5 [expr {$array_right + $inner}] [expr {$ring_bottom + $tab_bottom}] \
        [expr {$array_right + $outer}] [expr {$ring_top + $plate_half}]
}

# TopMetal1 ring over the dummies
foreach y [list $ring_bottom $ring_top] {
    rect metal6 [expr {$ring_left - 0.82}] [expr {$y - 0.82}] [expr {$ring_right + 0.82}] [expr {$y + 0.82}]
}
foreach x [list $ring_left $ring_right] {
    rect metal6 [expr {$x - 0.82}] [expr {$ring_bottom - 0.82}] [expr {$x + 0.82}] [expr {$ring_top + 0.82}]
}

# ------------------------------------------------------------------------
# Pre-driver and unit switch
# ------------------------------------------------------------------------
# Rows from the vss rail up: vrefn and low vcm tracks, NMOS, eight gate
# and output tracks, PMOS, vrefp and high vcm tracks, vdd rail. Gates
# are joined in poly and reached at their track's height.
set track [dict create vrefn 0.6 vcm_low 1.1 dnd 3.2 en 3.7 bp 4.2 up 4.7 dn 5.2 \
    dnb 5.7 upb 6.2 enb 6.7 vrefp 10.6 vcm_high 11.1]
set nmos_top    2.4
set pmos_bottom 7.5
set vdd_y       11.8
set well_bottom 7.1
set well_top    12.45

proc t {name} {
    global track row_y
    return [expr {$row_y + [dict get $track $name]}]
}

proc nmos_at {w l nf x} {
    global row_y nmos_top
    device sg13_lv_nmos $w $l $nf $x [expr {$row_y + $nmos_top - $w / 2.0}]
    return [expr {$row_y + $nmos_top - $w / 2.0}]
}

proc pmos_at {w l nf x} {
    global row_y pmos_bottom
    device sg13_lv_pmos $w $l $nf $x [expr {$row_y + $pmos_bottom + $w / 2.0}]
    return [expr {$row_y + $pmos_bottom + $w / 2.0}]
}

proc strap {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Poly contact on a gate's track, stacked up to metal3
proc gate_tap {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    track_via $x $y
}

# Fewest fingers that keep a width within its limit, on the 5 nm grid
proc fingers {width limit} {
    set n [expr {int(ceil($width / $limit - 1e-9))}]
    while {abs($width * 200.0 / $n - round($width * 200.0 / $n)) > 1e-6} {
        incr n
    }
    return $n
}

# NMOS under PMOS on shared gates, first gate at x: sources to the rails,
# drains joined on metal1 at the output track. Returns the first drain.
proc inverter {x nf wn wp in out} {
    global row_y nmos_top pmos_bottom vdd_y finger
    set last [expr {$x + ($nf - 1) * $finger}]
    set yn [nmos_at $wn 0.13 $nf [expr {($x + $last) / 2.0}]]
    set yp [pmos_at $wp 0.13 $nf [expr {($x + $last) / 2.0}]]
    for {set gate $x} {$gate <= $last + 0.01} {set gate [expr {$gate + $finger}]} {
        rect poly [expr {$gate - 0.065}] [expr {$row_y + $nmos_top}] [expr {$gate + 0.065}] [expr {$row_y + $pmos_bottom}]
    }
    rect poly [expr {$x - 0.5}] [expr {[t $in] - 0.15}] $last [expr {[t $in] + 0.15}]
    gate_tap [expr {$x - 0.5}] [t $in]
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe [expr {$x + ($j - 0.5) * $finger}]
        if {$j % 2 == 0} {
            strap $stripe $row_y $yn
            strap $stripe $yp [expr {$row_y + $vdd_y}]
        } else {
            strap $stripe $yn $yp
            set drain $stripe
        }
    }
    set first [expr {$x + 0.5 * $finger}]
    horizontal metal1 [t $out] $first $drain 0.26
    track_via $first [t $out]
    return $first
}

# NOR slice of up and dn at x: series PMOS, parallel NMOS, gates joined
# in poly. Returns the PMOS centre, where the middle node leaves.
proc nor_slice {x wn wp} {
    global row_y nmos_top pmos_bottom vdd_y
    set yn [nmos_at $wn 0.13 2 $x]
    set yp [pmos_at $wp 0.13 2 $x]
    foreach side {-1 1} {
        set gate [expr {$x + $side * 0.255}]
        rect poly [expr {$gate - 0.065}] [expr {$row_y + $nmos_top}] [expr {$gate + 0.065}] [expr {$row_y + $pmos_bottom}]
    }
    rect poly [expr {$x - 0.905}] [expr {[t up] - 0.15}] [expr {$x - 0.255}] [expr {[t up] + 0.15}]
    gate_tap [expr {$x - 0.755}] [t up]
    rect poly [expr {$x + 0.255}] [expr {[t dn] - 0.15}] [expr {$x + 1.15}] [expr {[t dn] + 0.15}]
    gate_tap [expr {$x + 1.0}] [t dn]
    strap [expr {$x - 0.51}] $yp [expr {$row_y + $vdd_y}]
    strap [expr {$x + 0.51}] [t en] $yp
    track_via [expr {$x + 0.51}] [t en]
    strap $x $yn [t en]
    track_via $x [t en]
    strap [expr {$x - 0.51}] $row_y $yn
    strap [expr {$x + 0.51}] $row_y $yn
    return $yp
}

# Two devices on one drain strap, each gate turned left to its track:
# the PMOS gate at x - 0.6, the NMOS gate at x - 1.05 and lower.
proc output_pair {x wp lp wn ln p_gate n_gate p_source n_source} {
    global row_y nmos_top pmos_bottom
    set yn [nmos_at $wn $ln 1 $x]
    set yp [pmos_at $wp $lp 1 $x]
    set ty [t $p_gate]
    rect poly [expr {$x - $lp / 2.0}] $ty [expr {$x + $lp / 2.0}] [expr {$row_y + $pmos_bottom}]
    rect poly [expr {$x - 0.75}] [expr {$ty - 0.15}] [expr {$x + $lp / 2.0}] [expr {$ty + 0.15}]
    gate_tap [expr {$x - 0.6}] $ty
    set ty [t $n_gate]
    rect poly [expr {$x - $ln / 2.0}] [expr {$row_y + $nmos_top}] [expr {$x + $ln / 2.0}] $ty
    rect poly [expr {$x - 1.2}] [expr {$ty - 0.15}] [expr {$x + $ln / 2.0}] [expr {$ty + 0.15}]
    gate_tap [expr {$x - 1.05}] $ty

    set dp [expr {$lp / 2.0 + 0.19}]
    set dn [expr {$ln / 2.0 + 0.19}]
    strap [expr {$x - $dp}] $yp [t $p_source]
    track_via [expr {$x - $dp}] [t $p_source]
    strap [expr {$x - $dn}] [t $n_source] $yn
    track_via [expr {$x - $dn}] [t $n_source]
    rect metal1 [expr {$x + min($dp, $dn) - 0.13}] $yn [expr {$x + max($dp, $dn) + 0.13}] $yp
    set drain [expr {$x + ($dp + $dn) / 2.0}]
    track_via $drain [t bp]
    return $drain
}

# One group's pre-driver at its scale from x0, then its unit switches on
# one bp track; returns the right end
proc group {x0 k scale} {
    global finger switch_pitch slice_pitch bus_y
    set nf     [fingers [expr {0.1 * $scale}] 0.4]
    set slices [fingers [expr {0.1 * $scale}] 0.3]
    set wn     [expr {0.3 * $scale / $nf}]
    set wp     [expr {0.5 * $scale / $nf}]
    set step   [expr {($nf - 1) * $finger + 1.3}]
    set xa [expr {$x0 + 0.75}]
    set xc [expr {$xa + $step}]
    set xd [expr {$xc + $step}]
    set xe [expr {$xd + $step + 0.2}]
    set xf [expr {$xe + ($slices - 1) * $slice_pitch + 2.0}]
    set xb [expr {$xf + $step + 0.6}]

    # Pre-driver
    set points [dict create up [expr {$xa - 0.5}] dn [expr {$xd - 0.5}] dnb [expr {$xc - 0.5}] \
        en [expr {$xf - 0.5}]]
    dict lappend points upb [inverter $xa $nf $wn $wp up upb]
    dict lappend points dnd [inverter $xc $nf $wn $wp dnb dnd]
    dict lappend points dnb [inverter $xd $nf $wn $wp dn dnb]
    dict lappend points enb [inverter $xf $nf $wn $wp en enb]
    for {set i 0} {$i < $slices} {incr i} {
        set x [expr {$xe + $i * $slice_pitch}]
        set mid_y [nor_slice $x [expr {0.3 * $scale / $slices}] [expr {1.0 * $scale / $slices}]]
        if {$slices > 1} {
            via via1 $x $mid_y
        }
        dict lappend points up [expr {$x - 0.755}]
        dict lappend points dn [expr {$x + 1.0}]
        dict lappend points en $x
    }
    if {$slices > 1} {
        horizontal metal2 $mid_y $xe [expr {$xe + ($slices - 1) * $slice_pitch}]
    }

    # Unit switches: vrefp and vrefn devices, then the vcm gate
    for {set j 0} {$j < $scale} {incr j} {
        set xg [expr {$xb + 2.2}]
        dict lappend points bp [output_pair $xb 2.5 0.13 0.5 0.13 upb dnd vrefp vrefn]
        dict lappend points bp [output_pair $xg 1.0 0.3 1.0 0.5 enb en vcm_high vcm_low]
        dict lappend points upb [expr {$xb - 0.6}]
        dict lappend points dnd [expr {$xb - 1.05}]
        dict lappend points enb [expr {$xg - 0.6}]
        dict lappend points en  [expr {$xg - 1.05}]
        set xb [expr {$xb + $switch_pitch}]
    }

    # One riser to the bus for every two switches, anywhere along the
    # group: the bp track runs on to it over the pre-driver if need be.
    set right [expr {$xb - $switch_pitch + 3.0}]
    for {set j 0} {$j < $scale} {incr j 2} {
        set x [riser_place [expr {$x0 + 0.3}] [expr {$right - 0.3}]]
        via via3 $x [t bp]
        vertical metal4 $x [t bp] [dict get $bus_y b$k]
        via via3 $x [dict get $bus_y b$k]
        bus_reach b$k $x
        dict lappend points bp $x
    }

    dict for {net xs} $points {
        horizontal metal3 [t $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    label_on up$k metal3 [expr {$xa - 0.5}] [t up]
    label_on dn$k metal3 [expr {$xd - 0.5}] [t dn]

    return $right
}

# ------------------------------------------------------------------------
# Driver rows under the array
# ------------------------------------------------------------------------
# Unit switches per group, as SCALE in spice/make_cdac.py
set scale       [dict create 8 12 7 12 6 6 5 2 4 1 3 1 2 1 1 1 0 1]
set driver_rows {{8 7} {6 5 4 3 2 1 0}}
set driver_left -13.0
set row_top     -26.0
set join_vss   [expr {$driver_left - 1.0}]
set join_vdd   [expr {$driver_left - 2.0}]
set join_vrefp [expr {$driver_left - 3.0}]
set join_vrefn [expr {$driver_left - 3.6}]
set join_vcm   [expr {$driver_left - 4.2}]

# Risers from each bp track to its bus take x positions that are clear
# of the column lines and of each other.
set riser_x {}
proc riser_place {low high} {
    global riser_x drop_x
    for {set x [expr {ceil($low * 4.0) / 4.0}]} {$x <= $high} {set x [expr {$x + 0.25}]} {
        set free 1
        foreach used [concat $riser_x $drop_x] {
            if {abs($x - $used) < 1.0} {
                set free 0
                break
            }
        }
        if {$free} {
            lappend riser_x $x
            return $x
        }
    }
    error "no riser position between $low and $high"
}

set row_ys {}
for {set row 0} {$row < [llength $driver_rows]} {incr row} {
    set row_y [expr {$row_top - $row * $driver_row_step}]
    lappend row_ys $row_y
    set row_right [expr {$driver_left - $group_gap}]
    foreach k [lindex $driver_rows $row] {
        set row_right [group [expr {$row_right + $group_gap}] $k [dict get $scale $k]]
    }

    # Row tracks to their joins at the left
    horizontal metal3 [t vrefp]    $join_vrefp $row_right
    horizontal metal3 [t vrefn]    $join_vrefn $row_right
    horizontal metal3 [t vcm_high] $join_vcm   $row_right
    horizontal metal3 [t vcm_low]  $join_vcm   $row_right
    via via3 $join_vrefp [t vrefp]
    via via3 $join_vrefn [t vrefn]
    via via3 $join_vcm   [t vcm_high]
    via via3 $join_vcm   [t vcm_low]

    # Substrate rail and ties, n-well and its tap rail
    horizontal metal1 $row_y $join_vss $row_right 0.3
    box [um $driver_left] [um [expr {$row_y - 0.08}]] [um $row_right] [um [expr {$row_y + 0.08}]]
    sg13g2::subconn_draw
    via via1 $join_vss $row_y

    set top_y [expr {$row_y + $vdd_y}]
    rect nwell [expr {$driver_left - 0.6}] [expr {$row_y + $well_bottom}] \
        [expr {$row_right + 0.6}] [expr {$row_y + $well_top}]
    rect nsd [expr {$driver_left - 0.1}] [expr {$top_y - 0.3}] [expr {$row_right + 0.1}] [expr {$top_y + 0.3}]
    rect nsc [expr {$driver_left + 0.1}] [expr {$top_y - 0.08}] [expr {$row_right - 0.1}] [expr {$top_y + 0.08}]
    horizontal metal1 $top_y $join_vdd $row_right 0.3
    via via1 $join_vdd $top_y
}

# ------------------------------------------------------------------------
# Buses, joins and supplies
# ------------------------------------------------------------------------
set bottom_row [lindex $row_ys end]
bus_reach vcm $join_vcm
via via3 $join_vcm [dict get $bus_y vcm]
dict for {net ends} $bus_ends {
    horizontal metal3 [dict get $bus_y $net] {*}$ends
    label_on $net metal3 [lindex $ends 0] [dict get $bus_y $net]
}

set row_y $bottom_row
set low_vrefp [t vrefp]
set low_vrefn [t vrefn]
set low_vcm   [t vcm_low]
set row_y [lindex $row_ys 0]
vertical metal4 $join_vrefp $low_vrefp [t vrefp]
vertical metal4 $join_vrefn $low_vrefn [t vrefn]
vertical metal4 $join_vcm   $low_vcm   [dict get $bus_y vcm]
vertical metal2 $join_vdd   $bottom_row [expr {[lindex $row_ys 0] + $vdd_y}]

# Ring to vss: TopVia1 below the corner dummy, Metal5 out to the vss join
set tie_y [expr {$ring_bottom + $tab_bottom - 0.55}]
rect metal5 [expr {$join_vss - 0.3}] [expr {$tie_y - 0.55}] -$band_inner [expr {$ring_bottom + $tab_bottom}]
rect metal6 [expr {$ring_left - 0.82}] [expr {$tie_y - 0.9}] [expr {$ring_left + 0.82}] $ring_bottom
rect via5 [expr {$ring_left - 0.31}] [expr {$tie_y - 0.31}] [expr {$ring_left + 0.31}] [expr {$tie_y + 0.31}]
via via4 $join_vss $tie_y
rect metal4 [expr {$join_vss - 0.2}] [expr {$tie_y - 0.2}] [expr {$join_vss + 0.2}] [expr {$tie_y + 0.2}]
via via3 $join_vss $tie_y
rect metal3 [expr {$join_vss - 0.2}] [expr {$tie_y - 0.2}] [expr {$join_vss + 0.2}] [expr {$tie_y + 0.2}]
via via2 $join_vss $tie_y
vertical metal2 $join_vss $bottom_row $tie_y

# ------------------------------------------------------------------------
# Labels on metal in the top cell
# ------------------------------------------------------------------------
label_on top   metal6 [expr {-$join_outer + 0.82}] [expr {$array_top / 2.0}]
label_on vrefp metal4 $join_vrefp $low_vrefp
label_on vrefn metal4 $join_vrefn $low_vrefn
label_on vdd   metal2 $join_vdd   $bottom_row
label_on vss   metal2 $join_vss   $bottom_row

# ------------------------------------------------------------------------
# Flat top cell, checked and written
# ------------------------------------------------------------------------
select top cell
flatten -dotoplabels sar_cdac
load sar_cdac
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "Magic DRC errors: $errors"
foreach {rule areas} [drc listall why] {
    puts "  $rule: [llength $areas] at [lindex $areas 0]"
}

cd $out
save sar_cdac
gds write sar_cdac
exit [expr {$errors > 0}]
