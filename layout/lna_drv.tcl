# lna_drv layout

source [file join [file dirname [info script]] lib.tcl]

# Cap sizes. A line cap is two halves, because one MIM may not exceed
# 5625 um2 (MIM.g in the layout rules).
set cq_side 70
set half_w 75
set half_l 45.2

# Gaps between MIMs of different top plates, and across the vq channel
set net_gap 0.4
set channel_gap 4.8
set tm1_inset 0.2
set strip_w 3.6

# Routing pitch and widths (um)
set track_pitch 0.8
set track_w 0.4
set leg_pitch 26.0

# Devices of one leg, left to right: name, cell, drain, gate, source. A
# source on its own ring's net is tied to the ring.
set parts {
    xp p2 x gc vdd
    tp p2 gc vss t
    la p8 gl x vq
    lb p8 gl gd vq
    db p8 gd gl vq
    da p8 gd t vq
    xn n1 x gc vss
    tn n1 gc vdd t
    ln n1 gl x nl
    lf n1 nl gd vss
    df n1 nd gl vss
    dn n1 gd t nd
}

# Tracks above and below each leg, nearest first
set upper_nets {nl nd x t gc vq gd gl}
set lower_nets {x t gd gl gc vdd vss}

# Line rows, bottom to top, in the order lna_steer takes them
set rows {gd2 gd1 gd0 gl0 gl1 gl2}

# Line rows that each leg's outputs drive, gl then gd
set drives [dict create]
dict set drives 0 {gl0 gd0}
dict set drives 1 {gl1 gd1}
dict set drives 2 {gl2 gd2}

start lna_drv

puts "lna_drv: making devices"
device lna_drv_n1 sg13_lv_nmos w 1 l 0.13 nf 1 guard 1 conn_gates 1 topc 1 botc 1 \
    viagate 100 viasrc 100 viadrn 100
device lna_drv_p2 sg13_lv_pmos w 2 l 0.13 nf 1 guard 1 conn_gates 1 topc 1 botc 1 \
    viagate 100 viasrc 100 viadrn 100
device lna_drv_p8 sg13_lv_pmos w 4 l 0.13 nf 2 guard 1 conn_gates 1 topc 1 botc 1 \
    viagate 100 viasrc 100 viadrn 100
device lna_drv_cq cap_cmim w $cq_side l $cq_side wmax $cq_side lmax $cq_side
device lna_drv_cline cap_cmim w $half_w l $half_l wmax $half_w lmax $half_l
set rq [marked_resistor lna_drv_rq rppd w 2 l 0.5 bar 0]

# Sizes of each MOS cell: columns, ring, gate strap and contact half length
set info [dict create]
foreach {kind finger nf} {n1 1 1 p2 2 1 p8 4 2} {
    set terms [terminals lna_drv_$kind]
    lassign [lrange [dict get $terms box] 2 3] ring_x ring_y
    if {$nf == 1} {
        set columns [list [lindex [dict get $terms D] 0 0] [lindex [dict get $terms S] 0 0]]
    } else {
        set columns [columns $terms $nf]
    }
    dict set info $kind [dict create columns $columns ring_x $ring_x ring_y $ring_y \
        half_x [expr {$ring_x + $ring_margin}] gate_y [lindex [dict get $terms G] 0 1] \
        strap [expr {([lindex $columns end] - [lindex $columns 0]) / 2.0}] \
        sd_half [expr {max(min($finger / 2.0 - 0.35, $finger / 2.0 - 0.2), 0.1)}]]
}
proc size {kind key} {
    global info
    return [dict get $info $kind $key]
}

puts "lna_drv: placing the caps"
set cq_slot [expr {$cq_side + 1.2}]
set half_x [expr {($half_w + 1.2) / 2.0}]
set half_y [expr {($half_l + 1.2) / 2.0}]
for {set column 0} {$column < 3} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        set index [expr {$column * 4 + $row + 1}]
        place lna_drv_cq cq$index [expr {($column + 0.5) * $cq_slot}] [expr {($row + 0.5) * $cq_slot}]
    }
}
set cell_top [expr {4 * $cq_slot}]
set line_left [expr {3 * $cq_slot + $net_gap}]
set line_right [expr {$line_left + 4 * $half_x}]
set cell_right [expr {$line_right + $strip_w}]
set x_stack [expr {$line_right + $strip_w / 2.0}]

# Rows from the bottom, the vq channel between gd0 and gl0
set row_y [dict create]
set y 0.0
foreach net $rows {
    if {$net eq "gl0"} {
        set channel_bottom [expr {$y - $net_gap}]
        set channel_top [expr {$channel_bottom + $channel_gap}]
        set y $channel_top
    }
    dict set row_y $net [expr {$y + $half_y}]
    set y [expr {$y + 2 * $half_y + $net_gap}]
}
if {abs($y - $net_gap - $cell_top) > 0.01} {
    error "lna_drv: line rows end at [expr {$y - $net_gap}], the Cq block at $cell_top"
}
set y_channel [expr {($channel_bottom + $channel_top) / 2.0}]
set band_half [expr {$half_l / 2.0 - $tm1_inset}]

# Feed and port of each line at the far end of its row from the channel
set feed_y [dict create]
foreach net $rows {
    set yc [dict get $row_y $net]
    dict set feed_y $net [expr {$yc < $y_channel ? $yc - $band_half + 2.0 : $yc + $band_half - 2.0}]
}
foreach net $rows {
    set yc [dict get $row_y $net]
    place lna_drv_cline ${net}_a [expr {$line_left + $half_x}] $yc
    place lna_drv_cline ${net}_b [expr {$line_left + 3 * $half_x}] $yc
}

puts "lna_drv: plates"
# Bottom plates on one metal5 plane, open across the vq channel
rect metal5 0 0 $line_left $cell_top
rect metal5 0 0 $line_right $channel_bottom
rect metal5 0 $channel_top $line_right $cell_top

# Top plates: vq over the Cq block and along the channel, each line over its
# row and on to the right edge
set mim_in 0.6
rect metal6 $mim_in $mim_in [expr {3 * $cq_slot - $mim_in}] [expr {$cell_top - $mim_in}]
set vq_half 1.4
rect metal6 [expr {3 * $cq_slot - 2.0}] [expr {$y_channel - $vq_half}] $cell_right [expr {$y_channel + $vq_half}]
foreach net $rows {
    set yc [dict get $row_y $net]
    rect metal6 [expr {$line_left + $mim_in + $tm1_inset}] [expr {$yc - $band_half}] $cell_right [expr {$yc + $band_half}]
}

# Track with via3 landings: metal4 from end to end, metal3 pads at each landing
proc track {y xs} {
    global track_w
    set xs [lsort -real $xs]
    rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $track_w / 2.0}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$y + $track_w / 2.0}]
    foreach x $xs {
        rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        via via3 $x $y
    }
}

# Vertical metal3 between two heights
proc riser {x y1 y2 {w 0.2}} {
    set half [expr {$w / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.36}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.36}]
}

# Gate feed from the lower strap down to a track, on metal2, with a via2 at
# the track. The neck covers the strap's contact bumps. The upper strap,
# unused, is widened to the metal2 minimum area (M2.d).
proc gate_feed {kind xc yc track_y} {
    set strap [expr {$yc - [size $kind gate_y]}]
    set neck [size $kind strap]
    rect metal2 [expr {$xc - $neck}] [expr {$strap - 0.35}] [expr {$xc + $neck}] $strap
    set upper [expr {$yc + [size $kind gate_y]}]
    rect metal2 [expr {$xc - $neck}] $upper [expr {$xc + $neck}] [expr {$upper + 0.35}]
    rect metal2 [expr {$xc - 0.1}] [expr {$track_y - 0.15}] [expr {$xc + 0.1}] $strap
    via via2 $xc $track_y
}

puts "lna_drv: placing the legs"
# Leg x plan, from the gc feeds on the left to the output feeds on the right
set row_width 0.0
foreach {name kind - - -} $parts {
    set row_width [expr {$row_width + 2 * [size $kind half_x]}]
}
set well_gap 1.0
set x_vq [expr {$line_right - 4.0}]
set x_out0 [expr {$x_vq - 1.5 - 5 * $track_pitch}]
set x_vss [expr {$x_out0 - 1.5}]
set x_end0 [expr {$x_vss - 1.2 - 4 * $track_pitch}]
set x_dev0 [expr {$x_end0 - 1.0 - $row_width - $well_gap}]
set x_vdd [expr {$x_dev0 - 1.5}]

# Legs stacked about the channel, each from its lowest to its highest track
set below [expr {1.2 + ([llength $lower_nets] - 1) * $track_pitch + 0.36}]
set above [expr {2 * [size p8 ring_y] + 1.2 + ([llength $upper_nets] - 1) * $track_pitch + 0.36}]
set base [grid [expr {$y_channel - $leg_pitch - ($above - $below) / 2.0}]]
set leg_bottom [expr {$base - $below}]
set leg_top [expr {$base + 2 * $leg_pitch + $above}]

foreach leg {0 1 2} {
    set y0 [expr {$base + $leg * $leg_pitch}]
    # A leg's vss reaches the plane only through its own stack at x_vss
    if {$y0 + 0.41 > $channel_bottom && $y0 - 0.41 < $channel_top} {
        error "lna_drv: leg $leg's vss tie falls in the vq channel"
    }
    set upper [dict create]
    set lower [dict create]
    set i 0
    foreach net $upper_nets {
        dict set upper $net [expr {$y0 + 2 * [size p8 ring_y] + 1.2 + $i * $track_pitch}]
        incr i
    }
    set i 0
    foreach net $lower_nets {
        dict set lower $net [expr {$y0 - 1.2 - $i * $track_pitch}]
        incr i
    }
    set up_x [dict create]
    set low_x [dict create]

    # Devices with their ring bottoms on y0
    set x $x_dev0
    set in_nmos 0
    foreach {name kind drain gate source} $parts {
        if {[string index $kind 0] eq "n" && !$in_nmos} {
            set pmos_right $x
            set x [expr {$x + $well_gap}]
            set nmos_left $x
            set in_nmos 1
        }
        set xc [expr {$x + [size $kind half_x]}]
        set yc [expr {$y0 + [size $kind ring_y]}]
        place lna_drv_$kind m${name}$leg $xc $yc
        set x [expr {$x + 2 * [size $kind half_x]}]
        set ring [expr {[string index $kind 0] eq "n" ? "vss" : "vdd"}]

        # Drains and sources up to their tracks, or a source to its ring
        set i 0
        foreach offset [size $kind columns] {
            set net [expr {$i % 2 == 0 ? $drain : $source}]
            set column [expr {$xc + $offset}]
            set sd_half [size $kind sd_half]
            if {$net eq $ring} {
                rect metal1 [expr {$column - 0.13}] [expr {$yc - $sd_half}] \
                    [expr {$xc + [size $kind ring_x]}] [expr {$yc + $sd_half}]
            } else {
                via via2 $column $yc 0.2 [expr {2 * $sd_half}]
                set top [dict get $upper $net]
                rect metal3 [expr {$column - 0.1}] [expr {$yc - $sd_half - 0.05}] \
                    [expr {$column + 0.1}] [expr {$top + 0.36}]
                dict lappend up_x $net $column
            }
            incr i
        }

        # Gate down to its track
        gate_feed $kind $xc $yc [dict get $lower $gate]
        dict lappend low_x $gate $xc
    }

    # Ring bars: PMOS rings to vdd on the left, NMOS rings to vss on the right
    rect metal1 $x_vdd [expr {$y0 - 0.08}] [expr {$pmos_right - $ring_margin}] [expr {$y0 + 0.08}]
    stack $x_vdd $y0 1 3
    rect metal1 [expr {$nmos_left + $ring_margin}] [expr {$y0 - 0.08}] $x_vss [expr {$y0 + 0.08}]
    stack $x_vss $y0 1 5
    riser $x_vss $y0 [dict get $lower vss]
    dict lappend low_x vss $x_vss
    dict lappend low_x vdd $x_vdd

    # Upper and lower tracks of the same net joined at the right end
    set i 0
    foreach net {gc x t gl gd} {
        set xe [expr {$x_end0 + $i * $track_pitch}]
        riser $xe [dict get $upper $net] [dict get $lower $net]
        dict lappend up_x $net $xe
        dict lappend low_x $net $xe
        incr i
    }

    # gc on the left, down to the bottom edge
    set x_gc [expr {$x_vdd - 1.0 - $leg * $track_pitch}]
    dict lappend low_x gc $x_gc
    riser $x_gc 0.36 [dict get $lower gc]
    dict set gc_x $leg $x_gc

    # Outputs across to their feeds, and vq across to its feed
    foreach net {gl gd} k {0 1} {
        set xo [expr {$x_out0 + (2 * $leg + $k) * $track_pitch}]
        dict lappend up_x $net $xo
        dict set outputs [lindex [dict get $drives $leg] $k] [list $xo [dict get $upper $net]]
    }
    dict lappend up_x vq $x_vq
    lappend vq_y [dict get $upper vq]

    foreach net $upper_nets {
        track [dict get $upper $net] [dict get $up_x $net]
    }
    foreach net $lower_nets {
        track [dict get $lower $net] [dict get $low_x $net]
    }
}

puts "lna_drv: vdd"
set vdd_top [expr {$base + 2 * $leg_pitch}]
rect metal3 [expr {$x_vdd - 0.2}] 0 [expr {$x_vdd + 0.2}] [expr {$vdd_top + 0.41}]

puts "lna_drv: placing Rq"
# Rq below the legs, vdd at its lower end and vq at its upper end
set y_vq_feed [expr {$leg_bottom - 1.5}]
set y_rq [expr {$y_vq_feed - 3.0}]
set x_rq [expr {$x_vdd + 3.0}]
place lna_drv_rq rq $x_rq $y_rq
set rq_ring_x [lindex [dict get $rq box] 2]
set y_rq_vdd [expr {$y_rq - 2.5}]
rect metal2 [expr {$x_rq - 0.3}] [expr {$y_rq + [lindex [dict get $rq R1] 0 1]}] \
    [expr {$x_rq + 0.3}] [expr {$y_vq_feed + 0.3}]
rect metal2 [expr {$x_rq - 0.3}] [expr {$y_rq_vdd - 0.3}] \
    [expr {$x_rq + 0.3}] [expr {$y_rq + [lindex [dict get $rq R2] 0 1]}]
rect metal2 [expr {$x_vdd - 0.41}] [expr {$y_rq_vdd - 0.3}] [expr {$x_rq + 0.3}] [expr {$y_rq_vdd + 0.3}]
via via2 $x_vdd $y_rq_vdd
rect metal3 [expr {$x_rq - 0.41}] [expr {$y_vq_feed - 0.41}] [expr {$x_rq + 0.41}] [expr {$y_vq_feed + 0.41}]
via via2 $x_rq $y_vq_feed
via via3 $x_rq $y_vq_feed
rect metal4 [expr {$x_rq - 0.41}] [expr {$y_vq_feed - 0.3}] [expr {$x_vq + 0.3}] [expr {$y_vq_feed + 0.3}]

# Tie Rq's ring to the vss plane
set x_rq_tie [expr {$x_rq + $rq_ring_x + 1.5}]
rect metal1 [expr {$x_rq + $rq_ring_x - 0.1}] [expr {$y_rq - 0.3}] $x_rq_tie [expr {$y_rq + 0.3}]
stack $x_rq_tie $y_rq 1 5

puts "lna_drv: vq"
# One vq feed from Rq past every leg's vq track up to the channel
set vq_high [tcl::mathfunc::max $y_channel {*}$vq_y]
rect metal3 [expr {$x_vq - 0.15}] [expr {$y_vq_feed - 0.41}] [expr {$x_vq + 0.15}] [expr {$vq_high + 0.36}]
via via3 $x_vq $y_vq_feed
stack $x_vq $y_channel 3 6

puts "lna_drv: line feeds"
foreach net $rows {
    lassign [dict get $outputs $net] xo y_track
    set far [dict get $feed_y $net]
    if {$far > $leg_bottom - 4.0 && $far < $leg_top + 1.0} {
        error "lna_drv: the $net feed crosses the legs"
    }
    riser $xo $y_track $far
    via via3 $xo $far
    rect metal4 [expr {$xo - 0.2}] [expr {$far - 0.3}] [expr {$x_stack + 0.41}] [expr {$far + 0.3}]
    stack $x_stack $far 4 6
}

puts "lna_drv: ports"
foreach net $rows {
    set far [dict get $feed_y $net]
    pin $net metal6 [expr {$cell_right - 2.0}] [expr {$far - 1.0}] $cell_right [expr {$far + 1.0}]
}
pin vq metal6 [expr {$cell_right - 2.0}] [expr {$y_channel - $vq_half}] $cell_right [expr {$y_channel + $vq_half}]
foreach leg {0 1 2} {
    set x [dict get $gc_x $leg]
    pin gc$leg metal3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 1.0
}
pin vdd metal3 [expr {$x_vdd - 0.2}] 0 [expr {$x_vdd + 0.2}] 1.0
pin vss metal5 [expr {$x_vdd - 10.0}] 0 [expr {$x_vdd - 6.0}] 2.0

puts "lna_drv: writing"
select top cell
puts "lna_drv: size [box values] um"
writeall force
quit -noprompt
