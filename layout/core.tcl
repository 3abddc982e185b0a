# Draws the core: five abutting stage slices and the VB rail, bias and reset devices to their right.
# Run from build/layout with the kit's magicrc (make layout); writes stage.gds and core.gds.

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/lib.tcl
drc off
set cells [dict create]

set subckts [read_subckts [list $root/spice/core.spice $root/spice/stage.spice $root/spice/delay.spice]]
set stage_devices [flat_devices $subckts stage]
set core_devices {}
foreach device [flat_devices $subckts core] {
    if {![string match xs?_* [lindex $device 0]]} { lappend core_devices $device }
}

# CHANNEL PLAN
# Tracks 0 to 8 carry the nets shared by every slice and run the full width. A slice's ring input
# and output share a track (9 to 11), so each output meets the next slice's input at the common
# edge. Tracks 12 to 18 stay empty in a slice: the core runs the taps and the ring's return there.
set shared {vss vin vout vb vcon start vclipn vclipp clipsrc}
set stage_fixed {}
foreach net $shared index {0 1 2 3 4 5 6 7 8} { lappend stage_fixed $net [list $index full] }
lappend stage_fixed lin {9 left} lout {9 right} hin {10 left} hout {10 right} dlin {11 left} dlout {11 right}
set returns {l0 12 l1 13 l2 14 l3 15 l4 16 h4 17 d4 18}
set flying_columns 4
set stage_plan [list array_columns $flying_columns finger_max 5.0]
set core_plan [list array_columns 1 finger_max 20.0]

# DEVICE CELLS
set kinds {}
foreach device [concat $stage_devices $core_devices] {
    lassign $device instance model nets params
    set limit [dict get [expr {$device in $stage_devices ? $stage_plan : $core_plan}] finger_max]
    if {[string match *cap_mim* $model]} {
        set count [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        set nx [expr {$count > 1 ? $flying_columns : 1}]
        lappend kinds $model [mim_params [dict get $params w] [dict get $params l] $nx [expr {$count / $nx}]]
    } else {
        lassign [fingers [dict get $params w] $limit] count finger
        lappend kinds $model [mos_params $finger [dict get $params l]]
    }
}
make_cells $kinds

# STAGE SLICE
load stage
lassign [region $stage_devices 0 "" $stage_fixed {12 13 14 15 16 17 18} $stage_plan] \
    stage_tracks stage_ends stage_outline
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

# ring return and taps on tracks 12 to 18, with a jog to the ring track at the slice edge
proc track_y {index} { global pitch_track; return [expr {($index + 1) * $pitch_track}] }
proc jog {x from to} {
    global column_width
    set a [track_y $from]
    set b [track_y $to]
    rect metal2 [expr {$x - $column_width / 2}] $a [expr {$x + $column_width / 2}] $b
    via_m2_m3 $x $a
    via_m2_m3 $x $b
}
foreach {net index} $returns {
    set end [expr {$net in {l4 h4 d4} ? $core_x0 - 100 : $core_x0}]
    rect metal3 60 [expr {[track_y $index] - $track_width / 2}] $end [expr {[track_y $index] + $track_width / 2}]
}
for {set k 0} {$k < 4} {incr k} { jog [expr {($k + 1) * $slice_width}] 9 [expr {12 + $k}] }
foreach ring {9 10 11} back {16 17 18} offset {150 270 390} {
    jog $offset $ring $back
    jog [expr {$core_x0 - $offset}] $ring $back
}

set core_fixed {}
foreach net $shared index {0 1 2 3 4 5 6 7 8} { lappend core_fixed $net [list $index left] }
foreach {net index} $returns {
    if {$net ni {l4 h4 d4}} { lappend core_fixed $net [list $index left] }
}
lassign [region $core_devices $core_x0 "" $core_fixed {9 10 11 16 17 18} $core_plan] \
    core_tracks core_ends core_outline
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
