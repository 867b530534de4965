# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_array.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_array.gds), and GULCAP_TWIN_ROWS draws only the
# first twin rows of the placement, for the extracted strip.

# PITCHES
# Every figure is in um.
set plate_gap 2.00      ;# plate to guard or shield, which keeps C_b and the combs' fringe to ground down
set guard_width 2.00     ;# rows that face each other across it stay 6 um apart, their combs 7 um
set spine_shield 4.00    ;# shield beyond a spine where it crosses a channel
set spine_edge 5.00      ;# and beyond the channel's edge, past the rows on either side
set track_pitch 0.42
set track_margin 2.00    ;# drive wires this far inside the shield, away from the combs
set finger_overhang 4.00 ;# both combs run this far past the end plates, over the end guard
set spine_clearance 4.00 ;# finger end to the other comb's spine, far enough that the end plates do not see it
set spine_gap 14.00     ;# real column to dummy column, room for a TopMetal1 spine
set edge_gap 3.00       ;# outer guard to the dummy row, to keep the dummies' top plates off TA
set fence_width 0.30    ;# grounded Metal5 between neighbouring plates of a row

set placement_file layout/twin_placement.txt
set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_array.gds"}]

source layout/draw.tcl
source layout/unit.tcl

# DUMMY CELLS
# Both plates at VSS. The top plate reaches its own bottom plate through a TopVia1 beside the
# capacitor, and the bottom plate goes down to a VSS rail in the array.
foreach {name side} {gulcap_dummy x gulcap_dummy_up y} {
    new_cell $name
    draw_cap
    rect m5 -$plate_x -$rail_y $plate_x $rail_y
    if {$side eq "x"} {
        rect m5 0 -0.40 2.25 0.40
        rect m6 0 -0.82 2.53 0.82
        around via5 1.90 0 0.31 0.31
    } else {
        rect m5 -0.40 0 0.40 2.25
        rect m6 -0.82 0 0.82 2.53
        around via5 0 1.90 0.31 0.31
    }

}

# PLACEMENT
set twins {}
set twin_rows 0
set columns 0
set file [open $placement_file]
foreach line [split [read $file] "\n"] {
    set line [string trim [lindex [split $line "#"] 0]]
    if {$line eq ""} continue
    lassign $line twin row column
    dict set twins $row,$column $twin
    set twin_rows [expr {max($twin_rows, $row + 1)}]
    set columns [expr {max($columns, $column + 1)}]
}
close $file
if {[info exists env(GULCAP_TWIN_ROWS)]} {
    set twin_rows $env(GULCAP_TWIN_ROWS)
}

# GEOMETRY OF THE ARRAY
# Rows run from the top dummy row (y = 0) downwards. In each twin row the upper unit is drawn as is
# and the lower one mirrored, so both send their drive wires into the channel between them.
set tracks 16
set channel [expr {($tracks - 1) * $track_pitch + 0.20 + 2 * $track_margin}]
set twin_height [expr {4 * $plate_y + 2 * $plate_gap + $channel}]
set guard_step [expr {2 * $plate_y + 2 * $plate_gap + $guard_width}]
set x_first 0.0
set x_last [expr {($columns - 1) * $column_pitch}]
set x_left [expr {$x_first - $spine_gap}]
set x_right [expr {$x_last + $spine_gap}]
set x_vdd_strap [expr {$x_left - $plate_x - 0.80}]
set x_vss_strap [expr {$x_right + $plate_x + 0.80}]
set x_end_left [expr {$x_left - 4.00}]
set x_end_right [expr {$x_right + 4.00}]
set x_finger_start [expr {$x_first - $plate_x - $finger_overhang}]
set x_finger_end [expr {$x_last + $plate_x + $finger_overhang}]
set ta_spine [list [expr {$x_finger_start - $spine_clearance - 1.64}] [expr {$x_finger_start - $spine_clearance}]]
set tb_spine [list [expr {$x_finger_end + $spine_clearance}] [expr {$x_finger_end + $spine_clearance + 1.64}]]

set x_columns {}
for {set column 0} {$column < $columns} {incr column} {
    lappend x_columns [expr {$x_first + $column * $column_pitch}]
}

new_cell gulcap_array
box 0um 0um 0um 0um

# TWIN ROWS
set y 0.0
set y_top [expr {$rail_y + 2.53 + 1.00}]
set dummy_rows [list 0.0]
set fingers {TA {} TB {}}
for {set row 0} {$row < $twin_rows} {incr row} {
    set upper [expr {$y - $guard_step - ($row == 0 ? $edge_gap : 0)}]
    set lower [expr {$upper - $twin_height + 2 * $plate_y}]
    set center [expr {($upper + $lower) / 2}]
    lappend guards [expr {$upper + $plate_y + $plate_gap + $guard_width / 2}]
    set arrays [expr {$row % 2 == 0 ? {A B} : {B A}}]

    foreach y_unit [list $upper $lower] array $arrays side {1 -1} {
        set orientation [expr {$side > 0 ? 0 : "v"}]
        dict lappend fingers T$array $y_unit
        foreach x $x_columns column [lsort -integer [lmap c [dict keys $twins "$row,*"] {lindex [split $c ,] 1}]] {
            set twin [dict get $twins $row,$column]
            place gulcap_unit $x $y_unit $orientation

            # drive wires into the channel, planar on each layer
            foreach exit $unit_exits {
                lassign $exit signal layer offset
                set port [string map [list EN_N EN${array}_N EN EN$array D_N D${array}_N] $signal]$twin
                set x_wire [expr {$x + $offset}]
                if {$column < $columns / 2} {
                    set x_end $x_end_left
                    set slot [expr {$layer eq "m3" ? $column : 2 * $column + ($signal eq "EN")}]
                } else {
                    set x_end $x_end_right
                    set slot [expr {$layer eq "m3" ? $columns - 1 - $column : 2 * ($columns - 1 - $column) + ($signal eq "D_N")}]
                }
                if {$layer eq "m3"} {
                    set y_track [expr {$center + $side * (2 * $track_pitch * ($columns / 2 - 1 - $slot) + $track_pitch)}]
                } else {
                    set y_track [expr {$center + $side * ($track_pitch * ($columns - 1 - $slot) + $track_pitch / 2)}]
                }
                set y_exit [expr {$y_unit - $side * $rail_y}]
                rect $layer [expr {$x_wire - 0.10}] [expr {min($y_exit, $y_track - 0.10)}] [expr {$x_wire + 0.10}] [expr {max($y_exit, $y_track + 0.10)}]
                rect $layer [expr {min($x_wire, $x_end) - 0.10}] [expr {$y_track - 0.10}] [expr {max($x_wire, $x_end) + 0.10}] [expr {$y_track + 0.10}]
                label_port $port $layer $x_end $y_track
            }
        }

        # Fences between the plates of the row, from the guard to the channel shield. A driven plate
        # kicked its floating neighbour through 0.16 fF, and at 105 C the kick leaked away before the
        # strobe, which showed as drift.
        foreach x [lrange $x_columns 0 end-1] {
            set x_fence [expr {$x + $column_pitch / 2}]
            rect m5 [expr {$x_fence - $fence_width / 2}] [expr {$y_unit - $plate_y - $plate_gap}] [expr {$x_fence + $fence_width / 2}] [expr {$y_unit + $plate_y + $plate_gap}]
        }

        # rails of the row, from strap to strap
        set y_vdd [expr {$y_unit + $side * ($rail_y - 0.12)}]
        set y_vss [expr {$y_unit - $side * ($rail_y - 0.12)}]
        rect m1 [expr {$x_vdd_strap - 0.50}] [expr {$y_vdd - 0.12}] [expr {$x_right + $plate_x}] [expr {$y_vdd + 0.12}]
        rect m1 [expr {$x_left - $plate_x}] [expr {$y_vss - 0.12}] [expr {$x_vss_strap + 0.50}] [expr {$y_vss + 0.12}]

        # dummies at both ends of the row
        place gulcap_dummy $x_left $y_unit h
        place gulcap_dummy $x_right $y_unit
        stack [expr {$x_left + 1.20}] $y_vss 4
        stack [expr {$x_right - 1.20}] $y_vss 4
    }

    # grounded shield over the channel, tied to the upper row's VSS rail between the middle columns
    set shield_top [expr {$upper - $plate_y - $plate_gap}]
    set shield_bottom [expr {$lower + $plate_y + $plate_gap}]
    rect m5 $x_end_left $shield_bottom $x_end_right $shield_top

    # The shield runs on under each spine, so that the spine's edges see no drive wire
    set x_inner_left [expr {$x_first - $plate_x - $plate_gap}]
    set x_inner_right [expr {$x_last + $plate_x + $plate_gap}]
    rect m5 [expr {[lindex $ta_spine 0] - $spine_shield}] [expr {$shield_bottom - $spine_edge}] $x_inner_left [expr {$shield_top + $spine_edge}]
    rect m5 $x_inner_right [expr {$shield_bottom - $spine_edge}] [expr {[lindex $tb_spine 1] + $spine_shield}] [expr {$shield_top + $spine_edge}]
    set x_tie [expr {($x_last + $x_first) / 2}]
    rect m1 [expr {$x_tie - 0.13}] [expr {$shield_top - 0.40}] [expr {$x_tie + 0.13}] [expr {$upper - $rail_y + 0.24}]
    stack $x_tie [expr {$shield_top - 0.40}] 4

    set y $lower
}
set y_bottom_row [expr {$y - $guard_step - $edge_gap}]
lappend guards [expr {$y - $plate_y - $plate_gap - $guard_width / 2}]
lappend dummy_rows $y_bottom_row

# GUARDS
# Grounded Metal5 between twin rows and towards the dummy rows, tied to the VSS strap. The end
# columns get a guard beside them too, reaching to the spines, so that where a finger ends and where
# it runs on to its spine look alike to the end plates and to the drive wires below.
foreach y_guard $guards {
    rect m5 [expr {$x_left - $plate_x}] [expr {$y_guard - $guard_width / 2}] [expr {$x_vss_strap + 0.50}] [expr {$y_guard + $guard_width / 2}]
    stack $x_vss_strap $y_guard 4
}
set y_guards [lsort -real $guards]
set end_guard [expr {$finger_overhang + $spine_clearance - $plate_gap - 0.60}]
foreach x_edge [list [expr {$x_first - $plate_x - $plate_gap - $end_guard}] [expr {$x_last + $plate_x + $plate_gap}]] {
    rect m5 $x_edge [lindex $y_guards 0] [expr {$x_edge + $end_guard}] [lindex $y_guards end]
}

# DUMMY ROWS
foreach y_dummy $dummy_rows orientation {0 v} side {1 -1} {
    foreach x [concat $x_left $x_columns $x_right] {
        place gulcap_dummy_up $x $y_dummy $orientation
        stack [expr {$x + 1.20}] [expr {$y_dummy - $side * ($rail_y - 0.12)}] 4
    }
    set y_vss [expr {$y_dummy - $side * ($rail_y - 0.12)}]
    rect m1 [expr {$x_left - $plate_x}] [expr {$y_vss - 0.12}] [expr {$x_vss_strap + 0.50}] [expr {$y_vss + 0.12}]
}

# SUPPLY STRAPS
set y_low [expr {$y_bottom_row - $rail_y}]
set y_high $rail_y
rect m1 [expr {$x_vdd_strap - 0.50}] $y_low [expr {$x_vdd_strap + 0.50}] $y_high
rect m1 [expr {$x_vss_strap - 0.50}] $y_low [expr {$x_vss_strap + 0.50}] $y_high
label_port VDDA m1 $x_vdd_strap $y_high
label_port VSS m1 $x_vss_strap $y_high

# TOP-PLATE COMBS
# TA and TB both leave at the top edge. Same-array rows meet across each guard, so TA faces TB only
# across the channel of a twin row. The fingers overhang the end plates alike on both sides.
foreach y_finger [dict get $fingers TA] {
    rect m6 [lindex $ta_spine 0] [expr {$y_finger - 0.82}] $x_finger_end [expr {$y_finger + 0.82}]
}
foreach y_finger [dict get $fingers TB] {
    rect m6 $x_finger_start [expr {$y_finger - 0.82}] [lindex $tb_spine 1] [expr {$y_finger + 0.82}]
}
# Both spines reach the lowest finger, so that they cross the same shields
set y_spine [expr {[tcl::mathfunc::min {*}[dict get $fingers TA] {*}[dict get $fingers TB]] - 0.82}]
rect m6 [lindex $ta_spine 0] $y_spine [lindex $ta_spine 1] $y_top
rect m6 [lindex $tb_spine 0] $y_spine [lindex $tb_spine 1] $y_top
label_port TA m6 [expr {([lindex $ta_spine 0] + [lindex $ta_spine 1]) / 2}] [expr {$y_top - 0.82}]
label_port TB m6 [expr {([lindex $tb_spine 0] + [lindex $tb_spine 1]) / 2}] [expr {$y_top - 0.82}]

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
