.include ../spice/gulcap_comp.spice
.include ../spice/gulcap_core.spice

* Trapezoidal integration rang in the latches and flipped a decision, so the decks use gear.
* ngspice already sets trtol = 1 for a deck with XSPICE devices. reltol stays at its default: at tt
* 1e-4 changed no step of the function run by more than 0.1 uV nor its delays, and took 307 s of CPU
* time against 187 s.
.option method=gear trtol=1

* STROBE STEP GUARDS
* A time step of about 1 ns that takes in the strobe edge makes Newton diverge in the StrongARM, whose
* MOS model has no voltage limiting, until the iterate is NaN. ngspice retries the shorter step from that
* iterate, so every retry fails down to "Timestep too small". The first guard bounds the step to 25 ps
* while the input of the strobe buffer, G5, crosses from 0.35 to 0.75 VDD, which takes in the strobe
* edge, and to 200 ps on the approach. The latch guards hold 25 ps while either StrongARM output is
* between 0.05 and 0.95 VDD, so a late decision is covered as well; they start after the supply ramp,
* through which the outputs follow VDDA. No guard carries current.
.model strobe_guard gulcap_step_guard vdd={vdd} fine_high=0.75
Nstrobe_guard xmacro.xphase.g5 strobe_guard
.model latch_guard gulcap_step_guard vdd={vdd} near_low=0.05 fine_low=0.05 fine_high=0.95 after=0.2u
Nlatch_guard_p xmacro.xcomp.lp latch_guard
Nlatch_guard_n xmacro.xcomp.ln latch_guard
* G5 rises about tenfold in 10 ns as X5, the last delay node, falls through the inverter's threshold,
* so a 10 ns step can leap from below the approach window over the whole edge (ss, 1.32 V, -40 C). A
* second guard bounds the step to 1 ns while X5 falls from 0.8 to 0.45 VDD, which leads G5 into its
* windows.
.model approach_guard gulcap_step_guard vdd={vdd} near_low=0.45 fine_low=0.8 fine_high=0.8 near_step=1n
Napproach_guard xmacro.xphase.x5 approach_guard

* SUPPLIES AND REFERENCE
* The supplies ramp up at power-on and the decks start from zero with uic, because the operating point of
* a macro whose plates float has no unique solution.
VDDA vdda 0 pwl(0 0 50n {vdd})
VDDD vddd 0 pwl(0 0 50n {vdd})
VCM vcm_src 0 {vcm}
RCM vcm_src vcm 200
* decoupling of the SoC's VCM reference
CCM vcm 0 2p

* MACRO
xmacro clk eval pd vcm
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

* SEQUENCER
* The sequencer is verilated into a library that runs in ngspice's own thread. The deck that includes
* this harness names that library in its .model sequencer card, since each library holds the challenge
* of its bench as a constant (bench/cosim/challenge_*.vh). Nodes are listed from in[6] down to in[0] and
* from out[202] down to out[0], the order of the built shim's ports, which the build checks.
* ngspice-45 keeps every token of an A-device card in a static table of 512 entries, twice over, and
* writes past its end into the front end's own data when a card is longer (doc/robustness.md). So no
* card here carries more than 250 tokens, which the build checks, and the drive bridges are split.
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5f t_rise=200p t_fall=200p)
abridge_ctl [clk rst_n pd start enrol swap dec] [d_clk d_rst_n d_pd d_start d_enrol d_swap d_dec] bridge_in
aseq [d_dec d_swap d_enrol d_start d_pd d_rst_n d_clk] [
+ d_stable d_bit d_count3 d_count2 d_count1 d_count0 d_err d_done d_busy d_ready d_eval
+ d_en_n63 d_en_n62 d_en_n61 d_en_n60 d_en_n59 d_en_n58 d_en_n57 d_en_n56 d_en_n55 d_en_n54 d_en_n53 d_en_n52 d_en_n51 d_en_n50 d_en_n49 d_en_n48
+ d_en_n47 d_en_n46 d_en_n45 d_en_n44 d_en_n43 d_en_n42 d_en_n41 d_en_n40 d_en_n39 d_en_n38 d_en_n37 d_en_n36 d_en_n35 d_en_n34 d_en_n33 d_en_n32
+ d_en_n31 d_en_n30 d_en_n29 d_en_n28 d_en_n27 d_en_n26 d_en_n25 d_en_n24 d_en_n23 d_en_n22 d_en_n21 d_en_n20 d_en_n19 d_en_n18 d_en_n17 d_en_n16
+ d_en_n15 d_en_n14 d_en_n13 d_en_n12 d_en_n11 d_en_n10 d_en_n9 d_en_n8 d_en_n7 d_en_n6 d_en_n5 d_en_n4 d_en_n3 d_en_n2 d_en_n1 d_en_n0
+ d_d_n63 d_d_n62 d_d_n61 d_d_n60 d_d_n59 d_d_n58 d_d_n57 d_d_n56 d_d_n55 d_d_n54 d_d_n53 d_d_n52 d_d_n51 d_d_n50 d_d_n49 d_d_n48
+ d_d_n47 d_d_n46 d_d_n45 d_d_n44 d_d_n43 d_d_n42 d_d_n41 d_d_n40 d_d_n39 d_d_n38 d_d_n37 d_d_n36 d_d_n35 d_d_n34 d_d_n33 d_d_n32
+ d_d_n31 d_d_n30 d_d_n29 d_d_n28 d_d_n27 d_d_n26 d_d_n25 d_d_n24 d_d_n23 d_d_n22 d_d_n21 d_d_n20 d_d_n19 d_d_n18 d_d_n17 d_d_n16
+ d_d_n15 d_d_n14 d_d_n13 d_d_n12 d_d_n11 d_d_n10 d_d_n9 d_d_n8 d_d_n7 d_d_n6 d_d_n5 d_d_n4 d_d_n3 d_d_n2 d_d_n1 d_d_n0
+ d_en63 d_en62 d_en61 d_en60 d_en59 d_en58 d_en57 d_en56 d_en55 d_en54 d_en53 d_en52 d_en51 d_en50 d_en49 d_en48
+ d_en47 d_en46 d_en45 d_en44 d_en43 d_en42 d_en41 d_en40 d_en39 d_en38 d_en37 d_en36 d_en35 d_en34 d_en33 d_en32
+ d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16
+ d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ ] sequencer

* SEQUENCER OUTPUTS
abridge_status [d_stable d_bit d_count3 d_count2 d_count1 d_count0 d_err d_done d_busy d_ready] [stable bit count3 count2 count1 count0 err done busy ready] bridge_out
abridge_en_n [
+ d_en_n63 d_en_n62 d_en_n61 d_en_n60 d_en_n59 d_en_n58 d_en_n57 d_en_n56 d_en_n55 d_en_n54 d_en_n53 d_en_n52 d_en_n51 d_en_n50 d_en_n49 d_en_n48
+ d_en_n47 d_en_n46 d_en_n45 d_en_n44 d_en_n43 d_en_n42 d_en_n41 d_en_n40 d_en_n39 d_en_n38 d_en_n37 d_en_n36 d_en_n35 d_en_n34 d_en_n33 d_en_n32
+ d_en_n31 d_en_n30 d_en_n29 d_en_n28 d_en_n27 d_en_n26 d_en_n25 d_en_n24 d_en_n23 d_en_n22 d_en_n21 d_en_n20 d_en_n19 d_en_n18 d_en_n17 d_en_n16
+ d_en_n15 d_en_n14 d_en_n13 d_en_n12 d_en_n11 d_en_n10 d_en_n9 d_en_n8 d_en_n7 d_en_n6 d_en_n5 d_en_n4 d_en_n3 d_en_n2 d_en_n1 d_en_n0
+ ] [
+ en_ns63 en_ns62 en_ns61 en_ns60 en_ns59 en_ns58 en_ns57 en_ns56 en_ns55 en_ns54 en_ns53 en_ns52 en_ns51 en_ns50 en_ns49 en_ns48
+ en_ns47 en_ns46 en_ns45 en_ns44 en_ns43 en_ns42 en_ns41 en_ns40 en_ns39 en_ns38 en_ns37 en_ns36 en_ns35 en_ns34 en_ns33 en_ns32
+ en_ns31 en_ns30 en_ns29 en_ns28 en_ns27 en_ns26 en_ns25 en_ns24 en_ns23 en_ns22 en_ns21 en_ns20 en_ns19 en_ns18 en_ns17 en_ns16
+ en_ns15 en_ns14 en_ns13 en_ns12 en_ns11 en_ns10 en_ns9 en_ns8 en_ns7 en_ns6 en_ns5 en_ns4 en_ns3 en_ns2 en_ns1 en_ns0
+ ] bridge_out
abridge_d_n [
+ d_d_n63 d_d_n62 d_d_n61 d_d_n60 d_d_n59 d_d_n58 d_d_n57 d_d_n56 d_d_n55 d_d_n54 d_d_n53 d_d_n52 d_d_n51 d_d_n50 d_d_n49 d_d_n48
+ d_d_n47 d_d_n46 d_d_n45 d_d_n44 d_d_n43 d_d_n42 d_d_n41 d_d_n40 d_d_n39 d_d_n38 d_d_n37 d_d_n36 d_d_n35 d_d_n34 d_d_n33 d_d_n32
+ d_d_n31 d_d_n30 d_d_n29 d_d_n28 d_d_n27 d_d_n26 d_d_n25 d_d_n24 d_d_n23 d_d_n22 d_d_n21 d_d_n20 d_d_n19 d_d_n18 d_d_n17 d_d_n16
+ d_d_n15 d_d_n14 d_d_n13 d_d_n12 d_d_n11 d_d_n10 d_d_n9 d_d_n8 d_d_n7 d_d_n6 d_d_n5 d_d_n4 d_d_n3 d_d_n2 d_d_n1 d_d_n0
+ ] [
+ d_ns63 d_ns62 d_ns61 d_ns60 d_ns59 d_ns58 d_ns57 d_ns56 d_ns55 d_ns54 d_ns53 d_ns52 d_ns51 d_ns50 d_ns49 d_ns48
+ d_ns47 d_ns46 d_ns45 d_ns44 d_ns43 d_ns42 d_ns41 d_ns40 d_ns39 d_ns38 d_ns37 d_ns36 d_ns35 d_ns34 d_ns33 d_ns32
+ d_ns31 d_ns30 d_ns29 d_ns28 d_ns27 d_ns26 d_ns25 d_ns24 d_ns23 d_ns22 d_ns21 d_ns20 d_ns19 d_ns18 d_ns17 d_ns16
+ d_ns15 d_ns14 d_ns13 d_ns12 d_ns11 d_ns10 d_ns9 d_ns8 d_ns7 d_ns6 d_ns5 d_ns4 d_ns3 d_ns2 d_ns1 d_ns0
+ ] bridge_out
abridge_en [d_eval
+ d_en63 d_en62 d_en61 d_en60 d_en59 d_en58 d_en57 d_en56 d_en55 d_en54 d_en53 d_en52 d_en51 d_en50 d_en49 d_en48
+ d_en47 d_en46 d_en45 d_en44 d_en43 d_en42 d_en41 d_en40 d_en39 d_en38 d_en37 d_en36 d_en35 d_en34 d_en33 d_en32
+ d_en31 d_en30 d_en29 d_en28 d_en27 d_en26 d_en25 d_en24 d_en23 d_en22 d_en21 d_en20 d_en19 d_en18 d_en17 d_en16
+ d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ ] [eval_s
+ ens63 ens62 ens61 ens60 ens59 ens58 ens57 ens56 ens55 ens54 ens53 ens52 ens51 ens50 ens49 ens48
+ ens47 ens46 ens45 ens44 ens43 ens42 ens41 ens40 ens39 ens38 ens37 ens36 ens35 ens34 ens33 ens32
+ ens31 ens30 ens29 ens28 ens27 ens26 ens25 ens24 ens23 ens22 ens21 ens20 ens19 ens18 ens17 ens16
+ ens15 ens14 ens13 ens12 ens11 ens10 ens9 ens8 ens7 ens6 ens5 ens4 ens3 ens2 ens1 ens0
+ ] bridge_out
* output drive of the logic block, about that of a small standard cell
Reval eval_s eval 2k
Ren0 ens0 en0 2k
Ren_n0 en_ns0 en_n0 2k
Rd_n0 d_ns0 d_n0 2k
Ren1 ens1 en1 2k
Ren_n1 en_ns1 en_n1 2k
Rd_n1 d_ns1 d_n1 2k
Ren2 ens2 en2 2k
Ren_n2 en_ns2 en_n2 2k
Rd_n2 d_ns2 d_n2 2k
Ren3 ens3 en3 2k
Ren_n3 en_ns3 en_n3 2k
Rd_n3 d_ns3 d_n3 2k
Ren4 ens4 en4 2k
Ren_n4 en_ns4 en_n4 2k
Rd_n4 d_ns4 d_n4 2k
Ren5 ens5 en5 2k
Ren_n5 en_ns5 en_n5 2k
Rd_n5 d_ns5 d_n5 2k
Ren6 ens6 en6 2k
Ren_n6 en_ns6 en_n6 2k
Rd_n6 d_ns6 d_n6 2k
Ren7 ens7 en7 2k
Ren_n7 en_ns7 en_n7 2k
Rd_n7 d_ns7 d_n7 2k
Ren8 ens8 en8 2k
Ren_n8 en_ns8 en_n8 2k
Rd_n8 d_ns8 d_n8 2k
Ren9 ens9 en9 2k
Ren_n9 en_ns9 en_n9 2k
Rd_n9 d_ns9 d_n9 2k
Ren10 ens10 en10 2k
Ren_n10 en_ns10 en_n10 2k
Rd_n10 d_ns10 d_n10 2k
Ren11 ens11 en11 2k
Ren_n11 en_ns11 en_n11 2k
Rd_n11 d_ns11 d_n11 2k
Ren12 ens12 en12 2k
Ren_n12 en_ns12 en_n12 2k
Rd_n12 d_ns12 d_n12 2k
Ren13 ens13 en13 2k
Ren_n13 en_ns13 en_n13 2k
Rd_n13 d_ns13 d_n13 2k
Ren14 ens14 en14 2k
Ren_n14 en_ns14 en_n14 2k
Rd_n14 d_ns14 d_n14 2k
Ren15 ens15 en15 2k
Ren_n15 en_ns15 en_n15 2k
Rd_n15 d_ns15 d_n15 2k
Ren16 ens16 en16 2k
Ren_n16 en_ns16 en_n16 2k
Rd_n16 d_ns16 d_n16 2k
Ren17 ens17 en17 2k
Ren_n17 en_ns17 en_n17 2k
Rd_n17 d_ns17 d_n17 2k
Ren18 ens18 en18 2k
Ren_n18 en_ns18 en_n18 2k
Rd_n18 d_ns18 d_n18 2k
Ren19 ens19 en19 2k
Ren_n19 en_ns19 en_n19 2k
Rd_n19 d_ns19 d_n19 2k
Ren20 ens20 en20 2k
Ren_n20 en_ns20 en_n20 2k
Rd_n20 d_ns20 d_n20 2k
Ren21 ens21 en21 2k
Ren_n21 en_ns21 en_n21 2k
Rd_n21 d_ns21 d_n21 2k
Ren22 ens22 en22 2k
Ren_n22 en_ns22 en_n22 2k
Rd_n22 d_ns22 d_n22 2k
Ren23 ens23 en23 2k
Ren_n23 en_ns23 en_n23 2k
Rd_n23 d_ns23 d_n23 2k
Ren24 ens24 en24 2k
Ren_n24 en_ns24 en_n24 2k
Rd_n24 d_ns24 d_n24 2k
Ren25 ens25 en25 2k
Ren_n25 en_ns25 en_n25 2k
Rd_n25 d_ns25 d_n25 2k
Ren26 ens26 en26 2k
Ren_n26 en_ns26 en_n26 2k
Rd_n26 d_ns26 d_n26 2k
Ren27 ens27 en27 2k
Ren_n27 en_ns27 en_n27 2k
Rd_n27 d_ns27 d_n27 2k
Ren28 ens28 en28 2k
Ren_n28 en_ns28 en_n28 2k
Rd_n28 d_ns28 d_n28 2k
Ren29 ens29 en29 2k
Ren_n29 en_ns29 en_n29 2k
Rd_n29 d_ns29 d_n29 2k
Ren30 ens30 en30 2k
Ren_n30 en_ns30 en_n30 2k
Rd_n30 d_ns30 d_n30 2k
Ren31 ens31 en31 2k
Ren_n31 en_ns31 en_n31 2k
Rd_n31 d_ns31 d_n31 2k
Ren32 ens32 en32 2k
Ren_n32 en_ns32 en_n32 2k
Rd_n32 d_ns32 d_n32 2k
Ren33 ens33 en33 2k
Ren_n33 en_ns33 en_n33 2k
Rd_n33 d_ns33 d_n33 2k
Ren34 ens34 en34 2k
Ren_n34 en_ns34 en_n34 2k
Rd_n34 d_ns34 d_n34 2k
Ren35 ens35 en35 2k
Ren_n35 en_ns35 en_n35 2k
Rd_n35 d_ns35 d_n35 2k
Ren36 ens36 en36 2k
Ren_n36 en_ns36 en_n36 2k
Rd_n36 d_ns36 d_n36 2k
Ren37 ens37 en37 2k
Ren_n37 en_ns37 en_n37 2k
Rd_n37 d_ns37 d_n37 2k
Ren38 ens38 en38 2k
Ren_n38 en_ns38 en_n38 2k
Rd_n38 d_ns38 d_n38 2k
Ren39 ens39 en39 2k
Ren_n39 en_ns39 en_n39 2k
Rd_n39 d_ns39 d_n39 2k
Ren40 ens40 en40 2k
Ren_n40 en_ns40 en_n40 2k
Rd_n40 d_ns40 d_n40 2k
Ren41 ens41 en41 2k
Ren_n41 en_ns41 en_n41 2k
Rd_n41 d_ns41 d_n41 2k
Ren42 ens42 en42 2k
Ren_n42 en_ns42 en_n42 2k
Rd_n42 d_ns42 d_n42 2k
Ren43 ens43 en43 2k
Ren_n43 en_ns43 en_n43 2k
Rd_n43 d_ns43 d_n43 2k
Ren44 ens44 en44 2k
Ren_n44 en_ns44 en_n44 2k
Rd_n44 d_ns44 d_n44 2k
Ren45 ens45 en45 2k
Ren_n45 en_ns45 en_n45 2k
Rd_n45 d_ns45 d_n45 2k
Ren46 ens46 en46 2k
Ren_n46 en_ns46 en_n46 2k
Rd_n46 d_ns46 d_n46 2k
Ren47 ens47 en47 2k
Ren_n47 en_ns47 en_n47 2k
Rd_n47 d_ns47 d_n47 2k
Ren48 ens48 en48 2k
Ren_n48 en_ns48 en_n48 2k
Rd_n48 d_ns48 d_n48 2k
Ren49 ens49 en49 2k
Ren_n49 en_ns49 en_n49 2k
Rd_n49 d_ns49 d_n49 2k
Ren50 ens50 en50 2k
Ren_n50 en_ns50 en_n50 2k
Rd_n50 d_ns50 d_n50 2k
Ren51 ens51 en51 2k
Ren_n51 en_ns51 en_n51 2k
Rd_n51 d_ns51 d_n51 2k
Ren52 ens52 en52 2k
Ren_n52 en_ns52 en_n52 2k
Rd_n52 d_ns52 d_n52 2k
Ren53 ens53 en53 2k
Ren_n53 en_ns53 en_n53 2k
Rd_n53 d_ns53 d_n53 2k
Ren54 ens54 en54 2k
Ren_n54 en_ns54 en_n54 2k
Rd_n54 d_ns54 d_n54 2k
Ren55 ens55 en55 2k
Ren_n55 en_ns55 en_n55 2k
Rd_n55 d_ns55 d_n55 2k
Ren56 ens56 en56 2k
Ren_n56 en_ns56 en_n56 2k
Rd_n56 d_ns56 d_n56 2k
Ren57 ens57 en57 2k
Ren_n57 en_ns57 en_n57 2k
Rd_n57 d_ns57 d_n57 2k
Ren58 ens58 en58 2k
Ren_n58 en_ns58 en_n58 2k
Rd_n58 d_ns58 d_n58 2k
Ren59 ens59 en59 2k
Ren_n59 en_ns59 en_n59 2k
Rd_n59 d_ns59 d_n59 2k
Ren60 ens60 en60 2k
Ren_n60 en_ns60 en_n60 2k
Rd_n60 d_ns60 d_n60 2k
Ren61 ens61 en61 2k
Ren_n61 en_ns61 en_n61 2k
Rd_n61 d_ns61 d_n61 2k
Ren62 ens62 en62 2k
Ren_n62 en_ns62 en_n62 2k
Rd_n62 d_ns62 d_n62 2k
Ren63 ens63 en63 2k
Ren_n63 en_ns63 en_n63 2k
Rd_n63 d_ns63 d_n63 2k
