# GRID AND LAYERS
# Every coordinate is in Magic's internal units of 5 nm.
set pitch_track 160         ;# m3 track pitch in the channel
set track_width 68
set column_width 40         ;# m2 column from a transistor terminal
set mim_column_width 68     ;# m4 column from a capacitor plate
set device_gap 280          ;# between the outlines of neighbouring transistors, wells included

proc i {value} { return "[expr {int(round($value))}]i" }

proc rect {layer x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Contacts are drawn at Magic's contact size; the pads give the directional enclosures.
proc via_li_m1 {x y} {
    centred viali $x $y 34 34
    centred metal1 $x $y 64 64
}

proc via_m1_m2 {x y} {
    centred metal1 $x $y 52 64
    centred metal2 $x $y 52 64
    centred via1 $x $y 52 52
}

proc via_m2_m3 {x y} {
    centred metal2 $x $y 56 74
    centred metal3 $x $y 66 66
    centred via2 $x $y 56 56
}

proc via_m3_m4 {x y} {
    centred metal3 $x $y 76 64
    centred metal4 $x $y 68 68
    centred via3 $x $y 64 64
}

# NETLIST
# Reads every .subckt of the given files: name -> {ports lines}
proc read_subckts {paths} {
    set subckts [dict create]
    foreach path $paths {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set lines {}
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set name [string tolower [lindex $words 1]]
                dict set subckts $name [list [lrange $words 2 end] {}]
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne ""} {
                set body [lindex [dict get $subckts $name] 1]
                lappend body $words
                dict set subckts $name [list [lindex [dict get $subckts $name] 0] $body]
            }
        }
    }
    return $subckts
}

# Kit devices of a subcircuit, flattened: {instance model nets params}. Nets are lower case, and a
# net inside a lower level is named PATH_NET as in the extracted netlist.
proc flat_devices {subckts name {path ""} {binding {}}} {
    set found {}
    lassign [dict get $subckts $name] ports body
    foreach line $body {
        set first [string tolower [string index [lindex $line 0] 0]]
        if {$first ne "x"} continue
        set params [dict create]
        set words {}
        foreach word $line {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend words $word
            }
        }
        set instance [string tolower [lindex $words 0]]
        set model [string tolower [lindex $words end]]
        set nets {}
        foreach net [lrange $words 1 end-1] {
            set net [string tolower $net]
            if {[dict exists $binding $net]} {
                lappend nets [dict get $binding $net]
            } elseif {$path eq ""} {
                lappend nets $net
            } else {
                lappend nets ${path}_$net
            }
        }
        if {[string match sky130_fd_pr__* $model]} {
            lappend found [list [expr {$path eq "" ? $instance : "${path}_$instance"}] $model $nets $params]
        } else {
            set inner [dict create]
            foreach port [lindex [dict get $subckts $model] 0] net $nets {
                dict set inner [string tolower $port] $net
            }
            set below [expr {$path eq "" ? $instance : "${path}_$instance"}]
            lappend found {*}[flat_devices $subckts $model $below $inner]
        }
    }
    return $found
}

# DEVICE CELLS
# Each transistor finger or capacitor array is one cell from the kit's generator, made once for
# each size. Its geometry is read back from the .mag file, because the generator offsets the
# diffusion by the gate contact and the terminals move with w and l.
proc mag_rects {path} {
    set handle [open $path]
    set rects [dict create]
    set layer ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

proc bounds {rect_list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rect_list {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc device_key {model params} { return "$model [lsort -stride 2 $params]" }

# Generates every cell that the device list needs, in the scratch cell, and records its geometry.
proc make_cells {kinds} {
    global cells
    load scratch
    set index 0
    foreach {model params} $kinds {
        set key [device_key $model $params]
        if {[dict exists $cells $key]} continue
        box 0i 0i 0i 0i
        set values [sky130::${model}_defaults]
        foreach {name value} $params { dict set values $name $value }
        magic::gencell sky130::$model made$index {*}$values
        dict set cells $key [instance list celldef made$index]
        incr index
    }
    writeall force
    foreach {key cell} $cells {
        if {![dict exists $cells "$key geometry"] && [string first " geometry" $key] < 0} {
            dict set cells "$key geometry" [mag_rects $cell.mag]
        }
    }
}

proc cell_of {model params} {
    global cells
    set key [device_key $model $params]
    return [list [dict get $cells $key] [dict get $cells "$key geometry"]]
}

# Places a cell with its own origin at x y.
proc place {cell x y} {
    box [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
}

# TRANSISTORS
# A transistor wider than the limit is drawn as equal fingers in parallel.
proc fingers {w limit} {
    set count [expr {int(ceil($w / $limit - 1e-9))}]
    while {abs(round($w * 100.0 / $count) - $w * 100.0 / $count) > 1e-6} { incr count }
    return [list $count [format %g [expr {double($w) / $count}]]]
}

proc mos_params {w l} {
    return [list w $w l $l botc 0 topc 1]
}

# Draws one finger with its lower-left outline at x, its top at top_y. Returns its width and
# its four column starts {net x y}: source, drain, gate and body (guard ring).
proc place_mos {model w l nets x top_y} {
    lassign [cell_of $model [mos_params $w $l]] cell geometry
    set outline [bounds [concat {*}[dict values $geometry]]]
    lassign $outline ox1 oy1 ox2 oy2
    set dx [expr {$x - $ox1}]
    set dy [expr {$top_y - $oy2}]
    place $cell $dx $dy

    set contacts [lsort -integer -index 1 [dict get $geometry viali]]
    set gate [lindex $contacts end]
    set sides [lsort -integer -index 0 [lrange $contacts 0 end-1]]
    lassign [bounds [dict get $geometry locali]] rx1 ry1 rx2 ry2
    set ring_left [expr {$rx1 + 17 + $dx}]
    set ring_right [expr {$rx2 - 17 + $dx}]
    set ring_top [expr {$ry2 - 17 + $dy}]
    lassign $nets drain gate_net source body

    set columns {}
    foreach contact $sides net [list $source $drain] {
        lassign $contact cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2 + $dx}]
        set cy [expr {($cy1 + $cy2) / 2 + $dy}]
        via_m1_m2 $cx $cy
        lappend columns [list $net $cx $cy]
    }

    # gate: first metal from the contact out over the left side of the guard ring
    lassign $gate gx1 gy1 gx2 gy2
    set gy [expr {($gy1 + $gy2) / 2 + $dy}]
    rect metal1 [expr {$ring_left - 26}] [expr {$gy - 23}] [expr {($gx1 + $gx2) / 2 + $dx}] [expr {$gy + 23}]
    via_m1_m2 $ring_left $gy
    lappend columns [list $gate_net $ring_left $gy]

    # body: the top right corner of the guard ring
    via_li_m1 $ring_right $ring_top
    via_m1_m2 $ring_right $ring_top
    lappend columns [list $body $ring_right $ring_top]

    return [list [expr {$ox2 - $ox1}] $columns [expr {$oy2 - $oy1}]]
}

# CAPACITORS
# Large plates keep a tenth of their area for the top contact: full coverage puts about 15,000
# via3 cuts in each 50 um unit, which made the flat DRC of the core take 15 minutes.
proc mim_params {w l nx ny} {
    set coverage [expr {$w >= 20 ? 10 : 100}]
    return [list w $w l $l nx $nx ny $ny wmax 50 lmax 50 ccov $coverage]
}

# Outline of a capacitor cell and its plate columns {top|bottom x y}, in the cell's own units.
proc mim_shape {w l nx ny} {
    lassign [cell_of sky130_fd_pr__cap_mim_m3_1 [mim_params $w $l $nx $ny]] cell geometry
    set outline [bounds [concat {*}[dict values $geometry]]]
    set plates {}
    if {$nx * $ny == 1} {
        lassign [lindex [dict get $geometry mimcapcontact] 0] x1 y1 x2 y2
        lappend plates [list top [expr {($x1 + $x2) / 2}] $y1]
        lassign [lindex [dict get $geometry via3] 0] x1 y1 x2 y2
        lappend plates [list bottom [expr {($x1 + $x2) / 2}] $y1]
    } else {
        set lowest [lindex [bounds [dict get $geometry metal4]] 1]
        foreach r [dict get $geometry metal4] {
            lassign $r x1 y1 x2 y2
            if {$y1 != $lowest} continue
            set plate top
            foreach v [dict get $geometry via3] {
                if {[lindex $v 0] < $x2 && [lindex $v 2] > $x1} { set plate bottom }
            }
            lappend plates [list $plate [expr {($x1 + $x2) / 2}] $y1]
        }
    }
    return [list $cell $outline $plates]
}

proc fix_track {net plan x0 x1} {
    upvar reach reach track_of track_of extent extent taken taken
    lassign $plan index span
    lassign [expr {[dict exists $reach $net] ? [dict get $reach $net] : [list $x0 $x0]}] a b
    switch $span {
        full { set a $x0; set b $x1 }
        left { set a $x0; set b [expr {$b + 100}] }
        right { set a [expr {$a - 100}]; set b $x1 }
    }
    dict set track_of $net $index
    dict set extent $net [list $a $b]
    dict lappend taken $index [list $a $b]
}

# REGION
# Draws a row of transistors below y = 0, a channel of m3 tracks above it, a row of capacitors
# above the channel and the capacitor arrays above that. Every terminal rises on its own column
# (m2 from a transistor, m4 from a capacitor) to its net's track, so no two wires of one layer
# cross. fixed: net -> {track span}, span full, left or right (to that edge of the region), and
# a track written +k sits k above the highest loose one. reserved: tracks that stay empty here.
# Returns net -> track y, net -> track ends, the region's outline and net -> track.
proc region {devices x0 width fixed reserved {order {}}} {
    global pitch_track track_width column_width mim_column_width device_gap

    # transistors, left to right in netlist order
    set columns {}
    set x [expr {$x0 + 600}]
    set lowest 0
    set mims {}
    foreach device $devices {
        lassign $device instance model nets params
        if {[string match *cap_mim* $model]} {
            lappend mims $device
            continue
        }
        set w [dict get $params w]
        set l [dict get $params l]
        lassign [fingers $w [dict get $order finger_max]] count finger
        for {set k 0} {$k < $count} {incr k} {
            lassign [place_mos $model $finger $l $nets $x -300] size found height
            lappend columns {*}$found
            set x [expr {$x + $size + $device_gap}]
            set lowest [expr {min($lowest, -300 - $height)}]
        }
    }
    set devices_right $x

    # net spans over the transistor columns, to place each capacitor near its nets
    set spans [dict create]
    foreach column $columns {
        lassign $column net cx
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $cx)}] [expr {max($b, $cx)}]]
        } else {
            dict set spans $net [list $cx $cx]
        }
    }

    # capacitor arrays sit above the single capacitors; their bottom stubs must stay clear
    set arrays {}
    set singles {}
    foreach device $mims {
        lassign $device instance model nets params
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {$count > 1} { lappend arrays $device } else { lappend singles $device }
    }
    set blocked {}
    set array_plan {}
    set ax [expr {$x0 + 600}]
    foreach device $arrays {
        lassign $device instance model nets params
        set count [dict get $params m]
        set nx [dict get $order array_columns]
        set ny [expr {$count / $nx}]
        lassign [mim_shape [dict get $params w] [dict get $params l] $nx $ny] cell outline plates
        lassign $outline ox1 oy1 ox2 oy2
        set dx [expr {$ax - $ox1}]
        lappend array_plan [list $cell $dx $oy1 $oy2 $plates $nets]
        foreach plate $plates {
            set px [expr {[lindex $plate 1] + $dx}]
            lappend blocked [list [expr {$px - 600}] [expr {$px + 600}]]
        }
        set ax [expr {$ax + $ox2 - $ox1 + 600}]
    }

    # single capacitors in a row, each near the middle of its nets' columns
    set single_plan {}
    set cursor [expr {$x0 + 600}]
    set row_height 0
    foreach device $singles {
        lassign $device instance model nets params
        lassign [mim_shape [dict get $params w] [dict get $params l] 1 1] cell outline plates
        lassign $outline ox1 oy1 ox2 oy2
        set middle 0; set found 0
        foreach net $nets {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                set middle [expr {$middle + ($a + $b) / 2}]
                incr found
            }
        }
        set want [expr {$found ? $middle / $found - ($ox2 - $ox1) / 2 : $cursor}]
        set left [expr {max($cursor, $want)}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach zone $blocked {
                lassign $zone a b
                if {$left < $b && $left + $ox2 - $ox1 > $a} { set left $b; set moved 1 }
            }
        }
        set dx [expr {$left - $ox1}]
        lappend single_plan [list $cell $dx $oy1 $oy2 $plates $nets]
        set cursor [expr {$left + $ox2 - $ox1 + 600}]
        set row_height [expr {max($row_height, $oy2 - $oy1)}]
    }

    # capacitor columns
    set mim_columns {}
    foreach plan [concat $single_plan $array_plan] {
        lassign $plan cell dx oy1 oy2 plates nets
        foreach plate $plates {
            lassign $plate which px py
            set net [lindex $nets [expr {$which eq "top" ? 0 : 1}]]
            lappend mim_columns [list $net [expr {$px + $dx}] [expr {$py - $oy1}] $cell]
        }
    }
    set right [expr {max($devices_right, $cursor, $ax)}]
    if {$width eq ""} { set width [expr {$right - $x0 + 600}] }
    if {$right > $x0 + $width} { error "region is [expr {$right - $x0}] wide, more than $width" }
    set x1 [expr {$x0 + $width}]

    # tracks: fixed ones first, then the left-edge rule for the others
    set reach [dict create]
    foreach column [concat $columns $mim_columns] {
        lassign $column net cx
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] a b
            dict set reach $net [list [expr {min($a, $cx)}] [expr {max($b, $cx)}]]
        } else {
            dict set reach $net [list $cx $cx]
        }
    }
    set track_of [dict create]
    set extent [dict create]
    set taken [dict create]
    set later {}
    foreach index $reserved {
        if {[string index $index 0] eq "+"} { lappend later {} [list $index reserved]; continue }
        dict set taken $index [list [list -1e12 1e12]]
    }
    foreach {net plan} $fixed {
        if {[string index [lindex $plan 0] 0] eq "+"} { lappend later $net $plan; continue }
        fix_track $net $plan $x0 $x1
    }
    set loose {}
    dict for {net ab} $reach {
        if {![dict exists $track_of $net] && ![dict exists $later $net]} { lappend loose [list $net {*}$ab] }
    }
    set above 0
    foreach item [lsort -real -index 1 $loose] {
        lassign $item net a b
        set a [expr {$a - 100}]
        set b [expr {$b + 100}]
        for {set index 0} {1} {incr index} {
            set free 1
            if {[dict exists $taken $index]} {
                foreach used [dict get $taken $index] {
                    lassign $used ua ub
                    if {$a < $ub + 160 && $b > $ua - 160} { set free 0; break }
                }
            }
            if {$free} break
        }
        dict set track_of $net $index
        dict set extent $net [list $a $b]
        dict lappend taken $index [list $a $b]
        set above [expr {max($above, $index + 1)}]
    }

    # tracks given as +k sit k above the loose ones
    foreach {net plan} $later {
        set index [expr {$above + [string range [lindex $plan 0] 1 end]}]
        if {$net eq ""} {
            dict set taken $index [list [list -1e12 1e12]]
        } else {
            fix_track $net [list $index [lindex $plan 1]] $x0 $x1
        }
    }
    set top_index 0
    dict for {index used} $taken { set top_index [expr {max($top_index, $index)}] }
    set channel_top [expr {($top_index + 1) * $pitch_track + 200}]

    # track wires
    set track_y [dict create]
    dict for {net index} $track_of {
        set y [expr {($index + 1) * $pitch_track}]
        dict set track_y $net $y
        lassign [dict get $extent $net] a b
        rect metal3 $a [expr {$y - $track_width / 2}] $b [expr {$y + $track_width / 2}]
    }

    # transistor columns
    foreach column $columns {
        lassign $column net cx cy
        set y [dict get $track_y $net]
        rect metal2 [expr {$cx - $column_width / 2}] $cy [expr {$cx + $column_width / 2}] $y
        via_m2_m3 $cx $y
    }

    # capacitors and their columns
    set row_y [expr {$channel_top + 600}]
    foreach plan $single_plan {
        lassign $plan cell dx oy1 oy2
        place $cell $dx [expr {$row_y - $oy1}]
    }
    set array_y [expr {$row_y + $row_height + 800}]
    set top $array_y
    foreach plan $array_plan {
        lassign $plan cell dx oy1 oy2
        place $cell $dx [expr {$array_y - $oy1}]
        set top [expr {max($top, $array_y + $oy2 - $oy1)}]
    }
    if {$array_plan eq ""} { set top [expr {$row_y + $row_height}] }
    set single_cells [lmap plan $single_plan {lindex $plan 0}]
    foreach column $mim_columns {
        lassign $column net cx offset cell
        set base [expr {$cell in $single_cells ? $row_y : $array_y}]
        set y [dict get $track_y $net]
        rect metal4 [expr {$cx - $mim_column_width / 2}] [expr {$y - 34}] [expr {$cx + $mim_column_width / 2}] [expr {$base + $offset + 10}]
        via_m3_m4 $cx $y
    }
    return [list $track_y $extent [list $x0 [expr {$lowest - 300}] $x1 [expr {$top + 300}]] $track_of]
}

proc port_label {text layer x y} {
    box [i $x] [i $y] [i $x] [i $y]
    label $text c $layer
}
