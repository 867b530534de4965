.subckt gulcap_core CLK EVAL PD VCM
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ EN_N0 EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 EN_N8 EN_N9 EN_N10 EN_N11 EN_N12 EN_N13 EN_N14 EN_N15
+ EN_N16 EN_N17 EN_N18 EN_N19 EN_N20 EN_N21 EN_N22 EN_N23 EN_N24 EN_N25 EN_N26 EN_N27 EN_N28 EN_N29 EN_N30 EN_N31
+ EN_N32 EN_N33 EN_N34 EN_N35 EN_N36 EN_N37 EN_N38 EN_N39 EN_N40 EN_N41 EN_N42 EN_N43 EN_N44 EN_N45 EN_N46 EN_N47
+ EN_N48 EN_N49 EN_N50 EN_N51 EN_N52 EN_N53 EN_N54 EN_N55 EN_N56 EN_N57 EN_N58 EN_N59 EN_N60 EN_N61 EN_N62 EN_N63
+ D_N0 D_N1 D_N2 D_N3 D_N4 D_N5 D_N6 D_N7 D_N8 D_N9 D_N10 D_N11 D_N12 D_N13 D_N14 D_N15
+ D_N16 D_N17 D_N18 D_N19 D_N20 D_N21 D_N22 D_N23 D_N24 D_N25 D_N26 D_N27 D_N28 D_N29 D_N30 D_N31
+ D_N32 D_N33 D_N34 D_N35 D_N36 D_N37 D_N38 D_N39 D_N40 D_N41 D_N42 D_N43 D_N44 D_N45 D_N46 D_N47
+ D_N48 D_N49 D_N50 D_N51 D_N52 D_N53 D_N54 D_N55 D_N56 D_N57 D_N58 D_N59 D_N60 D_N61 D_N62 D_N63
+ SWAP DEC TA TB VDDA VSS

* ARRAYS
* PUF mode: both units of a twin take the same wires, so the swap reaches them at the same instant
xarray TA TB
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ EN_N0 EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 EN_N8 EN_N9 EN_N10 EN_N11 EN_N12 EN_N13 EN_N14 EN_N15
+ EN_N16 EN_N17 EN_N18 EN_N19 EN_N20 EN_N21 EN_N22 EN_N23 EN_N24 EN_N25 EN_N26 EN_N27 EN_N28 EN_N29 EN_N30 EN_N31
+ EN_N32 EN_N33 EN_N34 EN_N35 EN_N36 EN_N37 EN_N38 EN_N39 EN_N40 EN_N41 EN_N42 EN_N43 EN_N44 EN_N45 EN_N46 EN_N47
+ EN_N48 EN_N49 EN_N50 EN_N51 EN_N52 EN_N53 EN_N54 EN_N55 EN_N56 EN_N57 EN_N58 EN_N59 EN_N60 EN_N61 EN_N62 EN_N63
+ D_N0 D_N1 D_N2 D_N3 D_N4 D_N5 D_N6 D_N7 D_N8 D_N9 D_N10 D_N11 D_N12 D_N13 D_N14 D_N15
+ D_N16 D_N17 D_N18 D_N19 D_N20 D_N21 D_N22 D_N23 D_N24 D_N25 D_N26 D_N27 D_N28 D_N29 D_N30 D_N31
+ D_N32 D_N33 D_N34 D_N35 D_N36 D_N37 D_N38 D_N39 D_N40 D_N41 D_N42 D_N43 D_N44 D_N45 D_N46 D_N47
+ D_N48 D_N49 D_N50 D_N51 D_N52 D_N53 D_N54 D_N55 D_N56 D_N57 D_N58 D_N59 D_N60 D_N61 D_N62 D_N63
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62 EN63
+ EN_N0 EN_N1 EN_N2 EN_N3 EN_N4 EN_N5 EN_N6 EN_N7 EN_N8 EN_N9 EN_N10 EN_N11 EN_N12 EN_N13 EN_N14 EN_N15
+ EN_N16 EN_N17 EN_N18 EN_N19 EN_N20 EN_N21 EN_N22 EN_N23 EN_N24 EN_N25 EN_N26 EN_N27 EN_N28 EN_N29 EN_N30 EN_N31
+ EN_N32 EN_N33 EN_N34 EN_N35 EN_N36 EN_N37 EN_N38 EN_N39 EN_N40 EN_N41 EN_N42 EN_N43 EN_N44 EN_N45 EN_N46 EN_N47
+ EN_N48 EN_N49 EN_N50 EN_N51 EN_N52 EN_N53 EN_N54 EN_N55 EN_N56 EN_N57 EN_N58 EN_N59 EN_N60 EN_N61 EN_N62 EN_N63
+ D_N0 D_N1 D_N2 D_N3 D_N4 D_N5 D_N6 D_N7 D_N8 D_N9 D_N10 D_N11 D_N12 D_N13 D_N14 D_N15
+ D_N16 D_N17 D_N18 D_N19 D_N20 D_N21 D_N22 D_N23 D_N24 D_N25 D_N26 D_N27 D_N28 D_N29 D_N30 D_N31
+ D_N32 D_N33 D_N34 D_N35 D_N36 D_N37 D_N38 D_N39 D_N40 D_N41 D_N42 D_N43 D_N44 D_N45 D_N46 D_N47
+ D_N48 D_N49 D_N50 D_N51 D_N52 D_N53 D_N54 D_N55 D_N56 D_N57 D_N58 D_N59 D_N60 D_N61 D_N62 D_N63
+ VDDA VSS gulcap_array

* TOP-PLATE RESET
xresetA TA VCM RST RSTB PD VDDA VSS gulcap_tgrst
xresetB TB VCM RST RSTB PD VDDA VSS gulcap_tgrst

* COMPARATOR
xcomp TA TB VCM CL1 CL1B CL2 CL2B CL3 CL3B STROBE PD DEC VDDA VSS gulcap_comp

* PHASES
xphase CLK EVAL PD RST RSTB CL1 CL1B CL2 CL2B CL3 CL3B SWAP STROBE VDDA VSS gulcap_phase

* WIRE LOADS
* as extracted in the drawn core, less the cells' own wiring (STROBE's route is in gulcap_comp)
xwireRST RST VSS cparasitic c=15f
xwireRSTB RSTB VSS cparasitic c=17f
xwireSWAP SWAP VSS cparasitic c=30f
* TA and TB from the array's edge to the reset cells and stage 1, with their shields: the extracted
* core gives 11.72 and 11.65 fF more than the array alone, less the first stage's own INP and INN
* wiring (3.24 and 3.21 fF) and each reset cell's TOP (0.48 fF) (core layout notes)
xwireTA TA VSS cparasitic c=8.0f
xwireTB TB VSS cparasitic c=7.96f
.ends gulcap_core
