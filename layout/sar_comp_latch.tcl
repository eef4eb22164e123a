# sar_comp_latch.tcl -----------------------------------------------------
# Comparator clock gate and decision latch, one row
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

# ------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------
set length          0.13
set logic_p_w       1.0
set logic_n_w       0.5
# eval drives the precharge and low-noise tail gates, evalb the latch tail
# and the fast-tail gate
set driver_p_w      4.0
set driver_n_w      2.0
# decision drives one flip-flop input
set out_p_w         1.0
set out_n_w         0.5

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
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_on {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------
# Generated devices are placed by channel centre, drain on the left
# unless flipped.
set generated [dict create]

proc device {name kind w l x y flip options} {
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
    if {$flip} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

drc off
load sar_comp_latch_drawn
box 0 0 0 0

# ------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------
# PMOS channels start at p_edge and grow up, NMOS channels end at n_edge
# and grow down; gate contacts and the metal3 tracks sit in the channel
# between them.
set pitch           1.5
set p_edge          0.0
set n_edge          -2.2
set upper_t         -0.65
set lower_t         -1.55
set vdd_y           [expr {$p_edge + $driver_p_w + 0.9}]
set vss_y           [expr {$n_edge - $driver_n_w - 0.9}]
set sd_dx           [expr {$length / 2.0 + 0.19}]
set jog             0.35
set left_x          -1.0

# Column: PMOS, its width, NMOS, its width, flip
set columns {
    {Mevalb_drv_p  driver_p_w  Mevalb_drv_n  driver_n_w  0}
    {Meval_drv_p   driver_p_w  Meval_drv_n   driver_n_w  0}
    {Mgate_inv_p   logic_p_w   Mgate_inv_n   logic_n_w   0}
    {Mgate_pb      logic_p_w   Mgate_nb      logic_n_w   0}
    {Mgate_pa      logic_p_w   Mgate_na      logic_n_w   0}
    {Menable_inv_p logic_p_w   Menable_inv_n logic_n_w   0}
    {Mlatch_q_pb   logic_p_w   Mlatch_q_nb   logic_n_w   0}
    {Mlatch_q_pa   logic_p_w   Mlatch_q_na   logic_n_w   0}
    {Mlatch_qb_pa  logic_p_w   Mlatch_qb_na  logic_n_w   1}
    {Mlatch_qb_pb  logic_p_w   Mlatch_qb_nb  logic_n_w   1}
    {Mout_drv_p    out_p_w     Mout_drv_n    out_n_w     0}
}
set right_x [expr {([llength $columns] - 1) * $pitch + 1.0}]

# PMOS series stacks of the clock-gate NOR and both latch NORs: column k's
# right end joins column k + 1's left end on metal1, at the far end of
# the channels. Their PMOS sources leave the vdd rail, and the NMOS drains
# under their middle nodes reach the tracks alone.
set series_joins   {3 6 8}
set series_sources {3 6 9}
set lone_n_drains  {4 7 8}

# Gate and drain nets of each column, and the metal3 track of each net
set gate_nets  {eval evalb_pre eval_pre comp_en_b clk comp_en decision_b outn outp decision_q decision_b}
set drain_nets {evalb eval evalb_pre eval_pre eval_pre comp_en_b decision_q decision_q decision_b decision_b decision}
set tracks [dict create \
    eval       $upper_t \
    evalb_pre  $upper_t \
    eval_pre   $upper_t \
    decision_q $upper_t \
    evalb      $lower_t \
    comp_en_b  $lower_t \
    decision_b $lower_t]

# ------------------------------------------------------------------------
# Devices, gate columns and drain columns
# ------------------------------------------------------------------------
set contact_n [expr {$n_edge + 0.22}]
set contact_p [expr {$p_edge - 0.22}]
set gate_n_y  [expr {$contact_n + 0.06}]
set gate_p_y  [expr {$contact_p - 0.06}]
set drain_n_y [expr {$n_edge - 0.22}]
set drain_p_y [expr {$p_edge + 0.22}]
set points [dict create]

for {set k 0} {$k < [llength $columns]} {incr k} {
    lassign [lindex $columns $k] name_p width_p name_n width_n flip
    set x [expr {$k * $pitch}]
    set w_p [set $width_p]
    set w_n [set $width_n]
    set s [expr {$flip ? -1 : 1}]
    set drain  [expr {$x - $s * $sd_dx}]
    set source [expr {$x + $s * $sd_dx}]
    set gate   [expr {$x + $s * $jog}]

    device $name_p sg13_lv_pmos $w_p $length $x [expr {$p_edge + $w_p / 2.0}] $flip {topc 0 botc 1}
    device $name_n sg13_lv_nmos $w_n $length $x [expr {$n_edge - $w_n / 2.0}] $flip {topc 1 botc 0}

    # Gate contacts jogged over the source end, clear of the drain column
    rect metal1 [expr {$x - $s * 0.13}] [expr {$contact_n - 0.08}] [expr {$gate + $s * 0.15}] [expr {$contact_n + 0.2}]
    rect metal1 [expr {$x - $s * 0.13}] [expr {$contact_p + 0.08}] [expr {$gate + $s * 0.15}] [expr {$contact_p - 0.2}]
    via via1 $gate $gate_n_y
    via via1 $gate $gate_p_y
    vertical metal2 $gate $gate_n_y $gate_p_y
    set net [lindex $gate_nets $k]
    if {[dict exists $tracks $net]} {
        dict lappend points $net $gate
    }

    # Drains
    via via1 $drain $drain_n_y
    set net [lindex $drain_nets $k]
    if {$k in $lone_n_drains} {
        vertical metal2 $drain $drain_n_y [dict get $tracks $net]
    } else {
        via via1 $drain $drain_p_y
        vertical metal2 $drain $drain_n_y $drain_p_y
    }
    if {[dict exists $tracks $net]} {
        dict lappend points $net $drain
    }

    # Sources to the rails, unless the PMOS source is a series middle
    rect metal1 [expr {$source - 0.13}] $vss_y [expr {$source + 0.13}] [expr {$n_edge - $w_n / 2.0}]
    if {$k ni $series_sources} {
        rect metal1 [expr {$source - 0.13}] [expr {$p_edge + $w_p / 2.0}] [expr {$source + 0.13}] $vdd_y
    }
}

set join_y [expr {$p_edge + $logic_p_w - 0.07}]
foreach k $series_joins {
    rect metal1 [expr {$k * $pitch + $sd_dx - 0.13}] [expr {$join_y - 0.26}] \
        [expr {($k + 1) * $pitch - $sd_dx + 0.13}] $join_y
}

# ------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------
# eval and evalb leave for the comparator as a pair: adjacent metal3
# tracks of one length, both ending at the eval driver's drain.
dict for {net y} $tracks {
    set xs [dict get $points $net]
    foreach x $xs {
        via via2 $x $y
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {$net in {eval evalb}} {
        set x0 $left_x
        set x1 [expr {$pitch - $sd_dx}]
    }
    horizontal metal3 $y $x0 $x1
}

# ------------------------------------------------------------------------
# Supplies: substrate tie rail and the n-well tap
# ------------------------------------------------------------------------
horizontal metal1 $vss_y $left_x $right_x 0.3
box [um [expr {$left_x + 0.3}]] [um [expr {$vss_y - 0.08}]] [um [expr {$right_x - 0.3}]] [um [expr {$vss_y + 0.08}]]
sg13g2::subconn_draw

rect nwell [expr {$left_x - 0.6}] [expr {$p_edge - 0.7}] [expr {$right_x + 0.6}] [expr {$vdd_y + 0.8}]
rect nsd [expr {$left_x + 0.1}] [expr {$vdd_y - 0.5}] [expr {$right_x - 0.1}] [expr {$vdd_y + 0.5}]
rect nsc [expr {$left_x + 0.3}] [expr {$vdd_y - 0.08}] [expr {$right_x - 0.3}] [expr {$vdd_y + 0.08}]
horizontal metal1 $vdd_y $left_x $right_x 0.3

# ------------------------------------------------------------------------
# Labels on metal in the top cell
# ------------------------------------------------------------------------
set middle_y [expr {($upper_t + $lower_t) / 2.0}]
label_on clk      metal2 [expr {4 * $pitch + $jog}] $middle_y
label_on comp_en  metal2 [expr {5 * $pitch + $jog}] $middle_y
label_on outn     metal2 [expr {7 * $pitch + $jog}] $middle_y
label_on outp     metal2 [expr {8 * $pitch - $jog}] $middle_y
label_on eval     metal3 $left_x $upper_t
label_on evalb    metal3 $left_x $lower_t
label_on decision metal2 [expr {10 * $pitch - $sd_dx}] $middle_y
label_on vdd      metal1 $right_x $vdd_y
label_on vss      metal1 $right_x $vss_y

# ------------------------------------------------------------------------
# Flat top cell, checked and written
# ------------------------------------------------------------------------
select top cell
flatten -dotoplabels sar_comp_latch
load sar_comp_latch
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
save sar_comp_latch
gds write sar_comp_latch
exit [expr {$errors > 0}]
