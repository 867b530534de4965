v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=STROBE}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -300 60 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=VSS}
T {INPUT PAIR AND CLOCKED TAIL} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 0 {name=M1 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l1 lab=X1}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l4 lab=VSS}
T {1.2 um2 per device for an offset sigma well under 10 mV} 120 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=M2 l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l5 lab=X2}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l8 lab=VSS}
T {same as M1} 540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l10 lab=STROBE}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l12 lab=VSS}
T {wide enough that the pair sets the decision time} 960 -110 0 0 0.15 0.15 {}
T {CROSS-COUPLED INVERTERS} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 270 0 0 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 40 300 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 80 330 0 0 {name=l15 lab=X1}
C {devices/lab_pin.sym} 80 300 0 0 {name=l16 lab=VSS}
T {regeneration, minimum length} 120 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 270 0 0 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 460 300 0 0 {name=l18 lab=OUTN}
C {devices/lab_pin.sym} 500 330 0 0 {name=l19 lab=X2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l20 lab=VSS}
T {same as M4} 540 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 270 0 0 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 880 300 0 0 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 920 330 0 0 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 920 300 0 0 {name=l24 lab=VDDA}
T {regeneration, minimum length} 960 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l26 lab=OUTN}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l27 lab=OUTP}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l28 lab=VDDA}
T {same as M6} 1380 350 0 0 0.15 0.15 {}
T {PRECHARGE} 0 620 0 0 0.3 0.3 {}
T {STROBE low resets the outputs and both internal nodes high, so no decision is remembered} 0 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 760 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 730 0 0 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 40 760 0 0 {name=l30 lab=STROBE}
C {devices/lab_pin.sym} 80 790 0 0 {name=l31 lab=OUTN}
C {devices/lab_pin.sym} 80 760 0 0 {name=l32 lab=VDDA}
T {output precharge} 120 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 760 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 730 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 460 760 0 0 {name=l34 lab=STROBE}
C {devices/lab_pin.sym} 500 790 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 500 760 0 0 {name=l36 lab=VDDA}
T {same as M8} 540 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 760 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 730 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 880 760 0 0 {name=l38 lab=STROBE}
C {devices/lab_pin.sym} 920 790 0 0 {name=l39 lab=X1}
C {devices/lab_pin.sym} 920 760 0 0 {name=l40 lab=VDDA}
T {internal precharge} 960 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 760 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 730 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1300 760 0 0 {name=l42 lab=STROBE}
C {devices/lab_pin.sym} 1340 790 0 0 {name=l43 lab=X2}
C {devices/lab_pin.sym} 1340 760 0 0 {name=l44 lab=VDDA}
T {same as M10} 1380 810 0 0 0.15 0.15 {}
