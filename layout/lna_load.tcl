# lna_load layout

source [file join [file dirname [info script]] lib.tcl]

# Sizes
set ct_side 27.4
set dec_side 70
set rp_w 2
set rp_l 0.8
set rdec_w 3
set rdec_l 1

# Rail width and spacing (um)
set rail_w 2.0
set clearance 1.0
set tab_half 1.0

# Width of the metal5 and TopMetal1 bars that lie outside a MIM, under the
# 30 um above which Slt.c asks for slits
set slt_c_bar 20.0

# Poly to guard ring of the rsil bars. Magic writes EXTBlock 0.18 um around
# the poly, and the generator's own 0.48 um would leave the ring's pSD 0.2 um
# from it, under the 0.31 um of EXTB.c.
set extb_c_ring 0.65

# Gap between the vdd and vdd_dump blocks
set block_gap 5.0

start lna_load

puts "lna_load: making devices"
set rp [marked_resistor lna_load_rp rppd w $rp_w l $rp_l bar 0]
device lna_load_rsil rsil w $rdec_w l $rdec_l bar 0 \
    res_diff_spacing $extb_c_ring end_spacing $extb_c_ring
device lna_load_ct cap_cmim w $ct_side l $ct_side wmax $ct_side lmax $ct_side
device lna_load_cdec cap_cmim w $dec_side l $dec_side wmax $dec_side lmax $dec_side
set rsil [terminals lna_load_rsil]
set ct_half [lindex [dict get [terminals lna_load_ct] box] 2]
set slot [expr {2 * [lindex [dict get [terminals lna_load_cdec] box] 2]}]

# Stack the vss rail, the damping resistors and two rows of caps from the bottom
set rsil_ring_y [lindex [dict get $rsil box] 3]
set rsil_end [lindex [dict get $rsil R1] 0 1]
set y_res [grid [expr {$rail_w + $clearance + $rsil_ring_y + $ring_margin}]]
set y_drop [expr {$y_res + 3.0}]
set y0 [grid [expr {$y_drop + 2 * $clearance}]]
set y1 [expr {$y0 + $slot}]
set top [expr {$y1 + $slot}]
set x_dump [expr {3 * $slot + $block_gap}]
set right [expr {$x_dump + $slot}]

puts "lna_load: placing the decoupling caps"

# Fill three columns of two caps for vdd, leaving the lower left slot to the tank
set column 0
foreach {name row} {cdec1 1 cdec2 1 cdec3 1 cdec4 0 cdec5 0} {
    if {$row == 0 && $column == 0} {
        set column 1
    }
    place lna_load_cdec $name [expr {($column + 0.5) * $slot}] [expr {$y0 + ($row + 0.5) * $slot}]
    set column [expr {($column + 1) % 3}]
}
place lna_load_cdec cdump1 [expr {$x_dump + $slot / 2.0}] [expr {$y1 + $slot / 2.0}]
place lna_load_cdec cdump2 [expr {$x_dump + $slot / 2.0}] [expr {$y0 + $slot / 2.0}]

# Join the bottom plates of each block on metal5 and its top plates on TopMetal1
rect metal5 0 $y1 [expr {3 * $slot}] $top
rect metal5 $slot $y0 [expr {3 * $slot}] $y1
rect metal6 0 $y1 [expr {3 * $slot}] $top
rect metal6 $slot $y0 [expr {3 * $slot}] $y1
rect metal5 $x_dump $y0 $right $top
rect metal6 $x_dump $y0 $right $top

puts "lna_load: placing Ct and Rp"
set ct_top [expr {$y0 + 2 * $ct_half}]
set rp_ring_x [lindex [dict get $rp box] 2]
set rp_ring_y [lindex [dict get $rp box] 3]
set x_rp [grid [expr {2 * $ct_half + $clearance + $rp_ring_x + $ring_margin}]]
set y_rp [expr {$ct_top - 2.5}]
place lna_load_ct ct $ct_half [expr {$y0 + $ct_half}]
place lna_load_rp rp $x_rp $y_rp

# Take the upper end of Rp up to the vdd plate above Ct, and the lower end
# up to the top plate of Ct
set y_rp_vdd [expr {$y_rp + 3.5}]
set y_rp_out [expr {$y_rp - 3.5}]
rect metal2 [expr {$x_rp - 0.3}] [expr {$y_rp + [lindex [dict get $rp R1] 0 1]}] \
    [expr {$x_rp + 0.3}] $y_rp_vdd
stack $x_rp $y_rp_vdd 2 5
rect metal2 [expr {$x_rp - 0.3}] $y_rp_out [expr {$x_rp + 0.3}] \
    [expr {$y_rp + [lindex [dict get $rp R2] 0 1]}]
stack $x_rp $y_rp_out 2 6

# Join the bottom plate of Ct to the vdd TopMetal1 through a metal5 bar above
# Ct, and spread out over Ct and on to Rp. Metal5 and TopMetal1 outside a MIM
# stay in bars narrower than 30 um, so that they need no slits (Slt.c).
set pad_top [expr {$y1 - $clearance}]
set bar_bottom [expr {$y1 - $slt_c_bar}]
rect metal5 0 [expr {$ct_top - 0.3}] [expr {2 * $ct_half}] $pad_top
rect metal5 [expr {2 * $ct_half - 0.5}] [expr {$y_rp_vdd - 0.41}] [expr {$x_rp + 0.41}] [expr {$y_rp_vdd + 0.41}]
rect metal6 0 $y0 [expr {2 * $ct_half}] $ct_top
rect metal6 [expr {2 * $ct_half}] [expr {$y_rp_out - 0.82}] [expr {$x_rp + 0.82}] [expr {$y_rp_out + 0.82}]
rect metal6 0 $bar_bottom $slot $y1
rect via5 0.6 [expr {$bar_bottom + 0.6}] [expr {2 * $ct_half - 0.6}] [expr {$pad_top - 0.6}]

puts "lna_load: placing Rdec and Rdump"
set rsil_ring_x [lindex [dict get $rsil box] 2]
foreach {name x} [list rdec [expr {2.5 * $slot}] rdump [expr {$x_dump + $slot / 2.0}]] {
    set x [grid $x]
    place lna_load_rsil $name $x $y_res

    # Upper end up to the bottom plates, lower end and ring down to the rail
    rect metal2 [expr {$x - 0.3}] [expr {$y_res + $rsil_end}] [expr {$x + 0.3}] $y_drop
    stack $x $y_drop 2 5
    rect metal5 [expr {$x - $tab_half}] [expr {$y_drop - 0.41}] [expr {$x + $tab_half}] [expr {$y0 + $tab_half}]
    rect metal1 [expr {$x - $tab_half}] [expr {$y_res - $rsil_ring_y - 0.05}] [expr {$x + $tab_half}] \
        [expr {$y_res - $rsil_end}]
    rect metal1 [expr {$x - $rsil_ring_x}] [expr {$rail_w - 0.1}] [expr {$x + $rsil_ring_x}] \
        [expr {$y_res - $rsil_ring_y}]
}

puts "lna_load: vss rail"
rect metal1 0 0 $right $rail_w

# Tie the guard ring of Rp down to the rail
rect metal1 [expr {$x_rp + 0.6}] [expr {$rail_w - 0.1}] [expr {$x_rp + 1.2}] [expr {$y_rp - $rp_ring_y}]

puts "lna_load: ports"
pin out metal6 0 $y0 2.0 $ct_top
pin vdd metal6 0 $bar_bottom 2.0 $y1
pin vdd_dump metal6 [expr {$right - 2.0}] [expr {$top - 20.0}] $right $top
pin vss metal1 0 0 2.0 $rail_w

puts "lna_load: writing"
select top cell
puts "lna_load: size [box values] um"
writeall force
quit -noprompt
