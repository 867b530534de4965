# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_bias.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_bias.gds).

# DEVICES
# Keep these equal to xschem/gulcap_bias.sch. Every figure is in um. Each device is drawn as one
# finger of its schematic width: the kit's model gives a 2 um finger less current per um than an
# 8 um device, so M2 split into four units of M1 would move the core off its ratio.
set strip_l 11.0       ;# R1 as six series strips of 11 um, 66 um in all
set strip_w 0.5
set strip_pitch 1.10
set cap_side 8.0       ;# C1, filters the tails' kickback shared by the three stages

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_bias.gds"}]

source layout/draw.tcl

# TRACKS
# Horizontal Metal2 tracks: B under the NMOS row for its gates and sources, A_n and A_p between the
# rows for the NMOS and the PMOS drains, C over the PMOS row for its gates. Vertical Metal3 links at
# the left join a net's tracks.
set y_vss 0.0
set y_nmos 7.80
set y_pmos 18.40
set y_vdd 22.20
set track(B,RS) 0.80
set track(B,PD) 1.30
set track(B,ST) 1.80
set track(B,VBN) 2.30
set track(B,NB) 2.80
set track(An,NB) 12.40
set track(An,PB) 12.90
set track(An,VBN) 13.40
set track(An,ST) 13.90
set track(An,PDB) 14.40
set track(Ap,PDB) 14.90
set track(Ap,ST) 15.40
set track(Ap,VBN) 15.90
set track(Ap,NB) 16.40
set track(Ap,PB) 16.90
set track(C,PB) 20.40
set track(C,PD) 20.90
set track(C,PDB) 21.40
set link(NB) 0.0
set link(VBN) -0.60
set link(PB) -1.20
set link(PDB) -1.80
set link(PD) -2.40
set x_left -3.00
set x_first 0.80
set gap 0.40

# Via from a Metal1 strap onto a Metal2 track
proc track_via {x y} {
    around via1 $x $y 0.10 0.10
    around m1 $x $y 0.13 0.15
    around m2 $x $y 0.15 0.12
}

# Where a terminal's strap ends: a rail, or a track of the given channel
proc reach {net channel} {
    global track y_vss y_vdd
    if {$net eq "VSS"} {return [list $y_vss 0]}
    if {$net eq "VDDA"} {return [list $y_vdd 0]}
    return [list $track($channel,$net) 1]
}

# One device of a row, its drain towards the rows' middle and its gate contacted on the drain side
# of the other end, each terminal on a Metal1 strap to its rail or track. The ends of every track
# are kept in track_end.
proc device {cell type w l x y side drain gate source} {
    global track_start track_end
    place $cell $x $y
    set nmos [string match *nmos $type]
    set out [expr {$nmos ? -1 : 1}]
    set contact [expr {$l / 2 + ($w < 0.3 ? 0.22 : 0.19)}]
    set half [expr {max($w / 2, 0.15)}]
    set x_drain [expr {$x + $side * $contact}]
    set x_source [expr {$x - $side * $contact}]
    set y_gate [expr {$y + $out * ($half + 0.35)}]
    rect poly [expr {$x - $side * $l / 2}] [expr {$y_gate + $out * 0.15}] [expr {$x_drain + $side * 0.15}] \
        [expr {$y + $out * min($half + 0.12, $w / 2 + 0.17)}]
    around pc $x_drain $y_gate 0.08 0.08
    around m1 $x_drain $y_gate 0.13 0.13
    set drain_channel [expr {$nmos ? "An" : "Ap"}]
    set gate_channel [expr {$nmos ? "B" : "C"}]
    foreach net [list $drain $gate $source] x_strap [list $x_drain $x_drain $x_source] \
            y_start [list $y $y_gate $y] channel [list $drain_channel $gate_channel $gate_channel] {
        lassign [reach $net $channel] y_end on_track
        rect m1 [expr {$x_strap - 0.13}] $y_start [expr {$x_strap + 0.13}] $y_end
        if {$on_track} {
            track_via $x_strap $y_end
            set key $channel,$net
            if {![info exists track_end($key)]} {
                set track_start($key) $x_strap
                set track_end($key) $x_strap
            }
            set track_start($key) [expr {min($track_start($key), $x_strap)}]
            set track_end($key) [expr {max($track_end($key), $x_strap)}]
        }
    }
}

# One row of devices from x_first, each a gap apart (diffusion ends 0.37 um past the gate), in the
# order given as {cell type w l side drain gate source}; returns the row's right end
proc row {y devices} {
    global x_first gap
    set last_l 0
    foreach {cell type w l side drain gate source} $devices {
        if {$last_l == 0} {
            set x [expr {$x_first + $l / 2 + 0.37}]
        } else {
            set x [expr {$x + $last_l / 2 + 0.37 + $gap + $l / 2 + 0.37}]
        }
        device $cell $type $w $l $x $y $side $drain $gate $source
        set last_l $l
    }
    return [expr {$x + $last_l / 2 + 0.37}]
}

mos_cell bias_unit sg13_lv_nmos 2.0 0.25        ;# M1, the unit at the pair's current density, and its dummy
mos_cell bias_quad sg13_lv_nmos 8.0 0.25        ;# M2, four units in one device, and its dummy
mos_cell bias_diode sg13_lv_nmos 2.5 0.5        ;# M6, sets 20 uA in each 8 um tail at tt
mos_cell bias_hold sg13_lv_nmos 1.0 0.5         ;# M8, holds ST near VSS once the core runs
mos_cell bias_switch_n sg13_lv_nmos 0.3 0.13    ;# M9, M13 and M14, minimum switches
mos_cell bias_small_n sg13_lv_nmos 0.15 0.13    ;# M11 and M15, minimum logic
mos_cell bias_mirror sg13_lv_pmos 1.0 1.0       ;# M3, M4 and their dummies, long for equal branch currents
mos_cell bias_output sg13_lv_pmos 2.0 1.0       ;# M5, twice M3
mos_cell bias_switch_p sg13_lv_pmos 0.3 0.13    ;# M10 and M12, minimum switches
mos_cell bias_pullup sg13_lv_pmos 0.15 10.0     ;# M7, weak long pull-up, well under 1 uA
device_cell bias_strip rppd [list w $strip_w l $strip_l bar 0 vias 0]
device_cell bias_cap cap_cmim [list w $cap_side l $cap_side]

new_cell gulcap_bias
box 0um 0um 0um 0um

# NMOS ROW
# The core pair M1 and M2 between dummies, then the output diode with its power-down switch and the
# start-up devices. Every dummy has gate, source and drain on its rail.
set x_nmos_end [row $y_nmos {
    bias_unit sg13_lv_nmos 2.0 0.25 1 VSS VSS VSS
    bias_unit sg13_lv_nmos 2.0 0.25 1 NB NB VSS
    bias_quad sg13_lv_nmos 8.0 0.25 -1 PB NB RS
    bias_quad sg13_lv_nmos 8.0 0.25 1 VSS VSS VSS
    bias_diode sg13_lv_nmos 2.5 0.5 1 VBN VBN VSS
    bias_switch_n sg13_lv_nmos 0.3 0.13 1 VBN PD VSS
    bias_switch_n sg13_lv_nmos 0.3 0.13 1 NB PD VSS
    bias_hold sg13_lv_nmos 1.0 0.5 1 ST NB VSS
    bias_switch_n sg13_lv_nmos 0.3 0.13 1 PB ST NB
    bias_small_n sg13_lv_nmos 0.15 0.13 1 ST PD VSS
    bias_small_n sg13_lv_nmos 0.15 0.13 1 PDB PD VSS
}]

# PMOS ROW
# M3 and M4 in mirror image about M5, between dummies, then the power-down devices and the long
# start-up pull-up
set x_pmos_end [row $y_pmos {
    bias_mirror sg13_lv_pmos 1.0 1.0 1 VDDA VDDA VDDA
    bias_mirror sg13_lv_pmos 1.0 1.0 1 PB PB VDDA
    bias_output sg13_lv_pmos 2.0 1.0 1 VBN PB VDDA
    bias_mirror sg13_lv_pmos 1.0 1.0 -1 NB PB VDDA
    bias_mirror sg13_lv_pmos 1.0 1.0 -1 VDDA VDDA VDDA
    bias_switch_p sg13_lv_pmos 0.3 0.13 1 PB PDB VDDA
    bias_switch_p sg13_lv_pmos 0.3 0.13 1 PDB PD VDDA
    bias_pullup sg13_lv_pmos 0.15 10.0 1 ST PD VDDA
}]

# TRACKS AND LINKS
# ST, the start-up node, is pulled up by M7 alone, so its link lies right of the NMOS row beside the
# start-up devices, which keeps its tracks short. The VBN and PD tracks run on to the cell's left
# edge for their ports.
set link(ST) [expr {$x_nmos_end + 0.55}]
foreach key [array names track_end] {
    lassign [split $key ,] channel net
    set x_start [expr {$track_start($key) - 0.15}]
    set x_end [expr {$track_end($key) + 0.15}]
    if {$key eq "An,VBN" || $key eq "B,PD"} {
        set x_start $x_left
    } elseif {$net ne "RS"} {
        set x_start [expr {min($x_start, $link($net) - 0.15)}]
        set x_end [expr {max($x_end, $link($net) + 0.15)}]
    }
    rect m2 $x_start [expr {$track($key) - 0.12}] $x_end [expr {$track($key) + 0.12}]
}
foreach net [array names link] {
    set ys {}
    foreach key [array names track_end *,$net] {
        lappend ys $track($key)
        around via2 $link($net) $track($key) 0.10 0.10
        around m2 $link($net) $track($key) 0.15 0.12
    }
    rect m3 [expr {$link($net) - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$link($net) + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# RESISTOR
# R1a to R1f in series, joined alternately at the top and at the bottom on Metal1, with a dummy
# strip at each end whose heads are both on VSS. R1a's bottom is RS and R1f's bottom VSS.
set head [expr {$strip_l / 2 + 0.28}]
set y_strip [expr {1.52 + $head}]
set y_top [expr {$y_strip + $head}]
set y_bottom [expr {$y_strip - $head}]
set x_strip0 [expr {$x_nmos_end + 1.20}]
for {set strip 0} {$strip < 8} {incr strip} {
    set x_s($strip) [expr {$x_strip0 + $strip * $strip_pitch}]
    place bias_strip $x_s($strip) $y_strip
    around m1 $x_s($strip) $y_top 0.23 0.15
    around m1 $x_s($strip) $y_bottom 0.23 0.15
}
foreach strip {0 7} {
    rect m1 [expr {$x_s($strip) - 0.13}] $y_vss [expr {$x_s($strip) + 0.13}] $y_top
}
foreach {first second y} [list 1 2 $y_top 2 3 $y_bottom 3 4 $y_top 4 5 $y_bottom 5 6 $y_top] {
    rect m1 $x_s($first) [expr {$y - 0.15}] $x_s($second) [expr {$y + 0.15}]
}
rect m1 [expr {$x_s(6) - 0.13}] $y_vss [expr {$x_s(6) + 0.13}] $y_bottom
rect m1 [expr {$x_s(1) - 0.13}] $track(B,RS) [expr {$x_s(1) + 0.13}] $y_bottom
track_via $x_s(1) $track(B,RS)
rect m2 $track_end(B,RS) [expr {$track(B,RS) - 0.12}] $x_s(1) [expr {$track(B,RS) + 0.12}]
set x_right [expr {max($x_s(7) + 1.00, $x_pmos_end + 0.40)}]

# RAILS, TAPS AND WELL
rect m1 $x_left [expr {$y_vss - 0.20}] $x_right [expr {$y_vss + 0.20}]
rect m1 $x_left [expr {$y_vdd - 0.20}] [expr {$x_pmos_end + 0.40}] [expr {$y_vdd + 0.20}]
for {set x [expr {$x_left + 0.60}]} {$x < $x_right - 0.40} {set x [expr {$x + 2.0}]} {
    around psd $x $y_vss 0.31 0.18
    around psc $x $y_vss 0.08 0.08
}
for {set x [expr {$x_left + 0.60}]} {$x < $x_pmos_end} {set x [expr {$x + 2.0}]} {
    around nsd $x $y_vdd 0.21 0.15
    around nsc $x $y_vdd 0.08 0.08
}
rect nwell $x_left [expr {$y_pmos - 1.40}] [expr {$x_pmos_end + 0.40}] [expr {$y_vdd + 0.50}]

# DECOUPLING CAPACITOR
# C1 lies over the NMOS row. Its Metal5 bottom plate drops to the VSS rail, and its top plate reaches
# the VBN link through a TopVia1 left of the plate.
set x_cap 7.00
set y_cap $y_nmos
place bias_cap $x_cap $y_cap
rect m5 [expr {$x_cap - 0.40}] $y_vss [expr {$x_cap + 0.40}] [expr {$y_cap - $cap_side / 2}]
vias $x_cap $y_vss 1 5
vias $link(VBN) $y_cap 3 5
around m5 $link(VBN) $y_cap 0.40
around via5 $link(VBN) $y_cap 0.31
rect m6 [expr {$link(VBN) - 0.82}] [expr {$y_cap - 0.82}] $x_cap [expr {$y_cap + 0.82}]

# PORTS
label_port VSS m1 $x_left $y_vss
label_port VDDA m1 $x_left $y_vdd
label_port PD m2 $x_left $track(B,PD)
label_port VBN m2 $x_left $track(An,VBN)

write_gds_with_extblock $gds_file
quit -noprompt
