# lna_steer layout

source [file join [file dirname [info script]] lib.tcl]

# Sizes
set half_finger_w 4.5
set half_l 0.3
set half_nf 2

# Order of the half devices along each row, left to right, named by their
# gate lines (f for the fixed leg, 0 to 2 for the legs of 1, 2 and 4 units).
# The order is mirror-symmetric, so every leg, the 1-unit legs included, has
# its centroid at the array centre.
set order {2 1 2 0 f 2 1 2 2 1 2 f 0 2 1 2}

# Gate lines of each row, nearest the row first
set load_gates {f vq 0 gl0 1 gl1 2 gl2}
set dump_gates {0 gd0 1 gd1 2 gd2}

# Bus and line widths and spacing (um)
set bus_w 2.0
set line_w 0.4
set line_space 0.4
set clearance 0.3

start lna_steer

puts "lna_steer: making devices"
device lna_steer_half sg13_lv_nmos w $half_finger_w l $half_l nf $half_nf \
    guard 1 conn_gates 1 topc 1 botc 1 viagate 100
set half [terminals lna_steer_half]
set ring_x [lindex [dict get $half box] 2]
set ring_y [lindex [dict get $half box] 3]
set gate_y [lindex [dict get $half G] 0 1]
set half_wide [expr {$ring_x + $ring_margin}]
set half_high [expr {$ring_y + $ring_margin}]
set sd_half [expr {$half_finger_w / 2.0 - 0.35}]
set pitch [expr {[lindex [columns $half $half_nf] 1] - [lindex [columns $half $half_nf] 0]}]
set bump_x [expr {($half_nf - 1) * $pitch / 2.0 + 0.16}]

# Stack the buses, lines and rows from the bottom
set line_pitch [expr {$line_w + $line_space}]
set dump_bus_bottom 0.0
set dump_bus_top $bus_w
set dump_lines {}
set y [expr {$dump_bus_top + $line_space + $line_w / 2.0 + ([llength $dump_gates] / 2 - 1) * $line_pitch}]
foreach {leg net} $dump_gates {
    lappend dump_lines $net $y
    set y [expr {$y - $line_pitch}]
}
set y_dump [grid [expr {[lindex $dump_lines 1] + $line_w / 2.0 + $clearance + $half_high}]]
set casc_bottom [grid [expr {$y_dump + $half_high + $clearance}]]
set casc_top [expr {$casc_bottom + $bus_w}]
set y_load [grid [expr {$casc_top + $clearance + $half_high}]]
set load_lines {}
set y [expr {$y_load + $half_high + $clearance + $line_w / 2.0}]
foreach {leg net} $load_gates {
    lappend load_lines $net $y
    set y [expr {$y + $line_pitch}]
}
set load_bus_bottom [grid [expr {[lindex $load_lines end] + $line_w / 2.0 + $line_space}]]
set load_bus_top [expr {$load_bus_bottom + $bus_w}]

puts "lna_steer: placing two rows of [llength $order] half devices and their dummies"
set slots [concat dummy $order dummy]
set row_left 0.0
set x 0.0
set centres {}
foreach leg $slots {
    set x [grid [expr {$x + $half_wide}]]
    lappend centres $x
    set x [expr {$x + $half_wide}]
}
set row_right $x
set count [dict create]
foreach leg $slots xc $centres {
    if {$leg eq "dummy"} {
        set side [expr {$xc < $row_right / 2.0 ? "left" : "right"}]
        place lna_steer_half load_dummy_$side $xc $y_load
        place lna_steer_half dump_dummy_$side $xc $y_dump
        continue
    }
    dict incr count $leg
    set k [dict get $count $leg]
    place lna_steer_half load_${leg}_$k $xc $y_load
    place lna_steer_half dump_${leg}_$k $xc $y_dump
}

# Tie a dummy's terminals, or only a gate, to the device ring
proc tie_all {xc yc} {
    global ring_x ring_y
    rect metal1 [expr {$xc - $ring_x}] [expr {$yc - $ring_y}] [expr {$xc + $ring_x}] [expr {$yc + $ring_y}]
}
proc tie_gate {xc yc} {
    global ring_x ring_y gate_y
    foreach sign {1 -1} {
        set y1 [expr {$yc + $sign * $gate_y}]
        set y2 [expr {$yc + $sign * $ring_y}]
        rect metal1 [expr {$xc - 0.3}] [expr {min($y1, $y2)}] [expr {$xc + 0.3}] [expr {max($y1, $y2)}]
    }
}

# Drain and source risers of one device on metal3, via2 on every column
proc risers {xc yc drain_end source_end} {
    global half half_nf sd_half
    set i 0
    foreach offset [columns $half $half_nf] {
        set column [expr {$xc + $offset}]
        set end [expr {$i % 2 == 0 ? $drain_end : $source_end}]
        set near [expr {$end > $yc ? $yc - $sd_half - 0.05 : $yc + $sd_half + 0.05}]
        rect metal3 [expr {$column - 0.1}] [expr {min($near, $end)}] \
            [expr {$column + 0.1}] [expr {max($near, $end)}]
        via via2 $column $yc 0.2 [expr {2 * $sd_half}]
        incr i
    }
}

# Gate feed from the strap nearest the line, on metal2, up to a via stack on
# the line. Next to the strap the feed covers the strap's contact bumps,
# which would otherwise leave metal2 notches.
proc gate_feed {xc yc line_y} {
    global gate_y bump_x
    set sign [expr {$line_y > $yc ? 1 : -1}]
    set strap [expr {$yc + $sign * $gate_y}]
    set neck [expr {$strap + $sign * 0.35}]
    set end [expr {$line_y + $sign * 0.15}]
    rect metal2 [expr {$xc - $bump_x}] [expr {min($strap, $neck)}] \
        [expr {$xc + $bump_x}] [expr {max($strap, $neck)}]
    rect metal2 [expr {$xc - 0.1}] [expr {min($strap, $end)}] \
        [expr {$xc + 0.1}] [expr {max($strap, $end)}]
    rect metal3 [expr {$xc - 0.1}] [expr {$line_y - 0.36}] [expr {$xc + 0.1}] [expr {$line_y + 0.36}]
    via via2 $xc $line_y
    via via3 $xc $line_y
}

puts "lna_steer: wiring"
foreach leg $slots xc $centres {
    if {$leg eq "dummy"} {
        tie_all $xc $y_load
        tie_all $xc $y_dump
        continue
    }
    risers $xc $y_load $load_bus_bottom $casc_top
    risers $xc $y_dump $dump_bus_top $casc_bottom
    gate_feed $xc $y_load [dict get $load_lines [dict get $load_gates $leg]]
    if {[dict exists $dump_gates $leg]} {
        gate_feed $xc $y_dump [dict get $dump_lines [dict get $dump_gates $leg]]
    } else {
        # Tie the fixed leg's dump gate, always off, to its ring
        tie_gate $xc $y_dump
    }
}

puts "lna_steer: buses and lines"
rect metal3 $row_left $dump_bus_bottom $row_right $dump_bus_top
rect metal3 $row_left $casc_bottom $row_right $casc_top
rect metal3 $row_left $load_bus_bottom $row_right $load_bus_top
foreach {net y} [concat $load_lines $dump_lines] {
    rect metal4 $row_left [expr {$y - $line_w / 2.0}] $row_right [expr {$y + $line_w / 2.0}]
}

# Join the rings of both rows to vss along their inner sides and at both ends
set vss_load [expr {$y_load - $ring_y}]
set vss_dump [expr {$y_dump + $ring_y}]
rect metal1 $row_left [expr {$vss_load - 0.08}] $row_right [expr {$vss_load + 0.08}]
rect metal1 $row_left [expr {$vss_dump - 0.08}] $row_right [expr {$vss_dump + 0.08}]
foreach x [list $row_left [expr {$row_right - 0.45}]] {
    rect metal1 $x [expr {$y_dump - $ring_y}] [expr {$x + 0.45}] [expr {$y_load + $ring_y}]
}

puts "lna_steer: ports"
set tab [expr {$row_left + 1.0}]
pin casc metal3 $row_left $casc_bottom $tab $casc_top
pin out metal3 $row_left $load_bus_bottom $tab $load_bus_top
pin vdd_dump metal3 $row_left $dump_bus_bottom $tab $dump_bus_top
foreach net {vq gl0 gd0 gl1 gd1 gl2 gd2} {
    set y [expr {[dict exists $load_lines $net] ? [dict get $load_lines $net] : [dict get $dump_lines $net]}]
    pin $net metal4 $row_left [expr {$y - $line_w / 2.0}] $tab [expr {$y + $line_w / 2.0}]
}
pin vss metal1 $row_left [expr {$vss_load - 0.08}] $tab [expr {$vss_load + 0.08}]

puts "lna_steer: writing"
select top cell
puts "lna_steer: size [box values] um"
writeall force
quit -noprompt
