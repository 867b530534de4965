# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_unit.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_unit.gds).

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_unit.gds"}]

source layout/draw.tcl
source layout/unit.tcl

# TOP-PLATE FINGER
# The array's TopMetal1 finger where it crosses the unit. It gives the TopVia1 over the capacitor its
# enclosure and TopMetal1 its 1.64 um width, and adds the finger's coupling to the bottom plate to C_u
# as in the array.
set half_pitch [expr {$column_pitch / 2}]
rect m6 -$half_pitch -0.82 $half_pitch 0.82

# PORTS
# The drive wires are labelled where they leave the unit, the rails at the middle
label_port TOP m6 0 0
foreach exit $unit_exits {
    lassign $exit signal layer offset
    label_port $signal $layer $offset [expr {-$rail_y + 0.10}]
}
label_port VDDA m1 0 [expr {$rail_y - 0.12}]
label_port VSS m1 0 [expr {-$rail_y + 0.12}]

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
