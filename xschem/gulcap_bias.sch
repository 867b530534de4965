v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 -100 0 0 {name=p1 lab=VBN}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=PD}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=VDDA}
C {devices/iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
T {BETA MULTIPLIER} 0 -300 0 0 0.3 0.3 {}
T {constant gm: the pair's gm follows 1/R, and the load resistors follow R} 0 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 0 {name=M1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l1 lab=NB}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l2 lab=NB}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l4 lab=VSS}
T {unit device at the pair's current density} 120 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=M2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 lab=RS}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l8 lab=VSS}
T {four units} 540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -160 0 0 {name=R1
w=0.5e-6
l=66.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l9 lab=RS}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l10 lab=VSS}
T {34 kOhm sets 2.5 uA per branch at tt} 960 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -160 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 -190 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1300 -160 0 0 {name=l12 lab=PB}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 1340 -160 0 0 {name=l14 lab=VDDA}
T {long mirror for equal branch currents} 1380 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -160 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1760 -190 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l16 lab=PB}
C {devices/lab_pin.sym} 1760 -130 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1760 -160 0 0 {name=l18 lab=VDDA}
T {same as M3} 1800 -110 0 0 0.15 0.15 {}
T {OUTPUT BRANCH} 0 160 0 0 0.3 0.3 {}
T {5 uA into the diode that the tails mirror four times} 0 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 300 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 270 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 40 300 0 0 {name=l20 lab=PB}
C {devices/lab_pin.sym} 80 330 0 0 {name=l21 lab=VBN}
C {devices/lab_pin.sym} 80 300 0 0 {name=l22 lab=VDDA}
T {twice M3} 120 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M6 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.85p as=0.85p pd=5.68u ps=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 270 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 460 300 0 0 {name=l24 lab=VBN}
C {devices/lab_pin.sym} 500 330 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 500 300 0 0 {name=l26 lab=VSS}
T {sets 20 uA in each 8 um tail at tt} 540 350 0 0 0.15 0.15 {}
T {START-UP} 0 620 0 0 0.3 0.3 {}
T {ST stays high until NB rises, and its pull-up runs only while PD is low} 0 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 760 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 730 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 40 760 0 0 {name=l28 lab=PD}
C {devices/lab_pin.sym} 80 790 0 0 {name=l29 lab=ST}
C {devices/lab_pin.sym} 80 760 0 0 {name=l30 lab=VDDA}
T {weak long pull-up, well under 1 uA} 120 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 760 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 730 0 0 {name=l31 lab=ST}
C {devices/lab_pin.sym} 460 760 0 0 {name=l32 lab=NB}
C {devices/lab_pin.sym} 500 790 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 500 760 0 0 {name=l34 lab=VSS}
T {holds ST near VSS once the core runs} 540 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 760 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 730 0 0 {name=l35 lab=PB}
C {devices/lab_pin.sym} 880 760 0 0 {name=l36 lab=ST}
C {devices/lab_pin.sym} 920 790 0 0 {name=l37 lab=NB}
C {devices/lab_pin.sym} 920 760 0 0 {name=l38 lab=VSS}
T {injects from PB into NB while ST is high} 960 810 0 0 0.15 0.15 {}
T {POWER-DOWN} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1220 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 1190 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 40 1220 0 0 {name=l40 lab=PD}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l41 lab=PDB}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l42 lab=VDDA}
T {PD inverter} 120 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1220 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 1190 0 0 {name=l43 lab=PDB}
C {devices/lab_pin.sym} 460 1220 0 0 {name=l44 lab=PD}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 500 1220 0 0 {name=l46 lab=VSS}
T {PD inverter} 540 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1220 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1190 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 880 1220 0 0 {name=l48 lab=PDB}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l49 lab=PB}
C {devices/lab_pin.sym} 920 1220 0 0 {name=l50 lab=VDDA}
T {turns the mirror off} 960 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1220 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 1190 0 0 {name=l51 lab=NB}
C {devices/lab_pin.sym} 1300 1220 0 0 {name=l52 lab=PD}
C {devices/lab_pin.sym} 1340 1250 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1340 1220 0 0 {name=l54 lab=VSS}
T {grounds the core} 1380 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1220 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1760 1190 0 0 {name=l55 lab=VBN}
C {devices/lab_pin.sym} 1720 1220 0 0 {name=l56 lab=PD}
C {devices/lab_pin.sym} 1760 1250 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1760 1220 0 0 {name=l58 lab=VSS}
T {grounds VBN} 1800 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1480 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 1450 0 0 {name=l59 lab=ST}
C {devices/lab_pin.sym} 40 1480 0 0 {name=l60 lab=PD}
C {devices/lab_pin.sym} 80 1510 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 80 1480 0 0 {name=l62 lab=VSS}
T {keeps the start-up switch off} 120 1530 0 0 0.15 0.15 {}
T {DECOUPLING} 0 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 1940 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 1910 0 0 {name=l63 lab=VBN}
C {devices/lab_pin.sym} 60 1970 0 0 {name=l64 lab=VSS}
T {filters tail kickback shared by the three stages} 120 1990 0 0 0.15 0.15 {}
