# kaolna_core layout

source [file join [file dirname [info script]] lib.tcl]

# Kit rules met by the routes (um)
set tm2_width 2.0
set tm2_space 2.0
set via6_side 1.9
set via5_side 0.62

# Route widths (um)
set line_w 0.4
set line_pitch 0.8
set level_pitch [expr {$tm2_width + $tm2_space}]
set trunk_w 3.0
set bus_w 2.0

# Floorplan: lna_drv at the origin, lna_steer and lna_input stacked right of it
# with casc between them, lna_bias and lna_load above the channel over lna_drv
set steer_x 394.0
set steer_top 255.0
set casc_gap 1.0
set top_band 296.0
set core_right 522.0
set core_bottom -6.0
set buf_x 470.0
set buf_y 176.0

# Gate lines in the order lna_steer takes them, lowest level first, and the x
# of each one's TopMetal2 riser over lna_drv, right to left
set lines {gd2 gd1 gd0 vq gl0 gl1 gl2}
set riser_right 365.0
set riser_pitch 5.0

# Pads: 60 um octagons on TopMetal2 at the right edge and under lna_input,
# each with its ESD pair between it and the supply lanes
set pad_side 60.0
set pad_margin 2.0
set rfg_pad_x 372.0
set rfg_pad_y 2.0
set src_pad_y 108.0
set out_pad_y 220.0
set esd_pitch 15.0
set esd_rise 39.0

# TopMetal2 leaves a pad for at least 7 um (Pad.fR)
set pad_exit 7.5

# Place a cell with its origin at (x, y) in the given orientation
proc put {def name orient x y} {
    box 0 0 0 0
    getcell $def $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select cell $name
    return [box values]
}

# Place a cell unturned with its lower left corner at (x, y)
proc put_corner {def name x y} {
    set box [put $def $name 0 0 0]
    delete
    return [put $def $name 0 [expr {$x - [lindex $box 0]}] [expr {$y - [lindex $box 1]}]]
}

# Box of a leaf pin in core coordinates
proc at {name} {
    findlabel $name
    return [box values]
}
proc mid_x {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
}
proc mid_y {rect} {
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
}

# Stack at (x, y) from metal number low up to TopMetal2. TopVia2 takes a
# 1.9 um square on both sides (TV2.a + 2 TV2.c).
proc stack7 {x y low} {
    global via6_side
    if {$low < 6} {
        stack $x $y $low 6
    }
    via via6 $x $y $via6_side $via6_side
}

# Stack from a 0.4 um metal4 line up to TopMetal2 at (x, y). The lines lie on
# a 0.8 um pitch, so the via4 stays inside the line and every wider pad sits
# on a layer the neighbouring lines do not use.
proc line_stack {x y} {
    global via5_side via6_side
    via via4 $x $y 0.2 0.2
    via metal5 $x $y 0.82 0.82
    via via5 $x $y $via5_side $via5_side
    via metal6 $x $y 2.0 2.0
    via via6 $x $y $via6_side $via6_side
}

# Octagonal bond pad on TopMetal2 as a read-only GDS cell. Magic writes its
# pad marker (dfpad) from the passivation opening, 2.1 um inside the metal,
# which leaves every edge of the pad short of the 7 um exit of Pad.fR, so the
# cell is drawn here as the kit's own bondpad is: dfpad over all of the metal
# and the opening 2.1 um inside it (Pas.c).
proc bond_pad {name side} {
    global env out
    set top [cellname list self]
    set gds [file join $out $name.gds]
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
path, name, side = sys.argv[1], sys.argv[2], float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
def octagon(width):
    cut = round(width / (2 + 2 ** 0.5) / 0.005) * 0.005
    half = width / 2
    points = [(-half + cut, -half), (half - cut, -half), (half, -half + cut), (half, half - cut),
              (half - cut, half), (-half + cut, half), (-half, half - cut), (-half, -half + cut)]
    return db.DPolygon([db.DPoint(x + side / 2, y + side / 2) for x, y in points])
for layer, datatype, width in ((134, 0, side), (41, 0, side), (9, 0, side - 4.2)):
    cell.shapes(layout.layer(layer, datatype)).insert(octagon(width))
layout.write(path)
} $gds $name $side
    gds readonly true
    gds read $gds
    gds readonly false
    load $top
}

# Kit cells of the ESD pair, read from the kit's GDS with their LVS
# recognition layer, which Magic's own drawing of them lacks
proc esd_cells {} {
    global env
    set top [cellname list self]
    gds readonly true
    gds read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
    gds readonly false
    load $top
}

# Rectangle given in the frame of an ESD pair, whose x runs away from the
# supply lanes when sign is -1
proc pair_rect {layer base sign y0 u1 y1 u2 y2} {
    set xa [expr {$base + $sign * $u1}]
    set xb [expr {$base + $sign * $u2}]
    rect $layer [expr {min($xa, $xb)}] [expr {$y0 + $y1}] [expr {max($xa, $xb)}] [expr {$y0 + $y2}]
}

# Strap the metal2 fingers of diodes in one row on metal3, given the u spans
# of their left and right combs
proc finger_straps {base sign y0 left right} {
    foreach {u1 u2} $left {
        pair_rect metal3 $base $sign $y0 $u1 6.3 $u2 30.8
        foreach {r1 r2} {7.85 11.2 16.85 20.2 25.85 29.2} {
            pair_rect via2 $base $sign $y0 $u1 $r1 $u2 $r2
        }
    }
    foreach {u1 u2} $right {
        pair_rect metal3 $base $sign $y0 $u1 6.3 $u2 30.8
        foreach {r1 r2} {6.45 12.6 15.45 21.6 24.45 30.6} {
            pair_rect via2 $base $sign $y0 [expr {$u1 + 0.1}] $r1 [expr {$u2 - 0.1}] $r2
        }
    }
}

# ESD pair of one pad: diodevdd_2kv and diodevss_2kv side by side with their
# metal2 fingers strapped on metal3, PAD joined on metal4 and lifted to
# TopMetal2, VDD taken to the metal4 lane and VSS to the metal5 lane. The
# frame u is that of diodevdd_2kv's origin, with the lanes past u = 26.5.
# With series set, the up path has a second diodevdd_2kv above the pair
# (series_diode), which takes the first one's VDD instead of the lane.
proc esd_pair {net base y0 sign {series 0}} {
    global esd esd_pitch x_vdd_lane x_vss_lane vdd_lane_x1 vdd_lane_x2 vss_lane_x1 vss_lane_x2
    set orient [expr {$sign > 0 ? 0 : "h"}]
    set up [expr {$series ? "Xesd${net}up1" : "Xesd${net}up"}]
    put diodevdd_2kv $up $orient $base $y0
    put diodevss_2kv Xesd${net}down $orient [expr {$base + $sign * $esd_pitch}] $y0

    # Strap PAD of both, VDD of the first and VSS of the second
    finger_straps $base $sign $y0 {-1.7 3.9 13.3 18.9} {7.75 10.55 22.75 25.55}

    # PAD joined on metal4 and lifted to TopMetal2 between the second pair's
    # columns
    pair_rect metal4 $base $sign $y0 -1.7 16.2 21.6 20.8
    foreach {u1 u2} {-1.4 3.6 13.6 18.6} {
        pair_rect via3 $base $sign $y0 $u1 16.7 $u2 20.3
    }
    set x_lift [expr {$base + $sign * 20.7}]
    stack7 $x_lift [expr {$y0 + 18.5}] 4

    # Take the first diode's VDD fingers to the vdd lane on metal4, or up to
    # the series diode, and the second diode's vdd ring to the lane
    set lane_vdd [expr {$sign > 0 ? $vdd_lane_x2 : $vdd_lane_x1}]
    if {$series} {
        series_diode $net $base $y0 $sign
    } else {
        pair_rect via3 $base $sign $y0 8.05 7.6 10.25 11.4
        rect metal4 [expr {min($base + $sign * 7.75, $lane_vdd)}] [expr {$y0 + 7.2}] \
            [expr {max($base + $sign * 7.75, $lane_vdd)}] [expr {$y0 + 11.8}]
    }
    set x_ring [expr {$base + $sign * ($esd_pitch + 4.86)}]
    stack $x_ring [expr {$y0 + 36.4}] 1 4
    rect metal4 [expr {min($x_ring, $lane_vdd)}] [expr {$y0 + 35.95}] \
        [expr {max($x_ring, $lane_vdd)}] [expr {$y0 + 36.85}]

    # VSS fingers up to metal5 and across to the vss lane, and the first
    # diode's substrate ring
    set lane_vss [expr {$sign > 0 ? $vss_lane_x2 : $vss_lane_x1}]
    set x_vss_fingers [expr {$base + $sign * 24.15}]
    stack $x_vss_fingers [expr {$y0 + 27.5}] 3 5
    rect metal5 [expr {min($x_vss_fingers, $lane_vss)}] [expr {$y0 + 25.5}] \
        [expr {max($x_vss_fingers, $lane_vss)}] [expr {$y0 + 29.5}]
    set x_sub [expr {$base + $sign * 4.86}]
    stack $x_sub [expr {$y0 + 0.675}] 1 5
    rect metal5 [expr {min($x_sub, $lane_vss)}] [expr {$y0 + 0.27}] \
        [expr {max($x_sub, $lane_vss)}] [expr {$y0 + 1.08}]

    set xa [expr {$base + $sign * -1.7}]
    set xb [expr {$base + $sign * 3.9}]
    dict set esd $net pad_bar [list [expr {min($xa, $xb)}] [expr {$y0 + 6.3}] [expr {max($xa, $xb)}] [expr {$y0 + 30.8}]]
    dict set esd $net lift [list $x_lift [expr {$y0 + 18.5}]]
}

# Second diodevdd_2kv of a series up path, placed over the first one. The
# first diode's VDD fingers rise on metal4, clear of the PAD bar, to this
# diode's PAD fingers, on the inner net esd<net>_mid. Its VDD goes to the
# vdd lane and its substrate ring to the vss lane.
proc series_diode {net base y0 sign} {
    global esd_rise vdd_lane_x1 vdd_lane_x2 vss_lane_x1 vss_lane_x2
    set orient [expr {$sign > 0 ? 0 : "h"}]
    set y1 [expr {$y0 + $esd_rise}]
    put diodevdd_2kv Xesd${net}up2 $orient $base $y1
    finger_straps $base $sign $y1 {-1.7 3.9} {7.75 10.55}

    # Join the first diode's VDD to this diode's PAD
    pair_rect via3 $base $sign $y0 8.05 24.1 10.25 29.0
    pair_rect metal4 $base $sign $y0 7.75 23.7 10.55 [expr {$esd_rise + 11.8}]
    pair_rect metal4 $base $sign $y1 -1.7 7.2 10.55 11.8
    pair_rect via3 $base $sign $y1 -1.4 7.6 3.6 11.4
    box [grid [expr {$base + $sign * 9.15}]]um [grid [expr {$y0 + 33.0}]]um \
        [grid [expr {$base + $sign * 9.15}]]um [grid [expr {$y0 + 33.0}]]um
    label esd${net}_mid c metal4

    # Take VDD to the vdd lane
    set lane_vdd [expr {$sign > 0 ? $vdd_lane_x2 : $vdd_lane_x1}]
    pair_rect via3 $base $sign $y1 8.05 16.6 10.25 20.4
    rect metal4 [expr {min($base + $sign * 7.75, $lane_vdd)}] [expr {$y1 + 16.2}] \
        [expr {max($base + $sign * 7.75, $lane_vdd)}] [expr {$y1 + 20.8}]

    # Take the substrate ring to the vss lane
    set lane_vss [expr {$sign > 0 ? $vss_lane_x2 : $vss_lane_x1}]
    set x_sub [expr {$base + $sign * 4.86}]
    stack $x_sub [expr {$y1 + 0.675}] 1 5
    rect metal5 [expr {min($x_sub, $lane_vss)}] [expr {$y1 + 0.27}] \
        [expr {max($x_sub, $lane_vss)}] [expr {$y1 + 1.08}]
}

# One bond pad with its ESD pair, joined on TopMetal2
proc pad_with_esd {net x y base y0 sign {series 0}} {
    global pad_side pad_centre tm2_space
    put_corner kaolna_core_pad Xpad$net $x $y
    dict set pad_centre $net [list [expr {$x + $pad_side / 2.0}] [expr {$y + $pad_side / 2.0}]]
    esd_pair $net $base $y0 $sign $series
    lassign [dict get $::esd $net lift] x_lift y_lift
    set x_pad [expr {$x + $pad_side / 2.0}]

    # Enter the pad on its straight side. The octagon's corners are cut by
    # side / (2 + sqrt 2), and a bar that meets the cut leaves a notch below
    # TM2.b and a short exit (Pad.fR), so a lift beside a corner first runs
    # up or down on TopMetal2.
    set clear [expr {$pad_side / (2 + sqrt(2)) + $tm2_space + 2.0}]
    set y_entry [expr {min(max($y_lift, $y + $clear), $y + $pad_side - $clear)}]
    rect metal7 [expr {$x_lift - 1.5}] [expr {min($y_lift, $y_entry) - 1.5}] \
        [expr {$x_lift + 1.5}] [expr {max($y_lift, $y_entry) + 1.5}]
    rect metal7 [expr {min($x_lift, $x_pad) - 1.5}] [expr {$y_entry - 1.5}] \
        [expr {max($x_lift, $x_pad) + 1.5}] [expr {$y_entry + 1.5}]
}

# Three pads: src and out at the right edge with their pairs left of the
# lanes, rfg under lna_input with its pair right of the lanes. The out pair
# sits low beside its pad to leave room above it for its series diode.
proc core_pads {} {
    global pad_x rfg_pad_x rfg_pad_y src_pad_y out_pad_y vdd_lane_x1 vss_lane_x2 pad_side
    set left_base [expr {$vdd_lane_x1 - 1.0 - 26.0}]
    set right_base [expr {$vss_lane_x2 + 1.0 + 26.0}]
    pad_with_esd src $pad_x $src_pad_y $left_base [expr {$src_pad_y + 4.0}] 1
    pad_with_esd out $pad_x $out_pad_y $left_base [expr {$out_pad_y - 9.0}] 1 1
    pad_with_esd rfg $rfg_pad_x $rfg_pad_y $right_base [expr {$rfg_pad_y + 10.0}] -1
}

start kaolna_core

puts "kaolna_core: making the pad cells"
esd_cells
bond_pad kaolna_core_pad $pad_side

puts "kaolna_core: placing the leaves"
set drv_box [put lna_drv Xdrv 0 0 0]
set steer_box [put lna_steer Xsteer 90 $steer_x $steer_top]
set steer_bottom [lindex $steer_box 1]

# lna_input turned so that its casc faces the casc bus end of lna_steer
set casc_steer [at Xsteer/casc]
set input_origin_x [expr {[lindex $casc_steer 0] + 4.35}]
set input_top [expr {$steer_bottom - $casc_gap}]
set input_box [put lna_input Xinput 90h $input_origin_x $input_top]
set load_box [put lna_load Xload h $core_right $top_band]
set bias_width 213.6
set bias_box [put lna_bias Xbias h $bias_width [expr {$top_band + 1.2}]]
set buf_box [put lna_buf Xbuf 0 $buf_x $buf_y]
foreach {name box} [list drv $drv_box steer $steer_box input $input_box load $load_box \
        bias $bias_box buf $buf_box] {
    puts "kaolna_core: $name at $box"
}
set drv_top [lindex $drv_box 3]
set drv_right [lindex $drv_box 2]

puts "kaolna_core: casc"
set casc_input [at Xinput/casc]
rect metal3 [lindex $casc_input 0] [lindex $casc_input 3] [lindex $casc_input 2] $steer_bottom

puts "kaolna_core: gate lines"
# Each line rises on TopMetal2 over lna_drv from its own TopMetal1 plate,
# turns at its level towards lna_steer and drops to metal4 over its pin.
# Lower levels rise further right, so no two lines cross on TopMetal2.
set level [expr {$steer_top + 3.0}]
set riser $riser_right
foreach net $lines {
    set plate [at Xdrv/$net]
    set y_plate [mid_y $plate]
    set pin [at Xsteer/$net]
    set x_pin [mid_x $pin]
    set half [expr {$trunk_w / 2.0}]
    via via6 $riser $y_plate $via6_side $via6_side
    rect metal7 [expr {$riser - $half}] [expr {$y_plate - $half}] [expr {$riser + $half}] [expr {$level + $tm2_width / 2.0}]
    rect metal7 [expr {$riser - $half}] [expr {$level - $tm2_width / 2.0}] [expr {$x_pin + 1.0}] [expr {$level + $tm2_width / 2.0}]
    line_stack $x_pin $level
    rect metal4 [expr {$x_pin - $line_w / 2.0}] [lindex $pin 1] [expr {$x_pin + $line_w / 2.0}] [expr {$level + 0.2}]
    dict set line_x $net $x_pin
    set level [expr {$level + $level_pitch}]
    set riser [expr {$riser - $riser_pitch}]
}

puts "kaolna_core: bias lines through the channel"
# Bias pins drop on metal3 to their own metal2 level in the channel. Nets that
# turn down further right sit higher, so no metal2 crosses another.
set channel_bottom [expr {$drv_top + 1.0}]
set levels {vg 0 vq 1 vbn 2 en 3 ibias 4}
foreach {net index} $levels {
    set tab [at Xbias/$net]
    set y [expr {$channel_bottom + 0.2 + $index * $line_pitch}]
    dict set channel_y $net $y
    set x [mid_x $tab]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.36}] [expr {$x + 0.2}] [lindex $tab 3]
    via via2 $x $y
    dict set tab_x $net $x
}
proc channel_line {net x_end} {
    global channel_y tab_x line_w
    set y [dict get $channel_y $net]
    set x [dict get $tab_x $net]
    rect metal2 [expr {min($x, $x_end) - 0.2}] [expr {$y - $line_w / 2.0}] \
        [expr {max($x, $x_end) + 0.2}] [expr {$y + $line_w / 2.0}]
}

# vg down beside lna_drv and into lna_input above Rb
set vg_pin [at Xinput/vg]
set x_vg [expr {$drv_right + 1.8}]
channel_line vg $x_vg
rect metal2 [expr {$x_vg - 0.3}] [lindex $vg_pin 1] [expr {$x_vg + 0.3}] [dict get $channel_y vg]
rect metal2 [expr {$x_vg - 0.3}] [lindex $vg_pin 1] [lindex $vg_pin 2] [lindex $vg_pin 3]

# vq down onto its gate line's metal4 just above lna_steer
set x_vq [dict get $line_x vq]
channel_line vq $x_vq
set y_vq [expr {$steer_top + 1.5}]
rect metal3 [expr {$x_vq - 0.1}] [expr {$y_vq - 0.36}] [expr {$x_vq + 0.1}] [expr {[dict get $channel_y vq] + 0.36}]
via via2 $x_vq [dict get $channel_y vq]
via via3 $x_vq $y_vq

# vbn and en down between lna_steer and the out pad, then across to lna_buf
set x_vbn [expr {[lindex $steer_box 2] + 1.5}]
set x_en [expr {$x_vbn + $line_pitch}]
channel_line vbn $x_vbn
channel_line en $x_en
set vbn_pin [at Xbuf/vbn]
set en_pin [at Xbuf/en]
set y_en_over [expr {[lindex $buf_box 3] + 1.5}]
rect metal2 [expr {$x_vbn - 0.2}] [lindex $vbn_pin 1] [expr {$x_vbn + 0.2}] [dict get $channel_y vbn]
rect metal2 [expr {$x_vbn - 0.2}] [lindex $vbn_pin 1] [lindex $vbn_pin 2] [lindex $vbn_pin 3]
set x_en_side [expr {[lindex $buf_box 2] + 1.0}]
rect metal2 [expr {$x_en - 0.2}] [expr {$y_en_over - 0.2}] [expr {$x_en + 0.2}] [dict get $channel_y en]
rect metal2 [expr {$x_en - 0.2}] [expr {$y_en_over - 0.2}] [expr {$x_en_side + 0.2}] [expr {$y_en_over + 0.2}]
rect metal2 [expr {$x_en_side - 0.2}] [lindex $en_pin 1] [expr {$x_en_side + 0.2}] [expr {$y_en_over + 0.2}]
rect metal2 [lindex $en_pin 0] [lindex $en_pin 1] [expr {$x_en_side + 0.2}] [lindex $en_pin 3]

# en and ibias out to the left edge
channel_line en 0.2
channel_line ibias 0.2

puts "kaolna_core: vdd_dump"
# From the dump bus of lna_steer up into the channel, then on TopMetal2 to
# the dump caps of lna_load, which never pass over a vdd plate
set dump_bus [at Xsteer/vdd_dump]
set dump_x [mid_x $dump_bus]
set dump_y [expr {$channel_bottom + 3.5}]
rect metal3 [lindex $dump_bus 0] $steer_top [lindex $dump_bus 2] [expr {$dump_y + 0.41}]
stack7 $dump_x $dump_y 3
set dump_plate_y [expr {$top_band + 15.0}]

# Land on the dump caps, which fill the left column of lna_load
set dump_plate_x [expr {[lindex $load_box 0] + 32.0}]

rect metal7 [expr {$dump_plate_x - 2.0}] [expr {$dump_y - 2.0}] [expr {$dump_x + 1.0}] [expr {$dump_y + 2.0}]
rect metal7 [expr {$dump_plate_x - 2.0}] [expr {$dump_y - 2.0}] [expr {$dump_plate_x + 2.0}] [expr {$dump_plate_y + 2.0}]
via via6 $dump_plate_x $dump_plate_y $via6_side $via6_side

puts "kaolna_core: vdd"
# lna_bias to the lower vdd plates of lna_load, on metal3 then TopMetal1
set bias_vdd [at Xbias/vdd]
set y_vdd [expr {$top_band - 2.7}]
set x_vdd_riser [expr {[lindex $load_box 0] + 80.0}]
rect metal3 [lindex $bias_vdd 0] [expr {$y_vdd - 0.5}] [lindex $bias_vdd 2] [lindex $bias_vdd 3]
rect metal3 [lindex $bias_vdd 0] [expr {$y_vdd - 0.5}] [expr {$x_vdd_riser + 0.41}] [expr {$y_vdd + 0.5}]
stack $x_vdd_riser $y_vdd 3 6
rect metal6 [expr {$x_vdd_riser - 1.0}] [expr {$y_vdd - 1.0}] [expr {$x_vdd_riser + 1.0}] [expr {$top_band + 12.0}]

# lna_drv from its bottom tab, on TopMetal2 along the bottom edge and up over
# lna_drv left of the dump route, then down into the same metal3
set drv_vdd [at Xdrv/vdd]
set x_drv_vdd [mid_x $drv_vdd]
set y_bottom_route [expr {$core_bottom + 3.0}]
rect metal3 [lindex $drv_vdd 0] [expr {$y_bottom_route - 0.41}] [lindex $drv_vdd 2] [lindex $drv_vdd 3]
stack7 $x_drv_vdd $y_bottom_route 3
set x_vdd_rise [expr {[lindex $load_box 0] + 18.0}]
rect metal7 [expr {$x_vdd_rise - 1.5}] [expr {$y_bottom_route - 1.5}] [expr {$x_drv_vdd + 1.0}] [expr {$y_bottom_route + 1.5}]
rect metal7 [expr {$x_vdd_rise - 1.5}] [expr {$y_bottom_route - 1.5}] [expr {$x_vdd_rise + 1.5}] [expr {$y_vdd + 1.0}]
stack7 $x_vdd_rise $y_vdd 3

puts "kaolna_core: vss"
# lna_bias to the vss rail of lna_load
set bias_vss [at Xbias/vss]
set y_vss [expr {$top_band - 1.2}]
set x_rail [expr {[lindex $load_box 0] + 2.0}]
rect metal3 [lindex $bias_vss 0] [expr {$y_vss - 0.3}] [lindex $bias_vss 2] [lindex $bias_vss 3]
rect metal3 [lindex $bias_vss 0] [expr {$y_vss - 0.3}] [expr {$x_rail + 0.3}] [expr {$y_vss + 0.3}]
via via2 $x_rail $y_vss 0.2 0.2
via via1 $x_rail $y_vss 0.2 0.2
rect metal2 [expr {$x_rail - 0.3}] [expr {$y_vss - 0.3}] [expr {$x_rail + 0.3}] [expr {$y_vss + 0.3}]
rect metal1 [expr {$x_rail - 0.3}] [expr {$y_vss - 0.3}] [expr {$x_rail + 0.3}] [expr {$top_band + 1.0}]

puts "kaolna_core: supply lanes"
# vdd on metal4 and vss on metal5 run up between the ESD pairs and the pads,
# from the bottom edge to lna_load
set pad_x [expr {$core_right - $pad_margin - $pad_side}]
set vss_lane_x2 [expr {$pad_x - 1.5}]
set vss_lane_x1 [expr {$vss_lane_x2 - $bus_w}]
set vdd_lane_x2 [expr {$vss_lane_x1 - 1.0}]
set vdd_lane_x1 [expr {$vdd_lane_x2 - $bus_w}]
set x_vdd_lane [expr {($vdd_lane_x1 + $vdd_lane_x2) / 2.0}]
set x_vss_lane [expr {($vss_lane_x1 + $vss_lane_x2) / 2.0}]
set lane_top [expr {$top_band - 4.0}]
rect metal4 $vdd_lane_x1 $core_bottom $vdd_lane_x2 [expr {$lane_top + 0.41}]
rect metal5 $vss_lane_x1 $core_bottom $vss_lane_x2 [expr {$top_band - 0.1}]

# vdd lane up to the vdd plates of lna_load on TopMetal2
set load_vdd [at Xload/vdd]
set vdd_bar_y [mid_y $load_vdd]
stack7 $x_vdd_lane $lane_top 4
rect metal7 [expr {$x_vdd_lane - 1.5}] [expr {$lane_top - 1.0}] [expr {$x_vdd_lane + 1.5}] [expr {$vdd_bar_y + 1.0}]
via via6 $x_vdd_lane $vdd_bar_y $via6_side $via6_side

# vss lane onto the vss rail along the bottom of lna_load
set y_rail [expr {$top_band - 0.5}]
stack $x_vss_lane $y_rail 1 5
rect metal1 [expr {$x_vss_lane - 1.0}] [expr {$y_rail - 0.5}] [expr {$x_vss_lane + 1.0}] [expr {$top_band + 1.0}]

# lna_drv vss from its metal5 tab along the bottom edge to the vss lane
set drv_vss [at Xdrv/vss]
rect metal5 [lindex $drv_vss 0] $core_bottom [lindex $drv_vss 2] [lindex $drv_vss 3]
rect metal5 [lindex $drv_vss 0] $core_bottom $vss_lane_x2 [expr {$core_bottom + 1.8}]

# lna_buf supplies from its left side to the lanes
set buf_vdd [at Xbuf/vdd]
set buf_vss [at Xbuf/vss]
rect metal3 [expr {$x_vdd_lane - 0.41}] [lindex $buf_vdd 1] [lindex $buf_vdd 2] [lindex $buf_vdd 3]
via via3 $x_vdd_lane [mid_y $buf_vdd] 0.62 0.62
rect metal3 [expr {$x_vss_lane - 0.41}] [lindex $buf_vss 1] [lindex $buf_vss 2] [lindex $buf_vss 3]
stack $x_vss_lane [mid_y $buf_vss] 3 5

puts "kaolna_core: vss pin"
# lna_input vss on its own route to the vss pin beside the src pad, with
# lna_steer's vss joined across the casc gap
set input_vss [at Xinput/vss]
set y_gap [expr {$steer_bottom - $casc_gap / 2.0 - 0.05}]
set x_vss_drop [expr {[lindex $input_box 2] + 1.6}]
set y_vss_pin [expr {$src_pad_y - 4.0}]
rect metal1 [lindex $input_vss 0] [lindex $input_vss 1] [lindex $input_vss 2] [expr {$steer_bottom + 0.2}]
rect metal1 [lindex $input_vss 0] [expr {$y_gap - 0.2}] [expr {$x_vss_drop + 0.3}] [expr {$y_gap + 0.2}]
via via1 $x_vss_drop $y_gap 0.2 0.2
rect metal2 [expr {$x_vss_drop - 0.5}] [expr {$y_vss_pin - 1.0}] [expr {$x_vss_drop + 0.5}] [expr {$y_gap + 0.2}]
rect metal2 [expr {$x_vss_drop - 0.5}] [expr {$y_vss_pin - 1.0}] [expr {$core_right - 1.0}] [expr {$y_vss_pin + 1.0}]
stack [expr {$core_right - 1.5}] $y_vss_pin 2 5
rect metal5 $vss_lane_x1 [expr {$y_vss_pin - 1.0}] $core_right [expr {$y_vss_pin + 1.0}]

puts "kaolna_core: pads"
core_pads

puts "kaolna_core: src and rfg"
set src_bus [at Xinput/src]
set src_join [dict get $esd src pad_bar]
set y_src [expr {$src_pad_y + 25.0}]
rect metal3 [lindex $src_bus 0] [expr {$y_src - 1.5}] [lindex $src_join 0] [expr {$y_src + 1.5}]

set rfg_pin [at Xinput/rfg]
set x_rfg [mid_x $rfg_pin]
set y_rfg_stack [expr {$rfg_pad_y + $pad_side + 2.5}]
rect metal5 [lindex $rfg_pin 0] [expr {$y_rfg_stack - 0.41}] [lindex $rfg_pin 2] [lindex $rfg_pin 3]
stack7 $x_rfg $y_rfg_stack 5
rect metal7 [expr {$x_rfg - 1.5}] [expr {$rfg_pad_y + $pad_side - 2.0}] [expr {$x_rfg + 1.5}] \
    [expr {$rfg_pad_y + $pad_side + $pad_exit}]

puts "kaolna_core: out"
# out from the out bus of lna_steer: to its ESD pair and pad on metal3, down
# to lna_buf on metal3, and from the pad up to the tank cap of lna_load on
# TopMetal2
set out_bus [at Xsteer/out]
set out_join [dict get $esd out pad_bar]
set y_out [mid_y $out_join]
rect metal3 [lindex $out_bus 0] [expr {$y_out - 1.5}] [lindex $out_join 0] [expr {$y_out + 1.5}]

set buf_out [at Xbuf/out]
set y_buf_out [mid_y $buf_out]
set y_out_low [expr {$steer_bottom + 1.4}]
set x_out_drop [expr {[lindex $buf_box 0] - 4.0}]
rect metal3 [lindex $out_bus 0] [expr {$y_out_low - 1.0}] [expr {$x_out_drop + 1.0}] [expr {$y_out_low + 1.0}]
rect metal3 [expr {$x_out_drop - 1.0}] [expr {$y_buf_out - 0.5}] [expr {$x_out_drop + 1.0}] [expr {$y_out_low + 1.0}]
rect metal3 [expr {$x_out_drop - 1.0}] [expr {$y_buf_out - 0.5}] [expr {[lindex $buf_out 0] + 0.41}] [expr {$y_buf_out + 0.5}]
via via2 [expr {[lindex $buf_out 0] + 0.2}] $y_buf_out 0.2 0.8

set x_ct [expr {$pad_x + $pad_side / 2.0 + 7.5}]
set y_ct [expr {$top_band + 16.0}]
rect metal7 [expr {$x_ct - 1.5}] [expr {$out_pad_y + $pad_side - 2.0}] [expr {$x_ct + 1.5}] [expr {$y_ct + 1.0}]
via via6 $x_ct $y_ct $via6_side $via6_side

puts "kaolna_core: ports"
foreach net {gc0 gc1 gc2} {
    set tab [at Xdrv/$net]
    pin $net metal3 [lindex $tab 0] $core_bottom [lindex $tab 2] [lindex $tab 3]
}
foreach net {en ibias} {
    set y [dict get $channel_y $net]
    pin $net metal2 0 [expr {$y - $line_w / 2.0}] 1.0 [expr {$y + $line_w / 2.0}]
}
set rfout [at Xbuf/rfout]
pin rfout metal3 [lindex $rfout 0] [lindex $rfout 1] $core_right [lindex $rfout 3]
pin vdd metal6 {*}$load_vdd
pin vdd_dump metal6 {*}[at Xload/vdd_dump]
pin vss metal5 [expr {$core_right - 1.0}] [expr {$y_vss_pin - 1.0}] $core_right [expr {$y_vss_pin + 1.0}]
foreach net {rfg src out} {
    lassign [dict get $pad_centre $net] x y
    pin $net metal7 [expr {$x - 5.0}] [expr {$y - 5.0}] [expr {$x + 5.0}] [expr {$y + 5.0}]
}

puts "kaolna_core: writing"
select top cell
puts "kaolna_core: size [box values] um"

# Write only the core and its pad cells, since writeall would rewrite the
# leaves at another scale
writeall force kaolna_core kaolna_core_pad diodevdd_2kv diodevss_2kv
quit -noprompt
