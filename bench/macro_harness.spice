.include ../spice/gulcap_array.spice
.include ../spice/gulcap_comp.spice
.include ../spice/gulcap_core.spice

* Trapezoidal integration rang in the latches and flipped a decision, so the decks use gear.
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCE
* The supplies ramp up at power-on and the decks start from zero with uic, because the operating point of
* a macro whose plates float has no unique solution.
VDDA vdda 0 pwl(0 0 50n {vdd})
VDDD vddd 0 pwl(0 0 50n {vdd})
VCM vcm_src 0 {vcm}
RCM vcm_src vcm 200
* decoupling of the SoC's VCM reference
CCM vcm 0 2p
VHI hi 0 {vdd}

* MACRO
xmacro clk eval pd vcm
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15
+ dr16 dr17 dr18 dr19 dr20 dr21 dr22 dr23 dr24 dr25 dr26 dr27 dr28 dr29 dr30 dr31
+ dr32 dr33 dr34 dr35 dr36 dr37 dr38 dr39 dr40 dr41 dr42 dr43 dr44 dr45 dr46 dr47
+ dr48 dr49 dr50 dr51 dr52 dr53 dr54 dr55 dr56 dr57 dr58 dr59 dr60 dr61 dr62 dr63
+ swap dec ta tb vdda 0 gulcap_core

* SEQUENCER
* Nodes are listed from in[134] down to in[0] and from out[138] down to out[0], as the wrapper declares them.
* The deck bridges its challenge onto d_g0..d_g63 and d_v0..d_v63.
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5f t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gulcap_seq_cosim.vvp"] delay=100p queue_size=256
abridge_ctl [clk rst_n pd start enrol swap dec] [d_clk d_rst_n d_pd d_start d_enrol d_swap d_dec] bridge_in
aseq [
+ d_v63 d_v62 d_v61 d_v60 d_v59 d_v58 d_v57 d_v56 d_v55 d_v54 d_v53 d_v52 d_v51 d_v50 d_v49 d_v48
+ d_v47 d_v46 d_v45 d_v44 d_v43 d_v42 d_v41 d_v40 d_v39 d_v38 d_v37 d_v36 d_v35 d_v34 d_v33 d_v32
+ d_v31 d_v30 d_v29 d_v28 d_v27 d_v26 d_v25 d_v24 d_v23 d_v22 d_v21 d_v20 d_v19 d_v18 d_v17 d_v16
+ d_v15 d_v14 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0
+ d_g63 d_g62 d_g61 d_g60 d_g59 d_g58 d_g57 d_g56 d_g55 d_g54 d_g53 d_g52 d_g51 d_g50 d_g49 d_g48
+ d_g47 d_g46 d_g45 d_g44 d_g43 d_g42 d_g41 d_g40 d_g39 d_g38 d_g37 d_g36 d_g35 d_g34 d_g33 d_g32
+ d_g31 d_g30 d_g29 d_g28 d_g27 d_g26 d_g25 d_g24 d_g23 d_g22 d_g21 d_g20 d_g19 d_g18 d_g17 d_g16
+ d_g15 d_g14 d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_dec d_swap d_enrol d_start d_pd d_rst_n d_clk ] [
+ d_stable d_bit d_count3 d_count2 d_count1 d_count0 d_err d_done d_busy d_ready d_eval
+ d_dr63 d_dr62 d_dr61 d_dr60 d_dr59 d_dr58 d_dr57 d_dr56 d_dr55 d_dr54 d_dr53 d_dr52 d_dr51 d_dr50 d_dr49 d_dr48
+ d_dr47 d_dr46 d_dr45 d_dr44 d_dr43 d_dr42 d_dr41 d_dr40 d_dr39 d_dr38 d_dr37 d_dr36 d_dr35 d_dr34 d_dr33 d_dr32
+ d_dr31 d_dr30 d_dr29 d_dr28 d_dr27 d_dr26 d_dr25 d_dr24 d_dr23 d_dr22 d_dr21 d_dr20 d_dr19 d_dr18 d_dr17 d_dr16
+ d_dr15 d_dr14 d_dr13 d_dr12 d_dr11 d_dr10 d_dr9 d_dr8 d_dr7 d_dr6 d_dr5 d_dr4 d_dr3 d_dr2 d_dr1 d_dr0
+ d_en63 d_en62 d_en61 d_en60 d_en59 d_en58 d_en57 d_en56 d_en55 d_en54 d_en53 d_en52 d_en51 d_en50 d_en49 d_en48
+ d_en47 d_en46 d_en45 d_en44 d_en43 d_en42 d_en41 d_en40 d_en39 d_en38 d_en37 d_en36 d_en35 d_en34 d_en33 d_en32
+ d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16
+ d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ ] sequencer

* SEQUENCER OUTPUTS
abridge_status [d_stable d_bit d_count3 d_count2 d_count1 d_count0 d_err d_done d_busy d_ready] [stable bit count3 count2 count1 count0 err done busy ready] bridge_out
abridge_drive [d_eval
+ d_dr63 d_dr62 d_dr61 d_dr60 d_dr59 d_dr58 d_dr57 d_dr56 d_dr55 d_dr54 d_dr53 d_dr52 d_dr51 d_dr50 d_dr49 d_dr48
+ d_dr47 d_dr46 d_dr45 d_dr44 d_dr43 d_dr42 d_dr41 d_dr40 d_dr39 d_dr38 d_dr37 d_dr36 d_dr35 d_dr34 d_dr33 d_dr32
+ d_dr31 d_dr30 d_dr29 d_dr28 d_dr27 d_dr26 d_dr25 d_dr24 d_dr23 d_dr22 d_dr21 d_dr20 d_dr19 d_dr18 d_dr17 d_dr16
+ d_dr15 d_dr14 d_dr13 d_dr12 d_dr11 d_dr10 d_dr9 d_dr8 d_dr7 d_dr6 d_dr5 d_dr4 d_dr3 d_dr2 d_dr1 d_dr0
+ d_en63 d_en62 d_en61 d_en60 d_en59 d_en58 d_en57 d_en56 d_en55 d_en54 d_en53 d_en52 d_en51 d_en50 d_en49 d_en48
+ d_en47 d_en46 d_en45 d_en44 d_en43 d_en42 d_en41 d_en40 d_en39 d_en38 d_en37 d_en36 d_en35 d_en34 d_en33 d_en32
+ d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16
+ d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ ] [eval_s
+ drs63 drs62 drs61 drs60 drs59 drs58 drs57 drs56 drs55 drs54 drs53 drs52 drs51 drs50 drs49 drs48
+ drs47 drs46 drs45 drs44 drs43 drs42 drs41 drs40 drs39 drs38 drs37 drs36 drs35 drs34 drs33 drs32
+ drs31 drs30 drs29 drs28 drs27 drs26 drs25 drs24 drs23 drs22 drs21 drs20 drs19 drs18 drs17 drs16
+ drs15 drs14 drs13 drs12 drs11 drs10 drs9 drs8 drs7 drs6 drs5 drs4 drs3 drs2 drs1 drs0
+ ens63 ens62 ens61 ens60 ens59 ens58 ens57 ens56 ens55 ens54 ens53 ens52 ens51 ens50 ens49 ens48
+ ens47 ens46 ens45 ens44 ens43 ens42 ens41 ens40 ens39 ens38 ens37 ens36 ens35 ens34 ens33 ens32
+ ens31 ens30 ens29 ens28 ens27 ens26 ens25 ens24 ens23 ens22 ens21 ens20 ens19 ens18 ens17 ens16
+ ens15 ens14 ens13 ens12 ens11 ens10 ens9 ens8 ens7 ens6 ens5 ens4 ens3 ens2 ens1 ens0
+ ] bridge_out
* output drive of the logic block, about that of a small standard cell
Reval eval_s eval 2k
Ren0 ens0 en0 2k
Rdr0 drs0 dr0 2k
Ren1 ens1 en1 2k
Rdr1 drs1 dr1 2k
Ren2 ens2 en2 2k
Rdr2 drs2 dr2 2k
Ren3 ens3 en3 2k
Rdr3 drs3 dr3 2k
Ren4 ens4 en4 2k
Rdr4 drs4 dr4 2k
Ren5 ens5 en5 2k
Rdr5 drs5 dr5 2k
Ren6 ens6 en6 2k
Rdr6 drs6 dr6 2k
Ren7 ens7 en7 2k
Rdr7 drs7 dr7 2k
Ren8 ens8 en8 2k
Rdr8 drs8 dr8 2k
Ren9 ens9 en9 2k
Rdr9 drs9 dr9 2k
Ren10 ens10 en10 2k
Rdr10 drs10 dr10 2k
Ren11 ens11 en11 2k
Rdr11 drs11 dr11 2k
Ren12 ens12 en12 2k
Rdr12 drs12 dr12 2k
Ren13 ens13 en13 2k
Rdr13 drs13 dr13 2k
Ren14 ens14 en14 2k
Rdr14 drs14 dr14 2k
Ren15 ens15 en15 2k
Rdr15 drs15 dr15 2k
Ren16 ens16 en16 2k
Rdr16 drs16 dr16 2k
Ren17 ens17 en17 2k
Rdr17 drs17 dr17 2k
Ren18 ens18 en18 2k
Rdr18 drs18 dr18 2k
Ren19 ens19 en19 2k
Rdr19 drs19 dr19 2k
Ren20 ens20 en20 2k
Rdr20 drs20 dr20 2k
Ren21 ens21 en21 2k
Rdr21 drs21 dr21 2k
Ren22 ens22 en22 2k
Rdr22 drs22 dr22 2k
Ren23 ens23 en23 2k
Rdr23 drs23 dr23 2k
Ren24 ens24 en24 2k
Rdr24 drs24 dr24 2k
Ren25 ens25 en25 2k
Rdr25 drs25 dr25 2k
Ren26 ens26 en26 2k
Rdr26 drs26 dr26 2k
Ren27 ens27 en27 2k
Rdr27 drs27 dr27 2k
Ren28 ens28 en28 2k
Rdr28 drs28 dr28 2k
Ren29 ens29 en29 2k
Rdr29 drs29 dr29 2k
Ren30 ens30 en30 2k
Rdr30 drs30 dr30 2k
Ren31 ens31 en31 2k
Rdr31 drs31 dr31 2k
Ren32 ens32 en32 2k
Rdr32 drs32 dr32 2k
Ren33 ens33 en33 2k
Rdr33 drs33 dr33 2k
Ren34 ens34 en34 2k
Rdr34 drs34 dr34 2k
Ren35 ens35 en35 2k
Rdr35 drs35 dr35 2k
Ren36 ens36 en36 2k
Rdr36 drs36 dr36 2k
Ren37 ens37 en37 2k
Rdr37 drs37 dr37 2k
Ren38 ens38 en38 2k
Rdr38 drs38 dr38 2k
Ren39 ens39 en39 2k
Rdr39 drs39 dr39 2k
Ren40 ens40 en40 2k
Rdr40 drs40 dr40 2k
Ren41 ens41 en41 2k
Rdr41 drs41 dr41 2k
Ren42 ens42 en42 2k
Rdr42 drs42 dr42 2k
Ren43 ens43 en43 2k
Rdr43 drs43 dr43 2k
Ren44 ens44 en44 2k
Rdr44 drs44 dr44 2k
Ren45 ens45 en45 2k
Rdr45 drs45 dr45 2k
Ren46 ens46 en46 2k
Rdr46 drs46 dr46 2k
Ren47 ens47 en47 2k
Rdr47 drs47 dr47 2k
Ren48 ens48 en48 2k
Rdr48 drs48 dr48 2k
Ren49 ens49 en49 2k
Rdr49 drs49 dr49 2k
Ren50 ens50 en50 2k
Rdr50 drs50 dr50 2k
Ren51 ens51 en51 2k
Rdr51 drs51 dr51 2k
Ren52 ens52 en52 2k
Rdr52 drs52 dr52 2k
Ren53 ens53 en53 2k
Rdr53 drs53 dr53 2k
Ren54 ens54 en54 2k
Rdr54 drs54 dr54 2k
Ren55 ens55 en55 2k
Rdr55 drs55 dr55 2k
Ren56 ens56 en56 2k
Rdr56 drs56 dr56 2k
Ren57 ens57 en57 2k
Rdr57 drs57 dr57 2k
Ren58 ens58 en58 2k
Rdr58 drs58 dr58 2k
Ren59 ens59 en59 2k
Rdr59 drs59 dr59 2k
Ren60 ens60 en60 2k
Rdr60 drs60 dr60 2k
Ren61 ens61 en61 2k
Rdr61 drs61 dr61 2k
Ren62 ens62 en62 2k
Rdr62 drs62 dr62 2k
Ren63 ens63 en63 2k
Rdr63 drs63 dr63 2k
