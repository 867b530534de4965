
* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VCM vcm_src 0 0.6
RCM vcm_src vcm 100
* decoupling of the SoC's VCM reference
CCM vcm 0 2p
Vpd pd_src 0 0
Rpd pd_src pd 1k

* ARRAYS
* PUF mode: both arrays take the same wires of every twin, as gulcap_core ties them
xarray ta tb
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
+ vdda 0 gulcap_array

* TOP-PLATE RESET
xresetA ta vcm rst rstb pd vdda 0 gulcap_tgrst
xresetB tb vcm rst rstb pd vdda 0 gulcap_tgrst

* STAGE-1 LOAD
xpre ta tb outp outn cl1 cl1b vcm vbn pd vdda 0 gulcap_pre
xbias vbn pd vdda 0 gulcap_bias

* TOP-PLATE ROUTES
* from the array's edge to the reset cells and stage 1, with their shields, as in spice/gulcap_core.spice
xwireTA ta 0 cparasitic c=8.0f
xwireTB tb 0 cparasitic c=7.96f
