# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_srlatch.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_srlatch.gds).

# DEVICES
# Keep these equal to xschem/gulcap_srlatch.sch. Every length is the minimum, 0.13 um.
set logic_w 0.30       ;# NAND devices, input buffer PMOS and output buffer NMOS
set input_n_w 0.15     ;# input buffer NMOS, the least load on the StrongARM outputs
set output_p_w 0.60    ;# output buffer PMOS, drives the sequencer input
set length 0.13

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_srlatch.gds"}]

source layout/draw.tcl

mos_cell srlatch_n sg13_lv_nmos $logic_w $length
mos_cell srlatch_p sg13_lv_pmos $logic_w $length
mos_cell srlatch_input_n sg13_lv_nmos $input_n_w $length
mos_cell srlatch_output_p sg13_lv_pmos $output_p_w $length

# PLACEMENT
# Ten gate columns, each one poly line through an NMOS below and a PMOS above. The right half is the
# left half's mirror image, so that SB and RB, which load the StrongARM's two outputs, see the same
# wiring:
#   1 SB to SI, 2 SI to SL, 3 and 4 the set NAND (QBI, SL) giving QI, 5 QI to QB,
#   6 QBI to Q, 7 and 8 the reset NAND (RL, QI) giving QBI, 9 RI to RL, 10 RB to RI.
# Each gate is contacted on the cell's outer side of its poly, on one of three Metal2 tracks between
# the rows. Only the cross-coupled nets differ: QI runs on the middle track and QBI on the top one.
set pitch 1.20
set x_first 0.80
set y_vss 0.0
set y_n 0.90
set y_p 3.10
set y_vdd 3.90
set y_top 4.40
set track(1) 1.50
set track(2) 2.00
set track(3) 2.50
set contact [expr {$length / 2 + 0.19}]
set input_contact [expr {$length / 2 + 0.22}]   ;# the generator widens the contacts of a narrow device
for {set column 1} {$column <= 10} {incr column} {
    set x($column) [expr {$x_first + ($column - 1) * $pitch}]
    set side($column) [expr {$column <= 5 ? 1 : -1}]
    set x_pad($column) [expr {$x($column) - $side($column) * $contact}]
    set x_out($column) [expr {$x($column) + $side($column) * $contact}]
}
set x_left 0.0
set x_right [expr {$x(10) + 0.80}]

proc track_via {x y} {
    around via1 $x $y 0.10 0.10
    around m1 $x $y 0.16 0.15
    around m2 $x $y 0.15 0.12
}

# One gate column, its gate contacted on the given track on the outer side, where each terminal named
# "VSS" or "VDDA" is strapped to its rail
proc column {number n_cell n_w p_cell p_w gate_track n_outer p_outer} {
    global x side x_pad y_n y_p y_vss y_vdd length input_contact contact
    set x_gate $x($number)
    set s $side($number)
    place $n_cell $x_gate $y_n
    place $p_cell $x_gate $y_p
    rect poly [expr {$x_gate - $length / 2}] [expr {$y_n + $n_w / 2 + 0.10}] [expr {$x_gate + $length / 2}] [expr {$y_p - $p_w / 2 - 0.10}]
    rect poly [expr {$x_pad($number) - $s * 0.15}] [expr {$gate_track - 0.15}] [expr {$x_gate + $s * $length / 2}] [expr {$gate_track + 0.15}]
    around pc $x_pad($number) $gate_track 0.08 0.08
    track_via $x_pad($number) $gate_track
    set x_n [expr {$x_gate - $s * ($n_w < 0.3 ? $input_contact : $contact)}]
    if {$n_outer eq "VSS"} {
        rect m1 [expr {$x_n - 0.13}] $y_vss [expr {$x_n + 0.13}] $y_n
    }
    if {$p_outer eq "VDDA"} {
        rect m1 [expr {$x_pad($number) - 0.13}] $y_p [expr {$x_pad($number) + 0.13}] $y_vdd
    }
}

new_cell gulcap_srlatch

# INVERTERS
# Input and output buffers: drains joined by one strap across the rows, onto the output's track
foreach column {1 2 9 10 5 6} gate {1 2 2 1 2 3} out {2 1 1 2 0 0} {
    set narrow [expr {$column in {1 2 9 10}}]
    set output [expr {$column in {5 6}}]
    column $column [expr {$narrow ? "srlatch_input_n" : "srlatch_n"}] [expr {$narrow ? $input_n_w : $logic_w}] \
        [expr {$output ? "srlatch_output_p" : "srlatch_p"}] [expr {$output ? $output_p_w : $logic_w}] \
        $track($gate) VSS VDDA
    set x_n [expr {$x($column) + $side($column) * ($narrow ? $input_contact : $contact)}]
    rect m1 [expr {min($x_n, $x_out($column)) - 0.13}] $y_n [expr {max($x_n, $x_out($column)) + 0.13}] $y_p
    if {$out > 0} {
        track_via $x_out($column) $track($out)
    }
}

# NANDS
# Columns 3 and 8 hold the devices whose source is on the rail, 4 and 7 those whose drain is the
# output. The NMOS of each pair join on Metal1 in the row (SN, RN), and so do the PMOS drains, which
# drop from the outer column onto the output's track.
foreach outer {3 8} inner {4 7} gate_outer {3 2} gate_inner {1 1} out {2 3} {
    column $outer srlatch_n $logic_w srlatch_p $logic_w $track($gate_outer) VSS VDDA
    column $inner srlatch_n $logic_w srlatch_p $logic_w $track($gate_inner) - -
    set x_drop $x_out($outer)
    set x_join $x_pad($inner)
    foreach y [list $y_n $y_p] {
        rect m1 [expr {min($x_drop, $x_join) - 0.13}] [expr {$y - 0.08}] [expr {max($x_drop, $x_join) + 0.13}] [expr {$y + 0.08}]
    }
    rect m1 [expr {$x_drop - 0.13}] $track($out) [expr {$x_drop + 0.13}] $y_p
    track_via $x_drop $track($out)
    set x_drain $x_out($inner)
    rect m1 [expr {$x_drain - 0.13}] $y_n [expr {$x_drain + 0.13}] $track($out)
    track_via $x_drain $track($out)
    rect m1 [expr {$x_drain - 0.13}] $y_p [expr {$x_drain + 0.13}] $y_vdd
}

# TRACKS
proc track_line {number x1 x2} {
    global track
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$track($number) - 0.12}] [expr {max($x1, $x2) + 0.15}] [expr {$track($number) + 0.12}]
}
track_line 1 [expr {$x_left + 0.15}] $x_pad(1)          ;# SB
track_line 2 $x_out(1) $x_pad(2)                        ;# SI
track_line 1 $x_out(2) $x_pad(4)                        ;# SL
track_line 2 $x_out(3) $x_pad(8)                        ;# QI
track_line 3 $x_pad(3) $x_out(8)                        ;# QBI
track_line 1 $x_pad(7) $x_out(9)                        ;# RL
track_line 2 $x_pad(9) $x_out(10)                       ;# RI
track_line 1 $x_pad(10) [expr {$x_right - 0.15}]        ;# RB

# OUTPUTS
# QB and Q rise on Metal3 from their straps to the cell's top edge
foreach column {5 6} {
    set x_strap $x_out($column)
    track_via $x_strap $track(1)
    rect m2 [expr {$x_strap + $side($column) * 0.15}] [expr {$track(1) - 0.12}] [expr {$x_strap - $side($column) * 0.47}] [expr {$track(1) + 0.12}]
    around via2 $x_strap $track(1) 0.10 0.10
    rect m3 [expr {$x_strap - 0.13}] [expr {$track(1) - 0.15}] [expr {$x_strap + 0.13}] $y_top
}

# RAILS, TAPS AND WELL
rect m1 $x_left [expr {$y_vss - 0.20}] $x_right [expr {$y_vss + 0.20}]
rect m1 $x_left [expr {$y_vdd - 0.20}] $x_right [expr {$y_vdd + 0.20}]
foreach column {1 4 6 9} {
    set x_tap [expr {$x($column) + $pitch / 2}]
    around psd $x_tap $y_vss 0.31 0.18
    around psc $x_tap $y_vss 0.08 0.08
    around nsd $x_tap $y_vdd 0.21 0.15
    around nsc $x_tap $y_vdd 0.08 0.08
}
rect nwell $x_left [expr {$y_p - $output_p_w / 2 - 0.35}] $x_right $y_top

# PORTS
label_port SB m2 $x_left $track(1)
label_port RB m2 $x_right $track(1)
label_port QB m3 $x_out(5) $y_top
label_port Q m3 $x_out(6) $y_top
label_port VDDA m1 $x_left $y_vdd
label_port VSS m1 $x_left $y_vss

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
