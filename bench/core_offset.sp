Gulcap residual offset of the drawn core after auto-zero

.include ../spice/gulcap_comp.spice
.include ../spice/gulcap_core.spice
.include ../build/bench/core_drive.spice
* The offset is read to a few uV, so the node and current tolerances are tightened to match.
* trtol = 1 takes the truncation error at its estimate (the default overestimates it sevenfold).
.option method=gear abstol=1e-13 vntol=1e-7 trtol=1

* The first sysdv challenge drives the arrays, and its own step is part of each reading, so it cancels
* in the trip point.
.param vcm=0.6 amp=0 part=0
.csparam vdd={vdd}
* The first run ends before the clock's falling edge at 400 ns.
.csparam first_stop=380e-9

* SUPPLY AND VCM
Vdd vdda 0 {vdd}
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 100
* decoupling of the SoC's VCM reference
Ccm vcm 0 2p
Veval eval_s 0 {vdd}
Reval eval_s eval 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k

* CORE
Xcore clk eval pd vcm
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ en_n0 en_n1 en_n2 en_n3 en_n4 en_n5 en_n6 en_n7 en_n8 en_n9 en_n10 en_n11 en_n12 en_n13 en_n14 en_n15
+ en_n16 en_n17 en_n18 en_n19 en_n20 en_n21 en_n22 en_n23 en_n24 en_n25 en_n26 en_n27 en_n28 en_n29 en_n30 en_n31
+ en_n32 en_n33 en_n34 en_n35 en_n36 en_n37 en_n38 en_n39 en_n40 en_n41 en_n42 en_n43 en_n44 en_n45 en_n46 en_n47
+ en_n48 en_n49 en_n50 en_n51 en_n52 en_n53 en_n54 en_n55 en_n56 en_n57 en_n58 en_n59 en_n60 en_n61 en_n62 en_n63
+ d_n0 d_n1 d_n2 d_n3 d_n4 d_n5 d_n6 d_n7 d_n8 d_n9 d_n10 d_n11 d_n12 d_n13 d_n14 d_n15
+ d_n16 d_n17 d_n18 d_n19 d_n20 d_n21 d_n22 d_n23 d_n24 d_n25 d_n26 d_n27 d_n28 d_n29 d_n30 d_n31
+ d_n32 d_n33 d_n34 d_n35 d_n36 d_n37 d_n38 d_n39 d_n40 d_n41 d_n42 d_n43 d_n44 d_n45 d_n46 d_n47
+ d_n48 d_n49 d_n50 d_n51 d_n52 d_n53 d_n54 d_n55 d_n56 d_n57 d_n58 d_n59 d_n60 d_n61 d_n62 d_n63
+ swap dec ta tb vdda 0 gulcap_core
* the sequencer's inputs
Cswap swap 0 5f
Cdec dec 0 5f

* STEP GUARDS
* as in the macro harness: the strobe edge and the StrongARM's decision are taken in short steps
.model strobe_guard gulcap_step_guard vdd={vdd} fine_high=0.75
Nstrobe_guard xcore.xphase.g5 strobe_guard
.model latch_guard gulcap_step_guard vdd={vdd} near_low=0.05 fine_low=0.05 fine_high=0.95
Nlatch_guard_p xcore.xcomp.lp latch_guard
Nlatch_guard_n xcore.xcomp.ln latch_guard
.model approach_guard gulcap_step_guard vdd={vdd} near_low=0.45 fine_low=0.8 fine_high=0.8 near_step=1n
Napproach_guard xcore.xphase.x5 approach_guard

* INPUT STEP AT SWAP
* The step follows SWAP and enters through equal small capacitors on both plates, so only its
* amplitude differs between TA and TB.
Binj inj_s 0 V = {amp} * v(swap) / {vdd}
Rinj inj_s inj 1k
Cinja inj ta 2f
Cinjb 0 tb 2f

* LATCH DRIVE
* FORCE at 1 sets the latch inputs to LATCH_CM +- LATCH/2 through 1 Ohm until 0.3 ns, with the last
* clamp held open, and then leaves them floating on their coupling capacitors, as at a decision. The
* strobe follows at 0.5 ns with the ramp time of the phase generator's own edge. At 0 no source carries
* current.
Vforce force 0 0
Vlatch latch 0 0
Vlatch_cm latch_cm 0 {vcm}
Vlatch_ramp latch_ramp 0 50p
Vlatch_hold latch_hold 0 pwl(0 1 0.3n 1 0.35n 0)
Blatch_strobe latch_strobe 0 V = {vdd} * min(max((time - 0.5n) / v(latch_ramp), 0), 1)
Blatchp 0 xcore.xcomp.o3p I = v(force) * v(latch_hold) * (v(latch_cm) + v(latch)/2 - v(xcore.xcomp.o3p))
Blatchn 0 xcore.xcomp.o3n I = v(force) * v(latch_hold) * (v(latch_cm) - v(latch)/2 - v(xcore.xcomp.o3n))
Blatch_cl3 0 xcore.cl3 I = -v(force) * v(xcore.cl3)
Blatch_cl3b 0 xcore.cl3b I = v(force) * (v(vdda) - v(xcore.cl3b))
Blatch_strobe_drive 0 xcore.strobe I = v(force) * (v(latch_strobe) - v(xcore.strobe))

* PROBES
* The shared control section reads the comparator through these copies, which draw no current.
Ep_o1p p_o1p 0 xcore.xcomp.o1p 0 1
Ep_o1n p_o1n 0 xcore.xcomp.o1n 0 1
Ep_o2p p_o2p 0 xcore.xcomp.o2p 0 1
Ep_o2n p_o2n 0 xcore.xcomp.o2n 0 1
Ep_o3p p_o3p 0 xcore.xcomp.o3p 0 1
Ep_o3n p_o3n 0 xcore.xcomp.o3n 0 1
Ep_lp p_lp 0 xcore.xcomp.lp 0 1
Ep_ln p_ln 0 xcore.xcomp.ln 0 1
Ep_strobe p_strobe 0 xcore.strobe 0 1

.include offset_control.inc
.end
