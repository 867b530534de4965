# Drawing helpers that every layout script sources. Every figure is in um.

drc off
crashbackups stop
units microns
snap internal

# Cells are made in memory, so that no stale .mag file in the working folder is read instead
proc new_cell {name} {
    cellname create $name
    load $name
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc around {layer x y half_x {half_y ""}} {
    if {$half_y eq ""} {set half_y $half_x}
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Vias from metal level `from` up to level `to` (1 to 5), with a pad on each level between. The core's
# script has its own, whose pads at both ends are 0.15 um like the Metal1 pad here.
proc vias {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        around m$level $x $y [expr {$level == 1 ? 0.15 : 0.20}]
        if {$level < $to} {
            around via$level $x $y 0.10
        }
    }
}

# Vias from Metal1 up through the given number of levels. The pads between them are large enough for
# the area rules, and Metal5 is left to the plate or guard above.
proc stack {x y levels} {
    set pads {m2 m3 m4}
    set vias {via1 via2 via3 via4}
    around m1 $x $y 0.155 0.125
    for {set level 0} {$level < $levels} {incr level} {
        if {$level < 3} {
            around [lindex $pads $level] $x $y 0.15 0.25
        }
        around [lindex $vias $level] $x $y 0.10 0.10
    }
}

proc label_port {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# A net that a bench probes, labelled so that it keeps its name through extraction
proc label_net {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Poly contact with its Metal1 pad, wide in x unless the pad's half sizes are given
proc gate_contact {x y {pad_x 0.18} {pad_y 0.13}} {
    around poly $x $y 0.15 0.15
    around pc $x $y 0.08 0.08
    around m1 $x $y $pad_x $pad_y
}

# A kit device from its generator, with the given parameters over the generator's defaults
proc device_cell {name type parameters} {
    new_cell $name
    box 0um 0um 0um 0um
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] [list guard 0 doports 0] $parameters]
}

# A bare MOS, with no contacts above or below and no vias, which the script wires itself
proc mos_cell {name type w l {fingers 1}} {
    device_cell $name $type [list w $w l $l nf $fingers topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
}

proc place {cell x y {orientation 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Magic writes rppd without EXTBlock (111/0), without which a strip is no device to LVS. The top cell
# is written to a scratch GDS, EXTBlock is added over each strip's pSD, and only then is the GDS
# written under its own name.
proc write_gds_with_extblock {gds_file} {
    global env
    select top cell
    file mkdir [file dirname $gds_file]
    set magic_file [file rootname $gds_file].magic.gds
    gds write $magic_file
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
implant = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
top.shapes(layout.layer(111, 0)).insert(implant.interacting(body))
layout.write(sys.argv[2])
} $magic_file $gds_file
    file delete $magic_file
    puts "wrote $gds_file"
}
