# lna_input layout

source [file join [file dirname [info script]] lib.tcl]

# Sizes
set m1_count 8
set m1_finger_w 2.0
set m1_l 0.13
set m1_nf 10
set dummy_nf 2
set cex_w 15
set cex_l 15
set cdc_w 40
set cdc_l 40
set rb_w 0.5
set rb_l 20

# Bus widths and spacing (um)
set bus_w 2.0
set g1_w 0.6
set clearance 0.3
set cap_gap 3.0

start lna_input

puts "lna_input: making devices"
set fet_args [list l $m1_l guard 1 conn_gates 1 topc 1 botc 1 viagate 100]
device lna_input_m1 sg13_lv_nmos w $m1_finger_w nf $m1_nf {*}$fet_args
device lna_input_dummy sg13_lv_nmos w $m1_finger_w nf $dummy_nf {*}$fet_args
set rb [marked_resistor lna_input_rb rppd w $rb_w l $rb_l bar 0]
device lna_input_cex cap_cmim w $cex_w l $cex_l wmax $cex_w lmax $cex_l
device lna_input_cdc cap_cmim w $cdc_w l $cdc_l wmax $cdc_w lmax $cdc_l
set m1 [terminals lna_input_m1]
set dummy [terminals lna_input_dummy]
set cex [terminals lna_input_cex]
set cdc [terminals lna_input_cdc]

# Take the rows and buses from the M1 cell: its ring centre line is its fixed box
set ring_x [lindex [dict get $m1 box] 2]
set ring_y [lindex [dict get $m1 box] 3]
set dummy_ring_x [lindex [dict get $dummy box] 2]
set gate_y [lindex [dict get $m1 G] 0 1]
set casc_bottom [grid [expr {$ring_y + $ring_margin + $clearance}]]
set casc_top [expr {$casc_bottom + $bus_w}]
set g1_top [grid [expr {-$ring_y - $ring_margin - $clearance}]]
set g1_bottom [expr {$g1_top - $g1_w}]
set src_top [expr {$g1_bottom - $clearance}]
set src_bottom [expr {$src_top - $bus_w}]

# Half width of a device cell as placed
proc half_width {def} {
    set box [place $def measure 0 0]
    delete
    return [expr {([lindex $box 2] - [lindex $box 0]) / 2.0}]
}

puts "lna_input: placing the M1 row"
set names [list dummy_left]
for {set i 0} {$i < $m1_count} {incr i} {
    lappend names m1_[format %c [expr {97 + $i}]]
}
lappend names dummy_right
set x 0.0
set centres {}
foreach name $names {
    set def [expr {[string match dummy* $name] ? "lna_input_dummy" : "lna_input_m1"}]
    set half [half_width $def]
    set x [grid [expr {$x + $half}]]
    place $def $name $x 0
    lappend centres $name $x
    set x [expr {$x + $half}]
}
set row_left 0.0
set row_right $x

puts "lna_input: wiring drains, sources and gates"
set sd_half [expr {$m1_finger_w / 2.0 - 0.35}]
foreach {name xc} $centres {
    if {[string match dummy* $name]} {
        # Tie every dummy terminal to its ring
        rect metal1 [expr {$xc - $dummy_ring_x}] [expr {-$ring_y}] \
            [expr {$xc + $dummy_ring_x}] $ring_y
        continue
    }
    set i 0
    foreach offset [columns $m1 $m1_nf] {
        set column [expr {$xc + $offset}]
        set left [expr {$column - 0.1}]
        set right [expr {$column + 0.1}]
        if {$i % 2 == 0} {
            rect metal3 $left [expr {-$sd_half - 0.05}] $right $casc_bottom
        } else {
            rect metal3 $left $src_top $right [expr {$sd_half + 0.05}]
        }
        via via2 $column 0 0.2 [expr {2 * $sd_half}]
        incr i
    }
    # Give every instance its own gate feed from its lower strap to g1
    rect metal2 [expr {$xc - 0.25}] $g1_bottom [expr {$xc + 0.25}] [expr {-$gate_y}]
}

puts "lna_input: placing Rb, Cex and Cdc"
set rb_ring_x [lindex [dict get $rb box] 2]
set rb_end [lindex [dict get $rb R1] 0 1]
set x_rb [grid [expr {$row_right + 1.0 + $rb_ring_x + $ring_margin}]]
set y_rb [grid [expr {$g1_top + $rb_end + 0.3}]]
place lna_input_rb rb $x_rb $y_rb
set cex_half [lindex [dict get $cex box] 2]
set cdc_half [lindex [dict get $cdc box] 2]
set x_cex [grid [expr {$x_rb + $rb_ring_x + $ring_margin + 1.0 + $cex_half}]]
set y_cex [grid [expr {$src_bottom + $cex_half}]]
place lna_input_cex cex $x_cex $y_cex
set x_stack [grid [expr {$x_cex + $cex_half + $cap_gap / 2.0}]]
set x_cdc [grid [expr {$x_stack + $cap_gap / 2.0 + $cdc_half}]]
set y_cdc [grid [expr {$src_bottom + $cdc_half}]]
place lna_input_cdc cdc $x_cdc $y_cdc

puts "lna_input: buses"
rect metal3 $row_left $casc_bottom $row_right $casc_top
rect metal1 $row_left [expr {$ring_y - 0.08}] [expr {$x_rb - $rb_ring_x}] [expr {$ring_y + 0.08}]

# Run g1 from the gate feeds past Rb to a stack up to the cap top plates
set y_g1 [expr {($g1_bottom + $g1_top) / 2.0}]
rect metal2 $row_left $g1_bottom [expr {$x_stack + 0.41}] $g1_top
rect metal2 [expr {$x_rb - 0.2}] $g1_bottom [expr {$x_rb + 0.2}] [expr {$y_rb - $rb_end}]
stack $x_stack $y_g1 2 6
rect metal6 $x_cex [expr {$y_g1 - 1.0}] $x_cdc [expr {$y_g1 + 1.0}]

# Run src under Cex and tie it to the Cex bottom plate
set y_src [expr {($src_bottom + $src_top) / 2.0}]
rect metal3 $row_left $src_bottom $x_cex $src_top
for {set x $x_cex} {$x > $x_cex - $cex_half + 1.5} {set x [expr {$x - 4.0}]} {
    stack $x $y_src 3 5
}

puts "lna_input: ports"
set rfg_x [expr {$x_cdc + [lindex [dict get $cdc C2] 0 0]}]
pin rfg metal5 [expr {$rfg_x - 0.5}] [expr {$y_cdc - 0.5}] [expr {$rfg_x + 0.5}] [expr {$y_cdc + 0.5}]
pin src metal3 $row_left $src_bottom [expr {$row_left + 1.0}] $src_top
pin casc metal3 $row_left $casc_bottom [expr {$row_left + 1.0}] $casc_top
pin vg metal2 [expr {$x_rb - 0.2}] [expr {$y_rb + $rb_end - 0.2}] \
    [expr {$x_rb + 0.2}] [expr {$y_rb + $rb_end + 0.2}]
pin vss metal1 $row_left [expr {$ring_y - 0.08}] [expr {$row_left + 1.0}] [expr {$ring_y + 0.08}]

puts "lna_input: writing"
select top cell
puts "lna_input: size [box values] um"
writeall force
quit -noprompt
