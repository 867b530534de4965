# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_phase.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_phase.gds).

# DEVICES
# Keep these equal to xschem/gulcap_phase.sch. Every short device has the minimum length, 0.13 um.
set length 0.13
set step_l 5.0          ;# M24, M30, M36 and M42, long and narrow so that the MIM discharges slowly
set strobe_step_l 15.0  ;# M48, the amplify time of about 100 ns before STROBE
set step_side 8.0       ;# C1 to C4
set strobe_side 12.0    ;# C5

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_phase.gds"}]

source layout/draw.tcl

mos_cell phase_n030 sg13_lv_nmos 0.30 $length     ;# minimum logic
mos_cell phase_n045 sg13_lv_nmos 0.45 $length     ;# the NAND's three in series
mos_cell phase_n060 sg13_lv_nmos 0.60 $length     ;# GO and STROBE drivers, six gates or the latch clock
mos_cell phase_p060 sg13_lv_pmos 0.60 $length     ;# minimum logic, and the stages' fast return
mos_cell phase_p120 sg13_lv_pmos 1.20 $length     ;# the NORs' series PMOS, GO and STROBE drivers
mos_cell phase_step sg13_lv_nmos 0.15 $step_l
mos_cell phase_strobe_step sg13_lv_nmos 0.15 $strobe_step_l
set width [dict create phase_n030 0.30 phase_n045 0.45 phase_n060 0.60 phase_p060 0.60 phase_p120 1.20]
device_cell phase_cap cap_cmim [list w $step_side l $step_side]
device_cell phase_strobe_cap cap_cmim [list w $strobe_side l $strobe_side]

# ROWS
# The delay row sits on the capacitors with its NMOS below and its PMOS above. The logic row is its
# mirror image about the shared VDDA rail. Each row has horizontal Metal2 tracks between its NMOS and
# PMOS, and every column is one NMOS under (or over) one PMOS on a shared poly gate.
set y_vss_delay 0.0
set y_n_delay 1.10
set y_go 1.95                    ;# GO track of the delay row
set y_x 2.55                     ;# X1 to X5 and G1 to G5 track
set y_p_delay 3.80
set y_vdd 5.05
set y_p_logic 6.55
set track_y [dict create T1 7.70 T2 8.30 T3 8.90 T4 9.50 T5 10.10]
set y_n_logic 11.20
set y_vss_logic 12.30
set x_left -0.60
set x_right 59.00
set y_top 12.80

set contact [expr {$length / 2 + 0.19}]
set strap 0.55                   ;# a strap leaves its contact outwards, clear of the gate pad

new_cell gulcap_phase

# DRAWING HELPERS
proc via12 {x y} {
    around m1 $x $y 0.15 0.13
    around via1 $x $y 0.10
    around m2 $x $y 0.15 0.13
}

proc via23 {x y} {
    around m2 $x $y 0.15 0.13
    around via2 $x $y 0.10
    around m3 $x $y 0.13 0.15
}

proc track {y x1 x2} {
    rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.13}] [expr {$x2 + 0.15}] [expr {$y + 0.13}]
}

# Gate pad of a column on its net's track
proc gate {x y} {
    gate_contact $x $y
    via12 $x $y
}

# Contact at x_contact, y_device down or up to a rail
proc to_rail {x_contact y_device y_rail} {
    rect m1 [expr {$x_contact - 0.13}] $y_device [expr {$x_contact + 0.13}] $y_rail
}

# Right contact of a column out to its strap and on to y_end. The jog is as tall as the contact, which
# leaves no notch between them.
proc strap {x y_device y_end {w 0.30}} {
    global contact strap
    set half [expr {max(0.10, $w / 2 - 0.07)}]
    rect m1 [expr {$x + $contact - 0.13}] [expr {$y_device - $half}] [expr {$x + $strap + 0.13}] [expr {$y_device + $half}]
    rect m1 [expr {$x + $strap - 0.13}] $y_device [expr {$x + $strap + 0.13}] $y_end
}

# Right contact of one column to the left contact of the next, along the row
proc hop {x1 x2 y} {
    rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.10}] [expr {$x2 + 0.13}] [expr {$y + 0.10}]
}

# One column: NMOS at y_n, PMOS at y_p, the poly between them and the gate pad at y_gate. The left
# contacts go to the rails unless the column's left is a hop.
proc column {x n_cell p_cell y_n y_p y_vss y_vdd y_gate {n_left rail} {p_left rail}} {
    global contact
    place $n_cell $x $y_n
    place $p_cell $x $y_p
    rect poly [expr {$x - 0.065}] [expr {min($y_n, $y_p)}] [expr {$x + 0.065}] [expr {max($y_n, $y_p)}]
    gate $x $y_gate
    if {$n_left eq "rail"} {to_rail [expr {$x - $contact}] $y_n $y_vss}
    if {$p_left eq "rail"} {to_rail [expr {$x - $contact}] $y_p $y_vdd}
}

# DELAY ROW
# Stage k: the long NMOS (gate G(k-1), or GO for the first), the GO column and the output inverter,
# with its capacitor below. X(k) and G(k) share the upper track, GO has the lower one.
set stage_x {0.0 9.6 19.2 28.8 38.4}
set x_go_feed {8.40 53.30}       ;# GO's risers from the logic row
set g_riser {}
for {set k 1} {$k <= 5} {incr k} {
    set x0 [lindex $stage_x [expr {$k - 1}]]
    set step [expr {$k == 5 ? $strobe_step_l : $step_l}]
    set step_contact [expr {$step / 2 + 0.22}]   ;# the generator widens the contacts of a narrow device
    set x_b [expr {$x0 + $step / 2 + 0.60}]
    set x_a [expr {$x_b + $step / 2 + 1.10}]
    set x_i [expr {$x_a + 1.60}]

    # long column: the step NMOS under the PMOS on the same input, source on VSS and drain on S(k)
    place [expr {$k == 5 ? "phase_strobe_step" : "phase_step"}] $x_b $y_n_delay
    place phase_p060 $x_b $y_p_delay
    rect poly [expr {$x_b - 0.065}] $y_n_delay [expr {$x_b + 0.065}] $y_p_delay
    gate $x_b [expr {$k == 1 ? $y_go : $y_x}]
    to_rail [expr {$x_b - $step_contact}] $y_n_delay $y_vss_delay
    to_rail [expr {$x_b - $contact}] $y_p_delay $y_vdd
    strap $x_b $y_p_delay $y_x 0.60
    via12 [expr {$x_b + $strap}] $y_x
    hop [expr {$x_b + $step_contact}] [expr {$x_a - $contact}] $y_n_delay

    # GO column, S(k) to X(k) under VDDA to X(k)
    column $x_a phase_n030 phase_p060 $y_n_delay $y_p_delay $y_vss_delay $y_vdd $y_go hop
    strap $x_a $y_n_delay $y_p_delay
    strap $x_a $y_p_delay $y_n_delay 0.60
    via12 [expr {$x_a + $strap}] $y_x

    # inverter onto G(k)
    column $x_i phase_n030 phase_p060 $y_n_delay $y_p_delay $y_vss_delay $y_vdd $y_x
    strap $x_i $y_n_delay $y_p_delay
    strap $x_i $y_p_delay $y_n_delay 0.60
    via12 [expr {$x_i + $strap}] $y_x
    track $y_x [expr {$x_b + $strap}] $x_i
    if {$k < 5} {
        set next_step [expr {$k == 4 ? $strobe_step_l : $step_l}]
        set x_next [expr {[lindex $stage_x $k] + $next_step / 2 + 0.60}]
        set x_riser [expr {$k < 4 ? [lindex $stage_x $k] + 0.30 : [lindex $stage_x $k] - 0.60}]
    } else {
        set x_next [expr {$x_i + 0.90}]
        set x_riser $x_next
    }
    track $y_x [expr {$x_i + $strap}] $x_next
    via23 $x_riser $y_x
    lappend g_riser $x_riser
    if {$k == 5} {
        label_net X5 m2 [expr {$x_i - 1.00}] $y_x
        label_net G5 m2 [expr {$x_i + $strap}] $y_x
    }

    # CAPACITOR
    # The top plate rises on TopMetal1 to X(k)'s track; the bottom plate reaches the VSS rail on Metal5.
    set side [expr {$k == 5 ? $strobe_side : $step_side}]
    set x_cap [expr {$x_b + ($k == 5 ? 1.55 : 1.70)}]
    set y_cap [expr {$y_vss_delay - 0.60 - $side / 2 - 0.60}]
    place [expr {$k == 5 ? "phase_strobe_cap" : "phase_cap"}] $x_cap $y_cap
    rect m6 [expr {$x_cap - 0.82}] $y_cap [expr {$x_cap + 0.82}] [expr {$y_x + 0.82}]
    vias $x_cap $y_x 2 5
    around m5 $x_cap $y_x 0.40
    around via5 $x_cap $y_x 0.31
    set x_ground [expr {$x_cap - 2.40}]
    rect m5 [expr {$x_ground - 0.40}] [expr {$y_cap + $side / 2}] [expr {$x_ground + 0.40}] [expr {$y_vss_delay + 0.20}]
    vias $x_ground $y_vss_delay 1 5
}
set x_go_last [expr {[lindex $stage_x 4] + $strobe_step_l / 2 + 0.60 + $strobe_step_l / 2 + 1.10}]
track $y_go [expr {$step_l / 2 + 0.60}] $x_go_last
foreach x $x_go_feed {
    via23 $x $y_go
}

# LOGIC ROW
# Columns: x, NMOS, PMOS, gate track, then the right contacts: NMOS, PMOS, each a track (strap), "hop"
# to the next column's left contact, or "cross" for one strap joining both on the named track.
set columns {
    {0.8  phase_n030 phase_p060 T1 cross cross T4}
    {2.4  phase_n045 phase_p060 T4 hop T4}
    {4.0  phase_n045 phase_p060 T3 hop T4}
    {5.6  phase_n045 phase_p060 T2 cross cross T4}
    {7.2  phase_n060 phase_p120 T4 cross cross T2}
    {10.4 phase_n030 phase_p120 T1 T3 hop}
    {12.0 phase_n030 phase_p120 T2 cross cross T3}
    {13.6 phase_n030 phase_p060 T3 cross cross T4}
    {20.0 phase_n030 phase_p120 T1 T3 hop}
    {21.6 phase_n030 phase_p120 T2 cross cross T3}
    {23.2 phase_n030 phase_p060 T3 cross cross T4}
    {29.6 phase_n030 phase_p120 T1 T3 hop}
    {31.2 phase_n030 phase_p120 T2 cross cross T3}
    {32.8 phase_n030 phase_p060 T3 cross cross T4}
    {38.4 phase_n030 phase_p060 T2 cross cross T3}
    {40.0 phase_n030 phase_p060 T3 cross cross T5}
    {48.0 phase_n030 phase_p060 T2 cross cross T3}
    {49.6 phase_n060 phase_p120 T3 cross cross T4}
    {51.2 phase_n030 phase_p120 T1 T3 hop}
    {52.8 phase_n030 phase_p120 T5 T3 hop}
    {54.4 phase_n030 phase_p120 T4 cross cross T3}
    {56.0 phase_n030 phase_p060 T3 cross cross T1}
    {57.6 phase_n030 phase_p060 T1 cross cross T4}
}
# From the left: the PD inverter, the NAND (PDB, EVAL, CLK) and the GO driver, the NOR and inverter
# of CL1, CL2 and CL3, the SWAP buffer, the STROBE buffer, the reset NOR (PD, GO, STROBE) and the
# RSTB and RST inverters
# Columns whose left contact is reached by a hop, NMOS or PMOS
set n_hopped {4.0 5.6}
set p_hopped {12.0 21.6 31.2 52.8 54.4}

foreach column $columns {
    lassign $column x n_cell p_cell gate_track n_right p_right cross_track
    set n_left [expr {$x in $n_hopped ? "hop" : "rail"}]
    set p_left [expr {$x in $p_hopped ? "hop" : "rail"}]
    column $x $n_cell $p_cell $y_n_logic $y_p_logic $y_vss_logic $y_vdd [dict get $track_y $gate_track] $n_left $p_left
    if {$n_right eq "cross"} {
        set y [dict get $track_y $cross_track]
        strap $x $y_n_logic $y_p_logic [dict get $width $n_cell]
        strap $x $y_p_logic $y_n_logic [dict get $width $p_cell]
        via12 [expr {$x + $strap}] $y
        continue
    }
    foreach right [list $n_right $p_right] y_device [list $y_n_logic $y_p_logic] cell [list $n_cell $p_cell] {
        if {$right eq "hop"} {
            hop [expr {$x + $contact}] [expr {$x + 1.60 - $contact}] $y_device
        } else {
            set y [dict get $track_y $right]
            strap $x $y_device $y [dict get $width $cell]
            via12 [expr {$x + $strap}] $y
        }
    }
}

# Logic tracks: net, track, from, to
set tracks {
    {PD T1 -0.45 51.2}     {RSTB T1 56.55 57.6}
    {CLK T2 -0.45 5.6}     {GO T2 7.75 8.4}       {G1 T2 9.9 12.0}      {G2 T2 19.5 21.6}
    {G3 T2 29.1 31.2}      {G4 T2 37.8 38.4}      {G5 T2 48.0 57.6}
    {EVAL T3 -0.45 4.0}    {CL1 T3 10.95 13.6}    {CL2 T3 20.55 23.2}   {CL3 T3 30.15 32.8}
    {SWAPB T3 38.95 40.0}  {STROBEB T3 48.55 49.6} {RSTI T3 51.75 56.0}
    {PDB T4 1.35 2.4}      {GOB T4 2.95 7.2}      {STROBE T4 50.15 54.4}
    {SWAP T5 -0.45 40.55}  {GO T5 52.8 53.3}
}
foreach entry $tracks {
    lassign $entry net name x1 x2
    track [dict get $track_y $name] $x1 $x2
}

# RISERS
# G1 to G5 rise on Metal3 from the delay row to the logic row, and GO comes down twice
foreach x $g_riser {
    set y [dict get $track_y T2]
    rect m3 [expr {$x - 0.13}] $y_x [expr {$x + 0.13}] $y
    via23 $x $y
}
foreach x $x_go_feed name {T2 T5} {
    set y [dict get $track_y $name]
    rect m3 [expr {$x - 0.13}] $y_go [expr {$x + 0.13}] $y
    via23 $x $y
}

# OUTPUTS
# Each leaves on Metal3 to the top edge, from its own track or from a free pad on T4
set outputs {
    {CL1 13.0 T3}  {CL1B 14.15 T4}  {CL2 22.6 T3}  {CL2B 23.75 T4}  {CL3 32.2 T3}  {CL3B 33.35 T4}
    {STROBE 50.8 T4}  {RSTB 57.0 T1}  {RST 58.15 T4}
}
foreach output $outputs {
    lassign $output net x name
    set y [dict get $track_y $name]
    if {$net in {CL1B CL2B CL3B RST}} {
        via12 $x $y
        around m2 $x $y 0.30 0.13   ;# a pad alone on its track, large enough for the area rule
    }
    via23 $x $y
    rect m3 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_top
    label_port $net m3 $x [expr {$y_top - 0.15}]
}

# RAILS, WELL AND TAPS
foreach y [list $y_vss_delay $y_vdd $y_vss_logic] {
    rect m1 $x_left [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
}
rect nwell $x_left [expr {$y_p_delay - 0.91}] $x_right [expr {$y_p_logic + 0.91}]

# The two VSS rails join on Metal4 at both ends
foreach x [list -0.30 [expr {$x_right - 0.20}]] {
    vias $x $y_vss_delay 1 4
    vias $x $y_vss_logic 1 4
    rect m4 [expr {$x - 0.20}] $y_vss_delay [expr {$x + 0.20}] $y_vss_logic
}

for {set x 1.6} {$x < $x_right - 0.5} {set x [expr {$x + 3.2}]} {
    foreach y [list $y_vss_delay $y_vss_logic] {
        around psd $x $y 0.31 0.18
        around psc $x $y 0.08 0.08
    }
    around nsd $x $y_vdd 0.21 0.15
    around nsc $x $y_vdd 0.08 0.08
}

# PORTS
label_port PD m2 $x_left [dict get $track_y T1]
label_port CLK m2 $x_left [dict get $track_y T2]
label_port EVAL m2 $x_left [dict get $track_y T3]
label_port SWAP m2 $x_left [dict get $track_y T5]
label_port VDDA m1 $x_left $y_vdd
label_port VSS m1 $x_left $y_vss_delay

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
