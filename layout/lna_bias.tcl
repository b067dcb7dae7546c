# lna_bias layout

source [file join [file dirname [info script]] lib.tcl]

# Line widths and spacing (um)
set line_w 0.4
set line_pitch 0.8
set bus_w 1.2
set clearance 0.3
set gap 1.0
set cap_drop 1.6

# Space between n-wells of different nets (NW.b1)
set well_gap 1.8

# PMOS array of three-finger units, d for Mpd, p for Mprep and b for Mpbn.
# Row k is row 4 - k reversed, so all three copies have their centroid at the
# array centre.
set pmos_rows {
    {p p p d b p p p p b p p p d b p p p p b p p p d b p p p p b}
    {p p d b p p p b p p p b d p p p b p p p b p d p b p p p b p}
    {p p p d b p p p p b d p p p b b p p p d b p p p p b d p p p}
    {p b p p p b p d p b p p p b p p p d b p p p b p p p b d p p}
    {b p p p p b d p p p b p p p p b d p p p b p p p p b d p p p}
}
set pmos_drain {d vpd p nd b nb}

# Device row, left to right: instance, cell, net of the even columns, gate,
# net of the odd columns, bulk. The even columns are the drains, except on
# six-finger PMOS devices, whose outer columns are even and carry the source.
# A PMOS ring is tied to its last column when that column carries the bulk,
# and gets a riser of its own otherwise (Mtp). The replica row has a dummy at
# both ends, like the M1 row of lna_input. Md, Mcg1 and Mcg2 each stand in
# their own n-well, with Md between the other two. Every NMOS device must stay
# left of the PMOS devices, because the NMOS ring strip runs along the row to
# the last one.
set device_row {
    mrc2 casc ibias ibias yref vss
    mref ref yref ibias vss vss
    mnp ref vnp ic vss vss
    mnc casc vp ibias vnp vss
    mtn switch ibias en ic vss
    moc switch_half ic enb vss vss
    min switch_half enb en vss vss
    mrc rc nd vq nr vss
    dummy_left dummy - - - vss
    mrep_a rep nr vg vss vss
    mrep_b rep nr vg vss vss
    mrep_c rep nr vg vss vss
    mrep_d rep nr vg vss vss
    mrep_e rep nr vg vss vss
    mrep_f rep nr vg vss vss
    mrep_g rep nr vg vss vss
    mrep_h rep nr vg vss vss
    dummy_right dummy - - - vss
    mog switch vg enb vss vss
    mob switch vbn enb vss vss
    mf1 sink f f vss vss
    mf2 sink h f vss vss
    mnd sink vnr vnr vss vss
    mnr sink vcg vnr vss vss
    mgs sink vg vnr vss vss
    mbs sink_half vbn vnr vss vss
    mbf bf nb vq x vss
    mbn bn x vbn vss vss
    mtp pswitch ibias enb ic vdd
    mip pswitch_half enb en vdd vdd
    mop pswitch vp en vdd vdd
    mh1 mirror h h vdd vdd
    mh2 mirror vg h vdd vdd
    mpr copy vdd vp vnr vdd
    mcg1 cg nd vcg f nd
    md cg va vcg vcg va
    mcg2 cg2 vbn vcg nb nb
}
set local_nets {yref vnp nr x}

# Resistors as series bars of equal length: name, bars, bar length, end nets
set resistors {
    rpd 1 1 vpd vp
    rs 1 42 vdd va
    rx 2 22.5 x vss
}

# MIM caps over the PMOS array, left to right: name, side, top plate, bottom plate
set caps {
    cvg 70 vg vss
    cff 30 nd vg
    cff2 26 nb vbn
    cvbn 30 vbn vss
    cvcg 20 vcg vdd
}

# Tracks of the channel above the device row and below it, nearest the row
# first, and the spines on the left that join the channels and the PMOS rows.
# The tracks of f and h are kept apart, because a coupling between them
# bypasses Mf2 in the vg loop.
set top_nets {local vss f ibias ic enb vp nd vg nb vbn va vcg vpd vnr h vdd}
set gate_nets {ibias ic en f enb vq vg vbn vcg vnr vp h}
set spine_nets {vss f vdd ibias en vq vg vbn vcg vp vpd nd nb vnr ic enb h}
set port_nets {ibias en vg vq vbn vdd vss}

start lna_bias

puts "lna_bias: making devices"
set fet [list guard 1 topc 1 botc 1]
set info [dict create]

# Gate straps. With kit the generator joins the gates on metal2, with bar a
# bar drawn here joins them over the generator's vias.
foreach {def type w l nf strap} {
    pmos sg13_lv_pmos 10 1 3 bar
    ref sg13_lv_nmos 8 4 4 bar
    casc sg13_lv_nmos 32 0.5 4 bar
    rc sg13_lv_nmos 3.6 0.3 4 kit
    rep sg13_lv_nmos 2 0.13 1 kit
    dummy sg13_lv_nmos 2 0.13 2 kit
    switch sg13_lv_nmos 2 0.13 1 kit
    switch_half sg13_lv_nmos 1 0.13 1 kit
    bf sg13_lv_nmos 8 0.13 2 kit
    bn sg13_lv_nmos 3.9 0.5 4 bar
    sink sg13_lv_nmos 2 2 1 kit
    sink_half sg13_lv_nmos 1 2 1 kit
    pswitch sg13_lv_pmos 4 0.13 1 kit
    pswitch_half sg13_lv_pmos 2 0.13 1 kit
    mirror sg13_lv_pmos 10 1 1 kit
    copy sg13_lv_pmos 8 1 6 bar
    cg sg13_lv_pmos 4 1 6 bar
    cg2 sg13_lv_pmos 4 1 3 bar
} {
    # From L = 0.5 um up the generator's gate strap comes 0.15 um from the
    # column ends, so a one-finger device gets shorter column vias (M2.b),
    # and one of 1 um width shorter still
    set cover 100
    if {$l >= 0.5 && $strap eq "kit"} {
        set cover [expr {$w >= 2 ? 90 : 80}]
    }
    device lna_bias_$def $type w $w l $l nf $nf conn_gates [expr {$strap eq "kit"}] \
        viasrc $cover viadrn $cover {*}$fet
    dict set info $def [dict create terms [terminals lna_bias_$def] nf $nf w $w cover $cover type $type]
}
foreach {name bars length first last} $resistors {
    dict set info $name [dict create terms [marked_resistor lna_bias_$name rppd \
        w 0.5 l $length nx $bars bar 0] bars $bars ends [list $first $last]]
}
foreach {name side top_net bottom_net} $caps {
    device lna_bias_$name cap_cmim w $side l $side wmax $side lmax $side
    dict set info $name [dict create terms [terminals lna_bias_$name]]
}

# Half sizes of a cell to its outer edge, and its ring or plate half sizes
proc ring {def} {
    global info
    return [lrange [dict get $info $def terms box] 2 3]
}
proc half {def} {
    global ring_margin
    lassign [ring $def] x y
    return [list [expr {$x + $ring_margin}] [expr {$y + $ring_margin}]]
}

# Source and drain columns of a MOS cell about its centre, drains first
proc column_offsets {def} {
    global info
    set terms [dict get $info $def terms]
    if {[dict exists $terms D0]} {
        return [columns $terms [dict get $info $def nf]]
    }
    return [list [lindex [dict get $terms D] 0 0] [lindex [dict get $terms S] 0 0]]
}

# Gate contacts of a MOS cell, labelled G when the generator joins them
proc gate_list {def} {
    global info
    set terms [dict get $info $def terms]
    if {[dict exists $terms G]} {
        return [dict get $terms G]
    }
    set gates {}
    for {set i 0} {[dict exists $terms G$i]} {incr i} {
        lappend gates {*}[dict get $terms G$i]
    }
    return $gates
}

# Record how far a channel track or a spine has to run
set tracks [dict create]
set reach [dict create]
proc reach {key value} {
    global reach
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        dict set reach $key [list $value $value]
    }
}

# Metal3 riser from a column's via2 strip to a track, with its via3
proc riser {x yc sd_half key} {
    global tracks
    set y [dict get $tracks $key]
    set sign [expr {$y > $yc ? 1 : -1}]
    rect metal3 [expr {$x - 0.1}] [expr {$yc - $sign * ($sd_half + 0.05)}] \
        [expr {$x + 0.1}] [expr {$y + $sign * 0.2}]
    via via3 $x $y
    reach $key $x
}

# Via2 strips on every column and a riser from each to its net's track
proc wire_columns {def xc yc drain_key source_key} {
    global info
    set half_w [expr {[dict get $info $def w] / 2.0}]
    set cover [expr {[dict get $info $def cover] / 100.0}]
    set sd_half [expr {max(min($half_w - 0.35, $cover * $half_w - 0.2), 0.1)}]
    set i 0
    foreach offset [column_offsets $def] {
        set x [expr {$xc + $offset}]
        via via2 $x $yc 0.2 [expr {2 * $sd_half}]
        if {[dict get $info $def w] < 1} {
            # Widen a short column outwards to the metal2 minimum area
            set out [expr {$offset < 0 ? -1 : 1}]
            rect metal2 [expr {$x - $out * 0.1}] [expr {$yc - 0.22}] [expr {$x + $out * 0.4}] [expr {$yc + 0.22}]
        }
        riser $x $yc $sd_half [expr {$i % 2 == 0 ? $drain_key : $source_key}]
        incr i
    }
}

# Gate feed on metal2 from the lower strap to a track below the row. Both
# straps get a metal2 bar along their outer side, which joins the gates and
# gives a one-finger strap its minimum area.
proc gate_feed {def xc yc key} {
    global info tracks
    set gates [gate_list $def]
    set gate_y [lindex $gates 0 1]
    set bump_x [expr {([lindex $gates end 0] - [lindex $gates 0 0]) / 2.0 + 0.16}]
    foreach sign {1 -1} {
        set y1 [expr {$yc + $sign * ($gate_y + 0.05)}]
        set y2 [expr {$yc + $sign * ($gate_y + 0.45)}]
        rect metal2 [expr {$xc - $bump_x}] [expr {min($y1, $y2)}] [expr {$xc + $bump_x}] [expr {max($y1, $y2)}]
    }
    set strap [expr {$yc - $gate_y - 0.05}]
    set y [dict get $tracks $key]
    rect metal2 [expr {$xc - 0.1}] [expr {$y - 0.15}] [expr {$xc + 0.1}] $strap
    rect metal3 [expr {$xc - 0.1}] [expr {$y - 0.36}] [expr {$xc + 0.1}] [expr {$y + 0.36}]
    via via2 $xc $y
    via via3 $xc $y
    reach $key $xc
}

# Tie a well ring to a track through a metal1 stub out of its right side
proc bulk_tap {xc yc ring_x key} {
    set x [expr {$xc + $ring_x + 0.6}]
    rect metal1 [expr {$xc + $ring_x}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
    via via1 $x $yc
    rect metal2 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x + 0.2}] [expr {$yc + 0.2}]
    via via2 $x $yc
    riser $x $yc 0.15 $key
}

# Stack from a metal2 pad up to metal5 and run metal5 to a track, sideways
# first by dx
proc drop {x y key {dx 0}} {
    global tracks
    set ty [dict get $tracks $key]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via4 $x $y
    set xd [expr {$x + $dx}]
    rect metal5 [expr {min($x, $xd) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $xd) + 0.2}] [expr {$y + 0.2}]
    rect metal5 [expr {$xd - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$xd + 0.2}] [expr {max($y, $ty) + 0.2}]
    via via4 $xd $ty
    reach $key $xd
}

# Spine x positions and the bottom row of tracks
set spine_x [dict create]
set x 0.2
foreach net $spine_nets {
    dict set spine_x $net $x
    set x [expr {$x + $line_pitch}]
}
set row_left [expr {$x + $gap}]
set y 0.2
foreach net [lreverse $gate_nets] {
    dict set tracks "gate $net" $y
    set y [expr {$y + $line_pitch}]
}
set row_bottom [expr {$y - $line_pitch + $line_w / 2.0 + $clearance}]

puts "lna_bias: placing the device row"
set row_high 0.0
foreach {name def drain gate source bulk} $device_row {
    set row_high [expr {max($row_high, 2 * [lindex [half $def] 1])}]
}
set row_top [expr {$row_bottom + $row_high - $ring_margin}]
set y [expr {$row_top + $ring_margin + $clearance + $line_w / 2.0}]
foreach net $top_nets {
    dict set tracks "top $net" $y
    set y [expr {$y + $line_pitch}]
}
set channel_top [expr {$y - $line_pitch + $line_w / 2.0}]
foreach net $local_nets {
    dict set tracks "top $net" [dict get $tracks "top local"]
}

set x $row_left
foreach {name def drain gate source bulk} $device_row {
    set pmos [expr {[dict get $info $def type] eq "sg13_lv_pmos"}]
    if {$pmos} {
        set x [expr {$x + $well_gap}]
    } elseif {$bulk ne "vss"} {
        error "lna_bias: NMOS $name has its bulk on $bulk"
    }
    lassign [half $def] half_x
    lassign [ring $def] ring_x ring_y
    set xc [grid [expr {$x + $half_x}]]
    set yc [expr {$row_top - $ring_y}]
    place lna_bias_$def $name $xc $yc
    set x [expr {$xc + $half_x}]
    if {!$pmos} {
        set nmos_right $x
    } else {
        # Tie the well ring to the last column if that carries the bulk
        set nf [dict get $info $def nf]
        set last_net [expr {$nf % 2 == 0 ? $drain : $source}]
        if {$last_net eq $bulk} {
            set column [lindex [column_offsets $def] end]
            set sd_half [expr {[dict get $info $def w] / 2.0 - 0.35}]
            rect metal1 [expr {$xc + $column}] [expr {$yc - $sd_half}] [expr {$xc + $ring_x}] [expr {$yc + $sd_half}]
        } else {
            bulk_tap $xc $yc $ring_x "top $bulk"
        }
    }
    if {$def eq "dummy"} {
        # Tie every dummy terminal to its ring
        rect metal1 [expr {$xc - $ring_x}] [expr {$yc - $ring_y}] \
            [expr {$xc + $ring_x}] [expr {$yc + $ring_y}]
        continue
    }
    wire_columns $def $xc $yc "top $drain" "top $source"
    gate_feed $def $xc $yc "gate $gate"
}
set row_right $x

# Join the NMOS rings along their top side and tie them to vss
rect metal1 [dict get $spine_x vss] [expr {$row_top - 0.08}] $nmos_right [expr {$row_top + 0.08}]
set ties [list [list vss $row_top]]

puts "lna_bias: placing the PMOS array"
lassign [half pmos] pmos_half_x pmos_half_y
set pmos_ring_y [lindex [ring pmos] 1]
set pmos_gate_y [lindex [gate_list pmos] 0 1]
set y [expr {$channel_top + $gap}]
set row 0
foreach units $pmos_rows {
    # Row of units between its vdd bus below and its drain tracks above
    set key_vdd "p$row vdd"
    dict set tracks $key_vdd [expr {$y + $bus_w / 2.0}]
    set yc [grid [expr {$y + $bus_w + $clearance + $pmos_half_y}]]
    set ty [expr {$yc + $pmos_half_y + $clearance + $line_w / 2.0}]
    foreach net {vpd nd nb} {
        dict set tracks "p$row $net" $ty
        set ty [expr {$ty + $line_pitch}]
    }
    set x $row_left
    set column 0
    foreach unit $units {
        set xc [grid [expr {$x + $pmos_half_x}]]
        place lna_bias_pmos p${row}_$column $xc $yc
        wire_columns pmos $xc $yc "p$row [dict get $pmos_drain $unit]" $key_vdd
        set x [expr {$xc + $pmos_half_x}]
        incr column
    }
    set pmos_right $x

    # Gate line over the upper straps to vp, ring strip along the lower side to vdd
    set gy [expr {$yc + $pmos_gate_y}]
    rect metal2 [expr {[dict get $spine_x vp] - 0.3}] [expr {$gy + 0.05}] $pmos_right [expr {$gy + 0.55}]
    via via2 [dict get $spine_x vp] [expr {$gy + 0.3}]
    reach "spine vp" [expr {$gy + 0.3}]
    set ry [expr {$yc - $pmos_ring_y}]
    rect metal1 [dict get $spine_x vdd] [expr {$ry - 0.08}] $pmos_right [expr {$ry + 0.08}]
    lappend ties [list vdd $ry]

    set y [expr {$ty - $line_pitch + $line_w / 2.0 + $line_w}]
    incr row
}

# Place a MIM cap and run its plates to their tracks in a channel above
# (side 1) or below: the bottom plate by a metal5 tab, the top plate by a
# TopMetal1 strip to a stack and a metal5 line
proc cap {def xc yc channel top_net bottom_net side stack_dx tab_dx} {
    global tracks cap_drop
    place lna_bias_$def $def $xc $yc
    set plate [lindex [ring $def] 0]
    set edge [expr {$yc + $side * $plate}]
    set tab [expr {$xc + $tab_dx}]
    set ty [dict get $tracks "$channel $bottom_net"]
    rect metal5 [expr {$tab - 0.3}] [expr {min($edge, $ty - 0.2)}] [expr {$tab + 0.3}] [expr {max($edge, $ty + 0.2)}]
    via via4 $tab $ty
    reach "$channel $bottom_net" $tab
    set xs [expr {$xc + $stack_dx}]
    set ys [expr {$edge + $side * $cap_drop}]
    stack $xs $ys 5 6
    rect metal6 [expr {$xs - 0.82}] [expr {min($yc, $ys)}] [expr {$xs + 0.82}] [expr {max($yc, $ys)}]
    set ty [dict get $tracks "$channel $top_net"]
    rect metal5 [expr {$xs - 0.2}] [expr {min($ys, $ty - 0.2)}] [expr {$xs + 0.2}] [expr {max($ys, $ty + 0.2)}]
    via via4 $xs $ty
    reach "$channel $top_net" $xs
}

# The caps stand over the PMOS array, which is wired on metal1 to metal4 only,
# and drop their plates to the channel below the array
puts "lna_bias: placing the caps over the PMOS array"
set band_bottom [expr {$channel_top + $clearance}]
set x $row_left
foreach {name side top_net bottom_net} $caps {
    set plate [lindex [ring $name] 0]
    set xc [expr {$x + $plate}]
    set yc [expr {$band_bottom + 2 * $cap_drop + $plate}]
    cap $name $xc $yc top $top_net $bottom_net -1 0 [expr {2.0 - $plate}]
    set x [expr {$xc + $plate + $gap}]
}

puts "lna_bias: placing the resistors right of the array"
set x [expr {max($x, $pmos_right + $gap)}]
set resistors_left $x
foreach {name bars length first last} $resistors {
    set terms [dict get $info $name terms]
    lassign [half $name] half_x half_y
    set xc [grid [expr {$x + $half_x}]]
    set yc [grid [expr {$band_bottom + $half_y}]]
    place lna_bias_$name $name $xc $yc
    set x [expr {$xc + $half_x + $gap}]
    set resistors_right [expr {$xc + $half_x}]
    if {$bars == 1} {
        lassign [lindex [dict get $terms R2] 0] bx by
        lassign [lindex [dict get $terms R1] 0] tx ty
        drop [expr {$xc + $bx}] [expr {$yc + $by}] "top $first"
        drop [expr {$xc + $tx}] [expr {$yc + $ty}] "top $last" 1.2
    } else {
        # Join the bars in series, top ends first, so that both ends of the
        # chain are at the bottom
        for {set i 0} {$i < $bars - 1} {incr i} {
            set end [expr {$i % 2 == 0 ? "R1" : "R2"}]
            lassign [lindex [dict get $terms ${end}_$i] 0] x1 y1
            lassign [lindex [dict get $terms ${end}_[expr {$i + 1}]] 0] x2
            rect metal2 [expr {$xc + $x1 - 0.18}] [expr {$yc + $y1 - 0.185}] \
                [expr {$xc + $x2 + 0.18}] [expr {$yc + $y1 + 0.185}]
        }
        lassign [lindex [dict get $terms R2_0] 0] x1 y1
        lassign [lindex [dict get $terms R2_[expr {$bars - 1}]] 0] x2
        drop [expr {$xc + $x1}] [expr {$yc + $y1}] "top $first"
        drop [expr {$xc + $x2}] [expr {$yc + $y1}] "top $last"
    }
}

# Join the resistor rings along their bottom side and drop them to vss
set ring_y [expr {$band_bottom + $ring_margin}]
set tap_x [expr {$resistors_right + $gap}]
rect metal1 [expr {$resistors_left + $ring_margin}] [expr {$ring_y - 0.08}] $tap_x [expr {$ring_y + 0.08}]
rect metal1 [expr {$tap_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$ring_y + 0.2}]
via via1 $tap_x $ring_y
drop $tap_x $ring_y "top vss"

puts "lna_bias: tracks and spines"
dict for {key span} $reach {
    lassign $key channel net
    if {$channel eq "spine"} {
        continue
    }
    lassign $span x1 x2
    set y [dict get $tracks $key]
    set h [expr {$net eq "vdd" && $channel ne "top" ? $bus_w / 2.0 : $line_w / 2.0}]
    if {[dict exists $spine_x $net]} {
        set x1 [dict get $spine_x $net]
        via via3 $x1 $y
        reach "spine $net" $y
    }
    rect metal4 [expr {$x1 - 0.2}] [expr {$y - $h}] [expr {$x2 + 0.2}] [expr {$y + $h}]
}

# Tie the ring strips to their spines through a metal2 pad
foreach tie $ties {
    lassign $tie net y
    set x [dict get $spine_x $net]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    reach "spine $net" $y
}

set pin_bottom -1.0
foreach net $spine_nets {
    lassign [dict get $reach "spine $net"] y1 y2
    if {$net in $port_nets} {
        set y1 $pin_bottom
    }
    set x [dict get $spine_x $net]
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

puts "lna_bias: ports"
foreach net $port_nets {
    set x [dict get $spine_x $net]
    pin $net metal3 [expr {$x - 0.2}] [expr {$pin_bottom - 0.2}] [expr {$x + 0.2}] [expr {$pin_bottom + 0.8}]
}

puts "lna_bias: writing"
select top cell
puts "lna_bias: size [box values] um"
writeall force
quit -noprompt
