v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=SB}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=RB}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -300 20 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -300 60 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
T {INPUT BUFFERS} 0 -300 0 0 0.3 0.3 {}
T {the StrongARM outputs see one inverter each, whatever the latch holds, so the last decision cannot bias the next} 0 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -160 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l2 lab=SB}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l3 lab=SI}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l4 lab=VDDA}
T {minimum inverter} 120 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l5 lab=SI}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l6 lab=SB}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l8 lab=VSS}
T {minimum inverter} 540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l10 lab=SI}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l11 lab=SL}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l12 lab=VDDA}
T {restores SB's polarity} 960 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -160 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 -190 0 0 {name=l13 lab=SL}
C {devices/lab_pin.sym} 1300 -160 0 0 {name=l14 lab=SI}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1340 -160 0 0 {name=l16 lab=VSS}
T {restores SB's polarity} 1380 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -160 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1760 -190 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l18 lab=RB}
C {devices/lab_pin.sym} 1760 -130 0 0 {name=l19 lab=RI}
C {devices/lab_pin.sym} 1760 -160 0 0 {name=l20 lab=VDDA}
T {same as M13} 1800 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 70 0 0 {name=l21 lab=RI}
C {devices/lab_pin.sym} 40 100 0 0 {name=l22 lab=RB}
C {devices/lab_pin.sym} 80 130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 80 100 0 0 {name=l24 lab=VSS}
T {same as M14} 120 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 70 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 460 100 0 0 {name=l26 lab=RI}
C {devices/lab_pin.sym} 500 130 0 0 {name=l27 lab=RL}
C {devices/lab_pin.sym} 500 100 0 0 {name=l28 lab=VDDA}
T {same as M15} 540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 70 0 0 {name=l29 lab=RL}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 lab=RI}
C {devices/lab_pin.sym} 920 130 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 100 0 0 {name=l32 lab=VSS}
T {same as M16} 960 150 0 0 0.15 0.15 {}
T {NAND SR LATCH} 0 420 0 0 0.3 0.3 {}
T {SB low sets Q, RB low resets it, both high hold} 0 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 560 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 530 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 40 560 0 0 {name=l34 lab=SL}
C {devices/lab_pin.sym} 80 590 0 0 {name=l35 lab=QI}
C {devices/lab_pin.sym} 80 560 0 0 {name=l36 lab=VDDA}
T {minimum logic device} 120 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 560 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 530 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 460 560 0 0 {name=l38 lab=QBI}
C {devices/lab_pin.sym} 500 590 0 0 {name=l39 lab=QI}
C {devices/lab_pin.sym} 500 560 0 0 {name=l40 lab=VDDA}
T {minimum logic device} 540 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 560 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 530 0 0 {name=l41 lab=QI}
C {devices/lab_pin.sym} 880 560 0 0 {name=l42 lab=SL}
C {devices/lab_pin.sym} 920 590 0 0 {name=l43 lab=SN}
C {devices/lab_pin.sym} 920 560 0 0 {name=l44 lab=VSS}
T {stacked pull-down} 960 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 560 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 530 0 0 {name=l45 lab=SN}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l46 lab=QBI}
C {devices/lab_pin.sym} 1340 590 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1340 560 0 0 {name=l48 lab=VSS}
T {stacked pull-down} 1380 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 560 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1760 530 0 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 1720 560 0 0 {name=l50 lab=RL}
C {devices/lab_pin.sym} 1760 590 0 0 {name=l51 lab=QBI}
C {devices/lab_pin.sym} 1760 560 0 0 {name=l52 lab=VDDA}
T {same as M1} 1800 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 820 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 790 0 0 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 40 820 0 0 {name=l54 lab=QI}
C {devices/lab_pin.sym} 80 850 0 0 {name=l55 lab=QBI}
C {devices/lab_pin.sym} 80 820 0 0 {name=l56 lab=VDDA}
T {same as M2} 120 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 820 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 790 0 0 {name=l57 lab=QBI}
C {devices/lab_pin.sym} 460 820 0 0 {name=l58 lab=RL}
C {devices/lab_pin.sym} 500 850 0 0 {name=l59 lab=RN}
C {devices/lab_pin.sym} 500 820 0 0 {name=l60 lab=VSS}
T {same as M3} 540 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 820 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 790 0 0 {name=l61 lab=RN}
C {devices/lab_pin.sym} 880 820 0 0 {name=l62 lab=QI}
C {devices/lab_pin.sym} 920 850 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 820 0 0 {name=l64 lab=VSS}
T {same as M4} 960 870 0 0 0.15 0.15 {}
T {OUTPUT BUFFER} 0 1140 0 0 0.3 0.3 {}
T {each latch node sees one equal inverter load} 0 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1280 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 40 1280 0 0 {name=l66 lab=QBI}
C {devices/lab_pin.sym} 80 1310 0 0 {name=l67 lab=Q}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l68 lab=VDDA}
T {drives the sequencer input} 120 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1280 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l69 lab=Q}
C {devices/lab_pin.sym} 460 1280 0 0 {name=l70 lab=QBI}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l72 lab=VSS}
T {drives the sequencer input} 540 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1280 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.204p as=0.204p pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 920 1250 0 0 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l74 lab=QI}
C {devices/lab_pin.sym} 920 1310 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l76 lab=VDDA}
T {same as M9} 960 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1280 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1340 1250 0 0 {name=l77 lab=QB}
C {devices/lab_pin.sym} 1300 1280 0 0 {name=l78 lab=QI}
C {devices/lab_pin.sym} 1340 1310 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1340 1280 0 0 {name=l80 lab=VSS}
T {same as M10} 1380 1330 0 0 0.15 0.15 {}
