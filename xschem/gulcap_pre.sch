v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=CL}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=CLB}
C {devices/iopin.sym} -300 140 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -300 180 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -300 220 0 0 {name=p9 lab=PD}
C {devices/iopin.sym} -300 260 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=VSS}
T {INPUT PAIR AND LOADS} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -160 0 0 {name=M1 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l3 lab=CS}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l4 lab=VSS}
T {pair at the bias core's current density, so gm tracks 1/R of the bias} 120 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=M2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 lab=CS}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l8 lab=VSS}
T {same as M1} 540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -160 0 0 {name=R1
w=0.5e-6
l=71.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l10 lab=DP}
T {37 kOhm: the largest load that keeps the pair saturated at ff_hot_low} 960 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 -160 0 0 {name=R2
w=0.5e-6
l=71.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1320 -190 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l12 lab=DN}
T {same as R1} 1380 -110 0 0 0.15 0.15 {}
T {TAIL AND POWER-DOWN} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=2.72p as=2.72p pd=16.68u ps=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 270 0 0 {name=l13 lab=CS}
C {devices/lab_pin.sym} 40 300 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 80 330 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 80 300 0 0 {name=l16 lab=VSS}
T {3.2 times the bias output diode: 20 uA at tt} 120 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 270 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 460 300 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 500 330 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 500 300 0 0 {name=l20 lab=VSS}
T {holds the tail off in power-down} 540 350 0 0 0.15 0.15 {}
T {STORAGE CAPACITORS} 0 620 0 0 0.3 0.3 {}
T {top plate on the floating output, bottom plate on the driven drain} 0 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 760 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 730 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 60 790 0 0 {name=l22 lab=DP}
T {150 fF: keeps the next input divider near one} 120 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 760 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 730 0 0 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 480 790 0 0 {name=l24 lab=DN}
T {same as C1} 540 810 0 0 0.15 0.15 {}
T {NEUTRALIZATION} 0 1080 0 0 0.3 0.3 {}
T {cross-coupled minimum MIM cancels most of the pair's Miller capacitance} 0 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 1220 0 0 {name=C7 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 1190 0 0 {name=l25 lab=INP}
C {devices/lab_pin.sym} 60 1250 0 0 {name=l26 lab=DN}
T {about one gate-drain overlap of M1} 120 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 1220 0 0 {name=C8 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 1190 0 0 {name=l27 lab=INN}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l28 lab=DP}
T {same as C7} 540 1270 0 0 0.15 0.15 {}
T {OUTPUT CLAMPS} 0 1540 0 0 0.3 0.3 {}
T {CL high holds both outputs at VCM} 0 1575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1680 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 1650 0 0 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 40 1680 0 0 {name=l30 lab=CL}
C {devices/lab_pin.sym} 80 1710 0 0 {name=l31 lab=VCM}
C {devices/lab_pin.sym} 80 1680 0 0 {name=l32 lab=VSS}
T {small: its injection is stored by the next stage} 120 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1680 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 1650 0 0 {name=l33 lab=VCM}
C {devices/lab_pin.sym} 460 1680 0 0 {name=l34 lab=CLB}
C {devices/lab_pin.sym} 500 1710 0 0 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l36 lab=VDDA}
T {conducts near VCM when the NMOS is weak} 540 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1680 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1650 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 880 1680 0 0 {name=l38 lab=CL}
C {devices/lab_pin.sym} 920 1710 0 0 {name=l39 lab=VCM}
C {devices/lab_pin.sym} 920 1680 0 0 {name=l40 lab=VSS}
T {same as M5} 960 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1680 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 1650 0 0 {name=l41 lab=VCM}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l42 lab=CLB}
C {devices/lab_pin.sym} 1340 1710 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 1340 1680 0 0 {name=l44 lab=VDDA}
T {same as M6} 1380 1730 0 0 0.15 0.15 {}
