set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/lib.tcl
drc off
set cells [dict create]

set subckts [read_subckts [list $root/spice/core.spice $root/spice/stage.spice $root/spice/delay.spice]]
set stage_devices [flat_devices $subckts stage]

# the top element is placed in reverse, so the two halves of the delay mirror about C_C
set top_element {}
foreach device $stage_devices {
    if {[lindex $device 0] in {xdelay_xprstt xdelay_xnent xdelay_xnfbt xdelay_xpi1t xdelay_xni1t}} {
        lappend top_element $device
    }
}
set ordered {}
foreach device $stage_devices {
    if {$device in $top_element} continue
    lappend ordered $device
    if {[lindex $device 0] eq "xdelay_xni1"} { lappend ordered {*}[lreverse $top_element] }
}
set stage_devices $ordered
set core_devices {}
foreach device [flat_devices $subckts core] {
    if {![string match xs?_* [lindex $device 0]]} { lappend core_devices $device }
}

# CHANNEL PLAN
# Local nets take the tracks nearest the transistors. Above them, each slice's ring input and
# output share a track, so an output meets the next slice's input at the common edge; then the
# rows where the core runs the taps and the ring's return; then the nets that every slice shares.
# Ring and return rows have an empty row on each side, to keep their coupling down.
set shared {vss vin vout vb vcon start vclipn vclipp clipsrc}
set stage_fixed {}
lappend stage_fixed lin {+1 left} lout {+1 right} hin {+3 left} hout {+3 right} dlin {+5 left} dlout {+5 right}
set returns {l0 7 l1 9 l2 11 l3 13 l4 15 h4 17 d4 19}
set return_rows [lmap {net row} $returns {string cat + $row}]
foreach net $shared row {21 22 23 24 25 26 27 28 29} { lappend stage_fixed $net [list +$row full] }
set flying_columns 4
set stage_plan [list array_columns $flying_columns finger_max 5.0]
set core_plan [list array_columns 2 finger_max 20.0]

# DEVICE CELLS
set kinds {}
foreach device [concat $stage_devices $core_devices] {
    lassign $device instance model nets params
    set plan [expr {$device in $stage_devices ? $stage_plan : $core_plan}]
    set limit [dict get $plan finger_max]
    if {[string match *cap_mim* $model]} {
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        set nx [expr {$count > 1 ? [dict get $plan array_columns] : 1}]
        lappend kinds $model [mim_params [dict get $params w] [dict get $params l] $nx [expr {$count / $nx}]]
    } else {
        lassign [fingers [dict get $params w] $limit] count finger
        lappend kinds $model [mos_params $finger [dict get $params l]]
    }
}
make_cells $kinds

# STAGE SLICE
load stage
lassign [region $stage_devices 0 "" $stage_fixed $return_rows $stage_plan] \
    stage_tracks stage_ends stage_outline stage_rows
lassign $stage_outline sx0 sy0 sx1 sy1
set slice_width [expr {$sx1 - $sx0}]
foreach port [lindex [dict get $subckts stage] 0] {
    set net [string tolower $port]
    lassign [dict get $stage_ends $net] a b
    set x [expr {$net in {lout hout dlout} ? $b - 60 : $a + 60}]
    port_label $port metal3 $x [dict get $stage_tracks $net]
}
puts "STAGE [expr {$slice_width * 0.005}] x [expr {($sy1 - $sy0) * 0.005}] um"

# CORE
load core
for {set k 0} {$k < 5} {incr k} { place stage [expr {$k * $slice_width}] 0 }
set core_x0 [expr {5 * $slice_width}]

# taps and ring return on their own rows, with a jog from the ring row at the slice edge
set above [expr {[dict get $stage_rows lin] - 1}]
set ring_rows [list [dict get $stage_rows lin] [dict get $stage_rows hin] [dict get $stage_rows dlin]]
proc track_y {index} { global pitch_track; return [expr {($index + 1) * $pitch_track}] }
proc jog {x from to} {
    global column_width
    set a [track_y $from]
    set b [track_y $to]
    rect metal2 [expr {$x - $column_width / 2}] $a [expr {$x + $column_width / 2}] $b
    via_m2_m3 $x $a
    via_m2_m3 $x $b
}
proc return_wire {index a b} {
    global track_width
    rect metal3 $a [expr {[track_y $index] - $track_width / 2}] $b [expr {[track_y $index] + $track_width / 2}]
}
set return_index {}
foreach {net row} $returns { dict set return_index $net [expr {$above + $row}] }
for {set k 0} {$k < 4} {incr k} {
    set edge [expr {($k + 1) * $slice_width}]
    jog $edge [lindex $ring_rows 0] [dict get $return_index l$k]
    return_wire [dict get $return_index l$k] [expr {$edge - 100}] $core_x0
}
foreach ring $ring_rows net {l4 h4 d4} offset {150 270 390} {
    jog $offset $ring [dict get $return_index $net]
    jog [expr {$core_x0 - $offset}] $ring [dict get $return_index $net]
    return_wire [dict get $return_index $net] 60 [expr {$core_x0 - 100}]
}

set core_fixed {}
foreach net $shared { lappend core_fixed $net [list [dict get $stage_rows $net] left] }
foreach net {l0 l1 l2 l3} { lappend core_fixed $net [list [dict get $return_index $net] left] }
set core_reserved [concat $ring_rows [lmap net {l4 h4 d4} {dict get $return_index $net}]]
lassign [region $core_devices $core_x0 "" $core_fixed $core_reserved $core_plan] \
    core_tracks core_ends core_outline core_rows
foreach port [lindex [dict get $subckts core] 0] {
    set net [string tolower $port]
    lassign [dict get $core_ends $net] a b
    port_label $port metal3 [expr {$a + 60}] [dict get $core_tracks $net]
}
lassign $core_outline cx0 cy0 cx1 cy1
set core_bottom [expr {min($sy0, $cy0)}]
set core_top [expr {max($sy1, $cy1)}]
puts "CORE [expr {$cx1 * 0.005}] x [expr {($core_top - $core_bottom) * 0.005}] um"

# OUTPUT
load stage
gds write stage.gds
load core
gds write core.gds
quit -noprompt
