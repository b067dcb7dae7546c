# Layout helpers for the drawn core

set layout_dir [file dirname [file normalize [info script]]]

# Distance from a device ring's centre line to the device's bounding box (um)
set ring_margin 0.46

# Round a coordinate to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Start an empty top cell in the output folder, clearing its old files
proc start {cell} {
    global env out layout_dir
    set root [file dirname $layout_dir]
    if {[info exists env(LAYOUT_DIR)]} {
        set out [file normalize $env(LAYOUT_DIR)]
    } else {
        set out [file join $root build layout]
    }
    file mkdir $out
    cd $out
    foreach old [glob -nocomplain ${cell}.mag ${cell}_*.mag ${cell}_*.gds] {
        file delete $old
    }
    load $cell
    cellname delete (UNNAMED)
}

# Make one device cell from a kit generator and return its cell name
proc device {name generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator scratch_use {*}$args
    set def [instance list celldef scratch_use]
    select cell scratch_use
    delete
    cellname rename $def $name
    return $name
}

# Make a poly resistor cell that keeps its EXTBlock marker, and return its
# terminals. Magic does not write that marker, so the generated cell goes out
# as GDS, gets the marker, and comes back read-only, which Magic writes as is.
proc marked_resistor {name generator args} {
    global env out layout_dir
    set top [cellname list self]
    device ${name}_generated $generator {*}$args
    load ${name}_generated
    gds write [file join $out ${name}_generated.gds]
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set script [file join $layout_dir extblock.py]
    puts [exec $python $script [file join $out ${name}_generated.gds] \
        [file join $out ${name}.gds] $name]
    gds readonly true
    gds read [file join $out ${name}.gds]
    load $top
    set result [terminals ${name}_generated]
    cellname delete ${name}_generated
    file delete [file join $out ${name}_generated.mag] [file join $out ${name}_generated.gds]
    return $result
}

# Read a device cell's terminal labels and fixed box, in um about its origin
proc terminals {def} {
    global out
    set top [cellname list self]
    load $def
    save $def
    load $top
    set file [open [file join $out $def.mag]]
    set text [read $file]
    close $file
    set unit 0.01
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[string match "magscale 1 2" $line]} {
            set unit 0.005
        } elseif {[lindex $line 0] eq "rlabel"} {
            lassign $line - - x1 y1 x2 y2 - name
            dict lappend result $name [list [expr {($x1 + $x2) / 2.0 * $unit}] \
                [expr {($y1 + $y2) / 2.0 * $unit}]]
        } elseif {[string match "string FIXED_BBOX *" $line]} {
            set box {}
            foreach value [lrange $line 2 5] {
                lappend box [expr {$value * $unit}]
            }
            dict set result box $box
        }
    }
    return $result
}

# Source and drain columns of a MOS cell, left to right, about its origin.
# The generator labels every column but the last, so the pitch is taken from
# the first two.
proc columns {terminals nf} {
    set first [lindex [dict get $terminals D0] 0 0]
    set pitch [expr {[lindex [dict get $terminals S1] 0 0] - $first}]
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$first + $i * $pitch}]
    }
    return $list
}

# Place a cell with its origin at (x, y) in um and return its bounding box
proc place {def name x y} {
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select cell $name
    return [box values]
}

# Paint a rectangle given in um, on the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Paint a via area centred on (x, y)
proc via {type x y {width 0.2} {height 0.2}} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Stack vias at (x, y) from metal number low to metal number high (6 is TopMetal1)
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set size [expr {$level == 6 ? 1.64 : 0.82}]
        via metal$level $x $y $size $size
    }
    for {set level $low} {$level < $high} {incr level} {
        via via$level $x $y 0.62 0.62
    }
}

# Paint a port square on a metal and label it
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

