# sar_comparator.tcl -----------------------------------------------------
# Double-tail comparator drawn with the kit's device generators
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  $root/build/layout
file mkdir $out

# ------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------
set input_w         8.0
set input_l         1.0
set input_fingers   4
# Cascode fingers as wide as the pair's, at the shortest length: little C on di
set cascode_w       4.0
set cascode_l       0.13
set cascode_fingers 2
set tail_low_w      0.5
set tail_low_l      2.0
# Fast tail widened to 0.7 um for the trim banks' load on di
set tail_fast_w     0.7
set tail_fast_l     0.5
set gate_n_w        0.5
set gate_n_l        0.13
set gate_p_w        1.0
set gate_p_l        0.13
# Mpre holds di within 40 mV of vdd against the pair's current until release
set pre_w           2.0
set pre_l           0.13
set equal_w         0.5
set equal_l         0.13
set low_w           1.0
set low_l           0.13
set reset_w         2.0
set reset_l         0.4
set latch_n_w       1.0
set latch_n_l       0.26
set latch_p_w       2.0
set latch_p_l       0.26
set tail_latch_w    2.0
set tail_latch_l    0.13
# Release delay: the long pull-up lets release_slow rise in about 1.9 ns at
# ss and the short pull-down resets it at once; two fast stages sharpen it
set release_slow_p_w 0.15
set release_slow_p_l 3.0
set release_slow_n_w 0.3
set release_slow_n_l 0.13
set release_inv_p_w 0.5
set release_inv_p_l 0.13
set release_inv_n_w 0.3
set release_inv_n_l 0.13
set release_drv_p_w 1.0
set release_drv_p_l 0.13
set release_drv_n_w 0.5
set release_drv_n_l 0.13
# Clow side 3.6 um for a noise ratio near 0.6 in low-noise mode
set clow_side       3.6
# Trim unit 0.15/0.23 um, about 0.3 mV at tt in fast mode, 2^k in bit k
set unit_w          0.15
set unit_l          0.23
# Select NORs, bit and sign inverters at minimum, as the lines are static
# during a conversion
set nor_w           0.3
set nor_l           0.13
set bit_w           0.3
set bit_l           0.13
set sign_w          0.3
set sign_l          0.13
# The line inverter of bit k is 2^k minimum devices in parallel, so that
# every line settles the kick from the integration swing alike. At minimum
# size the 64-unit line of bit 6 settled slowest, and bit 6 alone gave
# 27.0 mV of trip shift against 31.4 mV for bits 5 to 0 together, a step
# of the wrong sign.
set line_w          0.3
set line_l          0.13
# Line inverter fingers, bit 0 first. Fingers up to 3.2 um wide let the
# seven inverters of a bank stand side by side in the trim width.
set line_fingers    {1 1 1 1 2 3 6}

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

# Pads of 0.16 um2 keep lone metal2 to metal4 pieces above M2.d.
proc stack {x y} {
    via via1 $x $y
    foreach level {2 3 4} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$level < 4} {
            via via$level $x $y
        }
    }
}

proc label_on {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Ports are numbered in the order they are made.
proc port_on {name layer x y} {
    label_on $name $layer $x $y
    port make
}

# ------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------
# Generated devices are placed by channel centre, drain on the left
# unless flipped (1) or turned upright (90, with gate contacts on both
# sides).
proc sd_offset {l} {return [expr {$l / 2.0 + 0.19}]}
proc gate_offset {w} {return [expr {$w / 2.0 + 0.22}]}

set generated [dict create]

# Generated cells are cached, as equal parameters give one cell name.
proc device {name kind w l nf x y {flip 0} {options {}}} {
    global generated
    set parameters [list w $w l $l nf $nf m 1 guard 0 viasrc 0 viadrn 0 viagate 0 \
        conn_gates 0 {*}$options]
    if {![dict exists $generated $kind$parameters]} {
        dict set generated $kind$parameters [magic::gencell_makecell sg13g2::$kind {*}$parameters]
    }
    set cell [dict get $generated $kind$parameters]

    # A gate contact on one end only moves the channel off the origin by
    # half the difference of poly reach. That is 0.095 um, or 0.135 um on a
    # 0.15 um finger, whose widened contacts push the gate contact out.
    set ends [dict merge {topc 1 botc 1} $options]
    set shift [expr {$w < 0.3 ? 0.135 : 0.095}]
    set y [expr {$y - $shift * ([dict get $ends botc] - [dict get $ends topc])}]
    box 0 0 0 0
    getcell $cell {*}[dict get {0 {} 1 h 90 90} $flip] child 0 0 parent [um $x] [um $y]
    identify $name
}

proc capacitor {name side x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Metal2 over a device via: narrow with ends past the via, or wide with
# sides past it where the next via of a 0.13 um device is 0.255 um away.
proc via_pad {x y wide} {
    if {$wide} {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# Via on a source or drain strip, moved along the strip towards its stub
# as far as the strip still encloses it in M1.
proc sd_via {x y w direction {wide 0}} {
    set shift [expr {max(0.0, min(0.3, $w / 2.0 - 0.215))}]
    set at [expr {$y + $direction * $shift}]
    rect via1 [expr {$x - 0.1}] [expr {$at - 0.1}] [expr {$x + 0.1}] [expr {$at + 0.1}]
    via_pad $x $at $wide
    return $at
}

# M1 pad on a gate contact, grown away from the channel (M1.b to the
# source and drain strips) and to 0.09 um2 (M1.d)
proc gate_pad {x y direction} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - $direction * 0.105}] [expr {$x + 0.15}] [expr {$y + $direction * 0.2}]
}

proc gate_via {x y direction {wide 0}} {
    gate_pad $x $y $direction
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via_pad $x $y $wide
    return $y
}

# Poly contact drawn by hand where a generated one would crowd its neighbours
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc   [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Device via to a metal3 track
proc stub {x y0 y1} {
    set up [expr {$y1 > $y0 ? 1 : -1}]
    set end [expr {max(0.15, 0.615 - abs($y1 - $y0))}]
    rect metal2 [expr {$x - 0.1}] [expr {$y0 - $up * 0.105}] [expr {$x + 0.1}] [expr {$y1 + $up * $end}]
    via via2 $x $y1
}

drc off
load sar_comparator_drawn
box 0 0 0 0

# ------------------------------------------------------------------------
# Floorplan (um), mirrored about x = 0
# ------------------------------------------------------------------------
set cap_y           3.2
set clow_x          8.1
set tail_row_y      9.0
set pair_y          [expr {$tail_row_y + 5.6}]
set second_row_y    [expr {$pair_y + 5.7}]
set pmos_row_y      [expr {$second_row_y + 3.6}]
set top_row_y       [expr {$pmos_row_y + 5.0}]

set latch_x         1.4
set reset_x         3.3
set low_x           6.4
set pre_x           3.0
set equal_x         5.2
set gate_nor_x      4.6
set gate_stack_x    3.0
set cascode_x       8.8
set release_n_x     10.3
set release_p_x     12.0
set slow_x          11.8
set release_y       16.0

set vss_low_y       [expr {$tail_row_y - 1.1}]
set vss_high_y      [expr {$second_row_y - 1.6}]
set vdd_y           [expr {$pmos_row_y + 2.9}]
set ring_margin     0.7
set ring_x          7.75

# Metal3 tracks, the pair's mirrored about its centre
set eval_fast_t     $vss_low_y
set eval_t          [expr {$tail_row_y + 1.0}]
set lownoise_t      [expr {$tail_row_y + 1.5}]
set evalb_t         [expr {$tail_row_y + 2.0}]
set shield_bottom_t [expr {$pair_y - 3.1}]
set tail_bottom_t   [expr {$pair_y - 2.6}]
set cas_n_t         [expr {$pair_y - 2.1}]
set inn_t           [expr {$pair_y - 1.6}]
set inp_t           [expr {$pair_y + 1.6}]
set cas_p_t         [expr {$pair_y + 2.1}]
set tail_top_t      [expr {$pair_y + 2.6}]
set shield_top_t    [expr {$pair_y + 3.1}]
set reset_t         [expr {$pair_y + 3.6}]
set low_t           [expr {$pair_y + 4.1}]
set eval_mid_t      [expr {$second_row_y + 1.7}]
set lownoise_mid_t  [expr {$second_row_y + 2.2}]
set release_t       [expr {$second_row_y + 2.7}]
set di_top_t        [expr {$pmos_row_y + 1.4}]
set low_top_t       [expr {$pmos_row_y + 1.9}]
set tail_latch_t    [expr {$pmos_row_y + 2.4}]
set evalb_top_t     [expr {$top_row_y + 1.6}]
set lownoise_top_t  [expr {$top_row_y + 2.1}]
set eval_fast_top_t [expr {$top_row_y - 1.4}]

# Offset trim below the capacitors: unit rows, line inverters, select
# NORs upside down on a shared vss rail, the trim tracks, bit inverters
set bank_y          6.4
set bank_pitch      1.1
set bank_x          1.0
set row_fingers     16
set vdd_trim_y      [expr {$bank_y - 8 * $bank_pitch}]

# Line inverter rows as tall as the widest finger, PMOS above and NMOS
# below a 0.9 um gap that holds the drain strap over the gate bar
set line_finger_w   0
foreach k {0 1 2 3 4 5 6} nf $line_fingers {
    set line_finger_w [expr {max($line_finger_w, $line_w * (1 << $k) / $nf)}]
}
set line_gap_y      [expr {$vdd_trim_y - 1.1 - $line_finger_w}]
set line_strap_y    [expr {$line_gap_y + 0.24}]
set line_gate_y     [expr {$line_gap_y - 0.19}]
set vss_trim_y      [expr {$line_gap_y - 1.2 - $line_finger_w}]
set nor_n_y         [expr {$vss_trim_y - 0.9}]
set sign_y          [expr {$nor_n_y - 0.5}]
set bit_gate_y      [expr {$nor_n_y - 0.95}]
set select_y        [expr {$nor_n_y - 1.45}]
set nor_p_y         [expr {$nor_n_y - 2.0}]
set vdd_bit_y       [expr {$nor_p_y - 0.8}]
set bit_p_y         [expr {$vdd_bit_y - 0.8}]
set bit_n_y         [expr {$bit_p_y - 1.2}]
set bit_in_y        [expr {$bit_n_y + 0.6}]
set vss_bit_y       [expr {$bit_n_y - 0.9}]
set bit_port_y      [expr {$vss_bit_y - 0.9}]
set trim_bottom     [expr {$bit_port_y - 0.6}]

# Metal3 tracks, trim7 on top and trim6_b to trim0_b below it
set trim_track_y    [expr {$nor_p_y - 0.4}]
set track_y         [dict create 7 $trim_track_y]
foreach k {6 5 4 3 2 1 0} {
    dict set track_y $k [expr {$trim_track_y - 0.6 - 0.5 * (6 - $k)}]
}

# Distance of each bank line from x = 0, bit 0 first, and the column of
# its line inverter that it lands on (0 for the innermost). Bits 3 to 0
# keep their lines over their strips in row 0, and no line comes within
# 0.45 um of the di stacks at 8.2.
set line_x          {12.6 11.0 9.4 4.15 5.7 7.25 2.1}
set line_column     {0 0 0 0 1 1 3}
set trim_edge       13.75

# Bit inverters, bit 0 first. Bit 6 stays inside its short track, and the
# vss and trim7 columns at x = 0 and 0.6 are kept clear.
set bit_x           {4.1 3.0 1.9 0.8 -3.0 -1.9 -0.8}
set bit_edge        4.8
set sign_gate_x     0.6
set trim7_x         -4.4
set vdd_link_x      1.1

# Metal4 trunks
set low_trunk_x     7.4
set di_x            8.2
set shield_x        9.4
set eval_fast_x     11.0
set evalb_x         11.6
set lownoise_x      12.2
set eval_x          12.8
# The trim logic's vdd comes down the right edge, away from di
set vdd_trunk_x     13.4

# ------------------------------------------------------------------------
# Input pair: dummy, A^n, B^2n, A^n, dummy on one diffusion
# ------------------------------------------------------------------------
# A then B fingers meet only at tail columns when each side has 4n fingers.
if {$input_fingers % 4} {
    error "input_fingers must be a multiple of 4"
}
set finger_w   [expr {$input_w / $input_fingers}]
set pair_pitch [expr {$input_l + 0.38}]
set pair_nf    [expr {2 * $input_fingers + 2}]
device Min sg13_lv_nmos $finger_w $input_l $pair_nf 0 $pair_y 0

set quarter [expr {$input_fingers / 2}]
set owners [concat dummy [lrepeat $quarter a] [lrepeat $input_fingers b] [lrepeat $quarter a] dummy]
set sd_net [dict create 0 tail 1 tail]
for {set j 1} {$j <= 2 * $input_fingers} {incr j} {
    set side [lindex $owners $j]
    set drain [expr {$side eq "a" ? "cas_p" : "cas_n"}]
    dict set sd_net [expr {$j + 1}] [expr {[dict get $sd_net $j] eq "tail" ? $drain : "tail"}]
}
dict set sd_net $pair_nf tail

set pair_gate_y [gate_offset $finger_w]
for {set k 0} {$k <= $pair_nf} {incr k} {
    set x [expr {($k - $pair_nf / 2.0) * $pair_pitch}]
    switch [dict get $sd_net $k] {
        tail {
            set y [sd_via $x $pair_y $finger_w 0]
            stub $x $y $tail_top_t
            stub $x $y $tail_bottom_t
        }
        cas_p {stub $x [sd_via $x $pair_y $finger_w 1] $cas_p_t}
        cas_n {stub $x [sd_via $x $pair_y $finger_w -1] $cas_n_t}
    }
}
for {set k 0} {$k < $pair_nf} {incr k} {
    set x [expr {($k + 0.5 - $pair_nf / 2.0) * $pair_pitch}]
    switch [lindex $owners $k] {
        a {
            gate_via $x [expr {$pair_y + $pair_gate_y}] 1
            stub $x [expr {$pair_y + $pair_gate_y}] $inp_t
            gate_pad $x [expr {$pair_y - $pair_gate_y}] -1
        }
        b {
            gate_via $x [expr {$pair_y - $pair_gate_y}] -1
            stub $x [expr {$pair_y - $pair_gate_y}] $inn_t
            gate_pad $x [expr {$pair_y + $pair_gate_y}] 1
        }
        dummy {
            gate_via $x [expr {$pair_y + $pair_gate_y}] 1
            stub $x [expr {$pair_y + $pair_gate_y}] $tail_top_t
            gate_via $x [expr {$pair_y - $pair_gate_y}] -1
            stub $x [expr {$pair_y - $pair_gate_y}] $tail_bottom_t
        }
    }
}
set pair_edge [expr {$pair_nf / 2.0 * $pair_pitch + 0.15}]
# Both input tracks span the outer A gates, so that each sees the same
# length of its cascode track.
set pair_end [expr {$pair_nf / 2.0 * $pair_pitch}]
set gate_end [expr {($pair_nf / 2.0 - 1.5) * $pair_pitch}]
foreach y [list $tail_top_t $tail_bottom_t] {
    horizontal metal3 $y -$pair_end $pair_end
}
horizontal metal3 $inp_t -$gate_end $gate_end
horizontal metal3 $inn_t -$gate_end $gate_end

# Substrate shields keep the control tracks below the pair as far from
# cas_n as the reset and low tracks above it are from cas_p.
set ring_x [expr {max($pair_edge + $ring_margin, $ring_x)}]
foreach y [list $shield_top_t $shield_bottom_t] {
    horizontal metal3 $y -$ring_x $ring_x
    foreach x [list -$ring_x $ring_x] {
        via via1 $x $y
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        via via2 $x $y
    }
}

# Guard ring of substrate ties
set ring_y [expr {$pair_gate_y + 0.73}]
box [um -$ring_x] [um [expr {$pair_y - $ring_y}]] [um $ring_x] [um [expr {$pair_y + $ring_y}]]
sg13g2::subconn_guard_draw

# ------------------------------------------------------------------------
# Cascodes beside the pair, drains to the integration trunks
# ------------------------------------------------------------------------
# The cascode tracks run from the outer A drains past the trunks to the
# cascode sources: cas_p above the pair, cas_n below it.
set pair_drains {}
dict for {k net} $sd_net {
    if {$net eq "cas_p"} {
        lappend pair_drains [expr {($k - $pair_nf / 2.0) * $pair_pitch}]
    }
}
set pair_drain_x [tcl::mathfunc::max {*}$pair_drains]
set cascode_finger [expr {$cascode_w / $cascode_fingers}]
set cascode_pitch [expr {$cascode_l + 0.38}]
foreach side {p n} s {-1 1} track [list $cas_p_t $cas_n_t] {
    set x [expr {$s * $cascode_x}]
    device Mcas_$side sg13_lv_nmos $cascode_finger $cascode_l $cascode_fingers $x $pair_y \
        [expr {$s > 0}] {topc 1 botc 0}
    foreach source [list [expr {$x - $cascode_pitch}] [expr {$x + $cascode_pitch}]] {
        stub $source [sd_via $source $pair_y $cascode_finger [expr {-$s}]] $track
    }
    horizontal metal3 $track [expr {-$s * $pair_drain_x}] [expr {$s * ($cascode_x + $cascode_pitch)}]

    # Drain on the pair's centre line, level with both cascode tracks
    sd_via $x $pair_y $cascode_finger 0
    vertical metal2 $x [expr {$pair_y - 0.21}] [expr {$pair_y + 0.21}]
    via via2 $x $pair_y
    horizontal metal3 $pair_y $x [expr {$s * $di_x}]
    via via3 [expr {$s * $di_x}] $pair_y

    # Gates joined over the channel, on a vdd trunk up to the supply rail
    set y [expr {$pair_y + [gate_offset $cascode_finger]}]
    rect metal1 [expr {$x - $cascode_pitch / 2.0 - 0.13}] [expr {$y - 0.08}] \
        [expr {$x + $cascode_pitch / 2.0 + 0.13}] [expr {$y + 0.2}]
    stack $x [expr {$y + 0.05}]
    vertical metal4 $x [expr {$y + 0.05}] $vdd_y
    stack $x $vdd_y
}

# ------------------------------------------------------------------------
# Tail row: tail sources and the pull-downs of eval_fast
# ------------------------------------------------------------------------
# Each tail device's drain lands on a tail column of the pair.
set tail_tap [expr {2 * $pair_pitch >= 2.5 ? 2 * $pair_pitch : 4 * $pair_pitch}]
set tail_low_x  [expr {-$tail_tap + [sd_offset $tail_low_l]}]
set tail_fast_x [expr {$tail_tap - [sd_offset $tail_fast_l]}]
device Mtail_low  sg13_lv_nmos $tail_low_w  $tail_low_l  1 $tail_low_x  $tail_row_y 0 {topc 1 botc 0}
device Mtail_fast sg13_lv_nmos $tail_fast_w $tail_fast_l 1 $tail_fast_x $tail_row_y 1 {topc 0 botc 1}

stub -$tail_tap [sd_via -$tail_tap $tail_row_y $tail_low_w 1] $tail_bottom_t
stub $tail_tap [sd_via $tail_tap $tail_row_y $tail_fast_w 1] $tail_bottom_t

set x [expr {$tail_low_x + [sd_offset $tail_low_l]}]
rect metal1 [expr {$x - 0.13}] $vss_low_y [expr {$x + 0.13}] $tail_row_y
set y [expr {$tail_row_y + [gate_offset $tail_low_w]}]
gate_via $tail_low_x $y 1
stub $tail_low_x $y $eval_t

set x [expr {$tail_fast_x - [sd_offset $tail_fast_l]}]
vertical metal2 $x [sd_via $x $tail_row_y $tail_fast_w -1] $vss_low_y
via via1 $x $vss_low_y
set y [expr {$tail_row_y - [gate_offset $tail_fast_w]}]
gate_via $tail_fast_x $y -1
stub $tail_fast_x $y $eval_fast_t

# Mgate_na and Mgate_nb share their eval_fast drain
set nor_pitch [expr {$gate_n_l + 0.38}]
device Mgate_n sg13_lv_nmos $gate_n_w $gate_n_l 2 $gate_nor_x $tail_row_y 0 {topc 1 botc 0}
foreach x [list [expr {$gate_nor_x - $nor_pitch}] [expr {$gate_nor_x + $nor_pitch}]] {
    rect metal1 [expr {$x - 0.13}] $vss_low_y [expr {$x + 0.13}] $tail_row_y
}
stub $gate_nor_x [sd_via $gate_nor_x $tail_row_y $gate_n_w -1 1] $eval_fast_t
set y [expr {$tail_row_y + [gate_offset $gate_n_w]}]
set x [expr {$gate_nor_x - $nor_pitch / 2.0}]
gate_via $x $y 1 1
stub $x $y $lownoise_t
set x [expr {$gate_nor_x + $nor_pitch / 2.0}]
gate_via $x $y 1 1
stub $x $y $evalb_t

# Control tracks run on past the p-side trunks, so that low_p and di_p
# meet them as low_n and di_n do.
set balance_x [expr {-$shield_x - 0.3}]
horizontal metal3 $eval_fast_t $balance_x $eval_fast_x
horizontal metal3 $eval_t      $balance_x $eval_x
horizontal metal3 $lownoise_t  $balance_x $lownoise_x
horizontal metal3 $evalb_t     $balance_x $evalb_x

# ------------------------------------------------------------------------
# Low-noise capacitors
# ------------------------------------------------------------------------
# The integration trunk runs on down past the capacitor to the trim rows.
set clow_half [expr {$clow_side / 2.0 + 0.6}]
set di_gate_y [expr {$bank_y - 7 * $bank_pitch + 0.44}]
foreach side {p n} s {-1 1} {
    capacitor Clow_$side $clow_side [expr {$s * $clow_x}] $cap_y

    # Top plate up to the integration trunk
    set landing [expr {$cap_y + $clow_half + 0.8}]
    vertical metal6 [expr {$s * $di_x}] $cap_y $landing 1.64
    rect via5 [expr {$s * $di_x - 0.31}] [expr {$landing - 0.31}] \
        [expr {$s * $di_x + 0.31}] [expr {$landing + 0.31}]
    via via4 [expr {$s * $di_x}] $landing
    vertical metal4 [expr {$s * $di_x}] $di_gate_y $di_top_t

    # Clow bottom plate, tab clear of the MIM (MIM.i)
    set tab_y [expr {$cap_y + $clow_half + 0.4}]
    rect metal5 [expr {$s * $low_trunk_x - 0.15}] [expr {$cap_y + $clow_half - 0.2}] \
        [expr {$s * $low_trunk_x + 0.15}] [expr {$tab_y + 0.15}]
    via via4 [expr {$s * $low_trunk_x}] $tab_y
    vertical metal4 [expr {$s * $low_trunk_x}] $tab_y $low_top_t
}

# ------------------------------------------------------------------------
# Second stage, Mlow and the first-stage PMOS, mirrored
# ------------------------------------------------------------------------
set latch_n_dx [sd_offset $latch_n_l]
set latch_p_dx [sd_offset $latch_p_l]
set equal_pitch [expr {$equal_l + 0.38}]
set pre_dx [sd_offset $pre_l]
set low_dx [sd_offset $low_l]
set reset_dx [sd_offset $reset_l]

foreach side {p n} s {-1 1} {
    set outer [expr {$s > 0}]
    set inner [expr {$s < 0}]

    # Latch inverters, drains outward, joined on one metal2 column
    set x [expr {$s * $latch_x}]
    device Mlatch_n$side sg13_lv_nmos $latch_n_w $latch_n_l 1 $x $second_row_y $outer {topc 0 botc 0}
    device Mlatch_p$side sg13_lv_pmos $latch_p_w $latch_p_l 1 $x $pmos_row_y $outer {topc 0 botc 0}
    set drain [expr {$s * ($latch_x + $latch_n_dx)}]
    via via1 $drain $second_row_y
    via via1 $drain $pmos_row_y
    vertical metal2 $drain $second_row_y $pmos_row_y
    set source [expr {$s * ($latch_x - $latch_n_dx)}]
    rect metal1 [expr {$source - 0.13}] $vss_high_y [expr {$source + 0.13}] $second_row_y
    set source [expr {$s * ($latch_x - $latch_p_dx)}]
    stub $source [sd_via $source $pmos_row_y $latch_p_w 1] $tail_latch_t
    rect poly [expr {$x - $latch_n_l / 2.0}] [expr {$second_row_y + $latch_n_w / 2.0 + 0.05}] \
        [expr {$x + $latch_n_l / 2.0}] [expr {$pmos_row_y - $latch_p_w / 2.0 - 0.05}]

    # Reset device, drain facing the latch drain
    set x [expr {$s * $reset_x}]
    device Mreset_$side sg13_lv_nmos $reset_w $reset_l 1 $x $second_row_y $inner {topc 1 botc 0}
    horizontal metal1 $second_row_y [expr {$s * ($reset_x - $reset_dx)}] $drain 0.3
    set source [expr {$s * ($reset_x + $reset_dx)}]
    rect metal1 [expr {$source - 0.13}] $vss_high_y [expr {$source + 0.13}] $second_row_y
    set y [expr {$second_row_y + [gate_offset $reset_w]}]
    gate_via $x $y 1
    stub $x $y $reset_t
    horizontal metal3 $reset_t $x [expr {$s * $di_x}]
    via via3 [expr {$s * $di_x}] $reset_t

    # Mlow, drain outward to the low trunk
    set x [expr {$s * $low_x}]
    device Mlow_$side sg13_lv_nmos $low_w $low_l 1 $x $second_row_y $outer {topc 1 botc 0}
    set drain [expr {$s * ($low_x + $low_dx)}]
    stub $drain [sd_via $drain $second_row_y $low_w -1] $low_t
    set source [expr {$s * ($low_x - $low_dx)}]
    rect metal1 [expr {$source - 0.13}] $vss_high_y [expr {$source + 0.13}] $second_row_y
    set y [expr {$second_row_y + [gate_offset $low_w]}]
    gate_via $x $y 1
    stub $x $y $lownoise_mid_t
    horizontal metal3 $low_t $drain [expr {$s * $low_trunk_x}]
    via via3 [expr {$s * $low_trunk_x}] $low_t

    # Precharge device, drain outward
    set x [expr {$s * $pre_x}]
    device Mpre_$side sg13_lv_pmos $pre_w $pre_l 1 $x $pmos_row_y $outer {topc 0 botc 1}
    set drain [expr {$s * ($pre_x + $pre_dx)}]
    stub $drain [sd_via $drain $pmos_row_y $pre_w 1 1] $di_top_t
    set source [expr {$s * ($pre_x - $pre_dx)}]
    rect metal1 [expr {$source - 0.13}] $pmos_row_y [expr {$source + 0.13}] $vdd_y
    set y [expr {$pmos_row_y - [gate_offset $pre_w]}]
    gate_via $x $y -1 1
    stub $x $y $release_t

    # Mequal pair in series, low_p end outward
    set x [expr {$s * $equal_x}]
    device Mequal_$side sg13_lv_pmos $equal_w $equal_l 2 $x $pmos_row_y $outer {topc 0 botc 1}
    set low_end [expr {$x + $s * $equal_pitch}]
    set di_end  [expr {$x - $s * $equal_pitch}]
    stub $low_end [sd_via $low_end $pmos_row_y $equal_w 1 1] $low_top_t
    stub $di_end  [sd_via $di_end  $pmos_row_y $equal_w 1 1] $di_top_t
    set y [expr {$pmos_row_y - [gate_offset $equal_w]}]
    set eval_gate [expr {$x + $s * $equal_pitch / 2.0}]
    set lownoise_gate [expr {$x - $s * $equal_pitch / 2.0}]
    gate_via $eval_gate $y -1 1
    stub $eval_gate $y $eval_mid_t
    gate_via $lownoise_gate $y -1 1
    stub $lownoise_gate $y $lownoise_mid_t

    horizontal metal3 $di_top_t  [expr {$s * $di_x}] $drain
    via via3 [expr {$s * $di_x}] $di_top_t
    horizontal metal3 $low_top_t [expr {$s * $low_trunk_x}] $low_end
    via via3 [expr {$s * $low_trunk_x}] $low_top_t
}

# Cross coupling: each gate column meets the far drain column
set contact_y [dict create n [expr {$second_row_y + 1.0}] p [expr {$second_row_y + 1.6}]]
foreach net {outn outp} s {-1 1} {
    set x [expr {$s * $latch_x}]
    set y [dict get $contact_y [string index $net end]]
    poly_contact $x $y
    set drain [expr {-$s * ($latch_x + $latch_n_dx)}]
    horizontal metal1 $y $x $drain
    via via1 $drain $y
}

# ------------------------------------------------------------------------
# Latch tail and the NOR pull-ups of eval_fast
# ------------------------------------------------------------------------
set tail_latch_dx [sd_offset $tail_latch_l]
device Mtail_latch sg13_lv_pmos $tail_latch_w $tail_latch_l 1 0 $top_row_y 0 {topc 1 botc 0}
stub -$tail_latch_dx [sd_via -$tail_latch_dx $top_row_y $tail_latch_w -1] $tail_latch_t
rect metal1 [expr {$tail_latch_dx - 0.13}] $vdd_y [expr {$tail_latch_dx + 0.13}] $top_row_y
set y [expr {$top_row_y + [gate_offset $tail_latch_w]}]
gate_via 0 $y 1
stub 0 $y $evalb_top_t
horizontal metal3 $tail_latch_t [expr {-($latch_x - $latch_p_dx)}] [expr {$latch_x - $latch_p_dx}]

# Mgate_pa and Mgate_pb in series
set stack_pitch [expr {$gate_p_l + 0.38}]
device Mgate_p sg13_lv_pmos $gate_p_w $gate_p_l 2 $gate_stack_x $top_row_y 0 {topc 1 botc 0}
set x [expr {$gate_stack_x - $stack_pitch}]
rect metal1 [expr {$x - 0.13}] $vdd_y [expr {$x + 0.13}] $top_row_y
set x [expr {$gate_stack_x + $stack_pitch}]
stub $x [sd_via $x $top_row_y $gate_p_w -1] $eval_fast_top_t
horizontal metal3 $eval_fast_top_t $balance_x $eval_fast_x
set y [expr {$top_row_y + [gate_offset $gate_p_w]}]
set x [expr {$gate_stack_x - $stack_pitch / 2.0}]
gate_via $x $y 1
stub $x $y $lownoise_top_t
horizontal metal3 $lownoise_top_t $x $lownoise_x
set x [expr {$gate_stack_x + $stack_pitch / 2.0}]
gate_via $x $y 1
stub $x $y $evalb_top_t
horizontal metal3 $evalb_top_t 0 $evalb_x

horizontal metal3 $lownoise_mid_t $balance_x $lownoise_x
horizontal metal3 $eval_mid_t $balance_x $eval_x

# ------------------------------------------------------------------------
# Release delay beside the control trunks
# ------------------------------------------------------------------------
# Three inverters climb from evalb to release: NMOS on the left over a vss
# column, PMOS in their own well on the right over a vdd column. Each
# pair's gates are joined on Metal1 under it and its drains just above.
set n_drain  [expr {$release_n_x + [sd_offset $release_inv_n_l]}]
set n_source [expr {$release_n_x - [sd_offset $release_inv_n_l]}]
set p_drain  [expr {$release_p_x - [sd_offset $release_inv_p_l]}]
set p_source [expr {$release_p_x + [sd_offset $release_inv_p_l]}]
set vss_x    [expr {$release_n_x - 0.5}]
set vdd_x    [expr {$release_p_x + 0.6}]
set link_x   [expr {($n_drain + $p_drain) / 2.0}]

# Slow stage, its PMOS upright to fit the well. The upright device's
# contacts sit 0.03 um further out than sd_offset gives, on the widened ends.
set n_y [expr {$release_y + [gate_offset $release_slow_n_w]}]
device Mrelease_slow_n sg13_lv_nmos $release_slow_n_w $release_slow_n_l 1 $release_n_x $n_y 1 {topc 0 botc 1}
set reach [expr {$release_slow_p_l / 2.0 + 0.22}]
set y [expr {$release_y + $reach - 0.72}]
device Mrelease_slow_p sg13_lv_pmos $release_slow_p_w $release_slow_p_l 1 $slow_x $y 90
horizontal metal1 $release_y $release_n_x $evalb_x 0.16
stack $evalb_x $release_y
set well_bottom [expr {$y - $reach - 0.46}]
set vdd_bottom [expr {$y - $reach - 0.06}]
rect metal1 [expr {$slow_x - 0.08}] [expr {$vdd_bottom - 0.08}] [expr {$vdd_x + 0.08}] [expr {$vdd_bottom + 0.08}]
set gate_y [expr {$y + $reach + 0.5}]
rect metal1 [expr {$slow_x - 0.08}] [expr {$y + $reach}] [expr {$slow_x + 0.08}] $gate_y
rect metal1 [expr {$n_drain - 0.08}] $n_y [expr {$n_drain + 0.08}] $gate_y
set n_sources [list $n_y]

# Inverter and driver
set drain_y {}
foreach stage {inv drv} {
    set n_w [set release_${stage}_n_w]
    set p_w [set release_${stage}_p_w]
    set n_y [expr {$gate_y + [gate_offset $n_w]}]
    set p_y [expr {$gate_y + [gate_offset $p_w]}]
    device Mrelease_${stage}_n sg13_lv_nmos $n_w [set release_${stage}_n_l] 1 $release_n_x $n_y 1 {topc 0 botc 1}
    device Mrelease_${stage}_p sg13_lv_pmos $p_w [set release_${stage}_p_l] 1 $release_p_x $p_y 0 {topc 0 botc 1}
    horizontal metal1 $gate_y $release_n_x $release_p_x 0.16
    if {$drain_y ne ""} {
        rect metal1 [expr {$link_x - 0.08}] $drain_y [expr {$link_x + 0.08}] $gate_y
    }
    set drain_y [expr {$gate_y + 0.37}]
    horizontal metal1 $drain_y $n_drain $p_drain 0.16
    lappend n_sources $n_y
    set gate_y [expr {$gate_y + max($n_w, $p_w) + 0.8}]
}

# release: up from the driver drain to its own track, which reaches both
# Mpre gates and runs on past the p-side trunks as the control tracks do
stub $p_drain [sd_via $p_drain $p_y $release_drv_p_w 1] $release_t
horizontal metal3 $release_t $balance_x $p_drain

# Supplies: vss from the upper substrate rail, vdd from the cascode gate
# trunk, the well tap above the driver. The supply columns abut the source
# strips.
rect metal1 [expr {$vss_x - 0.08}] [expr {[lindex $n_sources 0] - 0.08}] [expr {$n_source - 0.13}] \
    [lindex $n_sources end]
horizontal metal1 $vss_high_y $shield_x $vss_x 0.3

set tap_y [expr {$p_y + $release_drv_p_w / 2.0 + 0.65}]
rect metal1 [expr {$p_source + 0.13}] [expr {$vdd_bottom - 0.08}] [expr {$vdd_x + 0.08}] $tap_y
rect nsd [expr {$release_p_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$vdd_x - 0.15}] [expr {$tap_y + 0.3}]
rect nsc [expr {$release_p_x - 0.1}] [expr {$tap_y - 0.08}] [expr {$vdd_x - 0.35}] [expr {$tap_y + 0.08}]
horizontal metal1 $tap_y [expr {$release_p_x - 0.1}] $vdd_x 0.26
rect nwell [expr {$release_p_x - 0.715}] $well_bottom [expr {$vdd_x + 0.12}] [expr {$tap_y + 0.55}]
set y [expr {$vss_high_y + 0.55}]
via via1 $vdd_x $y
rect metal2 [expr {$vdd_x - 0.2}] [expr {$y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$y + 0.2}]
via via2 $vdd_x $y
horizontal metal3 $y $cascode_x $vdd_trunk_x
via via3 $cascode_x $y
via via3 $vdd_trunk_x $y

# The trunk is drawn on the p side as well, tied only at the trim rail, so
# that the lines of bits 0 and 1 see the same vdd in both banks.
foreach x [list -$vdd_trunk_x $vdd_trunk_x] {
    vertical metal4 $x $vdd_trim_y $y
    stack $x $vdd_trim_y
}

# ------------------------------------------------------------------------
# Control trunks
# ------------------------------------------------------------------------
foreach {x tracks} [list \
        $eval_fast_x [list $eval_fast_t $eval_fast_top_t] \
        $evalb_x     [list $evalb_t $evalb_top_t] \
        $lownoise_x  [list $lownoise_t $lownoise_mid_t $lownoise_top_t] \
        $eval_x      [list $eval_t $eval_mid_t]] {
    vertical metal4 $x [tcl::mathfunc::min {*}$tracks] [tcl::mathfunc::max {*}$tracks]
    foreach y $tracks {
        via via3 $x $y
    }
}

# ------------------------------------------------------------------------
# Supplies: substrate rails, guard ring ties and the n-well tap
# ------------------------------------------------------------------------
set rail_x [expr {$ring_x + 0.25}]
foreach y [list $vss_low_y $vss_high_y] {
    horizontal metal1 $y -$rail_x $rail_x 0.3
    box [um [expr {-$rail_x + 0.3}]] [um [expr {$y - 0.08}]] [um [expr {$rail_x - 0.3}]] [um [expr {$y + 0.08}]]
    sg13g2::subconn_draw
}
foreach s {-1 1} {
    vertical metal1 [expr {$s * $ring_x}] $vss_low_y $vss_high_y 0.3
}

# Substrate shields between the integration and control trunks, drawn on
# both sides so that di_p and di_n see the same.
horizontal metal1 $vss_high_y -$shield_x $shield_x 0.3
foreach s {-1 1} {
    set x [expr {$s * $shield_x}]
    stack $x $vss_high_y
    vertical metal4 $x [expr {$cap_y + $clow_half + 0.4}] $low_top_t
}

set well_x [expr {$equal_x + $equal_pitch + 0.15 + 0.44}]
rect nwell -$well_x [expr {$pmos_row_y - $latch_p_w / 2.0 - 0.4}] \
    $well_x [expr {$top_row_y + $tail_latch_w / 2.0 + 0.4}]
rect nsd [expr {-$well_x + 0.5}] [expr {$vdd_y - 0.5}] [expr {$well_x - 0.5}] [expr {$vdd_y + 0.5}]
rect nsc [expr {-$well_x + 0.7}] [expr {$vdd_y - 0.08}] [expr {$well_x - 0.7}] [expr {$vdd_y + 0.08}]
horizontal metal1 $vdd_y -$cascode_x $cascode_x 0.3

# ------------------------------------------------------------------------
# Offset trim: unit rows, mirrored about x = 0
# ------------------------------------------------------------------------
# Row 0 holds bits 3 to 0 from the inner end out, and bits 4 to 6 fill
# whole rows. Every finger's gate is on the row's gate strip and its source
# and drain on the bit's strip, where the bit line drops from metal2.
set unit_pitch [expr {$unit_l + 0.44}]
set bank_rows  {{3 2 1 0} 4 5 5 6 6 6 6}
set bank_top   [dict create]
foreach side {p n} s {-1 1} {
    set row 0
    foreach bits $bank_rows {
        set y [expr {$bank_y - $row * $bank_pitch}]
        set start $bank_x
        foreach k $bits {
            set nf [expr {min(1 << $k, $row_fingers)}]
            set half [expr {$nf * $unit_pitch / 2.0}]
            set centre [expr {$start + 0.15 + $half}]
            device Munit_$side${k}_$row sg13_lv_nmos $unit_w $unit_l $nf [expr {$s * $centre}] $y 0 {topc 1 botc 0}
            horizontal metal1 $y [expr {$s * ($centre - $half)}] [expr {$s * ($centre + $half)}] 0.16
            via via1 [expr {$s * [lindex $line_x $k]}] [expr {$y - 0.07}]
            if {![dict exists $bank_top $k]} {
                dict set bank_top $k $y
            }
            set end [expr {$centre + $half}]
            set start [expr {$end + 0.4}]
        }

        # Gate strip, tied to the integration trunk. At 0.3 um it is no wide
        # line, so 0.21 um from the source and drain strip holds (M1.e).
        set first [expr {$bank_x + 0.15 + $unit_pitch / 2.0 - 0.13}]
        set last [expr {$end - $unit_pitch / 2.0 + 0.13}]
        rect metal1 [expr {$s * $first}] [expr {$y + 0.29}] [expr {$s * $last}] [expr {$y + 0.59}]
        stack [expr {$s * $di_x}] [expr {$y + 0.44}]
        incr row
    }
}

# ------------------------------------------------------------------------
# Offset trim: line inverters and select NORs, mirrored
# ------------------------------------------------------------------------
# Each column hangs from its bank line, with NOR source and drain columns
# on the line and 0.51 and 1.02 um outward. The line inverter has a drain
# column on the line and a source column 0.51 um outward, which carries
# its gate contact in the gap. Its drains meet on a strap across the gap,
# and its sources run out to the rails. The NOR is drawn upside down to
# share the vss rail with the line inverter, and its select output rises
# in the middle column to the line inverter's gate.
set gate_pitch [expr {$nor_l + 0.38}]
foreach side {p n} s {-1 1} {
    foreach u $line_x k {0 1 2 3 4 5 6} nf $line_fingers column $line_column {
        set inner     [expr {$s * $u}]
        set middle    [expr {$s * ($u + $gate_pitch)}]
        set outer     [expr {$s * ($u + 2 * $gate_pitch)}]
        set sign_gate [expr {($inner + $middle) / 2.0}]
        set bit_gate  [expr {($middle + $outer) / 2.0}]

        # Line inverter
        set w      [expr {$line_w * (1 << $k) / $nf}]
        set first  [expr {$u - $column * $gate_pitch}]
        set centre [expr {$s * ($first + $nf * $gate_pitch / 2.0)}]
        set p_y    [expr {$line_gap_y + 0.45 + $w / 2.0}]
        set n_y    [expr {$line_gap_y - 0.45 - $w / 2.0}]
        device Mline_$side${k}_p sg13_lv_pmos $w $line_l $nf $centre $p_y 0 {topc 0 botc 0}
        device Mline_$side${k}_n sg13_lv_nmos $w $line_l $nf $centre $n_y 0 {topc 0 botc 0}
        set drains {}
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$s * ($first + $i * $gate_pitch)}]
            if {($i - $column) % 2} {
                rect metal1 [expr {$x - 0.13}] $p_y [expr {$x + 0.13}] $vdd_trim_y
                rect metal1 [expr {$x - 0.13}] $vss_trim_y [expr {$x + 0.13}] $n_y
            } else {
                rect metal1 [expr {$x - 0.13}] $n_y [expr {$x + 0.13}] $p_y
                lappend drains $x
            }
            if {$i < $nf} {
                set x [expr {$x + $s * $gate_pitch / 2.0}]
                rect poly [expr {$x - $line_l / 2.0}] [expr {$line_gap_y - 0.45}] \
                    [expr {$x + $line_l / 2.0}] [expr {$line_gap_y + 0.45}]
            }
        }
        horizontal metal1 $line_strap_y [lindex $drains 0] [lindex $drains end]
        set bar [list [expr {$s * ($first + $gate_pitch / 2.0)}] \
            [expr {$s * ($first + ($nf - 0.5) * $gate_pitch)}] $middle]
        rect poly [tcl::mathfunc::min {*}$bar] [expr {$line_gate_y - 0.15}] \
            [tcl::mathfunc::max {*}$bar] [expr {$line_gate_y + 0.15}]
        poly_contact $middle $line_gate_y
        via via1 $middle $line_gate_y

        # Bank line
        via via1 $inner $line_strap_y
        vertical metal2 $inner $line_strap_y [expr {[dict get $bank_top $k] - 0.07}]

        # Select NOR
        device Mnor_$side${k}_n sg13_lv_nmos $nor_w $nor_l 2 $middle $nor_n_y 0 {topc 0 botc 0}
        device Mnor_$side${k}_p sg13_lv_pmos $nor_w $nor_l 2 $middle $nor_p_y 0 {topc 0 botc 0}
        foreach x [list $sign_gate $bit_gate] {
            rect poly [expr {$x - $nor_l / 2.0}] [expr {$nor_p_y + 0.15}] \
                [expr {$x + $nor_l / 2.0}] [expr {$nor_n_y - 0.15}]
        }
        poly_contact $sign_gate $sign_y
        rect poly $bit_gate [expr {$bit_gate_y - 0.15}] $outer [expr {$bit_gate_y + 0.15}]
        poly_contact $outer $bit_gate_y
        via via1 $outer $bit_gate_y
        via_pad $outer $bit_gate_y 0
        stub $outer $bit_gate_y [dict get $track_y $k]
        foreach x [list $inner $outer] {
            rect metal1 [expr {$x - 0.13}] $nor_n_y [expr {$x + 0.13}] $vss_trim_y
        }
        rect metal1 [expr {$inner - 0.13}] $vdd_bit_y [expr {$inner + 0.13}] $nor_p_y

        # The series node gets metal1 to 0.09 um2 (M1.d)
        rect metal1 [expr {$middle - 0.13}] [expr {$nor_p_y - 0.27}] [expr {$middle + 0.13}] $nor_p_y

        # Select
        rect metal1 [expr {$outer - 0.13}] $nor_p_y [expr {$outer + 0.13}] $select_y
        horizontal metal1 $select_y $middle $outer
        via via1 $middle $select_y
        via via1 $middle $nor_n_y
        vertical metal2 $middle $select_y $line_gate_y
    }
}

# Sign inverter at x = 0 between the NOR rows, trim7 in on the n side and
# trim7_b out on the p side
set sign_dx [sd_offset $sign_l]
device Msign_n sg13_lv_nmos $sign_w $sign_l 1 0 $nor_n_y 0 {topc 0 botc 0}
device Msign_p sg13_lv_pmos $sign_w $sign_l 1 0 $nor_p_y 0 {topc 0 botc 0}
rect poly [expr {-$sign_l / 2.0}] [expr {$nor_p_y + 0.15}] [expr {$sign_l / 2.0}] [expr {$nor_n_y - 0.15}]
rect poly 0 [expr {$sign_y - 0.15}] $sign_gate_x [expr {$sign_y + 0.15}]
poly_contact $sign_gate_x $sign_y
via via1 $sign_gate_x $sign_y
via_pad $sign_gate_x $sign_y 0
stub $sign_gate_x $sign_y $trim_track_y
rect metal1 [expr {-$sign_dx - 0.13}] $nor_p_y [expr {-$sign_dx + 0.13}] $nor_n_y
rect metal1 [expr {$sign_dx - 0.13}] $nor_n_y [expr {$sign_dx + 0.13}] $vss_trim_y
rect metal1 [expr {$sign_dx - 0.13}] $vdd_bit_y [expr {$sign_dx + 0.13}] $nor_p_y

# Sign rails, trim7_b to bank p and trim7 to bank n
set sign_end [expr {[lindex $line_x 0] + $gate_pitch / 2.0}]
horizontal metal1 $sign_y -$sign_dx -$sign_end
horizontal metal1 $sign_y $sign_gate_x $sign_end

# ------------------------------------------------------------------------
# Offset trim: bit inverters and trim tracks
# ------------------------------------------------------------------------
# Both banks share the bit inverters. Each gate contact sits on the source
# side, clear of the drain strap, and each output reaches its track from
# the nearer drain.
foreach x $bit_x k {0 1 2 3 4 5 6} {
    set s [expr {$x < 0 ? -1 : 1}]
    set drain  [expr {$x - $s * [sd_offset $bit_l]}]
    set source [expr {$x + $s * [sd_offset $bit_l]}]
    set input  [expr {$x + $s * 0.3}]
    device Mbit${k}_p sg13_lv_pmos $bit_w $bit_l 1 $x $bit_p_y 0 {topc 0 botc 0}
    device Mbit${k}_n sg13_lv_nmos $bit_w $bit_l 1 $x $bit_n_y 0 {topc 0 botc 0}
    rect poly [expr {$x - $bit_l / 2.0}] [expr {$bit_n_y + 0.15}] [expr {$x + $bit_l / 2.0}] [expr {$bit_p_y - 0.15}]
    rect poly $x [expr {$bit_in_y - 0.15}] $input [expr {$bit_in_y + 0.15}]
    poly_contact $input $bit_in_y
    via via1 $input $bit_in_y
    vertical metal2 $input $bit_in_y $bit_port_y
    via via2 $input $bit_port_y
    rect metal3 [expr {$input - 0.2}] [expr {$bit_port_y - 0.2}] [expr {$input + 0.2}] [expr {$bit_port_y + 0.2}]
    via via3 $input $bit_port_y
    vertical metal4 $input $bit_port_y $trim_bottom
    set trim_port_x($k) $input

    rect metal1 [expr {$drain - 0.13}] $bit_n_y [expr {$drain + 0.13}] $bit_p_y
    rect metal1 [expr {$source - 0.13}] $bit_p_y [expr {$source + 0.13}] $vdd_bit_y
    rect metal1 [expr {$source - 0.13}] $vss_bit_y [expr {$source + 0.13}] $bit_n_y
    set track [dict get $track_y $k]
    set y [expr {$track > $bit_in_y ? $bit_p_y : $bit_n_y}]
    via via1 $drain $y
    via_pad $drain $y 0
    stub $drain $y $track
}

# Tracks as long as their outer gates, trim7 from the sign gate to its port
foreach k {0 1 2 3 4 5 6} {
    set reach [expr {[lindex $line_x $k] + 2 * $gate_pitch}]
    horizontal metal3 [dict get $track_y $k] -$reach $reach
}
horizontal metal3 $trim_track_y $trim7_x $sign_gate_x
via via3 $trim7_x $trim_track_y
vertical metal4 $trim7_x $trim_track_y $trim_bottom
set trim_port_x(7) $trim7_x

# ------------------------------------------------------------------------
# Offset trim: rails and wells
# ------------------------------------------------------------------------
foreach y [list $vss_trim_y $vss_bit_y] edge [list $trim_edge $bit_edge] {
    horizontal metal1 $y -$edge $edge 0.3
    box [um [expr {-$edge + 0.3}]] [um [expr {$y - 0.08}]] [um [expr {$edge - 0.3}]] [um [expr {$y + 0.08}]]
    sg13g2::subconn_draw
}
foreach y [list $vdd_trim_y $vdd_bit_y] {
    horizontal metal1 $y -$trim_edge $trim_edge 0.3
    rect nsd [expr {-$trim_edge + 0.1}] [expr {$y - 0.3}] [expr {$trim_edge - 0.1}] [expr {$y + 0.3}]
    rect nsc [expr {-$trim_edge + 0.3}] [expr {$y - 0.08}] [expr {$trim_edge - 0.3}] [expr {$y + 0.08}]
}
rect nwell [expr {-$trim_edge - 0.3}] [expr {$line_gap_y + 0.05}] [expr {$trim_edge + 0.3}] [expr {$vdd_trim_y + 0.55}]
rect nwell [expr {-$trim_edge - 0.3}] [expr {$bit_p_y - 0.55}] [expr {$trim_edge + 0.3}] [expr {$nor_p_y + 0.55}]

# vdd down to the lower rail beside the centre
foreach x [list -$vdd_link_x $vdd_link_x] {
    via via1 $x $vdd_trim_y
    via via1 $x $vdd_bit_y
    vertical metal2 $x $vdd_bit_y $vdd_trim_y
}

# vss up the centre to the substrate rail, and down to the lower rail
stack 0 $vss_trim_y
vertical metal4 0 $vss_trim_y [expr {$vss_low_y - 0.6}]
stack 0 [expr {$vss_low_y - 0.6}]
vertical metal1 0 [expr {$vss_low_y - 0.6}] $vss_low_y
vertical metal2 0 $vss_bit_y $vss_trim_y
via via1 0 $vss_bit_y

# ------------------------------------------------------------------------
# Ports in the subcircuit's order, then internal labels
# ------------------------------------------------------------------------
port_on inp      metal3 0 $inp_t
port_on inn      metal3 0 $inn_t
port_on eval     metal4 $eval_x [expr {$pair_y - 1.5}]
port_on evalb    metal4 $evalb_x $pair_y
port_on lownoise metal4 $lownoise_x [expr {$pair_y + 1.5}]
port_on outp     metal2 [expr {-($latch_x + $latch_n_dx)}] [expr {$pmos_row_y - 1.5}]
port_on outn     metal2 [expr {$latch_x + $latch_n_dx}] [expr {$pmos_row_y - 1.5}]
port_on vdd      metal1 [expr {$well_x - 0.6}] $vdd_y
port_on vss      metal1 $rail_x $vss_low_y
foreach k {7 6 5 4 3 2 1 0} {
    port_on trim$k metal4 $trim_port_x($k) $trim_bottom
}

label_on di_p     metal4 -$di_x $pair_y
label_on di_n     metal4 $di_x $pair_y
label_on cas_p    metal3 0 $cas_p_t
label_on cas_n    metal3 0 $cas_n_t
label_on release  metal3 0 $release_t
label_on release_b metal1 $link_x [expr {$drain_y - 0.5}]
label_on low_p    metal4 -$low_trunk_x $pair_y
label_on low_n    metal4 $low_trunk_x $pair_y

# ------------------------------------------------------------------------
# Flat top cell, checked and written
# ------------------------------------------------------------------------
select top cell
flatten -dotoplabels sar_comparator
load sar_comparator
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
save sar_comparator
gds write sar_comparator
exit [expr {$errors > 0}]
