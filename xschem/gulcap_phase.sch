v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=EVAL}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=RST}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=RSTB}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=CL1}
C {devices/opin.sym} -300 40 0 0 {name=p7 lab=CL1B}
C {devices/opin.sym} -300 80 0 0 {name=p8 lab=CL2}
C {devices/opin.sym} -300 120 0 0 {name=p9 lab=CL2B}
C {devices/opin.sym} -300 160 0 0 {name=p10 lab=CL3}
C {devices/opin.sym} -300 200 0 0 {name=p11 lab=CL3B}
C {devices/opin.sym} -300 240 0 0 {name=p12 lab=SWAP}
C {devices/opin.sym} -300 280 0 0 {name=p13 lab=STROBE}
C {devices/iopin.sym} -300 320 0 0 {name=p14 lab=VDDA}
C {devices/iopin.sym} -300 360 0 0 {name=p15 lab=VSS}
T {EVALUATE GATE} 0 -460 0 0 0.3 0.3 {}
T {GO is high while CLK and EVAL are high and PD is low} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=PDB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=PD}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
T {minimum logic} 50 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=VSS}
T {minimum logic} 50 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l10 lab=GOB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=VDDA}
T {three in parallel} 350 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l14 lab=GOB}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l15 lab=EVAL}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l16 lab=VDDA}
T {three in parallel} 650 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M5 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l18 lab=GOB}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l19 lab=PDB}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l20 lab=VDDA}
T {three in parallel} 950 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.153p as=0.153p pd=1.58u ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l21 lab=GOB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l22 lab=N1}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l24 lab=VSS}
T {three in series} 350 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.153p as=0.153p pd=1.58u ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l25 lab=N1}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l26 lab=N2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l27 lab=EVAL}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l28 lab=VSS}
T {three in series} 350 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.153p as=0.153p pd=1.58u ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l29 lab=N2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l31 lab=PDB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l32 lab=VSS}
T {three in series} 350 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M9 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l34 lab=GO}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l35 lab=GOB}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l36 lab=VDDA}
T {fans out to six gates} 1350 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M10 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l37 lab=GO}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l39 lab=GOB}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l40 lab=VSS}
T {fans out to six gates} 1350 -210 0 0 0.15 0.15 {}
T {RESET RELEASE} 0 260 0 0 0.3 0.3 {}
T {STROBE is an input of the NOR so that RST never closes before the latch clock has fallen} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=M11 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 390 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 20 450 0 0 {name=l42 lab=RP1}
C {devices/lab_pin.sym} -20 420 0 0 {name=l43 lab=PD}
C {devices/lab_pin.sym} 20 420 0 0 {name=l44 lab=VDDA}
T {series three} 50 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M12 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 490 0 0 {name=l45 lab=RP1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l46 lab=RP2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l47 lab=GO}
C {devices/lab_pin.sym} 20 520 0 0 {name=l48 lab=VDDA}
T {series three} 50 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=M13 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 590 0 0 {name=l49 lab=RP2}
C {devices/lab_pin.sym} 20 650 0 0 {name=l50 lab=RSTI}
C {devices/lab_pin.sym} -20 620 0 0 {name=l51 lab=STROBE}
C {devices/lab_pin.sym} 20 620 0 0 {name=l52 lab=VDDA}
T {series three} 50 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=M14 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 390 0 0 {name=l53 lab=RSTI}
C {devices/lab_pin.sym} 320 450 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 280 420 0 0 {name=l55 lab=PD}
C {devices/lab_pin.sym} 320 420 0 0 {name=l56 lab=VSS}
T {minimum logic} 350 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M15 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 390 0 0 {name=l57 lab=RSTI}
C {devices/lab_pin.sym} 620 450 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 580 420 0 0 {name=l59 lab=GO}
C {devices/lab_pin.sym} 620 420 0 0 {name=l60 lab=VSS}
T {minimum logic} 650 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=M16 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 390 0 0 {name=l61 lab=RSTI}
C {devices/lab_pin.sym} 920 450 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 880 420 0 0 {name=l63 lab=STROBE}
C {devices/lab_pin.sym} 920 420 0 0 {name=l64 lab=VSS}
T {minimum logic} 950 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=M17 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l66 lab=RSTB}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l67 lab=RSTI}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l68 lab=VDDA}
T {minimum logic} 1250 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M18 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l69 lab=RSTB}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l71 lab=RSTI}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l72 lab=VSS}
T {minimum logic} 1250 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 420 0 0 {name=M19 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 390 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l74 lab=RST}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l75 lab=RSTB}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l76 lab=VDDA}
T {minimum logic} 1550 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=M20 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l77 lab=RST}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l79 lab=RSTB}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l80 lab=VSS}
T {minimum logic} 1550 510 0 0 0.15 0.15 {}
T {DELAY STAGES} 0 780 0 0 0.3 0.3 {}
T {The long NMOS discharges the MIM load slowly, so each stage delays only the rising edge of GO. The wide PMOS pair returns the stage at once when GO falls.} 0 820 0 0 0.2 0.2 {}
T {Long-channel current falls with temperature while its threshold falls too, which keeps the step within 10 to 40 ns over corners.} 0 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M21 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l82 lab=X1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l83 lab=GO}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDDA}
T {fast return} 50 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M22 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l86 lab=X1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l87 lab=GO}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l88 lab=VDDA}
T {fast return} 50 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M23 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l89 lab=X1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l90 lab=S1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l91 lab=GO}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l92 lab=VSS}
T {minimum logic} 50 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M24 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l93 lab=S1}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l95 lab=GO}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l96 lab=VSS}
T {sets the step} 50 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 40 1450 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 1420 0 0 {name=l97 lab=X1}
C {devices/lab_pin.sym} 40 1480 0 0 {name=l98 lab=VSS}
T {sets the step} 70 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M25 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l100 lab=G1}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l101 lab=X1}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l102 lab=VDDA}
T {minimum logic} 50 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=M26 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l103 lab=G1}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l105 lab=X1}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l106 lab=VSS}
T {minimum logic} 50 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M27 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 970 0 0 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l108 lab=X2}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l109 lab=GO}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l110 lab=VDDA}
T {fast return} 350 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=M28 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l112 lab=X2}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l113 lab=G1}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l114 lab=VDDA}
T {fast return} 350 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M29 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l115 lab=X2}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l116 lab=S2}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l117 lab=GO}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l118 lab=VSS}
T {minimum logic} 350 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=M30 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l119 lab=S2}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l121 lab=G1}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l122 lab=VSS}
T {sets the step} 350 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 1450 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l123 lab=X2}
C {devices/lab_pin.sym} 340 1480 0 0 {name=l124 lab=VSS}
T {sets the step} 370 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=M31 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l126 lab=G2}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l127 lab=X2}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l128 lab=VDDA}
T {minimum logic} 350 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=M32 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l129 lab=G2}
C {devices/lab_pin.sym} 320 1690 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l131 lab=X2}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l132 lab=VSS}
T {minimum logic} 350 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M33 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 970 0 0 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l134 lab=X3}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l135 lab=GO}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l136 lab=VDDA}
T {fast return} 650 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M34 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l138 lab=X3}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l139 lab=G2}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l140 lab=VDDA}
T {fast return} 650 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M35 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l141 lab=X3}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l142 lab=S3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l143 lab=GO}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l144 lab=VSS}
T {minimum logic} 650 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M36 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l145 lab=S3}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l147 lab=G2}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l148 lab=VSS}
T {sets the step} 650 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 1450 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1420 0 0 {name=l149 lab=X3}
C {devices/lab_pin.sym} 640 1480 0 0 {name=l150 lab=VSS}
T {sets the step} 670 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=M37 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l151 lab=VDDA}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l152 lab=G3}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l153 lab=X3}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l154 lab=VDDA}
T {minimum logic} 650 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1660 0 0 {name=M38 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l155 lab=G3}
C {devices/lab_pin.sym} 620 1690 0 0 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l157 lab=X3}
C {devices/lab_pin.sym} 620 1660 0 0 {name=l158 lab=VSS}
T {minimum logic} 650 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M39 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 970 0 0 {name=l159 lab=VDDA}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l160 lab=X4}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l161 lab=GO}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l162 lab=VDDA}
T {fast return} 950 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=M40 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l163 lab=VDDA}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l164 lab=X4}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l165 lab=G3}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l166 lab=VDDA}
T {fast return} 950 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M41 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l167 lab=X4}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l168 lab=S4}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l169 lab=GO}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l170 lab=VSS}
T {minimum logic} 950 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=M42 l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l171 lab=S4}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l173 lab=G3}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l174 lab=VSS}
T {sets the step} 950 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 1450 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1420 0 0 {name=l175 lab=X4}
C {devices/lab_pin.sym} 940 1480 0 0 {name=l176 lab=VSS}
T {sets the step} 970 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=M43 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l177 lab=VDDA}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l178 lab=G4}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l179 lab=X4}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l180 lab=VDDA}
T {minimum logic} 950 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1660 0 0 {name=M44 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l181 lab=G4}
C {devices/lab_pin.sym} 920 1690 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 880 1660 0 0 {name=l183 lab=X4}
C {devices/lab_pin.sym} 920 1660 0 0 {name=l184 lab=VSS}
T {minimum logic} 950 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M45 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l185 lab=VDDA}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l186 lab=X5}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l187 lab=GO}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l188 lab=VDDA}
T {fast return} 1250 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M46 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l189 lab=VDDA}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l190 lab=X5}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l191 lab=G4}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l192 lab=VDDA}
T {fast return} 1250 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M47 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l193 lab=X5}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l194 lab=S5}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l195 lab=GO}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l196 lab=VSS}
T {minimum logic} 1250 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M48 l=15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l197 lab=S5}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l199 lab=G4}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l200 lab=VSS}
T {sets the strobe delay} 1250 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1450 0 0 {name=C5 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1420 0 0 {name=l201 lab=X5}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=l202 lab=VSS}
T {sets the strobe delay} 1270 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=M49 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l203 lab=VDDA}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l204 lab=G5}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l205 lab=X5}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l206 lab=VDDA}
T {minimum logic} 1250 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1660 0 0 {name=M50 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l207 lab=G5}
C {devices/lab_pin.sym} 1220 1690 0 0 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 1180 1660 0 0 {name=l209 lab=X5}
C {devices/lab_pin.sym} 1220 1660 0 0 {name=l210 lab=VSS}
T {minimum logic} 1250 1650 0 0 0.15 0.15 {}
T {CLAMP OUTPUTS} 0 1880 0 0 0.3 0.3 {}
T {clamps are closed while PD is low and their stage has not yet fired} 0 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=M51 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l211 lab=VDDA}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l212 lab=P1}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l213 lab=PD}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l214 lab=VDDA}
T {series pair} 50 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=M52 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l215 lab=P1}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l216 lab=CL1}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l217 lab=G1}
C {devices/lab_pin.sym} 20 2140 0 0 {name=l218 lab=VDDA}
T {series pair} 50 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M53 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l219 lab=CL1}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l220 lab=VSS}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l221 lab=PD}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l222 lab=VSS}
T {minimum logic} 50 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M54 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l223 lab=CL1}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l224 lab=VSS}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l225 lab=G1}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l226 lab=VSS}
T {minimum logic} 50 2330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2460 0 0 {name=M55 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l227 lab=VDDA}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l228 lab=CL1B}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l229 lab=CL1}
C {devices/lab_pin.sym} 20 2460 0 0 {name=l230 lab=VDDA}
T {minimum logic} 50 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=M56 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l231 lab=CL1B}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l232 lab=VSS}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l233 lab=CL1}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l234 lab=VSS}
T {minimum logic} 50 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2040 0 0 {name=M57 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 2010 0 0 {name=l235 lab=VDDA}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l236 lab=P2}
C {devices/lab_pin.sym} 280 2040 0 0 {name=l237 lab=PD}
C {devices/lab_pin.sym} 320 2040 0 0 {name=l238 lab=VDDA}
T {series pair} 350 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2140 0 0 {name=M58 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l239 lab=P2}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l240 lab=CL2}
C {devices/lab_pin.sym} 280 2140 0 0 {name=l241 lab=G2}
C {devices/lab_pin.sym} 320 2140 0 0 {name=l242 lab=VDDA}
T {series pair} 350 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=M59 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 2210 0 0 {name=l243 lab=CL2}
C {devices/lab_pin.sym} 320 2270 0 0 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l245 lab=PD}
C {devices/lab_pin.sym} 320 2240 0 0 {name=l246 lab=VSS}
T {minimum logic} 350 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=M60 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 2310 0 0 {name=l247 lab=CL2}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l249 lab=G2}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l250 lab=VSS}
T {minimum logic} 350 2330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2460 0 0 {name=M61 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l251 lab=VDDA}
C {devices/lab_pin.sym} 320 2490 0 0 {name=l252 lab=CL2B}
C {devices/lab_pin.sym} 280 2460 0 0 {name=l253 lab=CL2}
C {devices/lab_pin.sym} 320 2460 0 0 {name=l254 lab=VDDA}
T {minimum logic} 350 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=M62 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l255 lab=CL2B}
C {devices/lab_pin.sym} 320 2590 0 0 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 280 2560 0 0 {name=l257 lab=CL2}
C {devices/lab_pin.sym} 320 2560 0 0 {name=l258 lab=VSS}
T {minimum logic} 350 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2040 0 0 {name=M63 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 2010 0 0 {name=l259 lab=VDDA}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l260 lab=P3}
C {devices/lab_pin.sym} 580 2040 0 0 {name=l261 lab=PD}
C {devices/lab_pin.sym} 620 2040 0 0 {name=l262 lab=VDDA}
T {series pair} 650 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2140 0 0 {name=M64 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 2110 0 0 {name=l263 lab=P3}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l264 lab=CL3}
C {devices/lab_pin.sym} 580 2140 0 0 {name=l265 lab=G3}
C {devices/lab_pin.sym} 620 2140 0 0 {name=l266 lab=VDDA}
T {series pair} 650 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2240 0 0 {name=M65 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 2210 0 0 {name=l267 lab=CL3}
C {devices/lab_pin.sym} 620 2270 0 0 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 580 2240 0 0 {name=l269 lab=PD}
C {devices/lab_pin.sym} 620 2240 0 0 {name=l270 lab=VSS}
T {minimum logic} 650 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=M66 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l271 lab=CL3}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l272 lab=VSS}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l273 lab=G3}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l274 lab=VSS}
T {minimum logic} 650 2330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2460 0 0 {name=M67 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l275 lab=VDDA}
C {devices/lab_pin.sym} 620 2490 0 0 {name=l276 lab=CL3B}
C {devices/lab_pin.sym} 580 2460 0 0 {name=l277 lab=CL3}
C {devices/lab_pin.sym} 620 2460 0 0 {name=l278 lab=VDDA}
T {minimum logic} 650 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2560 0 0 {name=M68 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 620 2530 0 0 {name=l279 lab=CL3B}
C {devices/lab_pin.sym} 620 2590 0 0 {name=l280 lab=VSS}
C {devices/lab_pin.sym} 580 2560 0 0 {name=l281 lab=CL3}
C {devices/lab_pin.sym} 620 2560 0 0 {name=l282 lab=VSS}
T {minimum logic} 650 2550 0 0 0.15 0.15 {}
T {SWAP AND STROBE BUFFERS} 1000 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2040 0 0 {name=M69 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 2010 0 0 {name=l283 lab=VDDA}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l284 lab=SWAPB}
C {devices/lab_pin.sym} 980 2040 0 0 {name=l285 lab=G4}
C {devices/lab_pin.sym} 1020 2040 0 0 {name=l286 lab=VDDA}
T {minimum logic} 1050 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2140 0 0 {name=M70 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 2110 0 0 {name=l287 lab=SWAPB}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l288 lab=VSS}
C {devices/lab_pin.sym} 980 2140 0 0 {name=l289 lab=G4}
C {devices/lab_pin.sym} 1020 2140 0 0 {name=l290 lab=VSS}
T {minimum logic} 1050 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2040 0 0 {name=M71 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1320 2010 0 0 {name=l291 lab=VDDA}
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l292 lab=SWAP}
C {devices/lab_pin.sym} 1280 2040 0 0 {name=l293 lab=SWAPB}
C {devices/lab_pin.sym} 1320 2040 0 0 {name=l294 lab=VDDA}
T {minimum logic} 1350 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2140 0 0 {name=M72 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1320 2110 0 0 {name=l295 lab=SWAP}
C {devices/lab_pin.sym} 1320 2170 0 0 {name=l296 lab=VSS}
C {devices/lab_pin.sym} 1280 2140 0 0 {name=l297 lab=SWAPB}
C {devices/lab_pin.sym} 1320 2140 0 0 {name=l298 lab=VSS}
T {minimum logic} 1350 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2040 0 0 {name=M73 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 2010 0 0 {name=l299 lab=VDDA}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l300 lab=STROBEB}
C {devices/lab_pin.sym} 1580 2040 0 0 {name=l301 lab=G5}
C {devices/lab_pin.sym} 1620 2040 0 0 {name=l302 lab=VDDA}
T {minimum logic} 1650 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2140 0 0 {name=M74 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 2110 0 0 {name=l303 lab=STROBEB}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l304 lab=VSS}
C {devices/lab_pin.sym} 1580 2140 0 0 {name=l305 lab=G5}
C {devices/lab_pin.sym} 1620 2140 0 0 {name=l306 lab=VSS}
T {minimum logic} 1650 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2040 0 0 {name=M75 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1920 2010 0 0 {name=l307 lab=VDDA}
C {devices/lab_pin.sym} 1920 2070 0 0 {name=l308 lab=STROBE}
C {devices/lab_pin.sym} 1880 2040 0 0 {name=l309 lab=STROBEB}
C {devices/lab_pin.sym} 1920 2040 0 0 {name=l310 lab=VDDA}
T {sharp edge into the latch clock} 1950 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2140 0 0 {name=M76 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1920 2110 0 0 {name=l311 lab=STROBE}
C {devices/lab_pin.sym} 1920 2170 0 0 {name=l312 lab=VSS}
C {devices/lab_pin.sym} 1880 2140 0 0 {name=l313 lab=STROBEB}
C {devices/lab_pin.sym} 1920 2140 0 0 {name=l314 lab=VSS}
T {sharp edge into the latch clock} 1950 2130 0 0 0.15 0.15 {}
