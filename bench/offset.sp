Gulcap comparator residual offset after auto-zero

.include ../spice/gulcap_comp.spice
* The offset is read to a few uV, so the node and current tolerances are tightened to match.
* trtol = 1 takes the truncation error at its estimate (the default overestimates it sevenfold).
* reltol stays at its default: 1e-4 moved the trip point by less than 0.1 uV and took half as long again.
.option method=gear abstol=1e-13 vntol=1e-7 trtol=1

.param vcm=0.6 amp=0
.param tclk=20n tedge=0.5n tstop=320n
.csparam tstop={tstop}
.csparam first_stop={tstop}
.csparam vdd={vdd}

* SUPPLY AND VCM
Vdd vdda 0 {vdd}
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 100
* decoupling of the SoC's VCM reference
Ccm vcm 0 2p

* PHASES
* CLK is low at the operating point, so the auto-zero has settled before the rising edge at 20 ns.
Vclk clk_s 0 PWL(0 0 {tclk} 0 {tclk+tedge} {vdd})
Rclk clk_s clk 1k
Veval eval_s 0 {vdd}
Reval eval_s eval 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k
Xphase clk eval pd rst rstb cl1 cl1b cl2 cl2b cl3 cl3b swap strobe vdda 0 gulcap_phase

* STROBE STEP GUARDS
* A long time step across the strobe edge let Newton diverge in the StrongARM to NaN, from which no
* shorter retry recovered. The guards bound the step across the strobe edge and while the StrongARM
* decides (see the macro harness), and draw no current.
.model strobe_guard gulcap_step_guard vdd={vdd} fine_high=0.75
Nstrobe_guard xphase.g5 strobe_guard
.model latch_guard gulcap_step_guard vdd={vdd} near_low=0.05 fine_low=0.05 fine_high=0.95
Nlatch_guard_p xcomp.lp latch_guard
Nlatch_guard_n xcomp.ln latch_guard
Xswapload swap 0 cparasitic C=5f

* INPUT STEP AT SWAP
* The step follows SWAP and enters through equal small capacitors on both plates, so only its
* amplitude differs between TA and TB.
Binj inj_s 0 V = {amp} * v(swap) / {vdd}
Rinj inj_s inj 1k
Cinja inj ta 2f
Cinjb 0 tb 2f

* TOP PLATES
Xrsta ta vcm rst rstb pd vdda 0 gulcap_tgrst
Xrstb tb vcm rst rstb pd vdda 0 gulcap_tgrst
Xloada ta 0 plate
Xloadb tb 0 plate

* COMPARATOR
Xcomp ta tb vcm cl1 cl1b cl2 cl2b cl3 cl3b strobe pd dec vdda 0 gulcap_comp
Xload dec 0 cparasitic C=5f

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
Blatchp 0 xcomp.o3p I = v(force) * v(latch_hold) * (v(latch_cm) + v(latch)/2 - v(xcomp.o3p))
Blatchn 0 xcomp.o3n I = v(force) * v(latch_hold) * (v(latch_cm) - v(latch)/2 - v(xcomp.o3n))
Blatch_cl3 0 cl3 I = -v(force) * v(cl3)
Blatch_cl3b 0 cl3b I = v(force) * (v(vdda) - v(cl3b))
Blatch_strobe_drive 0 strobe I = v(force) * (v(latch_strobe) - v(strobe))

* ARRAY TOP-PLATE LOAD
.subckt plate TOP VSS
* driven units
XD0 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD1 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD2 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD3 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD4 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD5 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD6 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD7 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD8 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD9 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD10 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD11 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD12 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD13 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD14 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD15 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
* floating units, with the off driver as a leakage path
XF0 TOP B0 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB0 B0 VSS cparasitic C=1.3f
RB0 B0 VSS 1T
XF1 TOP B1 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB1 B1 VSS cparasitic C=1.3f
RB1 B1 VSS 1T
XF2 TOP B2 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB2 B2 VSS cparasitic C=1.3f
RB2 B2 VSS 1T
XF3 TOP B3 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB3 B3 VSS cparasitic C=1.3f
RB3 B3 VSS 1T
XF4 TOP B4 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB4 B4 VSS cparasitic C=1.3f
RB4 B4 VSS 1T
XF5 TOP B5 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB5 B5 VSS cparasitic C=1.3f
RB5 B5 VSS 1T
XF6 TOP B6 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB6 B6 VSS cparasitic C=1.3f
RB6 B6 VSS 1T
XF7 TOP B7 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB7 B7 VSS cparasitic C=1.3f
RB7 B7 VSS 1T
XF8 TOP B8 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB8 B8 VSS cparasitic C=1.3f
RB8 B8 VSS 1T
XF9 TOP B9 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB9 B9 VSS cparasitic C=1.3f
RB9 B9 VSS 1T
XF10 TOP B10 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB10 B10 VSS cparasitic C=1.3f
RB10 B10 VSS 1T
XF11 TOP B11 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB11 B11 VSS cparasitic C=1.3f
RB11 B11 VSS 1T
XF12 TOP B12 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB12 B12 VSS cparasitic C=1.3f
RB12 B12 VSS 1T
XF13 TOP B13 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB13 B13 VSS cparasitic C=1.3f
RB13 B13 VSS 1T
XF14 TOP B14 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB14 B14 VSS cparasitic C=1.3f
RB14 B14 VSS 1T
XF15 TOP B15 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB15 B15 VSS cparasitic C=1.3f
RB15 B15 VSS 1T
XF16 TOP B16 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB16 B16 VSS cparasitic C=1.3f
RB16 B16 VSS 1T
XF17 TOP B17 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB17 B17 VSS cparasitic C=1.3f
RB17 B17 VSS 1T
XF18 TOP B18 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB18 B18 VSS cparasitic C=1.3f
RB18 B18 VSS 1T
XF19 TOP B19 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB19 B19 VSS cparasitic C=1.3f
RB19 B19 VSS 1T
XF20 TOP B20 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB20 B20 VSS cparasitic C=1.3f
RB20 B20 VSS 1T
XF21 TOP B21 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB21 B21 VSS cparasitic C=1.3f
RB21 B21 VSS 1T
XF22 TOP B22 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB22 B22 VSS cparasitic C=1.3f
RB22 B22 VSS 1T
XF23 TOP B23 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB23 B23 VSS cparasitic C=1.3f
RB23 B23 VSS 1T
XF24 TOP B24 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB24 B24 VSS cparasitic C=1.3f
RB24 B24 VSS 1T
XF25 TOP B25 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB25 B25 VSS cparasitic C=1.3f
RB25 B25 VSS 1T
XF26 TOP B26 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB26 B26 VSS cparasitic C=1.3f
RB26 B26 VSS 1T
XF27 TOP B27 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB27 B27 VSS cparasitic C=1.3f
RB27 B27 VSS 1T
XF28 TOP B28 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB28 B28 VSS cparasitic C=1.3f
RB28 B28 VSS 1T
XF29 TOP B29 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB29 B29 VSS cparasitic C=1.3f
RB29 B29 VSS 1T
XF30 TOP B30 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB30 B30 VSS cparasitic C=1.3f
RB30 B30 VSS 1T
XF31 TOP B31 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB31 B31 VSS cparasitic C=1.3f
RB31 B31 VSS 1T
XF32 TOP B32 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB32 B32 VSS cparasitic C=1.3f
RB32 B32 VSS 1T
XF33 TOP B33 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB33 B33 VSS cparasitic C=1.3f
RB33 B33 VSS 1T
XF34 TOP B34 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB34 B34 VSS cparasitic C=1.3f
RB34 B34 VSS 1T
XF35 TOP B35 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB35 B35 VSS cparasitic C=1.3f
RB35 B35 VSS 1T
XF36 TOP B36 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB36 B36 VSS cparasitic C=1.3f
RB36 B36 VSS 1T
XF37 TOP B37 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB37 B37 VSS cparasitic C=1.3f
RB37 B37 VSS 1T
XF38 TOP B38 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB38 B38 VSS cparasitic C=1.3f
RB38 B38 VSS 1T
XF39 TOP B39 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB39 B39 VSS cparasitic C=1.3f
RB39 B39 VSS 1T
XF40 TOP B40 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB40 B40 VSS cparasitic C=1.3f
RB40 B40 VSS 1T
XF41 TOP B41 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB41 B41 VSS cparasitic C=1.3f
RB41 B41 VSS 1T
XF42 TOP B42 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB42 B42 VSS cparasitic C=1.3f
RB42 B42 VSS 1T
XF43 TOP B43 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB43 B43 VSS cparasitic C=1.3f
RB43 B43 VSS 1T
XF44 TOP B44 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB44 B44 VSS cparasitic C=1.3f
RB44 B44 VSS 1T
XF45 TOP B45 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB45 B45 VSS cparasitic C=1.3f
RB45 B45 VSS 1T
XF46 TOP B46 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB46 B46 VSS cparasitic C=1.3f
RB46 B46 VSS 1T
XF47 TOP B47 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB47 B47 VSS cparasitic C=1.3f
RB47 B47 VSS 1T
* comb
XW TOP VSS cparasitic C=4f
.ends plate

* PROBES
* The shared control section reads the comparator through these copies, which draw no current.
Ep_o1p p_o1p 0 xcomp.o1p 0 1
Ep_o1n p_o1n 0 xcomp.o1n 0 1
Ep_o2p p_o2p 0 xcomp.o2p 0 1
Ep_o2n p_o2n 0 xcomp.o2n 0 1
Ep_o3p p_o3p 0 xcomp.o3p 0 1
Ep_o3n p_o3n 0 xcomp.o3n 0 1
Ep_lp p_lp 0 xcomp.lp 0 1
Ep_ln p_ln 0 xcomp.ln 0 1
Ep_strobe p_strobe 0 strobe 0 1

.include offset_control.inc
.end
