v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNIT CAPACITOR} 0 -320 0 0 0.3 0.3 {}
T {1.15 um square: 2.17 fF, above the 1.30 um2 MIM minimum} 0 -280 0 0 0.2 0.2 {}
T {TRI-STATE DRIVER} 400 -320 0 0 0.3 0.3 {}
T {An inverter on D_N drives DRV, and a transmission gate on EN and EN_N passes DRV to the bottom plate.} 400 -280 0 0 0.2 0.2 {}
T {While the plate floats, D_N is high and M4 holds DRV at VSS, so neither gate device sees a drain-source voltage and the plate stays at VSS at 105 C. Minimum length leaks least in this process.} 400 -250 0 0 0.2 0.2 {}
T {0.3/0.13: pulls DRV up within a few ns} 460 -170 0 0 0.15 0.15 {}
T {0.3/0.13: passes the high level, off while floating} 460 -60 0 0 0.15 0.15 {}
T {0.15/0.13: passes the low level, off while floating} 460 110 0 0 0.15 0.15 {}
T {0.15/0.13: pulls DRV down, and holds it at VSS while the plate floats} 460 220 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=TOP}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=EN_N}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=D_N}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 0 0 0 {name=C1 model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -70 0 0 {name=M2 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 210 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 40 30 0 0 {name=l2 lab=BOT}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l4 lab=D_N}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l5 lab=DRV}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l7 lab=DRV}
C {devices/lab_pin.sym} 380 -70 0 0 {name=l8 lab=EN_N}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l9 lab=BOT}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 420 70 0 0 {name=l11 lab=BOT}
C {devices/lab_pin.sym} 380 100 0 0 {name=l12 lab=EN}
C {devices/lab_pin.sym} 420 130 0 0 {name=l13 lab=DRV}
C {devices/lab_pin.sym} 420 100 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 180 0 0 {name=l15 lab=DRV}
C {devices/lab_pin.sym} 380 210 0 0 {name=l16 lab=D_N}
C {devices/lab_pin.sym} 420 240 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 420 210 0 0 {name=l18 lab=VSS}
