# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gulcap_tgrst.tcl
# GULCAP_GDS names the GDS written (build/layout/gulcap_tgrst.gds).

# DEVICES
# Keep these equal to xschem/gulcap_tgrst.sch. Every length is the minimum, 0.13 um.
set reset_n_w 0.30      ;# M1, settles the plate within a few ns with little injected charge
set reset_p_w 0.60      ;# M2, matches M1's on-resistance at VCM
set series_w 0.30       ;# M3 and M4, the power-down T-switch
set holder_w 0.15       ;# M5, only holds MID against M4's leakage
set length 0.13

set gds_file [expr {[info exists env(GULCAP_GDS)] ? $env(GULCAP_GDS) : "build/layout/gulcap_tgrst.gds"}]

source layout/draw.tcl

mos_cell tgrst_reset_n sg13_lv_nmos $reset_n_w $length
mos_cell tgrst_reset_p sg13_lv_pmos $reset_p_w $length
mos_cell tgrst_series sg13_lv_nmos $series_w $length
mos_cell tgrst_holder sg13_lv_pmos $holder_w $length

# PLACEMENT
# NMOS row at y = 0, left to right M4 (VSS | MID), M3 (MID | TOP), M1 (TOP | VCM). The PMOS row above
# has M5 (VCM | MID) over M4 and M2 (TOP | VCM) over M1, so MID, TOP and VCM each run straight up.
set contact [expr {$length / 2 + 0.19}]
set holder_contact [expr {$length / 2 + 0.22}]   ;# the generator widens the contacts of a narrow device
set x_m4 0.0
set x_m3 1.2
set x_m1 2.4
set x_mid [expr {$x_m4 + $contact}]
set x_m5 [expr {$x_mid - $holder_contact}]
set x_m2 $x_m1
set x_vss [expr {$x_m4 - $contact}]
set x_top [expr {$x_m1 - $contact}]
set x_vcm [expr {$x_m1 + $contact}]
set x_vcm_holder [expr {$x_m5 - $holder_contact}]
set x_series_source [expr {$x_m3 - $contact}]
set x_series_drain [expr {$x_m3 + $contact}]

set y_p 1.30
set y_vss_rail -1.08
set y_vdd_rail [expr {$y_p + 1.72}]
set y_vcm_line [expr {$y_p + 1.10}]

new_cell gulcap_tgrst
place tgrst_series $x_m4 0
place tgrst_series $x_m3 0
place tgrst_reset_n $x_m1 0
place tgrst_holder $x_m5 $y_p
place tgrst_reset_p $x_m2 $y_p

# RAILS AND TAPS
set x_left -0.90
set x_right 3.20
rect m1 $x_left [expr {$y_vss_rail - 0.12}] $x_right [expr {$y_vss_rail + 0.12}]
rect m1 $x_left [expr {$y_vdd_rail - 0.12}] $x_right [expr {$y_vdd_rail + 0.12}]
foreach x {-0.40 1.20 2.70} {
    around psd $x $y_vss_rail 0.31 0.18
    around psc $x $y_vss_rail 0.08 0.08
    around nsd $x $y_vdd_rail 0.21 0.15
    around nsc $x $y_vdd_rail 0.08 0.08
}
rect nwell $x_left [expr {$y_p - $reset_p_w / 2 - 0.31}] $x_right [expr {$y_vdd_rail + 0.40}]

# M4's source to VSS
rect m1 [expr {$x_vss - 0.13}] $y_vss_rail [expr {$x_vss + 0.13}] 0.08

# MID: M3's source joins M4's drain, which runs up to M5
rect m1 [expr {$x_mid - 0.13}] -0.10 [expr {$x_series_source + 0.13}] 0.10
rect m1 [expr {$x_mid - 0.13}] 0 [expr {$x_mid + 0.13}] $y_p

# TOP: M3's drain joins M1's, which runs up to M2
rect m1 [expr {$x_series_drain - 0.13}] -0.10 [expr {$x_top + 0.13}] 0.10
rect m1 [expr {$x_top - 0.13}] 0 [expr {$x_top + 0.13}] $y_p

# VCM: M1 through M2 and M5 up to a Metal2 line under the VDDA rail
rect m1 [expr {$x_vcm - 0.13}] 0 [expr {$x_vcm + 0.13}] $y_vcm_line
rect m1 [expr {$x_vcm_holder - 0.13}] $y_p [expr {$x_vcm_holder + 0.13}] $y_vcm_line
stack $x_vcm $y_vcm_line 1
stack $x_vcm_holder $y_vcm_line 1
rect m2 $x_vcm_holder [expr {$y_vcm_line - 0.15}] $x_vcm [expr {$y_vcm_line + 0.15}]

# GATES
# PD: M4 and M3 share a poly bar under the NMOS row, and a Metal2 line takes PD up to M5's gate
set x_pd 0.35
set y_pd_low [expr {-$series_w / 2 - 0.315}]
set y_pd_high [expr {$y_p + 0.40}]
rect poly [expr {$x_m4 - $length / 2}] [expr {$y_pd_low - 0.165}] [expr {$x_m3 + $length / 2}] [expr {-$series_w / 2 - 0.15}]
gate_contact $x_pd $y_pd_low
stack $x_pd $y_pd_low 1
rect m2 [expr {$x_pd - 0.10}] $y_pd_low [expr {$x_pd + 0.10}] $y_pd_high

# M5's gate, at the top of the PD line
rect poly [expr {$x_m5 - $length / 2}] [expr {$y_pd_high - 0.15}] [expr {$x_pd + 0.15}] [expr {$y_pd_high + 0.15}]
gate_contact $x_pd $y_pd_high
stack $x_pd $y_pd_high 1

# RST under M1
set y_rst $y_pd_low
rect poly [expr {$x_m1 - $length / 2}] $y_rst [expr {$x_m1 + $length / 2}] [expr {-$reset_n_w / 2 - 0.15}]
gate_contact $x_m1 $y_rst

# RSTB above M2, its pad kept left of the VCM strap
set x_rstb [expr {$x_m2 - 0.20}]
set y_rstb [expr {$y_p + $reset_p_w / 2 + 0.33}]
rect poly [expr {$x_m2 - $length / 2}] [expr {$y_p + $reset_p_w / 2 + 0.10}] [expr {$x_m2 + $length / 2}] [expr {$y_rstb + 0.15}]
rect poly [expr {$x_rstb - 0.15}] [expr {$y_rstb - 0.15}] [expr {$x_rstb + 0.15}] [expr {$y_rstb + 0.15}]
around pc $x_rstb $y_rstb 0.08 0.08
around m1 $x_rstb $y_rstb 0.13 0.18

# PORTS
label_port TOP m1 $x_top [expr {$y_p / 2}]
label_port VCM m2 [expr {($x_vcm_holder + $x_vcm) / 2}] $y_vcm_line
label_port RST m1 $x_m1 $y_rst
label_port RSTB m1 $x_rstb $y_rstb
label_port PD m2 $x_pd [expr {$y_p / 2}]
label_port VDDA m1 $x_left $y_vdd_rail
label_port VSS m1 $x_left $y_vss_rail
label_net MID m1 $x_mid [expr {$y_p / 2}]

select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote $gds_file"
quit -noprompt
