# Run from the project's root, after every leaf GDS is built:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_core.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_core.gds). The leaves are read from
# build/layout/ and written back unchanged.

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_core.gds"}]

source layout/draw.tcl

gds readonly true
foreach leaf {gulcap_array gulcap_tgrst gulcap_pre gulcap_strongarm gulcap_srlatch gulcap_bias gulcap_phase} {
    gds read build/layout/$leaf.gds
}

# WIRES AND VIAS
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Vias from metal level `from` up to `to` (1 to 5). The pads at both ends join wires, and those
# between are large enough for the area rules.
proc vias {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        around m$level $x $y [expr {$level == $from || $level == $to ? 0.15 : 0.20}]
        if {$level < $to} {
            around via$level $x $y 0.10
        }
    }
}

# Metal5 up to TopMetal1
proc top_via {x y} {
    around m5 $x $y 0.40
    around via5 $x $y 0.31
    around m6 $x $y 0.82
}

# FLOORPLAN
# The array keeps its own coordinates. The comparator stands above it as a column on the array's
# axis, first stage lowest, with the reset cells and the phase bus in the channel between.
set axis 15.05
set array_top 5.13
set tm 1.64                 ;# TopMetal1 width, as the spines
set ta_x -10.47             ;# spine centres, from the array
set tb_x [expr {2 * $axis - $ta_x}]
set shield_gap 2.00         ;# route to grounded TopMetal1 shield
set shield_offset [expr {$tm + $shield_gap}]

set pre_pair 8.00           ;# input stubs' height in gulcap_pre
set pre_bottom -4.875
set pre_top 54.85
set pre_edge 12.62
set pre_out 4.50            ;# output via stacks, Metal1 to Metal5
set pre_out_via 50.80
set pre_input_via 11.80     ;# input via stacks under the input stubs
set pre_rise 12.45          ;# outputs rise to the next stage just inside its edge
set y_out_jog 5.82          ;# output jogs above a stage's top
set gap 10.00               ;# between stages: supplies, clamp lines, the output jogs

set channel_bottom [expr {$array_top + 6.87}]
set line_pitch 0.84
set channel_lines {VCM VBN RST RSTB CL1 CL1B CL2 CL2B PD CL3 CL3B STROBE}   ;# static lines between the edges that matter
set channel_top [expr {$channel_bottom + [llength $channel_lines] * $line_pitch + 0.40}]

set y_pre1 [expr {$channel_top - $pre_bottom}]
set y_pre [list $y_pre1 [expr {$y_pre1 + $pre_top - $pre_bottom + $gap}] [expr {$y_pre1 + 2 * ($pre_top - $pre_bottom + $gap)}]]
set y_latch [expr {[lindex $y_pre 2] + $pre_top + 6.70}]
set y_hold [expr {$y_latch + 14.00}]

# ring loops, innermost first, and the edge
set ring_width 2.00
set ring_pitch 3.00
set x_ring_left -84.00
set x_ring_right 99.00
set y_ring_bottom -229.00
set y_ring_top [expr {$y_hold + 8.00}]
set edge_margin 0.50

new_cell gulcap_core

# LEAVES
place gulcap_array 0 0
foreach y $y_pre {
    place gulcap_pre $axis $y h
}
place gulcap_strongarm $axis $y_latch
set x_hold [expr {$axis - 6.20}]
place gulcap_srlatch $x_hold $y_hold

# The phase generator is flipped so that its outputs face the channel below it, and the bias sits
# beside the right-hand risers
set x_phase -76.00
set y_phase 35.30
place gulcap_phase $x_phase $y_phase v
set x_bias 71.40
set y_bias 25.00
place gulcap_bias $x_bias $y_bias

set x_reset_a -5.75
set x_reset_b [expr {2 * $axis - $x_reset_a}]
set y_reset [expr {$array_top + 2.57}]
place gulcap_tgrst $x_reset_a $y_reset
place gulcap_tgrst $x_reset_b $y_reset h

# TOP-PLATE ROUTES
# Each spine runs on up to the first stage's input height and turns in to its input stub, so TA and TB
# are mirror images with the same length. TopMetal1 shields on both sides of each, grounded at
# their feet on the reset cells' VSS line.
set y_input [expr {$y_pre1 + $pre_pair}]
set y_shield_foot [expr {$array_top + 0.50}]
foreach net {TA TB} x_spine [list $ta_x $tb_x] side {1 -1} {
    set x_stub [expr {$axis - $side * $pre_edge}]
    set x_outer [expr {$x_spine - $side * $shield_offset}]
    set x_inner [expr {$x_spine + $side * $shield_offset}]
    vwire m6 $x_spine [expr {$array_top - 0.20}] [expr {$y_input + $tm / 2}] $tm
    hwire m6 $x_spine $x_stub $y_input $tm

    vwire m6 $x_outer $y_shield_foot [expr {$y_input + $shield_offset + $tm / 2}] $tm
    hwire m6 [expr {$x_outer - $side * $tm / 2}] $x_stub [expr {$y_input + $shield_offset}] $tm
    vwire m6 $x_inner $y_shield_foot [expr {$y_input - $shield_offset + $tm / 2}] $tm
    hwire m6 [expr {$x_inner - $side * $tm / 2}] $x_stub [expr {$y_input - $shield_offset}] $tm
    label_port $net m6 [expr {($x_spine + $x_stub) / 2}] $y_input
}

# RESET CELLS
# TOP goes up to Metal5 and across to its spine, under the inner shield. RST, RSTB, VCM and PD rise
# on Metal3 to their lines in the channel, on the side away from the spine.
set y_vss_line [expr {$y_reset - 1.08}]
set y_vdd_line [expr {$y_reset + 3.02}]
proc line_y {name} {
    global channel_lines channel_bottom line_pitch
    return [expr {$channel_bottom + [lsearch -exact $channel_lines $name] * $line_pitch}]
}

foreach x0 [list $x_reset_a $x_reset_b] side {1 -1} x_spine [list $ta_x $tb_x] {
    set y0 $y_reset
    set top_x [expr {$x0 + $side * 2.145}]
    vias $top_x [expr {$y0 + 0.65}] 1 5
    hwire m5 $x_spine $top_x [expr {$y0 + 0.65}] 0.60
    top_via $x_spine [expr {$y0 + 0.65}]

    # RST: from its gate pad on Metal2 out of the cell
    set x_pad [expr {$x0 + $side * 2.40}]
    set x_rise [expr {$x0 + $side * 4.30}]
    around via1 $x_pad [expr {$y0 - 0.465}] 0.10
    around m2 $x_pad [expr {$y0 - 0.465}] 0.15
    hwire m2 $x_pad $x_rise [expr {$y0 - 0.465}] 0.20
    vias $x_rise [expr {$y0 - 0.465}] 2 3
    vwire m3 $x_rise [expr {$y0 - 0.465}] [line_y RST] 0.30
    vias $x_rise [line_y RST] 2 3

    # RSTB: the pad sits under the VCM line, so the via is low in the pad and Metal2 leaves inwards
    set x_pad [expr {$x0 + $side * 2.20}]
    set y_pad [expr {$y0 + 1.895}]
    set x_rise [expr {$x0 + $side * 0.90}]
    around via1 $x_pad $y_pad 0.10
    rect m2 [expr {$x_pad - 0.145}] [expr {$y_pad - 0.105}] [expr {$x_pad + 0.145}] [expr {$y_pad + 0.105}]
    hwire m2 $x_pad $x_rise $y_pad 0.20
    rect m2 [expr {$x_rise - 0.145}] [expr {$y_pad - 0.105}] [expr {$x_rise + 0.145}] [expr {$y_pad + 0.105}]
    around via2 $x_rise $y_pad 0.10
    rect m3 [expr {$x_rise - 0.15}] [expr {$y_pad - 0.15}] [expr {$x_rise + 0.15}] [expr {$y_pad + 0.15}]
    vwire m3 $x_rise $y_pad [line_y RSTB] 0.30
    vias $x_rise [line_y RSTB] 2 3

    # VCM from its Metal2 line, PD from its Metal2 riser
    set x_rise [expr {$x0 + $side * 1.50}]
    vias $x_rise [expr {$y0 + 2.40}] 2 3
    vwire m3 $x_rise [expr {$y0 + 2.40}] [line_y VCM] 0.30
    vias $x_rise [line_y VCM] 2 3
    set x_rise [expr {$x0 + $side * 0.35}]
    vias $x_rise [expr {$y0 + 1.00}] 2 3
    vwire m3 $x_rise [expr {$y0 + 1.00}] [line_y PD] 0.30
    vias $x_rise [line_y PD] 2 3
}

# CHANNEL
# The phase lines, VCM, PD and VBN run on Metal2 across the channel under the first stage. Every
# phase line crosses both spines at right angles, and RST and RSTB end as far beyond TB as they
# start before TA, so whatever reaches TA through its shield reaches TB alike.
# Where a line passes under a spine it has a grounded Metal3 strip of its own above it, tied at both
# ends to Metal4 bars under the route's TopMetal1 shields.
set x_channel_left [expr {$x_ring_left - 0.50}]
set x_channel_right [expr {$x_ring_right + 0.50}]
set x_riser 50.00           ;# first of the right-hand risers, clear of TB's outer shield
set riser_pitch 2.00        ;# a grounded Metal3 line between each two
set risers {CL1 CL1B CL2 CL2B CL3 CL3B STROBE PD VBN}

# the phase generator's outputs, at its lower edge once flipped
set phase_outputs {CL1 13.00 CL1B 14.15 CL2 22.60 CL2B 23.75 CL3 32.20 CL3B 33.35 STROBE 50.80 RSTB 57.00 RST 58.15}
proc phase_x {name} {
    global phase_outputs x_phase
    return [expr {$x_phase + [dict get $phase_outputs $name]}]
}

# digital ports come up the left edge: name, x, and the phase generator's input height when flipped.
# DEC runs innermost, with a grounded line between it and CLK.
set digital {CLK -79.35 8.30 EVAL -80.35 8.90 PD -81.35 7.70 SWAP -82.35 10.10 DEC -77.35 {}}
set x_dec_shield -78.35
set x_digital_pd [lindex $digital 7]

proc riser_x {name} {
    global risers x_riser riser_pitch
    return [expr {$x_riser + [lsearch -exact $risers $name] * $riser_pitch}]
}

foreach name $channel_lines {
    set y [line_y $name]
    switch $name {
        VCM {set x1 $x_channel_left; set x2 $x_channel_right}
        VBN {set x1 [expr {2 * $axis - [riser_x VBN]}]; set x2 [riser_x VBN]}
        PD {set x1 $x_digital_pd; set x2 [riser_x PD]}
        RST - RSTB {set x1 [phase_x $name]; set x2 [expr {2 * $axis - $x1}]}
        default {set x1 [phase_x $name]; set x2 [riser_x $name]}
    }
    hwire m2 $x1 $x2 $y 0.30

    # Every place gets its strip under both spines, line or not, so both spines see the same
    foreach x_spine [list $ta_x $tb_x] {
        hwire m3 [expr {$x_spine - $shield_offset - 0.30}] [expr {$x_spine + $shield_offset + 0.30}] $y 0.60
        foreach x_bar [list [expr {$x_spine - $shield_offset}] [expr {$x_spine + $shield_offset}]] {
            around via3 $x_bar $y 0.10
        }
    }
}

# A grounded guard line above the last place at each crossing. The top line otherwise sees the
# spine from above and takes about 0.01 fF more from it.
set y_guard [expr {$channel_bottom + [llength $channel_lines] * $line_pitch}]
foreach x_spine [list $ta_x $tb_x] {
    hwire m2 [expr {$x_spine - $shield_offset - 0.30}] [expr {$x_spine + $shield_offset + 0.30}] $y_guard 0.30
    hwire m3 [expr {$x_spine - $shield_offset - 0.30}] [expr {$x_spine + $shield_offset + 0.30}] $y_guard 0.60
    foreach x_bar [list [expr {$x_spine - $shield_offset}] [expr {$x_spine + $shield_offset}]] {
        around via2 $x_bar $y_guard 0.10
        around via3 $x_bar $y_guard 0.10
    }
}

# bars under the shields, up to them at both ends and in the middle
set y_bar_low [expr {[line_y VCM] - 0.40}]
set y_bar_high [expr {$y_guard + 0.40}]
foreach x_spine [list $ta_x $tb_x] {
    foreach x_bar [list [expr {$x_spine - $shield_offset}] [expr {$x_spine + $shield_offset}]] {
        vwire m4 $x_bar $y_bar_low $y_bar_high 0.40
        foreach y [list $y_bar_low [expr {($y_bar_low + $y_bar_high) / 2}] $y_bar_high] {
            vias $x_bar $y 4 5
            top_via $x_bar $y
        }
    }
}

# reset cells' supply lines, and the shields' feet on VSS
hwire m1 $x_channel_left $x_channel_right $y_vss_line 0.24
hwire m1 $x_channel_left $x_channel_right $y_vdd_line 0.24
foreach x_spine [list $ta_x $tb_x] {
    foreach x_shield [list [expr {$x_spine - $shield_offset}] [expr {$x_spine + $shield_offset}]] {
        vias $x_shield $y_vss_line 1 5
        top_via $x_shield $y_vss_line
    }
}

# first stage's PD and VBN from the channel
set x_pd [expr {$axis - 3.20}]
set x_vbn [expr {$axis - 1.40}]
vias $x_pd [expr {$y_pre1 - 0.05}] 2 3
vwire m3 $x_pd [line_y PD] [expr {$y_pre1 - 0.05}] 0.30
vias $x_pd [line_y PD] 2 3
vwire m1 $x_vbn [line_y VBN] [expr {$y_pre1 - 4.70}] 0.26
vias $x_vbn [line_y VBN] 1 2

# STAGES
# Above each stage: VSS on Metal1, its clamp lines out to the right-hand risers on Metal2, VCM on
# Metal2 and VDDA on Metal5 from ring to ring, then the output jogs on Metal4. Below the next
# stage: its PD and VBN on Metal2 from the risers.
foreach y $y_pre stage {1 2 3} {
    set top [expr {$y + $pre_top}]

    foreach side {-1 1} {
        vwire m1 [expr {$axis + $side * 9.00}] [expr {$y + 53.50}] [expr {$top + 0.80}] 0.30
    }
    hwire m1 $x_channel_left $x_channel_right [expr {$top + 0.50}] 0.60

    # CL, CLB and VCM leave the stage's lines on both sides of the axis, so that the two outputs
    # climbing between them see the same neighbours
    foreach side {-1 1} {
        set x_cl [expr {$axis + $side * 4.20}]
        vwire m2 $x_cl [expr {$y + 54.55}] [expr {$top + 1.15}] 0.30
        set x_clb [expr {$axis + $side * 1.20}]
        vwire m3 $x_clb [expr {$y + 54.55}] [expr {$top + 1.80}] 0.30
        vias $x_clb [expr {$top + 1.80}] 2 3
        set x_vcm [expr {$axis + $side * 6.20}]
        vias $x_vcm [expr {$y + 52.50}] 2 4
        vwire m4 $x_vcm [expr {$y + 52.50}] [expr {$top + 2.60}] 0.30
        vias $x_vcm [expr {$top + 2.60}] 2 4
    }
    hwire m2 [expr {$axis - 7.00}] [riser_x CL$stage] [expr {$top + 1.00}] 0.30
    vias [riser_x CL$stage] [expr {$top + 1.00}] 2 3
    hwire m2 [expr {$axis - 7.00}] [riser_x CL${stage}B] [expr {$top + 1.80}] 0.30
    vias [riser_x CL${stage}B] [expr {$top + 1.80}] 2 3
    hwire m2 $x_channel_left $x_channel_right [expr {$top + 2.60}] 0.40

    vias $axis [expr {$y + 50.00}] 3 4
    vwire m4 $axis [expr {$y + 50.00}] [expr {$top + 3.40}] 0.30
    vias $axis [expr {$top + 3.40}] 4 5
    hwire m5 $x_channel_left $x_channel_right [expr {$top + 3.40}] 0.60

    if {$stage == 3} continue
    set next [lindex $y_pre $stage]
    set x_line_start [expr {$axis - $pre_rise - 2.00}]   ;# past the left output's riser
    vias $x_pd [expr {$next - 0.05}] 2 3
    vwire m3 $x_pd [expr {$top + 8.20}] [expr {$next - 0.05}] 0.30
    vias $x_pd [expr {$top + 8.20}] 2 3
    hwire m2 $x_line_start [riser_x PD] [expr {$top + 8.20}] 0.30
    vias [riser_x PD] [expr {$top + 8.20}] 2 3
    vwire m1 $x_vbn [expr {$top + 9.00}] [expr {$next - 4.70}] 0.26
    vias $x_vbn [expr {$top + 9.00}] 1 2
    hwire m2 $x_line_start [riser_x VBN] [expr {$top + 9.00}] 0.30
    vias [riser_x VBN] [expr {$top + 9.00}] 2 3

    # OUTPUTS
    # Each output leaves its storage capacitor's via stack on Metal4, jogs out to the next stage's
    # edge and rises to that stage's input via stack, in mirror. The route adds 2.3 fF to the
    # output, where a TopMetal1 route added 3.4 fF.
    foreach side {-1 1} {
        set x_out [expr {$axis + $side * $pre_out}]
        set x_up [expr {$axis + $side * $pre_rise}]
        vwire m4 $x_out [expr {$y + $pre_out_via}] [expr {$top + $y_out_jog + 0.15}] 0.30
        hwire m4 $x_out $x_up [expr {$top + $y_out_jog}] 0.30
        vwire m4 $x_up [expr {$top + $y_out_jog - 0.15}] [expr {$next + $pre_pair + 0.15}] 0.30
        hwire m4 $x_up [expr {$axis + $side * $pre_input_via}] [expr {$next + $pre_pair}] 0.30
    }
}

# risers up to the highest line each one feeds
set y_top_stage [expr {[lindex $y_pre 2] + $pre_top}]
foreach name $risers {
    switch -glob $name {
        CL? {set y_end [expr {[lindex $y_pre [expr {[string index $name 2] - 1}]] + $pre_top + 1.00}]}
        CL?B {set y_end [expr {[lindex $y_pre [expr {[string index $name 2] - 1}]] + $pre_top + 1.80}]}
        STROBE {set y_end [expr {$y_top_stage + 4.20}]}
        PD {set y_end [expr {[lindex $y_pre 1] + $pre_top + 8.20}]}
        VBN {set y_end [expr {[lindex $y_pre 1] + $pre_top + 9.00}]}
    }
    vwire m3 [riser_x $name] [line_y $name] $y_end 0.30
    vias [riser_x $name] [line_y $name] 2 3
}

# The risers run side by side for up to 200 um. Grounded Metal3 lines between them, tied to the
# reset cells' VSS line at their feet, keep one clamp line's edge off its neighbours.
for {set index 0} {$index < [llength $risers] - 1} {incr index} {
    set x [expr {$x_riser + ($index + 0.5) * $riser_pitch}]
    vwire m3 $x $y_vss_line [expr {$y_top_stage + 4.70}] 0.30
    vias $x $y_vss_line 1 3
}

# LATCH
# STROBE comes down the latch's axis to its line above the last stage. The last stage's outputs
# climb on Metal4 beside the latch and step down to its inputs on Metal2. The STROBE line starts left
# of O3P, because one that started on the axis crossed O3N alone and moved the latch's trip point by
# about 1.3 mV.
set top $y_top_stage
vwire m4 $axis [expr {$top + 4.20}] [expr {$y_latch - 1.00}] 0.30
vias $axis [expr {$top + 4.20}] 2 4
hwire m2 [expr {$axis - 8.00}] [riser_x STROBE] [expr {$top + 4.20}] 0.30
vias [riser_x STROBE] [expr {$top + 4.20}] 2 3

set y_latch_in [expr {$y_latch + 4.43}]
foreach side {-1 1} {
    set x_out [expr {$axis + $side * $pre_out}]
    vwire m4 $x_out [expr {[lindex $y_pre 2] + $pre_out_via}] [expr {$y_latch_in + 0.15}] 0.30
    vias $x_out $y_latch_in 2 4
    hwire m2 $x_out [expr {$axis + $side * 3.40}] $y_latch_in 0.30
}

set y_latch_vdd [expr {$y_latch + 11.00}]
foreach side {-1 1} {
    set x_latch_supply [expr {$axis + $side * 2.80}]
    vwire m1 $x_latch_supply [expr {$top + 0.50}] [expr {$y_latch - 1.45}] 0.26
    vwire m1 $x_latch_supply [expr {$y_latch + 9.10}] $y_latch_vdd 0.26
    vias $x_latch_supply $y_latch_vdd 1 5
}
hwire m5 $x_channel_left $x_channel_right $y_latch_vdd 0.60

# CONTROL FAN-OUT
# The array brings each twin's A and B wires out at its left or right edge, as mirror images about
# their channel's centre line. Both are carried out to a column of their own and joined there by one
# Metal4 line, which runs down to the core's bottom edge as the twin's port, so the same wire drives
# both units. Metal3 wires take the columns nearest the array, then the Metal2 pairs from the outside
# of the channel inwards, so a via's pad only ever has a wire beside it on the channel's side.
set y_edge [expr {$y_ring_bottom - 2 * $ring_pitch - $ring_width - $edge_margin}]
set column_pitch 0.50
set fan {}
load gulcap_array
select top cell
foreach twin [lsort -integer [lmap line [split [string trim [read [set file [open layout/twin_placement.txt]]]] "\n"] {
        if {[string match "#*" [string trim $line]] || [string trim $line] eq ""} continue
        lindex $line 0}]] {
    foreach net {EN EN_N D_N} layer {m2 m3 m2} {
        set ends {}
        foreach array {A B} {
            findlabel [string map [list EN_N EN${array}_N EN EN$array D_N D${array}_N] $net]$twin
            lassign [box values] x y
            # findlabel leaves the box where it was when the label is missing
            if {abs($x + 18.00) > 0.01 && abs($x - 48.10) > 0.01} {
                error "no label for $net$twin of array $array at the array's edge"
            }
            lappend ends [expr {round($y * 1000) / 1000.0}]
        }
        set side [expr {$x < $axis ? -1 : 1}]
        set centre [expr {round(([lindex $ends 0] + [lindex $ends 1]) * 50) / 100.0}]
        set reach [expr {abs([lindex $ends 0] - $centre)}]
        lappend fan [list $side [expr {-$centre}] [expr {$layer eq "m3" ? 0 : 1}] [expr {-$reach}] $net$twin $layer $ends]
    }
}
close $file
load gulcap_core

foreach side {-1 1} {
    set x_start [expr {$side < 0 ? -18.10 : 48.20}]
    set column 0
    foreach entry [lsort -index 1 -real [lsort -index 2 -integer [lsort -index 3 -real [lsearch -all -inline -index 0 $fan $side]]]] {
        lassign $entry - - - - port layer ends
        set x [expr {$x_start + $side * (0.90 + $column * $column_pitch)}]
        set y_high [tcl::mathfunc::max {*}$ends]
        foreach y $ends {
            set outward [expr {$y == $y_high ? 1 : -1}]
            hwire $layer [expr {$x_start - $side * 0.10}] $x $y 0.20
            if {$layer eq "m3"} {
                rect m3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
                around via3 $x $y 0.10
            } else {
                set y_via [expr {$y + $outward * 0.08}]
                rect m2 [expr {$x - 0.13}] [expr {$y - $outward * 0.10}] [expr {$x + 0.13}] [expr {$y + $outward * 0.26}]
                rect m3 [expr {$x - 0.13}] [expr {$y - $outward * 0.10}] [expr {$x + 0.13}] [expr {$y + $outward * 0.46}]
                around via2 $x $y_via 0.10
                around via3 $x $y_via 0.10
            }
        }
        vwire m4 $x $y_edge [expr {$y_high + 0.36}] 0.26
        label_port $port m4 $x [expr {$y_edge + 0.20}]
        incr column
    }
}

# PHASE GENERATOR
# Outputs drop on Metal3 to their lines. CLK, EVAL, PD and SWAP reach its left edge on Metal2 from
# their Metal4 lines, and PD also takes the channel's PD line.
set y_phase_bottom [expr {$y_phase - 12.80}]
dict for {name x} $phase_outputs {
    set x [phase_x $name]
    vwire m3 $x [line_y $name] [expr {$y_phase_bottom + 0.30}] 0.26
    vias $x [line_y $name] 2 3
}
foreach {name x y_pin} $digital {
    if {$y_pin eq ""} continue
    set y [expr {$y_phase - $y_pin}]
    vwire m4 $x $y_edge [expr {$y + 0.15}] 0.26
    vias $x $y 2 4
    hwire m2 $x [expr {$x_phase - 0.50}] $y 0.26
    label_port $name m4 $x [expr {$y_edge + 0.20}]
}
vias $x_digital_pd [line_y PD] 2 4

# BIAS
# PD and VBN from their risers to the bias's left edge
set x_bias_edge [expr {$x_bias - 2.90}]
foreach name {PD VBN} y_pin {1.30 13.40} {
    set y [expr {$y_bias + $y_pin}]
    vias [riser_x $name] $y 2 3
    hwire m2 [riser_x $name] $x_bias_edge $y 0.24
}

# SR LATCH
# The StrongARM's outputs leave their drain straps on Metal2 and Metal3 between its cross-coupling
# and STROBE lines, climb past its VDDA rail and reach the SR latch's inputs at its two edges, in
# mirror.
set y_leave [expr {$y_latch + 7.475}]
set y_jog [expr {$y_hold - 1.00}]
set x_jog 7.00
foreach side {-1 1} {
    set x_drain [expr {$axis + $side * 1.345}]
    around via1 $x_drain $y_leave 0.10
    around via2 $x_drain $y_leave 0.10
    foreach layer {m2 m3} {
        rect $layer [expr {$x_drain - 0.15}] [expr {$y_leave - 0.275}] [expr {$x_drain + 0.15}] [expr {$y_leave + 0.275}]
    }
    set x_out [expr {$axis + $side * $x_jog}]
    set y [expr {$y_hold + 1.50}]
    vwire m3 $x_drain $y_leave [expr {$y_jog + 0.15}] 0.30
    hwire m3 $x_drain $x_out $y_jog 0.30
    vwire m3 $x_out [expr {$y_jog - 0.15}] $y 0.30
    vias $x_out $y 2 3
    hwire m2 $x_out [expr {$axis + $side * 5.90}] $y 0.24
}

# DEC from Q down the left edge. Its line runs on over the latch's right half as far as over the
# left, so that the set and reset sides see it alike.
set x_dec [lindex $digital 13]
set x_q [expr {$x_hold + 6.545}]
set y_dec [expr {$y_hold + 5.50}]
vwire m3 $x_q [expr {$y_hold + 4.20}] $y_dec 0.26
vias $x_q $y_dec 2 3
hwire m2 $x_dec [expr {$axis + 9.00}] $y_dec 0.30
vias $x_dec $y_dec 2 4
vwire m4 $x_dec $y_edge $y_dec 0.26
label_port DEC m4 $x_dec [expr {$y_edge + 0.20}]

# RING
# VCM inside, then VDDA, then VSS. The sides are Metal4 and the top and bottom Metal3, so the straps
# from ring to ring cross the inner loops on Metal1, Metal2 or Metal5 and the ports leave across the
# bottom on Metal4. Each loop runs on down its left side to the bottom edge as its port.
proc loop_box {loop} {
    global x_ring_left x_ring_right y_ring_bottom y_ring_top ring_pitch ring_width
    set step [expr {$loop * $ring_pitch}]
    return [list [expr {$x_ring_left - $step - $ring_width}] [expr {$y_ring_bottom - $step - $ring_width}] \
        [expr {$x_ring_right + $step + $ring_width}] [expr {$y_ring_top + $step + $ring_width}]]
}

proc via_field {layer x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.40}]} {$x < $x2 - 0.30} {set x [expr {$x + 0.60}]} {
        for {set y [expr {$y1 + 0.40}]} {$y < $y2 - 0.30} {set y [expr {$y + 0.60}]} {
            around $layer $x $y 0.10
        }
    }
}

foreach net {VCM VDDA VSS} loop {0 1 2} {
    lassign [loop_box $loop] x1 y1 x2 y2
    set w $ring_width
    rect m4 $x1 $y1 [expr {$x1 + $w}] $y2
    rect m4 [expr {$x2 - $w}] $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 [expr {$y1 + $w}]
    rect m3 $x1 [expr {$y2 - $w}] $x2 $y2
    foreach x [list $x1 [expr {$x2 - $w}]] {
        foreach y [list $y1 [expr {$y2 - $w}]] {
            via_field via3 $x $y [expr {$x + $w}] [expr {$y + $w}]
        }
    }
    rect m4 $x1 $y_edge [expr {$x1 + $w}] $y1
    label_port $net m4 [expr {$x1 + $w / 2}] [expr {$y_edge + 0.20}]
}

# DEC's shield from the VSS loop up past the phase generator's inputs
set loop_vss [loop_box 2]
vwire m4 $x_dec_shield [expr {[lindex $loop_vss 1] + 0.20}] [expr {$y_phase - 7.00}] 0.26
via_field via3 [expr {$x_dec_shield - 0.40}] [lindex $loop_vss 1] [expr {$x_dec_shield + 0.40}] [expr {[lindex $loop_vss 1] + $ring_width}]

# Straps end on their own loop, through vias from their layer to the loop's side
proc strap_ends {layer y width net} {
    global x_channel_left x_channel_right
    set loop [lsearch -exact {VCM VDDA VSS} $net]
    lassign [loop_box $loop] x1 y1 x2 y2
    set level [string index $layer 1]
    foreach x [list [expr {$x1 + 1.00}] [expr {$x2 - 1.00}]] {
        hwire $layer $x [expr {$x < 0 ? $x_channel_left : $x_channel_right}] $y $width
        if {$level < 4} {
            vias $x $y $level 4
        } elseif {$level > 4} {
            vias $x $y 4 $level
        }
    }
}

strap_ends m1 $y_vss_line 0.24 VSS
strap_ends m1 $y_vdd_line 0.24 VDDA
strap_ends m2 [line_y VCM] 0.30 VCM
foreach y $y_pre {
    set top [expr {$y + $pre_top}]
    strap_ends m1 [expr {$top + 0.50}] 0.60 VSS
    strap_ends m2 [expr {$top + 2.60}] 0.40 VCM
    strap_ends m5 [expr {$top + 3.40}] 0.60 VDDA
}
strap_ends m5 $y_latch_vdd 0.60 VDDA

# supply rails of the phase generator, the bias and the SR latch out to the ring
proc ring_tap {layer y width net x_from side} {
    set loop [lsearch -exact {VCM VDDA VSS} $net]
    lassign [loop_box $loop] x1 y1 x2 y2
    set x [expr {$side < 0 ? $x1 + 1.00 : $x2 - 1.00}]
    hwire $layer $x_from $x $y $width
    vias $x $y [string index $layer 1] 4
}
ring_tap m1 [expr {$y_phase - 5.05}] 0.30 VDDA [expr {$x_phase - 0.30}] -1
ring_tap m1 $y_phase 0.30 VSS [expr {$x_phase - 0.30}] -1
ring_tap m1 $y_bias 0.40 VSS [expr {$x_bias + 25.00}] 1
ring_tap m1 [expr {$y_bias + 22.20}] 0.40 VDDA [expr {$x_bias + 25.00}] 1
foreach side {-1 1} {
    ring_tap m1 $y_hold 0.40 VSS [expr {$axis + $side * 6.00}] $side
    ring_tap m1 [expr {$y_hold + 3.90}] 0.40 VDDA [expr {$axis + $side * 6.00}] $side
}

# array's supply straps down to the ring's bottom
foreach net {VDDA VSS} x [list -16.45 46.55] {
    set loop [lsearch -exact {VCM VDDA VSS} $net]
    lassign [loop_box $loop] x1 y1 x2 y2
    rect m1 [expr {$x - 0.50}] [expr {$y1 + 0.30}] [expr {$x + 0.50}] -223.50
    foreach dx {-0.35 0.35} {
        vias [expr {$x + $dx}] [expr {$y1 + 0.60}] 1 3
        vias [expr {$x + $dx}] [expr {$y1 + 1.40}] 1 3
    }
}

# PROBED NETS
# The core's own phase lines and the comparator's inner nodes keep their names through extraction
foreach name $channel_lines {
    if {$name in {VCM PD}} continue
    set x [expr {$name eq "VBN" ? $axis : [phase_x $name]}]
    label_net [expr {$name eq "VBN" ? "xcomp/VBN" : $name}] m2 $x [line_y $name]
}
foreach y $y_pre stage {1 2} {
    foreach side {-1 1} suffix {P N} {
        label_net xcomp/O$stage$suffix m4 [expr {$axis + $side * $pre_rise}] [expr {$y + $pre_top + $y_out_jog}]
    }
}
foreach side {-1 1} suffix {P N} {
    label_net xcomp/O3$suffix m4 [expr {$axis + $side * $pre_out}] $y_latch_in
}
foreach side {-1 1} name {LN LP} {
    label_net xcomp/$name m3 [expr {$axis + $side * $x_jog}] $y_jog
}

# PORT ORDER
# As spice/gulcap_core.spice lists them, for the LEF and the extracted netlist
set order {CLK EVAL PD VCM}
foreach prefix {EN EN_N D_N} {
    for {set twin 0} {$twin < 64} {incr twin} {
        lappend order $prefix$twin
    }
}
lappend order SWAP DEC TA TB VDDA VSS
set index 1
foreach name $order {
    findlabel $name
    port index $index
    switch -regexp $name {
        {^(SWAP|DEC)$} {port class output; port use signal}
        {^(TA|TB|VCM)$} {port class inout; port use analog}
        {^VDDA$} {port class inout; port use power}
        {^VSS$} {port class inout; port use ground}
        default {port class input; port use signal}
    }
    incr index
}

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"

# LEF abstract beside the GDS: pins where the ports are labelled, the rest hidden under obstructions
set lef_file [file rootname $gds_file].lef
lef write $lef_file -hide
puts "wrote $lef_file"
quit -noprompt
