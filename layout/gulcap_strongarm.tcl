# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_strongarm.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_strongarm.gds).

# DEVICES
# Keep these equal to xschem/gulcap_strongarm.sch.
set input_w 3.0         ;# M1 and M2, 1.2 um2 each against the latch offset budget of 10 mV
set input_l 0.4
set tail_w 1.0          ;# M3, two fingers of this width, so that the pair sets the decision time
set cross_w 1.0         ;# M4 to M7, regeneration at minimum length
set precharge_out_w 0.5 ;# M8 and M9
set precharge_int_w 0.3 ;# M10 and M11
set length 0.13

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_strongarm.gds"}]

source layout/draw.tcl

mos_cell latch_tail sg13_lv_nmos $tail_w $length 2
mos_cell latch_input sg13_lv_nmos $input_w $input_l
mos_cell latch_cross_n sg13_lv_nmos $cross_w $length
mos_cell latch_cross_p sg13_lv_pmos $cross_w $length
mos_cell latch_precharge_out sg13_lv_pmos $precharge_out_w $length
mos_cell latch_precharge_int sg13_lv_pmos $precharge_int_w $length

# PLACEMENT
# The cell is mirrored about x = 0: the left half holds M1, M4, M6, M8 and M10, the right half M2, M5,
# M7, M9 and M11, and the tail M3 sits on the axis. Rows from the bottom: tail, input pair, NMOS of the
# cross-coupled pair, PMOS row. Every x below is that of the right half.
set contact [expr {$length / 2 + 0.19}]
set input_contact [expr {$input_l / 2 + 0.19}]
set x_input $input_contact            ;# the pair shares its TAIL contact on the axis
set x_int [expr {2 * $input_contact}]
set x_cross 1.60
set x_out [expr {$x_cross - $contact}]
set x_cross_outer [expr {$x_cross + $contact}]
set x_pre_out 0.55
set x_pre_int 2.65
set x_vdd_pre_out [expr {$x_pre_out - $contact}]
set x_out_pre [expr {$x_pre_out + $contact}]
set x_vdd_pre_int [expr {$x_pre_int - $contact}]
set x_int_pre [expr {$x_pre_int + $contact}]
set x_edge 3.40

set y_tail 0.0
set y_input 2.60
set y_cross_n 5.30
set y_p 7.50
set y_vss_rail -1.45
set y_vdd_rail 9.10
set y_int [expr {$y_input + $input_w / 2 + 0.33}]   ;# X1 and X2 jogs, level with the input gate contacts
set y_gate [expr {($y_cross_n + $y_p) / 2}]
set y_drain_line [expr {$y_gate + 0.30}]
set y_gate_line [expr {$y_gate - 0.30}]
set y_strobe [expr {$y_p + $cross_w / 2 + 0.33}]
set y_strobe_low [expr {$y_tail - $tail_w / 2 - 0.33}]

new_cell gulcap_strongarm
place latch_tail 0 $y_tail
foreach side {-1 1} {
    place latch_input [expr {$side * $x_input}] $y_input
    place latch_cross_n [expr {$side * $x_cross}] $y_cross_n
    place latch_cross_p [expr {$side * $x_cross}] $y_p
    place latch_precharge_out [expr {$side * $x_pre_out}] $y_p
    place latch_precharge_int [expr {$side * $x_pre_int}] $y_p
}

# RAILS AND TAPS
rect m1 -$x_edge [expr {$y_vss_rail - 0.12}] $x_edge [expr {$y_vss_rail + 0.12}]
rect m1 -$x_edge [expr {$y_vdd_rail - 0.12}] $x_edge [expr {$y_vdd_rail + 0.12}]
foreach x {-2.80 -1.50 0.0 1.50 2.80} {
    around psd $x $y_vss_rail 0.31 0.18
    around psc $x $y_vss_rail 0.08 0.08
}
foreach x {-2.60 -1.20 0.0 1.20 2.60} {
    around nsd $x $y_vdd_rail 0.21 0.15
    around nsc $x $y_vdd_rail 0.08 0.08
}
rect nwell -$x_edge [expr {$y_p - $cross_w / 2 - 0.31}] $x_edge [expr {$y_vdd_rail + 0.40}]

# TAIL
# Both sources of M3 go down to VSS, its drain on the axis up to the pair's shared source
foreach side {-1 1} {
    set x [expr {$side * 2 * $contact}]
    rect m1 [expr {$x - 0.13}] $y_vss_rail [expr {$x + 0.13}] $y_tail
}
rect m1 -0.13 $y_tail 0.13 $y_input

# STROBE, fed from the axis. M3's fingers share a poly bar under the tail, and a Metal4 line on the
# axis, above the outputs' crossover, takes STROBE up to a Metal2 line over the PMOS row.
rect poly [expr {-$contact - $length / 2}] [expr {$y_strobe_low - 0.17}] [expr {$contact + $length / 2}] [expr {$y_tail - $tail_w / 2 - 0.10}]
around pc 0 $y_strobe_low 0.08 0.08
around m1 0 $y_strobe_low 0.18 0.13
stack 0 $y_strobe_low 3
rect m4 -0.10 $y_strobe_low 0.10 $y_strobe
foreach layer {via2 via3} {
    around $layer 0 $y_strobe 0.10 0.10
}
around m3 0 $y_strobe 0.15 0.25
around m4 0 $y_strobe 0.15 0.25
rect m2 [expr {-$x_pre_int - 0.23}] [expr {$y_strobe - 0.15}] [expr {$x_pre_int + 0.23}] [expr {$y_strobe + 0.15}]
foreach side {-1 1} {
    foreach x_gate [list $x_pre_out $x_pre_int] w [list $precharge_out_w $precharge_int_w] {
        set x_pad [expr {$side * ($x_gate + 0.23)}]
        set x_poly [expr {$side * $x_gate}]
        rect poly [expr {$x_poly - $length / 2}] [expr {$y_p + $w / 2 + 0.10}] [expr {$x_poly + $length / 2}] [expr {$y_strobe + 0.15}]
        rect poly $x_poly [expr {$y_strobe - 0.15}] $x_pad [expr {$y_strobe + 0.15}]
        gate_contact $x_pad $y_strobe 0.13 0.18
        stack $x_pad $y_strobe 1
    }
}

foreach side {-1 1} {
    # INPUT GATES, their pads beside the axis and Metal2 out to the cell's edge
    set x_gate [expr {$side * $x_input}]
    set x_pad [expr {$side * 0.30}]
    rect poly [expr {$x_gate - $input_l / 2}] [expr {$y_input + $input_w / 2 + 0.10}] [expr {$x_gate + $input_l / 2}] [expr {$y_int + 0.15}]
    gate_contact $x_pad $y_int 0.13 0.18
    stack $x_pad $y_int 1
    rect m2 $x_pad [expr {$y_int - 0.15}] [expr {$side * $x_edge}] [expr {$y_int + 0.15}]

    # X1 and X2: the input device's drain, the cross NMOS's source and the internal precharge
    set x_drain [expr {$side * $x_int}]
    set x_source [expr {$side * $x_cross_outer}]
    set x_precharge [expr {$side * $x_int_pre}]
    rect m1 [expr {$x_drain - 0.13}] $y_input [expr {$x_drain + 0.13}] [expr {$y_int + 0.13}]
    rect m1 [expr {$x_drain - 0.13}] [expr {$y_int - 0.13}] [expr {$x_precharge + $side * 0.13}] [expr {$y_int + 0.13}]
    rect m1 [expr {$x_source - 0.13}] $y_int [expr {$x_source + 0.13}] $y_cross_n
    rect m1 [expr {$x_precharge - 0.13}] $y_int [expr {$x_precharge + 0.13}] $y_p

    # OUTPUT NODES: the cross pair's drains and the output precharge
    set x_drain [expr {$side * $x_out}]
    rect m1 [expr {$x_drain - 0.13}] $y_cross_n [expr {$x_drain + 0.13}] $y_p
    rect m1 [expr {$side * $x_out_pre}] [expr {$y_p - 0.10}] $x_drain [expr {$y_p + 0.10}]

    # CROSS-COUPLED GATES: one poly line through both rows, contacted between them on the outer side
    set x_gate [expr {$side * $x_cross}]
    set x_pad [expr {$side * $x_cross_outer}]
    rect poly [expr {$x_gate - $length / 2}] [expr {$y_cross_n + $cross_w / 2 + 0.10}] [expr {$x_gate + $length / 2}] [expr {$y_p - $cross_w / 2 - 0.10}]
    rect poly $x_gate [expr {$y_gate - 0.15}] [expr {$x_pad + $side * 0.15}] [expr {$y_gate + 0.15}]
    around poly $x_pad $y_gate 0.15 0.15
    around pc $x_pad $y_gate 0.08 0.08
    rect m1 [expr {$x_pad - 0.13}] [expr {$y_gate_line - 0.15}] [expr {$x_pad + 0.13}] [expr {$y_drain_line + 0.15}]

    # VDDA up to the rail
    foreach x [list $x_vdd_pre_out $x_cross_outer $x_vdd_pre_int] {
        set x [expr {$side * $x}]
        rect m1 [expr {$x - 0.13}] $y_p [expr {$x + 0.13}] $y_vdd_rail
    }
}

# CROSS-COUPLING
# Each output leaves its drains on the upper Metal2 track, crosses the axis and reaches the other side's
# gates on the lower track, so either track holds one output on each side in mirror. At the crossover
# OUTN bridges on Metal3 while OUTP steps down on Metal2, and both paths have the same length.
set x_cross_over 0.50
foreach side {-1 1} {
    stack [expr {$side * $x_out}] $y_drain_line 1
    stack [expr {$side * $x_cross_outer}] $y_gate_line 1
}
rect m2 -$x_out [expr {$y_drain_line - 0.10}] -$x_cross_over [expr {$y_drain_line + 0.10}]
foreach y [list $y_drain_line $y_gate_line] {
    around via2 [expr {$y == $y_drain_line ? -$x_cross_over : $x_cross_over}] $y 0.10 0.10
    around m2 [expr {$y == $y_drain_line ? -$x_cross_over : $x_cross_over}] $y 0.15 0.15
}
rect m3 [expr {-$x_cross_over - 0.15}] [expr {$y_drain_line - 0.15}] [expr {$x_cross_over + 0.15}] [expr {$y_drain_line + 0.15}]
rect m3 [expr {$x_cross_over - 0.15}] [expr {$y_gate_line - 0.15}] [expr {$x_cross_over + 0.15}] [expr {$y_drain_line + 0.15}]
rect m2 $x_cross_over [expr {$y_gate_line - 0.10}] $x_cross_outer [expr {$y_gate_line + 0.10}]
rect m2 $x_out [expr {$y_drain_line - 0.10}] -0.10 [expr {$y_drain_line + 0.10}]
rect m2 -0.10 $y_gate_line 0.10 $y_drain_line
rect m2 0.10 [expr {$y_gate_line - 0.10}] -$x_cross_outer [expr {$y_gate_line + 0.10}]

# PORTS
label_port INP m2 -$x_edge $y_int
label_port INN m2 $x_edge $y_int
label_port STROBE m4 0 [expr {($y_input + $y_cross_n) / 2}]
label_port OUTP m1 $x_out $y_gate
label_port OUTN m1 -$x_out $y_gate
label_port VDDA m1 -$x_edge $y_vdd_rail
label_port VSS m1 -$x_edge $y_vss_rail

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
