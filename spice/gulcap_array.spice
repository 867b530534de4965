* Written by layout/gulcap_array.py from layout/twin_placement.txt. Edit those, not this file.
.subckt gulcap_array TA TB
+ ENA0 ENA1 ENA2 ENA3 ENA4 ENA5 ENA6 ENA7 ENA8 ENA9 ENA10 ENA11 ENA12 ENA13 ENA14 ENA15
+ ENA16 ENA17 ENA18 ENA19 ENA20 ENA21 ENA22 ENA23 ENA24 ENA25 ENA26 ENA27 ENA28 ENA29 ENA30 ENA31
+ ENA32 ENA33 ENA34 ENA35 ENA36 ENA37 ENA38 ENA39 ENA40 ENA41 ENA42 ENA43 ENA44 ENA45 ENA46 ENA47
+ ENA48 ENA49 ENA50 ENA51 ENA52 ENA53 ENA54 ENA55 ENA56 ENA57 ENA58 ENA59 ENA60 ENA61 ENA62 ENA63
+ ENA_N0 ENA_N1 ENA_N2 ENA_N3 ENA_N4 ENA_N5 ENA_N6 ENA_N7 ENA_N8 ENA_N9 ENA_N10 ENA_N11 ENA_N12 ENA_N13 ENA_N14 ENA_N15
+ ENA_N16 ENA_N17 ENA_N18 ENA_N19 ENA_N20 ENA_N21 ENA_N22 ENA_N23 ENA_N24 ENA_N25 ENA_N26 ENA_N27 ENA_N28 ENA_N29 ENA_N30 ENA_N31
+ ENA_N32 ENA_N33 ENA_N34 ENA_N35 ENA_N36 ENA_N37 ENA_N38 ENA_N39 ENA_N40 ENA_N41 ENA_N42 ENA_N43 ENA_N44 ENA_N45 ENA_N46 ENA_N47
+ ENA_N48 ENA_N49 ENA_N50 ENA_N51 ENA_N52 ENA_N53 ENA_N54 ENA_N55 ENA_N56 ENA_N57 ENA_N58 ENA_N59 ENA_N60 ENA_N61 ENA_N62 ENA_N63
+ DA_N0 DA_N1 DA_N2 DA_N3 DA_N4 DA_N5 DA_N6 DA_N7 DA_N8 DA_N9 DA_N10 DA_N11 DA_N12 DA_N13 DA_N14 DA_N15
+ DA_N16 DA_N17 DA_N18 DA_N19 DA_N20 DA_N21 DA_N22 DA_N23 DA_N24 DA_N25 DA_N26 DA_N27 DA_N28 DA_N29 DA_N30 DA_N31
+ DA_N32 DA_N33 DA_N34 DA_N35 DA_N36 DA_N37 DA_N38 DA_N39 DA_N40 DA_N41 DA_N42 DA_N43 DA_N44 DA_N45 DA_N46 DA_N47
+ DA_N48 DA_N49 DA_N50 DA_N51 DA_N52 DA_N53 DA_N54 DA_N55 DA_N56 DA_N57 DA_N58 DA_N59 DA_N60 DA_N61 DA_N62 DA_N63
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14 ENB15
+ ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30 ENB31
+ ENB32 ENB33 ENB34 ENB35 ENB36 ENB37 ENB38 ENB39 ENB40 ENB41 ENB42 ENB43 ENB44 ENB45 ENB46 ENB47
+ ENB48 ENB49 ENB50 ENB51 ENB52 ENB53 ENB54 ENB55 ENB56 ENB57 ENB58 ENB59 ENB60 ENB61 ENB62 ENB63
+ ENB_N0 ENB_N1 ENB_N2 ENB_N3 ENB_N4 ENB_N5 ENB_N6 ENB_N7 ENB_N8 ENB_N9 ENB_N10 ENB_N11 ENB_N12 ENB_N13 ENB_N14 ENB_N15
+ ENB_N16 ENB_N17 ENB_N18 ENB_N19 ENB_N20 ENB_N21 ENB_N22 ENB_N23 ENB_N24 ENB_N25 ENB_N26 ENB_N27 ENB_N28 ENB_N29 ENB_N30 ENB_N31
+ ENB_N32 ENB_N33 ENB_N34 ENB_N35 ENB_N36 ENB_N37 ENB_N38 ENB_N39 ENB_N40 ENB_N41 ENB_N42 ENB_N43 ENB_N44 ENB_N45 ENB_N46 ENB_N47
+ ENB_N48 ENB_N49 ENB_N50 ENB_N51 ENB_N52 ENB_N53 ENB_N54 ENB_N55 ENB_N56 ENB_N57 ENB_N58 ENB_N59 ENB_N60 ENB_N61 ENB_N62 ENB_N63
+ DB_N0 DB_N1 DB_N2 DB_N3 DB_N4 DB_N5 DB_N6 DB_N7 DB_N8 DB_N9 DB_N10 DB_N11 DB_N12 DB_N13 DB_N14 DB_N15
+ DB_N16 DB_N17 DB_N18 DB_N19 DB_N20 DB_N21 DB_N22 DB_N23 DB_N24 DB_N25 DB_N26 DB_N27 DB_N28 DB_N29 DB_N30 DB_N31
+ DB_N32 DB_N33 DB_N34 DB_N35 DB_N36 DB_N37 DB_N38 DB_N39 DB_N40 DB_N41 DB_N42 DB_N43 DB_N44 DB_N45 DB_N46 DB_N47
+ DB_N48 DB_N49 DB_N50 DB_N51 DB_N52 DB_N53 DB_N54 DB_N55 DB_N56 DB_N57 DB_N58 DB_N59 DB_N60 DB_N61 DB_N62 DB_N63
+ VDDA VSS

* TWINS
* A_i and B_i are mirror images about the line between them, A on top in even twin rows
* twin row 0, A over B
XA0 TA ENA0 ENA_N0 DA_N0 VDDA VSS gulcap_unit
XB0 TB ENB0 ENB_N0 DB_N0 VDDA VSS gulcap_unit
XA1 TA ENA1 ENA_N1 DA_N1 VDDA VSS gulcap_unit
XB1 TB ENB1 ENB_N1 DB_N1 VDDA VSS gulcap_unit
XA2 TA ENA2 ENA_N2 DA_N2 VDDA VSS gulcap_unit
XB2 TB ENB2 ENB_N2 DB_N2 VDDA VSS gulcap_unit
XA3 TA ENA3 ENA_N3 DA_N3 VDDA VSS gulcap_unit
XB3 TB ENB3 ENB_N3 DB_N3 VDDA VSS gulcap_unit
XA4 TA ENA4 ENA_N4 DA_N4 VDDA VSS gulcap_unit
XB4 TB ENB4 ENB_N4 DB_N4 VDDA VSS gulcap_unit
XA5 TA ENA5 ENA_N5 DA_N5 VDDA VSS gulcap_unit
XB5 TB ENB5 ENB_N5 DB_N5 VDDA VSS gulcap_unit
XA6 TA ENA6 ENA_N6 DA_N6 VDDA VSS gulcap_unit
XB6 TB ENB6 ENB_N6 DB_N6 VDDA VSS gulcap_unit
XA7 TA ENA7 ENA_N7 DA_N7 VDDA VSS gulcap_unit
XB7 TB ENB7 ENB_N7 DB_N7 VDDA VSS gulcap_unit
* twin row 1, B over A
XA8 TA ENA8 ENA_N8 DA_N8 VDDA VSS gulcap_unit
XB8 TB ENB8 ENB_N8 DB_N8 VDDA VSS gulcap_unit
XA9 TA ENA9 ENA_N9 DA_N9 VDDA VSS gulcap_unit
XB9 TB ENB9 ENB_N9 DB_N9 VDDA VSS gulcap_unit
XA10 TA ENA10 ENA_N10 DA_N10 VDDA VSS gulcap_unit
XB10 TB ENB10 ENB_N10 DB_N10 VDDA VSS gulcap_unit
XA11 TA ENA11 ENA_N11 DA_N11 VDDA VSS gulcap_unit
XB11 TB ENB11 ENB_N11 DB_N11 VDDA VSS gulcap_unit
XA12 TA ENA12 ENA_N12 DA_N12 VDDA VSS gulcap_unit
XB12 TB ENB12 ENB_N12 DB_N12 VDDA VSS gulcap_unit
XA13 TA ENA13 ENA_N13 DA_N13 VDDA VSS gulcap_unit
XB13 TB ENB13 ENB_N13 DB_N13 VDDA VSS gulcap_unit
XA14 TA ENA14 ENA_N14 DA_N14 VDDA VSS gulcap_unit
XB14 TB ENB14 ENB_N14 DB_N14 VDDA VSS gulcap_unit
XA15 TA ENA15 ENA_N15 DA_N15 VDDA VSS gulcap_unit
XB15 TB ENB15 ENB_N15 DB_N15 VDDA VSS gulcap_unit
* twin row 2, A over B
XA16 TA ENA16 ENA_N16 DA_N16 VDDA VSS gulcap_unit
XB16 TB ENB16 ENB_N16 DB_N16 VDDA VSS gulcap_unit
XA17 TA ENA17 ENA_N17 DA_N17 VDDA VSS gulcap_unit
XB17 TB ENB17 ENB_N17 DB_N17 VDDA VSS gulcap_unit
XA18 TA ENA18 ENA_N18 DA_N18 VDDA VSS gulcap_unit
XB18 TB ENB18 ENB_N18 DB_N18 VDDA VSS gulcap_unit
XA19 TA ENA19 ENA_N19 DA_N19 VDDA VSS gulcap_unit
XB19 TB ENB19 ENB_N19 DB_N19 VDDA VSS gulcap_unit
XA20 TA ENA20 ENA_N20 DA_N20 VDDA VSS gulcap_unit
XB20 TB ENB20 ENB_N20 DB_N20 VDDA VSS gulcap_unit
XA21 TA ENA21 ENA_N21 DA_N21 VDDA VSS gulcap_unit
XB21 TB ENB21 ENB_N21 DB_N21 VDDA VSS gulcap_unit
XA22 TA ENA22 ENA_N22 DA_N22 VDDA VSS gulcap_unit
XB22 TB ENB22 ENB_N22 DB_N22 VDDA VSS gulcap_unit
XA23 TA ENA23 ENA_N23 DA_N23 VDDA VSS gulcap_unit
XB23 TB ENB23 ENB_N23 DB_N23 VDDA VSS gulcap_unit
* twin row 3, B over A
XA24 TA ENA24 ENA_N24 DA_N24 VDDA VSS gulcap_unit
XB24 TB ENB24 ENB_N24 DB_N24 VDDA VSS gulcap_unit
XA25 TA ENA25 ENA_N25 DA_N25 VDDA VSS gulcap_unit
XB25 TB ENB25 ENB_N25 DB_N25 VDDA VSS gulcap_unit
XA26 TA ENA26 ENA_N26 DA_N26 VDDA VSS gulcap_unit
XB26 TB ENB26 ENB_N26 DB_N26 VDDA VSS gulcap_unit
XA27 TA ENA27 ENA_N27 DA_N27 VDDA VSS gulcap_unit
XB27 TB ENB27 ENB_N27 DB_N27 VDDA VSS gulcap_unit
XA28 TA ENA28 ENA_N28 DA_N28 VDDA VSS gulcap_unit
XB28 TB ENB28 ENB_N28 DB_N28 VDDA VSS gulcap_unit
XA29 TA ENA29 ENA_N29 DA_N29 VDDA VSS gulcap_unit
XB29 TB ENB29 ENB_N29 DB_N29 VDDA VSS gulcap_unit
XA30 TA ENA30 ENA_N30 DA_N30 VDDA VSS gulcap_unit
XB30 TB ENB30 ENB_N30 DB_N30 VDDA VSS gulcap_unit
XA31 TA ENA31 ENA_N31 DA_N31 VDDA VSS gulcap_unit
XB31 TB ENB31 ENB_N31 DB_N31 VDDA VSS gulcap_unit
* twin row 4, A over B
XA32 TA ENA32 ENA_N32 DA_N32 VDDA VSS gulcap_unit
XB32 TB ENB32 ENB_N32 DB_N32 VDDA VSS gulcap_unit
XA33 TA ENA33 ENA_N33 DA_N33 VDDA VSS gulcap_unit
XB33 TB ENB33 ENB_N33 DB_N33 VDDA VSS gulcap_unit
XA34 TA ENA34 ENA_N34 DA_N34 VDDA VSS gulcap_unit
XB34 TB ENB34 ENB_N34 DB_N34 VDDA VSS gulcap_unit
XA35 TA ENA35 ENA_N35 DA_N35 VDDA VSS gulcap_unit
XB35 TB ENB35 ENB_N35 DB_N35 VDDA VSS gulcap_unit
XA36 TA ENA36 ENA_N36 DA_N36 VDDA VSS gulcap_unit
XB36 TB ENB36 ENB_N36 DB_N36 VDDA VSS gulcap_unit
XA37 TA ENA37 ENA_N37 DA_N37 VDDA VSS gulcap_unit
XB37 TB ENB37 ENB_N37 DB_N37 VDDA VSS gulcap_unit
XA38 TA ENA38 ENA_N38 DA_N38 VDDA VSS gulcap_unit
XB38 TB ENB38 ENB_N38 DB_N38 VDDA VSS gulcap_unit
XA39 TA ENA39 ENA_N39 DA_N39 VDDA VSS gulcap_unit
XB39 TB ENB39 ENB_N39 DB_N39 VDDA VSS gulcap_unit
* twin row 5, B over A
XA40 TA ENA40 ENA_N40 DA_N40 VDDA VSS gulcap_unit
XB40 TB ENB40 ENB_N40 DB_N40 VDDA VSS gulcap_unit
XA41 TA ENA41 ENA_N41 DA_N41 VDDA VSS gulcap_unit
XB41 TB ENB41 ENB_N41 DB_N41 VDDA VSS gulcap_unit
XA42 TA ENA42 ENA_N42 DA_N42 VDDA VSS gulcap_unit
XB42 TB ENB42 ENB_N42 DB_N42 VDDA VSS gulcap_unit
XA43 TA ENA43 ENA_N43 DA_N43 VDDA VSS gulcap_unit
XB43 TB ENB43 ENB_N43 DB_N43 VDDA VSS gulcap_unit
XA44 TA ENA44 ENA_N44 DA_N44 VDDA VSS gulcap_unit
XB44 TB ENB44 ENB_N44 DB_N44 VDDA VSS gulcap_unit
XA45 TA ENA45 ENA_N45 DA_N45 VDDA VSS gulcap_unit
XB45 TB ENB45 ENB_N45 DB_N45 VDDA VSS gulcap_unit
XA46 TA ENA46 ENA_N46 DA_N46 VDDA VSS gulcap_unit
XB46 TB ENB46 ENB_N46 DB_N46 VDDA VSS gulcap_unit
XA47 TA ENA47 ENA_N47 DA_N47 VDDA VSS gulcap_unit
XB47 TB ENB47 ENB_N47 DB_N47 VDDA VSS gulcap_unit
* twin row 6, A over B
XA48 TA ENA48 ENA_N48 DA_N48 VDDA VSS gulcap_unit
XB48 TB ENB48 ENB_N48 DB_N48 VDDA VSS gulcap_unit
XA49 TA ENA49 ENA_N49 DA_N49 VDDA VSS gulcap_unit
XB49 TB ENB49 ENB_N49 DB_N49 VDDA VSS gulcap_unit
XA50 TA ENA50 ENA_N50 DA_N50 VDDA VSS gulcap_unit
XB50 TB ENB50 ENB_N50 DB_N50 VDDA VSS gulcap_unit
XA51 TA ENA51 ENA_N51 DA_N51 VDDA VSS gulcap_unit
XB51 TB ENB51 ENB_N51 DB_N51 VDDA VSS gulcap_unit
XA52 TA ENA52 ENA_N52 DA_N52 VDDA VSS gulcap_unit
XB52 TB ENB52 ENB_N52 DB_N52 VDDA VSS gulcap_unit
XA53 TA ENA53 ENA_N53 DA_N53 VDDA VSS gulcap_unit
XB53 TB ENB53 ENB_N53 DB_N53 VDDA VSS gulcap_unit
XA54 TA ENA54 ENA_N54 DA_N54 VDDA VSS gulcap_unit
XB54 TB ENB54 ENB_N54 DB_N54 VDDA VSS gulcap_unit
XA55 TA ENA55 ENA_N55 DA_N55 VDDA VSS gulcap_unit
XB55 TB ENB55 ENB_N55 DB_N55 VDDA VSS gulcap_unit
* twin row 7, B over A
XA56 TA ENA56 ENA_N56 DA_N56 VDDA VSS gulcap_unit
XB56 TB ENB56 ENB_N56 DB_N56 VDDA VSS gulcap_unit
XA57 TA ENA57 ENA_N57 DA_N57 VDDA VSS gulcap_unit
XB57 TB ENB57 ENB_N57 DB_N57 VDDA VSS gulcap_unit
XA58 TA ENA58 ENA_N58 DA_N58 VDDA VSS gulcap_unit
XB58 TB ENB58 ENB_N58 DB_N58 VDDA VSS gulcap_unit
XA59 TA ENA59 ENA_N59 DA_N59 VDDA VSS gulcap_unit
XB59 TB ENB59 ENB_N59 DB_N59 VDDA VSS gulcap_unit
XA60 TA ENA60 ENA_N60 DA_N60 VDDA VSS gulcap_unit
XB60 TB ENB60 ENB_N60 DB_N60 VDDA VSS gulcap_unit
XA61 TA ENA61 ENA_N61 DA_N61 VDDA VSS gulcap_unit
XB61 TB ENB61 ENB_N61 DB_N61 VDDA VSS gulcap_unit
XA62 TA ENA62 ENA_N62 DA_N62 VDDA VSS gulcap_unit
XB62 TB ENB62 ENB_N62 DB_N62 VDDA VSS gulcap_unit
XA63 TA ENA63 ENA_N63 DA_N63 VDDA VSS gulcap_unit
XB63 TB ENB63 ENB_N63 DB_N63 VDDA VSS gulcap_unit

* DUMMY RING
XD0 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD1 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD2 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD3 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD4 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD5 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD6 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD7 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD8 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD9 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD10 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD11 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD12 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD13 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD14 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD15 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD16 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD17 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD18 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD19 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD20 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD21 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD22 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD23 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD24 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD25 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD26 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD27 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD28 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD29 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD30 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD31 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD32 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD33 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD34 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD35 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD36 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD37 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD38 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD39 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD40 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD41 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD42 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD43 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD44 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD45 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD46 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD47 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD48 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD49 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD50 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
XD51 VSS VSS cap_cmim w=1.15e-6 l=1.15e-6
.ends gulcap_array
