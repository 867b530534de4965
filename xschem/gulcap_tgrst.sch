v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET TRANSMISSION GATE} 0 -260 0 0 0.3 0.3 {}
T {small devices: the charge they inject is stored by the first preamplifier} 0 -220 0 0 0.2 0.2 {}
T {POWER-DOWN T-SWITCH} 500 -260 0 0 0.3 0.3 {}
T {MID is held at VCM while PD is low, so the outer device sees no drain-source voltage and leaks almost nothing onto TOP} 500 -220 0 0 0.2 0.2 {}
T {0.3/0.13: settles the plate within a few ns, with little charge to inject} 60 20 0 0 0.15 0.15 {}
T {0.6/0.13: matches the NMOS on-resistance at VCM} 260 20 0 0 0.15 0.15 {}
T {0.3/0.13: grounds the plate in power-down} 560 -140 0 0 0.15 0.15 {}
T {same as M3} 560 120 0 0 0.15 0.15 {}
T {0.15/0.13: only holds MID against the leakage of M4} 760 20 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=VCM}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=RSTB}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=M1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l2 lab=RST}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=VCM}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l5 lab=VCM}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l6 lab=RSTB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=TOP}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=M3 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l9 lab=TOP}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=MID}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M4 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=MID}
C {devices/lab_pin.sym} 580 60 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 620 90 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l17 lab=VCM}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=MID}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l20 lab=VDDA}
