# sar_bootstrap.tcl ------------------------------------------------------
# Bootstrapped sampling switch drawn with the kit's generators
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

# ------------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ------------------------------------------------------------------------
# Switch Ron is 270 to 350 ohm at ss; its gate load is kept small for the boost
set switch_w        3.0
set switch_l        0.13
# 0.6 pF, 27 times the load on gate and ctop, so the boost loses 3.5%
set boost_side      20.0
set charge_w        2.0
set charge_l        0.13
set bottom_w        2.0
set bottom_l        0.13
# Carries only the parasitic charge of the bottom plate
set input_w         1.0
set input_l         0.13
set top_w           2.0
set top_l           0.13
set kick_w          0.5
set kick_l          0.13
set hold_w          0.5
set hold_l          0.13
# Overcomes MGP at the track end
set pull_up_w       1.0
set pull_up_l       0.13
set cascode_w       1.0
set cascode_l       0.13
set off_w           1.0
set off_l           0.13
set inverter_p_w    1.0
set inverter_p_l    0.13
set inverter_n_w    0.5
set inverter_n_l    0.13
# L 0.5 um for its lower threshold near vcm
set park_w          2.0
set park_l          0.5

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

proc label_on {name layer x y {port 1}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} {
        port make
    }
}

# ------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------
# Generated devices are placed by channel centre. With one finger the
# source and drain are alike, so no device is flipped.
proc sd_offset {l} {return [expr {$l / 2.0 + 0.19}]}
proc gate_offset {w} {return [expr {$w / 2.0 + 0.22}]}

set generated [dict create]

# Generated cells are cached, as equal parameters give one cell name.
proc device {name kind w l x y {options {}}} {
    global generated
    set parameters [list w $w l $l nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 \
        conn_gates 0 {*}$options]
    if {![dict exists $generated $kind$parameters]} {
        dict set generated $kind$parameters [magic::gencell_makecell sg13g2::$kind {*}$parameters]
    }
    set cell [dict get $generated $kind$parameters]

    # A gate contact on one end only moves the channel off the origin by
    # half the difference of poly reach, 0.095 um.
    set ends [dict merge {topc 1 botc 1} $options]
    set y [expr {$y - 0.095 * ([dict get $ends botc] - [dict get $ends topc])}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc capacitor {name side x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc via_pad {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# Via on a source or drain strip, moved along the strip towards its stub
# as far as the strip still encloses it in M1.
proc sd_via {x y w direction} {
    set shift [expr {max(0.0, min(0.3, $w / 2.0 - 0.215))}]
    set at [expr {$y + $direction * $shift}]
    rect via1 [expr {$x - 0.1}] [expr {$at - 0.1}] [expr {$x + 0.1}] [expr {$at + 0.1}]
    via_pad $x $at
    return $at
}

# M1 pad on a gate contact, grown away from the channel (M1.b to the
# source and drain strips) and to 0.09 um2 (M1.d)
proc gate_pad {x y direction} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - $direction * 0.105}] [expr {$x + 0.15}] [expr {$y + $direction * 0.2}]
}

proc gate_via {x y direction} {
    gate_pad $x $y $direction
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via_pad $x $y
    return $y
}

# Device via to a metal3 track
proc stub {x y0 y1} {
    set up [expr {$y1 > $y0 ? 1 : -1}]
    set end [expr {max(0.15, 0.615 - abs($y1 - $y0))}]
    rect metal2 [expr {$x - 0.1}] [expr {$y0 - $up * 0.105}] [expr {$x + 0.1}] [expr {$y1 + $up * $end}]
    via via2 $x $y1
}

# M1 bar from a strip to a via beside the device, where the gate contact
# takes the strip's own column.
proc side_via {x_strip y x} {
    rect metal1 $x_strip [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    via via1 $x $y
    via_pad $x $y
}

# M1 bar joining two strips of one net across the gap between devices
proc bar {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

drc off
load sar_bootstrap_drawn
box 0 0 0 0

# ------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------
# NMOS row on the substrate rail, PMOS row above it and the boost
# capacitor on top. The gate net stays between the rows, vin and top
# below the NMOS row.
set nmos_y          0.0
set pmos_y          5.4
set vss_y           -4.2
set vdd_y           [expr {$pmos_y + 1.6}]

set inverter_x      0.0
set bottom_x        1.3
set kick_x          2.6
set off_x           3.9
set cascode_x       5.0
set hold_x          7.0
set input_x         8.3
set switch_x        9.6
set park_x          11.0
set pull_up_x       2.0
set charge_x        6.0
set top_x           8.9

# Metal3 tracks; pairs at one height are apart in x
set sampleb_t       2.6
set gate_t          2.6
set sample_t        3.1
set vdd_t           3.1
set pgate_top_t     [expr {$vdd_y + 0.8}]
set cbot_t          -2.3
set top_t           -2.3
set pgate_t         -2.8
set park_t          -2.8
set vin_t           -3.3
set vcm_t           -3.3

# Metal2 columns and metal4 trunks
set sampleb_x       -0.86
set vdd_drop_x      3.4
set cbot_x          0.6
set pgate_x         4.45
set right_x         12.3
set left_x          -1.4

# Boost capacitor: the top plate lands beside the bottom plate, below it
set plate_half      [expr {$boost_side / 2.0 + 0.6}]
set landing_y       [expr {$pgate_top_t + 1.6}]
set boost_y         [expr {$landing_y + 0.8 + $plate_half}]
set boost_x         5.5

# ------------------------------------------------------------------------
# NMOS row
# ------------------------------------------------------------------------
set gate_up {topc 1 botc 0}
device MINVN  sg13_lv_nmos $inverter_n_w $inverter_n_l $inverter_x $nmos_y $gate_up
device MBOT   sg13_lv_nmos $bottom_w     $bottom_l     $bottom_x   $nmos_y $gate_up
device MKICK  sg13_lv_nmos $kick_w       $kick_l       $kick_x     $nmos_y $gate_up
device MOFF   sg13_lv_nmos $off_w        $off_l        $off_x      $nmos_y $gate_up
device MPROT  sg13_lv_nmos $cascode_w    $cascode_l    $cascode_x  $nmos_y $gate_up
device MGP    sg13_lv_nmos $hold_w       $hold_l       $hold_x     $nmos_y $gate_up
device MIN    sg13_lv_nmos $input_w      $input_l      $input_x    $nmos_y $gate_up
device MSW    sg13_lv_nmos $switch_w     $switch_l     $switch_x   $nmos_y $gate_up
device MPARK  sg13_lv_nmos $park_w       $park_l       $park_x     $nmos_y {topc 0 botc 1}

# Gates up to the tracks between the rows
foreach {x w track} [list \
        $inverter_x $inverter_n_w $sample_t \
        $bottom_x   $bottom_w     $sampleb_t \
        $kick_x     $kick_w       $sample_t \
        $off_x      $off_w        $sampleb_t \
        $cascode_x  $cascode_w    $vdd_t \
        $hold_x     $hold_w       $gate_t \
        $input_x    $input_w      $gate_t \
        $switch_x   $switch_w     $gate_t] {
    set y [expr {$nmos_y + [gate_offset $w]}]
    gate_via $x $y 1
    stub $x $y $track
}
set y [expr {$nmos_y - [gate_offset $park_w]}]
gate_via $park_x $y -1
stub $park_x $y $park_t

# Strips joined across the gaps: cbot, nprot, cbot, vin, top
set dx [sd_offset 0.13]
bar [expr {$bottom_x + $dx}]  [expr {$kick_x - $dx}]    $nmos_y
bar [expr {$off_x + $dx}]     [expr {$cascode_x - $dx}] $nmos_y
bar [expr {$hold_x + $dx}]    [expr {$input_x - $dx}]   $nmos_y
bar [expr {$input_x + $dx}]   [expr {$switch_x - $dx}]  $nmos_y
bar [expr {$switch_x + $dx}]  [expr {$park_x - [sd_offset $park_l]}] $nmos_y

# Sources on the substrate rail
foreach x [list [expr {$inverter_x + $dx}] [expr {$bottom_x - $dx}] [expr {$off_x - $dx}]] {
    rect metal1 [expr {$x - 0.13}] $vss_y [expr {$x + 0.13}] $nmos_y
}

# Strips down to the tracks below the row
set x [expr {$bottom_x + $dx}]
stub $x [sd_via $x $nmos_y $bottom_w -1] $cbot_t
set x [expr {$input_x - $dx}]
stub $x [sd_via $x $nmos_y $input_w -1] $cbot_t
set x [expr {$kick_x + $dx}]
stub $x [sd_via $x $nmos_y $kick_w -1] $pgate_t
set x [expr {$hold_x - $dx}]
stub $x [sd_via $x $nmos_y $hold_w -1] $pgate_t
set vin_x [expr {$input_x + $dx}]
stub $vin_x [sd_via $vin_x $nmos_y $input_w -1] $vin_t
set top_stub_x [expr {$park_x - [sd_offset $park_l]}]
stub $top_stub_x [sd_via $top_stub_x $nmos_y $park_w -1] $top_t
set vcm_x [expr {$park_x + [sd_offset $park_l]}]
stub $vcm_x [sd_via $vcm_x $nmos_y $park_w -1] $vcm_t

horizontal metal3 $cbot_t  $cbot_x $input_x
horizontal metal3 $pgate_t [expr {$kick_x + $dx}] [expr {$hold_x - $dx}]
horizontal metal3 $vin_t   $vin_x $switch_x
horizontal metal3 $top_t   $top_stub_x $right_x
horizontal metal3 $park_t  $park_x $right_x
horizontal metal3 $vcm_t   $vcm_x $right_x

# ------------------------------------------------------------------------
# PMOS row: inverter and pull-up on vdd, charge and top switches on ctop
# ------------------------------------------------------------------------
set gate_down {topc 0 botc 1}
device MINVP  sg13_lv_pmos $inverter_p_w $inverter_p_l $inverter_x $pmos_y $gate_down
device MPGU   sg13_lv_pmos $pull_up_w    $pull_up_l    $pull_up_x  $pmos_y $gate_down
device MCHG   sg13_lv_pmos $charge_w     $charge_l     $charge_x   $pmos_y $gate_down
device MTOP   sg13_lv_pmos $top_w        $top_l        $top_x      $pmos_y $gate_up

foreach {x w} [list $inverter_x $inverter_p_w $pull_up_x $pull_up_w] {
    set y [expr {$pmos_y - [gate_offset $w]}]
    gate_via $x $y -1
    stub $x $y $sample_t
}
horizontal metal3 $sample_t $inverter_x $kick_x

# Inverter output: both drains on one metal2 column beside the devices
side_via [expr {$inverter_x - $dx}] $nmos_y $sampleb_x
side_via [expr {$inverter_x - $dx}] $pmos_y $sampleb_x
vertical metal2 $sampleb_x $nmos_y $pmos_y
via via2 $sampleb_x $sampleb_t
horizontal metal3 $sampleb_t $sampleb_x $off_x

# Supply rail and its drop to the cascode gate
foreach x [list [expr {$inverter_x + $dx}] [expr {$pull_up_x - $dx}] [expr {$charge_x - $dx}]] {
    rect metal1 [expr {$x - 0.13}] $pmos_y [expr {$x + 0.13}] $vdd_y
}
horizontal metal1 $vdd_y $left_x [expr {$charge_x - $dx}] 0.3
via via1 $vdd_drop_x $vdd_y
via_pad $vdd_drop_x $vdd_y
stub $vdd_drop_x $vdd_y $vdd_t
horizontal metal3 $vdd_t $vdd_drop_x $cascode_x

# pgate: the pull-up and MTOP's gate above the row, the kick and hold
# drains below the NMOS row, joined by one trunk
set x [expr {$pull_up_x + $dx}]
stub $x [sd_via $x $pmos_y $pull_up_w 1] $pgate_top_t
set y [expr {$pmos_y + [gate_offset $top_w]}]
gate_via $top_x $y 1
stub $top_x $y $pgate_top_t
horizontal metal3 $pgate_top_t [expr {$pull_up_x + $dx}] $top_x
vertical metal4 $pgate_x $pgate_t $pgate_top_t
via via3 $pgate_x $pgate_t
via via3 $pgate_x $pgate_top_t

# ------------------------------------------------------------------------
# Gate net: one short track between the rows
# ------------------------------------------------------------------------
# MPROT's drain leaves its strip sideways, since its own gate contact
# takes the column above the strip; the column carries on to MCHG's gate.
set gate_column_x $charge_x
side_via [expr {$cascode_x + $dx}] [expr {$nmos_y + 0.25}] $gate_column_x
set y [expr {$pmos_y - [gate_offset $charge_w]}]
gate_via $charge_x $y -1
vertical metal2 $gate_column_x [expr {$nmos_y + 0.25}] $y
via via2 $gate_column_x $gate_t

set x [expr {$top_x + $dx}]
stub $x [sd_via $x $pmos_y $top_w -1] $gate_t
horizontal metal3 $gate_t $gate_column_x $switch_x

# ------------------------------------------------------------------------
# ctop: charge drain, top-switch source, their well and the top plate
# ------------------------------------------------------------------------
set tap_x [expr {($charge_x + $top_x) / 2.0}]
bar [expr {$charge_x + $dx}] [expr {$top_x - $dx}] $pmos_y
rect nsd [expr {$tap_x - 0.5}] [expr {$pmos_y - 0.8}] [expr {$tap_x + 0.5}] [expr {$pmos_y + 0.8}]
rect nsc [expr {$tap_x - 0.08}] [expr {$pmos_y - 0.6}] [expr {$tap_x + 0.08}] [expr {$pmos_y + 0.6}]
rect metal1 [expr {$tap_x - 0.15}] [expr {$pmos_y - 0.65}] [expr {$tap_x + 0.15}] [expr {$pmos_y + 0.65}]
rect nwell [expr {$charge_x - 0.9}] [expr {$pmos_y - 1.31}] [expr {$top_x + 0.9}] [expr {$pmos_y + 1.31}]

set ctop_x [expr {$charge_x + $dx}]
stub $ctop_x [sd_via $ctop_x $pmos_y $charge_w 1] $landing_y
rect metal3 [expr {$ctop_x - 0.2}] [expr {$landing_y - 0.2}] [expr {$ctop_x + 0.2}] [expr {$landing_y + 0.2}]
via via3 $ctop_x $landing_y
rect metal4 [expr {$ctop_x - 0.2}] [expr {$landing_y - 0.2}] [expr {$ctop_x + 0.2}] [expr {$landing_y + 0.2}]
via via4 $ctop_x $landing_y
rect via5 [expr {$ctop_x - 0.31}] [expr {$landing_y - 0.31}] [expr {$ctop_x + 0.31}] [expr {$landing_y + 0.31}]
vertical metal6 $ctop_x $landing_y [expr {$boost_y - $plate_half + 2.0}] 1.64

capacitor CB $boost_side $boost_x $boost_y

# cbot: bottom-plate tab clear of the MIM (MIM.i), trunk down to the
# bottom, input, kick and hold devices
set tab_y [expr {$boost_y - $plate_half - 0.4}]
rect metal5 [expr {$cbot_x - 0.15}] [expr {$tab_y - 0.15}] [expr {$cbot_x + 0.15}] [expr {$boost_y - $plate_half + 0.2}]
via via4 $cbot_x $tab_y
vertical metal4 $cbot_x $cbot_t $tab_y
via via3 $cbot_x $cbot_t

# ------------------------------------------------------------------------
# Supplies: substrate rail and the vdd well tie
# ------------------------------------------------------------------------
horizontal metal1 $vss_y $left_x $right_x 0.3
box [um [expr {$left_x + 0.3}]] [um [expr {$vss_y - 0.08}]] [um [expr {$right_x - 0.3}]] [um [expr {$vss_y + 0.08}]]
sg13g2::subconn_draw

set well_left  [expr {$inverter_x - 1.2}]
set well_right [expr {$pull_up_x + 1.2}]
rect nwell $well_left [expr {$pmos_y - 0.9}] $well_right [expr {$vdd_y + 0.8}]
rect nsd [expr {$well_left + 0.5}] [expr {$vdd_y - 0.5}] [expr {$well_right - 0.5}] [expr {$vdd_y + 0.5}]
rect nsc [expr {$well_left + 0.7}] [expr {$vdd_y - 0.08}] [expr {$well_right - 0.7}] [expr {$vdd_y + 0.08}]

# ------------------------------------------------------------------------
# Labels on metal in the top cell
# ------------------------------------------------------------------------
label_on vin    metal3 $switch_x $vin_t
label_on top    metal3 $right_x $top_t
label_on sample metal3 [expr {($inverter_x + $pull_up_x) / 2.0}] $sample_t
label_on park   metal3 $right_x $park_t
label_on vcm    metal3 $right_x $vcm_t
label_on vdd    metal1 $left_x $vdd_y
label_on vss    metal1 $left_x $vss_y
label_on gate   metal3 [expr {($input_x + $switch_x) / 2.0}] $gate_t 0
label_on ctop   metal6 $ctop_x [expr {$landing_y + 1.0}] 0
label_on cbot   metal4 $cbot_x 0 0
label_on pgate  metal4 $pgate_x 0 0

# ------------------------------------------------------------------------
# Flat top cell, checked and written
# ------------------------------------------------------------------------
select top cell
flatten -dotoplabels sar_bootstrap
load sar_bootstrap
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
save sar_bootstrap
gds write sar_bootstrap
exit [expr {$errors > 0}]
