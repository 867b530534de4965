# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_pre.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_pre.gds).

# DEVICES
# Keep these equal to xschem/gulcap_pre.sch. Every figure is in um.
set pair_w 4.00        ;# half of M1 or M2, so each is two devices in ABBA
set pair_l 0.25
# M3 stays one device of the schematic's width: two 4 um fingers carried 21 % less current than the
# 8 um device at the same gate voltage, which moved the tail off the bias diode's ratio
set tail_w 8.00
set tail_l 0.50
set load_l 23.935      ;# a third of R1 or R2, whose strips are joined in series on Metal1
set load_w 0.50
set store_side 10.0    ;# C1 and C2
set neutral_side 1.15  ;# C7 and C8

# PLACES
# x = 0 is the axis of symmetry: the DP side (M1, R1, C1, C8, OUTN clamps) lies left of it.
set y_pair 8.00
set y_tail -0.60
set y_load 24.00
set y_store 44.20
set y_clamp 53.50
set pair_pitch 1.80
set load_pitch 1.50
set x_spine 7.00       ;# DP and DN risers to the storage capacitors
set x_strap 9.00       ;# VSS straps
set x_neutral 9.50
set x_input 11.80
set x_store 6.50

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_pre.gds"}]

source layout/draw.tcl

# Substrate or well tap strip, with its Metal1
proc tap {implant contact x1 x2 y} {
    rect $implant $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
    rect $contact [expr {$x1 + 0.20}] [expr {$y - 0.08}] [expr {$x2 - 0.20}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.10}] [expr {$y - 0.15}] [expr {$x2 - 0.10}] [expr {$y + 0.15}]
}

# CELLS
# Gate contact above (A) or below (B), so that INP and INN leave the pair on opposite sides
device_cell pre_pair_a sg13_lv_nmos [list w $pair_w l $pair_l topc 1 botc 0]
device_cell pre_pair_b sg13_lv_nmos [list w $pair_w l $pair_l topc 0 botc 1]
device_cell pre_pair_dummy sg13_lv_nmos [list w $pair_w l $pair_l topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
device_cell pre_tail sg13_lv_nmos [list w $tail_w l $tail_l topc 0 botc 1 viagate 0]
device_cell pre_switch sg13_lv_nmos [list w 0.30 l 0.13 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
device_cell pre_clamp_n sg13_lv_nmos [list w 0.15 l 0.13 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
device_cell pre_clamp_p sg13_lv_pmos [list w 0.30 l 0.13 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
device_cell pre_load rppd [list w $load_w l $load_l bar 0 vias 0]
device_cell pre_store cap_cmim [list w $store_side l $store_side]

# The generator's contact leaves no room for a TopVia1 in the small capacitor: cover it whole
device_cell pre_neutral cap_cmim [list w $neutral_side l $neutral_side lmin 1.14 wmin 1.14]
around mimcc 0 0 [expr {$neutral_side / 2}]

new_cell gulcap_pre
box 0um 0um 0um 0um

# INPUT PAIR
# M1a M2a M2b M1b with a dummy at each end. M1 drains (DP) are the outer diffusions, M2 drains (DN)
# the inner ones, and the sources (CS) lie between.
set x_a [expr {1.5 * $pair_pitch}]
set x_b [expr {0.5 * $pair_pitch}]
set x_dummy [expr {2.5 * $pair_pitch}]
set sd [expr {$pair_l / 2 + 0.19}]
place pre_pair_a -$x_a $y_pair
place pre_pair_b -$x_b $y_pair
place pre_pair_b $x_b $y_pair
place pre_pair_a $x_a $y_pair
foreach side {-1 1} {
    set x [expr {$side * $x_dummy}]
    place pre_pair_dummy $x $y_pair
    # gate, source and drain of the dummy all on VSS
    rect m1 [expr {$x - 0.465}] [expr {$y_pair - 2.10}] [expr {$x + 0.465}] [expr {$y_pair + 2.25}]
    rect m1 $x [expr {$y_pair - 0.30}] [expr {$side * $x_strap}] [expr {$y_pair + 0.30}]
}

# DP, DN and CS trunks on Metal3, DP and DN of equal length in mirror image
set y_dp [expr {$y_pair + 0.90}]
set y_dn [expr {$y_pair - 0.90}]
set x_dp_drain [expr {$x_a + $sd}]
set x_dn_drain [expr {$x_b - $sd}]
set x_source_a [expr {$x_a - $sd}]
set x_source_b [expr {$x_b + $sd}]
rect m3 [expr {-$x_spine - 0.20}] [expr {$y_dp - 0.15}] [expr {$x_dp_drain + 0.20}] [expr {$y_dp + 0.15}]
rect m3 [expr {-$x_dp_drain - 0.20}] [expr {$y_dn - 0.15}] [expr {$x_spine + 0.20}] [expr {$y_dn + 0.15}]
rect m3 [expr {-$x_source_a - 0.20}] [expr {$y_pair - 0.15}] [expr {$x_source_a + 0.20}] [expr {$y_pair + 0.15}]
foreach side {-1 1} {
    vias [expr {$side * $x_dp_drain}] $y_dp 2 3
    vias [expr {$side * $x_dn_drain}] $y_dn 2 3
    vias [expr {$side * $x_source_a}] $y_pair 2 3
    vias [expr {$side * $x_source_b}] $y_pair 2 3
}
label_net DP m3 [expr {-$x_spine + 0.50}] $y_dp
label_net DN m3 [expr {$x_spine - 0.50}] $y_dn

# Gates: INP above the pair, INN below it, each line as long as the other
set y_inp [expr {$y_pair + 2.55}]
set y_inn [expr {$y_pair - 2.55}]
foreach side {-1 1} {
    rect m2 [expr {$side * $x_a - 0.10}] [expr {$y_pair + 1.98}] [expr {$side * $x_a + 0.10}] [expr {$y_inp + 0.10}]
    rect m2 [expr {$side * $x_b - 0.10}] [expr {$y_pair - 1.98}] [expr {$side * $x_b + 0.10}] [expr {$y_inn - 0.10}]
}
rect m2 [expr {-$x_a - 0.10}] [expr {$y_inp - 0.10}] [expr {$x_input + 0.20}] [expr {$y_inp + 0.10}]
rect m2 [expr {-$x_input - 0.20}] [expr {$y_inn - 0.10}] [expr {$x_a + 0.10}] [expr {$y_inn + 0.10}]
label_port INP m2 [expr {$x_input - 1.00}] $y_inp
label_port INN m2 [expr {-$x_input + 1.00}] $y_inn

# substrate tap and VSS rail below the pair
set y_vss [expr {$y_pair - 3.30}]
tap psd psc [expr {-$x_strap - 0.30}] [expr {$x_strap + 0.30}] $y_vss
label_port VSS m1 0 $y_vss

# TAIL AND POWER-DOWN SWITCH
# The tail's drain is its right diffusion, which rises on Metal4 to the CS trunk
set tail_sd [expr {$tail_l / 2 + 0.19}]
set y_riser [expr {$y_tail + 3.30}]
place pre_tail 0 $y_tail
vias $tail_sd $y_riser 2 4
rect m4 -0.15 [expr {$y_riser - 0.20}] [expr {$tail_sd + 0.20}] [expr {$y_riser + 0.20}]
rect m4 -0.15 [expr {$y_riser - 0.20}] 0.15 [expr {$y_pair + 0.20}]
vias 0 $y_pair 3 4
rect m1 [expr {-$tail_sd - 0.15}] [expr {$y_tail + 3.00}] [expr {-$tail_sd + 0.15}] [expr {$y_vss + 0.10}]

# VBN leaves the tail's gate below it and reaches the switch's drain
set y_vbn [expr {$y_tail - $tail_w / 2 - 0.125}]
set x_switch 3.20
rect m1 -0.215 [expr {$y_vbn - 0.105}] [expr {$x_switch - 0.125}] [expr {$y_vbn + 0.105}]
label_port VBN m1 [expr {$x_switch - 1.20}] $y_vbn
place pre_switch $x_switch $y_tail
rect m1 [expr {$x_switch - 0.385}] [expr {$y_vbn - 0.105}] [expr {$x_switch - 0.125}] [expr {$y_tail - 0.015}]
rect m1 [expr {$x_switch + 0.125}] [expr {$y_tail - 0.175}] [expr {$x_switch + 0.80}] [expr {$y_tail - 0.015}]
rect m1 [expr {$x_switch + 0.50}] [expr {$y_tail - 0.175}] [expr {$x_switch + 0.80}] [expr {$y_vss + 0.10}]
rect m1 [expr {$x_switch - 0.13}] [expr {$y_tail + 0.195}] [expr {$x_switch + 0.13}] [expr {$y_tail + 0.65}]
vias $x_switch [expr {$y_tail + 0.55}] 1 2
rect m2 [expr {$x_switch - 0.10}] [expr {$y_tail + 0.55}] [expr {$x_switch + 0.10}] [expr {$y_tail + 1.40}]
label_port PD m2 $x_switch [expr {$y_tail + 1.20}]

# LOADS
# From the axis outwards: R1c R1b R1a, then a dummy strip, and R2 in mirror image. Each load runs from
# VDDA at the top of its outer strip to DP or DN at the bottom of its inner one.
set end [expr {$load_l / 2 + 0.2425}]   ;# body end to the middle of its contact
set y_top [expr {$y_load + $end}]
set y_bottom [expr {$y_load - $end}]
foreach side {-1 1} {
    foreach strip {0 1 2 3} {
        place pre_load [expr {$side * ($strip + 0.5) * $load_pitch}] $y_load
    }
    set x_inner [expr {$side * 0.5 * $load_pitch}]
    set x_middle [expr {$side * 1.5 * $load_pitch}]
    set x_outer [expr {$side * 2.5 * $load_pitch}]
    set x_end [expr {$side * 3.5 * $load_pitch}]
    rect m1 [expr {$x_middle}] [expr {$y_top - 0.185}] $x_inner [expr {$y_top + 0.185}]
    rect m1 [expr {$x_middle}] [expr {$y_bottom - 0.185}] $x_outer [expr {$y_bottom + 0.185}]

    # dummy strip with both ends on VSS
    rect m1 $x_end [expr {$y_top - 0.15}] [expr {$side * ($x_strap + 0.15)}] [expr {$y_top + 0.15}]
    rect m1 $x_end [expr {$y_bottom - 0.15}] [expr {$side * ($x_strap + 0.15)}] [expr {$y_bottom + 0.15}]

    # the inner strip's bottom drops on Metal4 to its trunk, as far for DP as for DN
    vias $x_inner $y_bottom 1 4
    rect m4 [expr {$x_inner - 0.15}] [expr {$y_dn - 0.15}] [expr {$x_inner + 0.15}] $y_bottom
    vias $x_inner [expr {$side < 0 ? $y_dp : $y_dn}] 3 4
    vias $x_outer $y_top 1 2
}
rect m2 [expr {-2.5 * $load_pitch - 0.20}] [expr {$y_top - 0.25}] [expr {2.5 * $load_pitch + 0.20}] [expr {$y_top + 0.25}]
label_port VDDA m2 0 $y_top

# VSS straps from the pair's rail to the clamps' taps
foreach side {-1 1} {
    rect m1 [expr {$side * $x_strap - 0.15}] $y_vss [expr {$side * $x_strap + 0.15}] $y_clamp
}

# NEUTRALIZATION
# C8 (INN over DP) left and C7 (INP over DN) right. The bottom plate reaches the riser, the top
# plate the input line through a TopVia1 clear of the capacitor.
foreach side {-1 1} {
    set x [expr {$side * $x_neutral}]
    place pre_neutral $x $y_pair
    rect m5 $x [expr {$y_pair - 0.40}] [expr {$side * ($x_spine - 0.20)}] [expr {$y_pair + 0.40}]
    vias [expr {$side * $x_spine}] $y_pair 3 5
    rect m6 [expr {$x - $side * 0.82}] [expr {$y_pair - 0.82}] [expr {$side * ($x_input + 0.82)}] [expr {$y_pair + 0.82}]
    rect m2 [expr {$side * $x_input - 0.20}] [expr {$side < 0 ? $y_inn : $y_inp}] [expr {$side * $x_input + 0.20}] $y_pair
    vias [expr {$side * $x_input}] $y_pair 2 5
    around m5 [expr {$side * $x_input}] $y_pair 0.40
    around via5 [expr {$side * $x_input}] $y_pair 0.31
}

# DP and DN risers on Metal3, from the lower trunk's height to the storage capacitors
set y_riser_top [expr {$y_store - $store_side / 2 - 1.60}]
foreach side {-1 1} {
    set x [expr {$side * $x_spine}]
    rect m3 [expr {$x - 0.15}] [expr {$y_dn - 0.15}] [expr {$x + 0.15}] $y_riser_top
    vias $x $y_riser_top 3 5
    rect m5 [expr {$x - 0.40}] [expr {$y_riser_top - 0.40}] [expr {$x + 0.40}] [expr {$y_store - $store_side / 2}]
}

# STORAGE
# C1 (OUTN over DP) left and C2 (OUTP over DN) right. Each top plate leaves on TopMetal1 towards the
# clamps and comes down through a TopVia1 clear of the capacitor.
set y_out [expr {$y_store + $store_side / 2 + 1.60}]
set x_out 4.50
foreach side {-1 1} {
    place pre_store [expr {$side * $x_store}] $y_store
    set x [expr {$side * $x_out}]
    rect m6 [expr {$x - 0.82}] [expr {$y_store}] [expr {$x + 0.82}] [expr {$y_out + 0.82}]
    around m5 $x $y_out 0.40
    around via5 $x $y_out 0.31
    vias $x $y_out 1 5
    rect m1 [expr {$x - 0.15}] $y_out [expr {$x + 0.15}] [expr {$y_clamp - 0.055}]
}

# CLAMPS
# From the axis outwards: the PMOS clamp in a shared well with its VDDA tap, then the NMOS clamp
# and a VSS tap. OUTN's clamps lie left, OUTP's right.
set x_clamp_p 2.50
set x_clamp_n 6.50
set y_vcm [expr {$y_clamp - 1.00}]
set y_gate [expr {$y_clamp + 0.60}]
set y_cl [expr {$y_clamp + 1.20}]
foreach side {-1 1} {
    set xp [expr {$side * $x_clamp_p}]
    set xn [expr {$side * $x_clamp_n}]
    place pre_clamp_p $xp $y_clamp
    place pre_clamp_n $xn $y_clamp

    # output between the clamps, VCM on their far sides
    rect m1 [expr {$xn - $side * 0.155}] [expr {$y_clamp - 0.215}] [expr {$xp + $side * 0.155}] [expr {$y_clamp - 0.055}]
    foreach x [list [expr {$xn + $side * 0.285}] [expr {$xp - $side * 0.255}]] {
        rect m1 [expr {$x - 0.13}] [expr {$y_vcm}] [expr {$x + 0.13}] [expr {$y_clamp - 0.055}]
        vias $x $y_vcm 1 2
    }

    # gates up to CL on Metal2 and CLB on Metal3
    foreach x [list $xn $xp] top [list 2 3] {
        rect m1 [expr {$x - 0.13}] [expr {$y_clamp + 0.20}] [expr {$x + 0.13}] $y_gate
        vias $x $y_gate 1 $top
        rect m$top [expr {$x - 0.10}] $y_gate [expr {$x + 0.10}] $y_cl
    }

    tap psd psc [expr {$side * $x_strap - 0.40}] [expr {$side * $x_strap + 0.40}] $y_clamp
}
rect m2 [expr {-$x_clamp_n - 0.40}] [expr {$y_vcm - 0.15}] [expr {$x_clamp_n + 0.40}] [expr {$y_vcm + 0.15}]
rect m2 [expr {-$x_clamp_n - 0.10}] [expr {$y_cl - 0.15}] [expr {$x_clamp_n + 0.10}] [expr {$y_cl + 0.15}]
rect m3 [expr {-$x_clamp_p - 0.10}] [expr {$y_cl - 0.15}] [expr {$x_clamp_p + 0.10}] [expr {$y_cl + 0.15}]
label_port VCM m2 0 $y_vcm
label_port CL m2 [expr {-$x_clamp_n + 1.00}] $y_cl
label_port CLB m3 0 $y_cl
label_port OUTN m1 [expr {-$x_out}] [expr {$y_clamp - 1.40}]
label_port OUTP m1 $x_out [expr {$y_clamp - 1.40}]

# PMOS well and its VDDA tap, fed by a Metal3 riser from the loads' VDDA rail
rect nwell [expr {-$x_clamp_p - 1.00}] [expr {$y_clamp - 0.90}] [expr {$x_clamp_p + 1.00}] [expr {$y_clamp + 0.80}]
tap nsd nsc -0.50 0.50 $y_clamp
vias 0 $y_clamp 1 3
vias 0 $y_top 2 3
rect m3 -0.15 $y_top 0.15 $y_clamp

write_gds_with_extblock $gds_file
quit -noprompt
