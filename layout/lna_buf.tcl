# lna_buf layout

source [file join [file dirname [info script]] lib.tcl]

# Devices: cell, type, finger width, length, fingers, contact cover and
# column via cover (%). The three large devices get no column vias from the
# kit; each column gets its own at the end that faces its bus instead (see
# risers). Msf's contacts cover 60% of each finger, which shortens the metal1
# columns that run side by side on dsf and rfout. The contacts that remain,
# at 17 ohm each (RCM1NSD), still come to under 0.1 ohm on either side of
# the follower.
set devices {
    sf sg13_lv_nmos 5 0.13 64 60 0
    sink sg13_lv_nmos 5.75 0.5 40 100 0
    sw sg13_lv_pmos 5 0.13 40 100 0
    in sg13_lv_nmos 1 0.13 1 100 100
    ip sg13_lv_pmos 2 0.13 1 100 100
}

# The follower's 3 mA runs on metal3, whose limit is 2 mA/um (JMAXM3 in the
# process specification's maximum current densities), so every bus and strap
# that carries it is 2 um wide, 1.5 um being the least.
set bus_w 2.0
set spine_w 1.0
set clearance 0.3
set tie_w 0.4
set via_length 1.2
set en_w 0.3

# Space between the n-wells of Msw and Mip, both on vdd (NW.b), with the enb feed between
set well_gap 1.2

# Space between Mip's n-well and Min's ring, a substrate tie (NW.f)
set tie_gap 0.5

start lna_buf

puts "lna_buf: making devices"
set info [dict create]
foreach {def type w l nf contacts cover} $devices {
    device lna_buf_$def $type w $w l $l nf $nf diffcov $contacts guard 1 conn_gates 1 \
        topc 1 botc 1 viagate 100 viasrc $cover viadrn $cover
    set terms [terminals lna_buf_$def]
    lassign [lrange [dict get $terms box] 2 3] ring_x ring_y
    set half_w [expr {$w / 2.0}]
    dict set info $def [dict create terms $terms nf $nf ring_x $ring_x ring_y $ring_y \
        half_x [expr {$ring_x + $ring_margin}] half_y [expr {$ring_y + $ring_margin}] \
        gate_y [lindex [dict get $terms G] 0 1] \
        sd_half [expr {$cover == 0 ? $half_w - 0.35 : max(min($half_w - 0.35, $cover / 100.0 * $half_w - 0.2), 0.1)}]]
}
proc size {def key} {
    global info
    return [dict get $info $def $key]
}

# Source and drain columns about a device's centre
proc column_offsets {def} {
    set terms [size $def terms]
    if {[dict exists $terms D0]} {
        return [columns $terms [size $def nf]]
    }
    return [list [lindex [dict get $terms D] 0 0] [lindex [dict get $terms S] 0 0]]
}

# Via1 and via2 at the end of every column that faces its net's bus and a
# metal3 riser to that bus, even columns to even_y and odd columns to odd_y.
# The vias cover only part of the column so that no metal2 or metal3 of
# neighbouring columns runs side by side; on Msf that coupling loads rfout
# through dsf and costs about 1 dB of IIP3 at the top code. The metal1 under
# the vias reaches past short contact rows and encloses via1 (V1.c).
proc risers {def xc yc even_y odd_y} {
    global via_length
    set sd_half [size $def sd_half]
    set length [expr {min($via_length, $sd_half)}]
    set i 0
    foreach offset [column_offsets $def] {
        set x [expr {$xc + $offset}]
        set end [expr {$i % 2 == 0 ? $even_y : $odd_y}]
        set sign [expr {$end > $yc ? 1 : -1}]
        set near [expr {$yc + $sign * $sd_half}]
        set far [expr {$near - $sign * $length}]
        rect metal3 [expr {$x - 0.1}] [expr {min($far, $end) - 0.05}] [expr {$x + 0.1}] [expr {max($far, $end) + 0.05}]
        rect metal1 [expr {$x - 0.13}] [expr {min($near, $far) - 0.05}] [expr {$x + 0.13}] [expr {max($near, $far) + 0.05}]
        via via1 $x [expr {($near + $far) / 2.0}] 0.2 $length
        via via2 $x [expr {($near + $far) / 2.0}] 0.2 $length
        incr i
    }
}

# Metal1 bar from a ring corner to a metal3 bus, with its via stack in the bus
proc ring_tie {x y_ring y_bus} {
    global tie_w
    set half [expr {$tie_w / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y_ring, $y_bus) - $half}] \
        [expr {$x + $half}] [expr {max($y_ring, $y_bus) + $half}]
    via via1 $x $y_bus
    rect metal2 [expr {$x - $half}] [expr {$y_bus - $half}] [expr {$x + $half}] [expr {$y_bus + $half}]
    via via2 $x $y_bus
}

# Stack the rows and buses from the bottom: vss, Msink, rfout, Msf, dsf, Msw, vdd
set vss_bottom 0.0
set vss_top $bus_w
set y_sink [grid [expr {$vss_top + $clearance + [size sink half_y]}]]
set rfout_bottom [grid [expr {$y_sink + [size sink half_y] + $clearance}]]
set rfout_top [expr {$rfout_bottom + $bus_w}]
set y_sf [grid [expr {$rfout_top + $clearance + [size sf half_y]}]]
set dsf_bottom [grid [expr {$y_sf + [size sf half_y] + $clearance}]]
set dsf_top [expr {$dsf_bottom + $bus_w}]
set y_sw [grid [expr {$dsf_top + $clearance + [size sw half_y]}]]
set vdd_bottom [grid [expr {$y_sw + [size sw half_y] + $clearance}]]
set vdd_top [expr {$vdd_bottom + $bus_w}]

# The out spines stand either side of Msf and set the cell's edges
set x0 [grid [expr {[size sf half_x] + $clearance + $spine_w}]]
set cell_left 0.0
set cell_right [expr {2 * $x0}]
if {[size sink half_x] > $x0} {
    error "lna_buf: Msink is wider than the out spines"
}

puts "lna_buf: placing Msink, Msf and Msw"
place lna_buf_sink msink $x0 $y_sink
place lna_buf_sf msf $x0 $y_sf
place lna_buf_sw msw $x0 $y_sw

puts "lna_buf: placing the enable inverter right of Msw"
set x_enb [grid [expr {$x0 + [size sw half_x] + $well_gap / 2.0}]]
set x_ip [grid [expr {$x0 + [size sw half_x] + $well_gap + [size ip half_x]}]]
set x_in [grid [expr {$x_ip + [size ip half_x] + [size in half_x] + $tie_gap}]]
place lna_buf_ip mip $x_ip $y_sw
place lna_buf_in min $x_in $y_sw
if {$x_in + [size in half_x] > $cell_right} {
    error "lna_buf: the inverter runs past the cell's right edge"
}
if {$x_in - [size in ring_x] > $x0 + [size sf ring_x]} {
    error "lna_buf: Min's ring is not over Msf's ring"
}

puts "lna_buf: buses"
set y_vss [expr {($vss_bottom + $vss_top) / 2.0}]
set y_rfout [expr {($rfout_bottom + $rfout_top) / 2.0}]
set y_dsf [expr {($dsf_bottom + $dsf_top) / 2.0}]
set y_vdd [expr {($vdd_bottom + $vdd_top) / 2.0}]
set sf_columns [column_offsets sf]
set sink_columns [column_offsets sink]
rect metal3 $cell_left $vss_bottom $cell_right $vss_top
rect metal3 [expr {$x0 + min([lindex $sf_columns 0], [lindex $sink_columns 0]) - 0.1}] $rfout_bottom \
    $cell_right $rfout_top
rect metal3 [expr {$x0 + [lindex $sf_columns 0] - 0.1}] $dsf_bottom \
    [expr {$x0 + [lindex $sf_columns end] + 0.1}] $dsf_top
rect metal3 $cell_left $vdd_bottom $cell_right $vdd_top

puts "lna_buf: drains and sources"
# rfout takes the odd columns of Msf and Msink, each shared by two fingers,
# which leaves the two unshared outer columns and their junctions to dsf and vss
risers sink $x0 $y_sink $y_vss $y_rfout
risers sf $x0 $y_sf $y_dsf $y_rfout
risers sw $x0 $y_sw $y_vdd $y_dsf

puts "lna_buf: out straps and spines"
# Widen both Msf gate straps over the ring and run them out to a spine on
# either side, so that out reaches every finger from four ends
set gate_y [size sf gate_y]
set spine_y [expr {$gate_y + 0.45}]
foreach sign {1 -1} {
    set y1 [expr {$y_sf + $sign * ($gate_y - 0.1)}]
    set y2 [expr {$y_sf + $sign * $spine_y}]
    rect metal2 $cell_left [expr {min($y1, $y2)}] $cell_right [expr {max($y1, $y2)}]
}
foreach x [list $cell_left [expr {$cell_right - $spine_w}]] {
    rect metal2 $x [expr {$y_sf - $spine_y}] [expr {$x + $spine_w}] [expr {$y_sf + $spine_y}]
}

puts "lna_buf: vbn"
# Run the lower Msink strap out to the left edge
set strap_y [expr {$y_sink - [size sink gate_y]}]
set strap_end [expr {$x0 + [lindex $sink_columns 0]}]
rect metal2 $cell_left [expr {$strap_y - 0.1}] $strap_end [expr {$strap_y + 0.1}]

puts "lna_buf: rings"
# Join the Msink and Msf rings at both sides and tie Msink's ring to vss
foreach sign {1 -1} {
    set x_sf [expr {$x0 + $sign * ([size sf ring_x] + 0.08 - $tie_w / 2.0)}]
    rect metal1 [expr {$x_sf - $tie_w / 2.0}] [expr {$y_sink + [size sink ring_y]}] \
        [expr {$x_sf + $tie_w / 2.0}] [expr {$y_sf - [size sf ring_y]}]
    ring_tie [expr {$x0 + $sign * ([size sink ring_x] + 0.12)}] [expr {$y_sink - [size sink ring_y]}] $y_vss
}

# Tie Msw's ring to vdd at its upper left corner
ring_tie [expr {$x0 - [size sw ring_x] - 0.12}] [expr {$y_sw + [size sw ring_y]}] $y_vdd

puts "lna_buf: enable inverter"
# Sources to their own rings on metal1
foreach def {ip in} xc [list $x_ip $x_in] {
    set column [lindex [column_offsets $def] end]
    set sd_half [size $def sd_half]
    rect metal1 [expr {$xc + $column - 0.13}] [expr {$y_sw - $sd_half}] \
        [expr {$xc + [size $def ring_x]}] [expr {$y_sw + $sd_half}]
}

# Mip's ring up to vdd, Min's ring down onto Msf's ring, which is on vss
ring_tie [expr {$x_ip + [size ip ring_x] - 0.08 + $tie_w / 2.0}] [expr {$y_sw + [size ip ring_y]}] $y_vdd
set x_tie [expr {$x_in - [size in ring_x] - 0.08 + $tie_w / 2.0}]
rect metal1 [expr {$x_tie - $tie_w / 2.0}] [expr {$y_sf + [size sf ring_y]}] \
    [expr {$x_tie + $tie_w / 2.0}] [expr {$y_sw - [size in ring_y]}]

# enb: both drains on metal3 to a feed up to Msw's upper gate strap
foreach def {ip in} xc [list $x_ip $x_in] {
    set column [expr {$xc + [lindex [column_offsets $def] 0]}]
    via via2 $column $y_sw 0.2 [expr {2 * [size $def sd_half]}]
}
rect metal3 [expr {$x_enb - 0.15}] [expr {$y_sw - 0.15}] \
    [expr {$x_in + [lindex [column_offsets in] 0] + 0.1}] [expr {$y_sw + 0.15}]
via via2 $x_enb $y_sw 0.3 0.3
set sw_strap [expr {$y_sw + [size sw gate_y]}]
rect metal2 [expr {$x_enb - 0.15}] [expr {$y_sw - 0.25}] [expr {$x_enb + 0.15}] [expr {$sw_strap + 0.1}]
rect metal2 [expr {$x0 + [lindex [column_offsets sw] end]}] [expr {$sw_strap - 0.1}] \
    [expr {$x_enb + 0.15}] [expr {$sw_strap + 0.1}]

# en: both upper gate contacts up to a line out to the right edge
set y_en [grid [expr {$y_sw + [size ip gate_y] + 0.8}]]
foreach def {ip in} xc [list $x_ip $x_in] {
    rect metal2 [expr {$xc - 0.1}] [expr {$y_sw + [size $def gate_y]}] [expr {$xc + 0.1}] $y_en
}
rect metal2 [expr {$x_ip - 0.1}] [expr {$y_en - $en_w / 2.0}] $cell_right [expr {$y_en + $en_w / 2.0}]

# Widen the unused lower gate contacts to the metal2 minimum area (M2.d)
foreach def {ip in} xc [list $x_ip $x_in] {
    set gate_y [size $def gate_y]
    rect metal2 [expr {$xc - 0.16}] [expr {$y_sw - $gate_y - 0.45}] [expr {$xc + 0.16}] [expr {$y_sw - $gate_y - 0.05}]
}

puts "lna_buf: ports"
set tab 1.0
pin out metal2 $cell_left [expr {$y_sf - 0.5}] [expr {$cell_left + $spine_w}] [expr {$y_sf + 0.5}]
pin vbn metal2 $cell_left [expr {$strap_y - 0.1}] [expr {$cell_left + $tab}] [expr {$strap_y + 0.1}]
pin vss metal3 $cell_left $vss_bottom [expr {$cell_left + $tab}] $vss_top
pin vdd metal3 $cell_left $vdd_bottom [expr {$cell_left + $tab}] $vdd_top
pin rfout metal3 [expr {$cell_right - $tab}] $rfout_bottom $cell_right $rfout_top
pin en metal2 [expr {$cell_right - $tab}] [expr {$y_en - $en_w / 2.0}] $cell_right [expr {$y_en + $en_w / 2.0}]

puts "lna_buf: writing"
select top cell
puts "lna_buf: size [box values] um"
writeall force
quit -noprompt
