# The unit cell, which the array's script and the unit's own both source after layout/draw.tcl

# UNIT DEVICES
# Keep these equal to xschem/gulcap_unit.sch.
set cap_side 1.15       ;# cap_cmim, 2.17 fF
set pmos_w 0.30         ;# pull-up pair, settles the plate within a few ns
set pmos_l 0.13
set nmos_w 0.15         ;# pull-down pair, minimum length leaks least
set nmos_l 0.13

# UNIT PITCHES
# Every figure is in um. The plate is Metal5 and covers the whole driver.
set plate_x 1.65        ;# half width of the bottom plate
set plate_y 1.36        ;# half height, clear of the rails
set rail_y 1.60         ;# outer edge of the rails and the drive wires' exit
set column_pitch 4.30    ;# plates 1 um apart

proc draw_cap {} {
    global cap_side
    box 0um 0um 0um 0um
    set parameters [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $cap_side l $cap_side lmin 1.14 wmin 1.14 doports 0]]
    sg13g2::cap_cmim_draw $parameters

    # The generator's contact leaves no room for a TopVia1 in so small a capacitor: cover it whole
    around mimcc 0 0 [expr {$cap_side / 2}] [expr {$cap_side / 2}]
}

# UNIT CELL
# Drawn with its drive wires leaving at the bottom edge, towards the channel of its twin row.
# M1 and M4 form an inverter on D_N, M2 and M3 a transmission gate to the plate, each pair side by side.
mos_cell gulcap_pfet sg13_lv_pmos $pmos_w $pmos_l
mos_cell gulcap_nfet sg13_lv_nmos $nmos_w $nmos_l
set pfet_half [expr {$pmos_l / 2 + 0.11 + 0.16 + 0.07 + 0.105}]   ;# device centre to the middle of the pair
set nfet_half [expr {$nmos_l / 2 + 0.14 + 0.16 + 0.07 + 0.105}]
set p_contact [expr {$pmos_l / 2 + 0.19}]
set n_contact [expr {$nmos_l / 2 + 0.22}]
set p_half [expr {max($pmos_w, 0.30) / 2}]
set n_half [expr {max($nmos_w, 0.30) / 2}]
set p_poly [expr {$pmos_w / 2 + 0.18}]
set n_poly [expr {$nmos_w / 2 + 0.18}]

set y_p 0.50
set y_n [expr {$y_p - 1.00}]
set y_dn [expr {$y_p - $pmos_w / 2 - 0.18 - 0.15 - 0.035}]

new_cell gulcap_unit
place gulcap_pfet -$pfet_half $y_p
place gulcap_pfet $pfet_half $y_p
place gulcap_nfet -$nfet_half $y_n
place gulcap_nfet $nfet_half $y_n
set half_pitch [expr {$column_pitch / 2}]
rect nwell -$half_pitch [expr {$y_p - $p_half - 0.31}] $half_pitch [expr {$rail_y + 0.27}]

# rails, with the taps under them
rect m1 -$half_pitch [expr {$rail_y - 0.24}] $half_pitch $rail_y
rect m1 -$half_pitch -$rail_y $half_pitch [expr {-$rail_y + 0.24}]
around nsd -1.20 [expr {$rail_y - 0.12}] 0.21 0.15
around nsc -1.20 [expr {$rail_y - 0.12}] 0.08 0.08
around psd -1.10 [expr {-$rail_y + 0.12}] 0.31 0.18
around psc -1.20 [expr {-$rail_y + 0.12}] 0.08 0.08

# D_N gate contact between the pairs
set x_dn [expr {-($pfet_half + $nfet_half) / 2}]
rect poly [expr {-$pfet_half - $pmos_l / 2}] $y_dn [expr {-$pfet_half + $pmos_l / 2}] [expr {$y_p - $p_poly + 0.01}]
rect poly [expr {-$nfet_half - $nmos_l / 2}] [expr {$y_n + $n_poly - 0.01}] [expr {-$nfet_half + $nmos_l / 2}] $y_dn
around poly $x_dn $y_dn 0.15 0.15
around pc $x_dn $y_dn 0.08 0.08
around m1 $x_dn $y_dn 0.13 0.18

# EN_N gate contact above the pull-up pair
set x_enn $pfet_half
set y_enn [expr {$y_p + $p_poly + 0.15}]
around poly $x_enn $y_enn 0.15 0.15
around pc $x_enn $y_enn 0.08 0.08
rect m1 [expr {$x_enn - 0.13}] [expr {$y_enn - 0.18}] [expr {$x_enn + 0.13}] [expr {$y_enn + 0.18}]

# EN gate contact below the pull-down pair, its metal kept clear of the drain
set x_en $nfet_half
set y_en [expr {$y_n - $n_poly - 0.15}]
around poly $x_en $y_en 0.15 0.15
around pc $x_en $y_en 0.08 0.08
rect m1 [expr {$x_en - 0.13}] [expr {$y_en - 0.24}] [expr {$x_en + 0.13}] [expr {$y_en + 0.12}]

# DRV: the inverter's output and the transmission gate's input, in the middle of both pairs
rect m1 [expr {-$pfet_half + $p_contact - 0.13}] [expr {$y_p - 0.08}] [expr {$pfet_half - $p_contact + 0.13}] [expr {$y_p + 0.08}]
rect m1 [expr {-$nfet_half + $n_contact - 0.13}] [expr {$y_n - 0.08}] [expr {$nfet_half - $n_contact + 0.13}] [expr {$y_n + 0.08}]
rect m1 -0.13 $y_n 0.13 $y_p

# supplies to the rails
set x_vdd [expr {-$pfet_half - $p_contact}]
set x_vss [expr {-$nfet_half - $n_contact}]
rect m1 [expr {$x_vdd - 0.13}] [expr {$y_p - 0.08}] [expr {$x_vdd + 0.13}] [expr {$rail_y - 0.12}]
rect m1 [expr {$x_vss - 0.13}] [expr {-$rail_y + 0.12}] [expr {$x_vss + 0.13}] [expr {$y_n + 0.08}]

# bottom plate: both drains up to Metal5, its via clear of the capacitor
set x_pd [expr {$pfet_half + $p_contact}]
set x_nd [expr {$nfet_half + $n_contact}]
rect m1 [expr {$x_nd - 0.13}] [expr {$y_n - 0.08}] [expr {$x_nd + 0.13}] [expr {$y_p - 0.20}]
rect m1 [expr {$x_pd - 0.13}] [expr {$y_p - 0.40}] [expr {$x_pd + 0.13}] [expr {$y_p + 0.08}]
rect m1 [expr {$x_pd - 0.13}] [expr {$y_p - 0.40}] [expr {$x_nd + 0.13}] [expr {$y_p - 0.20}]
set x_via [expr {$plate_x - 0.15}]
rect m1 [expr {$x_nd - 0.13}] [expr {$y_dn - 0.13}] $x_via [expr {$y_dn + 0.13}]
stack $x_via $y_dn 4

# drive wires: D_N and EN on Metal2, EN_N on Metal3
stack $x_dn $y_dn 1
rect m2 [expr {$x_dn - 0.10}] [expr {-$rail_y}] [expr {$x_dn + 0.10}] $y_dn
stack $x_en [expr {$y_en - 0.06}] 1
rect m2 [expr {$x_en - 0.10}] [expr {-$rail_y}] [expr {$x_en + 0.10}] $y_en
stack $x_enn [expr {$y_enn + 0.0}] 2
rect m3 [expr {$x_enn - 0.10}] [expr {-$rail_y}] [expr {$x_enn + 0.10}] $y_enn

# capacitor, its plate widened over the driver
draw_cap
rect m5 -$plate_x -$plate_y $plate_x $plate_y

# where each drive wire leaves the unit: name, layer, x
set unit_exits [list [list D_N m2 $x_dn] [list EN m2 $x_en] [list EN_N m3 $x_enn]]
