* Written by bench/gulcap_array.py from tests/cases/twin_placement.txt. Edit those, not this file.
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
* A_i sits directly above B_i in mirror image, and a grounded Metal5 guard separates twin rows
* twin row 0, unit rows 1 (A) and 2 (B)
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
* twin row 1, unit rows 3 (A) and 4 (B)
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
* twin row 2, unit rows 5 (A) and 6 (B)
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
* twin row 3, unit rows 7 (A) and 8 (B)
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
* twin row 4, unit rows 9 (A) and 10 (B)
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
* twin row 5, unit rows 11 (A) and 12 (B)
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
* twin row 6, unit rows 13 (A) and 14 (B)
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
* twin row 7, unit rows 15 (A) and 16 (B)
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

* WIRE LOADS
XWENA0 ENA0 VSS cparasitic C=1f
XWENA1 ENA1 VSS cparasitic C=1f
XWENA2 ENA2 VSS cparasitic C=1f
XWENA3 ENA3 VSS cparasitic C=1f
XWENA4 ENA4 VSS cparasitic C=1f
XWENA5 ENA5 VSS cparasitic C=1f
XWENA6 ENA6 VSS cparasitic C=1f
XWENA7 ENA7 VSS cparasitic C=1f
XWENA8 ENA8 VSS cparasitic C=1f
XWENA9 ENA9 VSS cparasitic C=1f
XWENA10 ENA10 VSS cparasitic C=1f
XWENA11 ENA11 VSS cparasitic C=1f
XWENA12 ENA12 VSS cparasitic C=1f
XWENA13 ENA13 VSS cparasitic C=1f
XWENA14 ENA14 VSS cparasitic C=1f
XWENA15 ENA15 VSS cparasitic C=1f
XWENA16 ENA16 VSS cparasitic C=1f
XWENA17 ENA17 VSS cparasitic C=1f
XWENA18 ENA18 VSS cparasitic C=1f
XWENA19 ENA19 VSS cparasitic C=1f
XWENA20 ENA20 VSS cparasitic C=1f
XWENA21 ENA21 VSS cparasitic C=1f
XWENA22 ENA22 VSS cparasitic C=1f
XWENA23 ENA23 VSS cparasitic C=1f
XWENA24 ENA24 VSS cparasitic C=1f
XWENA25 ENA25 VSS cparasitic C=1f
XWENA26 ENA26 VSS cparasitic C=1f
XWENA27 ENA27 VSS cparasitic C=1f
XWENA28 ENA28 VSS cparasitic C=1f
XWENA29 ENA29 VSS cparasitic C=1f
XWENA30 ENA30 VSS cparasitic C=1f
XWENA31 ENA31 VSS cparasitic C=1f
XWENA32 ENA32 VSS cparasitic C=1f
XWENA33 ENA33 VSS cparasitic C=1f
XWENA34 ENA34 VSS cparasitic C=1f
XWENA35 ENA35 VSS cparasitic C=1f
XWENA36 ENA36 VSS cparasitic C=1f
XWENA37 ENA37 VSS cparasitic C=1f
XWENA38 ENA38 VSS cparasitic C=1f
XWENA39 ENA39 VSS cparasitic C=1f
XWENA40 ENA40 VSS cparasitic C=1f
XWENA41 ENA41 VSS cparasitic C=1f
XWENA42 ENA42 VSS cparasitic C=1f
XWENA43 ENA43 VSS cparasitic C=1f
XWENA44 ENA44 VSS cparasitic C=1f
XWENA45 ENA45 VSS cparasitic C=1f
XWENA46 ENA46 VSS cparasitic C=1f
XWENA47 ENA47 VSS cparasitic C=1f
XWENA48 ENA48 VSS cparasitic C=1f
XWENA49 ENA49 VSS cparasitic C=1f
XWENA50 ENA50 VSS cparasitic C=1f
XWENA51 ENA51 VSS cparasitic C=1f
XWENA52 ENA52 VSS cparasitic C=1f
XWENA53 ENA53 VSS cparasitic C=1f
XWENA54 ENA54 VSS cparasitic C=1f
XWENA55 ENA55 VSS cparasitic C=1f
XWENA56 ENA56 VSS cparasitic C=1f
XWENA57 ENA57 VSS cparasitic C=1f
XWENA58 ENA58 VSS cparasitic C=1f
XWENA59 ENA59 VSS cparasitic C=1f
XWENA60 ENA60 VSS cparasitic C=1f
XWENA61 ENA61 VSS cparasitic C=1f
XWENA62 ENA62 VSS cparasitic C=1f
XWENA63 ENA63 VSS cparasitic C=1f
XWENA_N0 ENA_N0 VSS cparasitic C=1f
XWENA_N1 ENA_N1 VSS cparasitic C=1f
XWENA_N2 ENA_N2 VSS cparasitic C=1f
XWENA_N3 ENA_N3 VSS cparasitic C=1f
XWENA_N4 ENA_N4 VSS cparasitic C=1f
XWENA_N5 ENA_N5 VSS cparasitic C=1f
XWENA_N6 ENA_N6 VSS cparasitic C=1f
XWENA_N7 ENA_N7 VSS cparasitic C=1f
XWENA_N8 ENA_N8 VSS cparasitic C=1f
XWENA_N9 ENA_N9 VSS cparasitic C=1f
XWENA_N10 ENA_N10 VSS cparasitic C=1f
XWENA_N11 ENA_N11 VSS cparasitic C=1f
XWENA_N12 ENA_N12 VSS cparasitic C=1f
XWENA_N13 ENA_N13 VSS cparasitic C=1f
XWENA_N14 ENA_N14 VSS cparasitic C=1f
XWENA_N15 ENA_N15 VSS cparasitic C=1f
XWENA_N16 ENA_N16 VSS cparasitic C=1f
XWENA_N17 ENA_N17 VSS cparasitic C=1f
XWENA_N18 ENA_N18 VSS cparasitic C=1f
XWENA_N19 ENA_N19 VSS cparasitic C=1f
XWENA_N20 ENA_N20 VSS cparasitic C=1f
XWENA_N21 ENA_N21 VSS cparasitic C=1f
XWENA_N22 ENA_N22 VSS cparasitic C=1f
XWENA_N23 ENA_N23 VSS cparasitic C=1f
XWENA_N24 ENA_N24 VSS cparasitic C=1f
XWENA_N25 ENA_N25 VSS cparasitic C=1f
XWENA_N26 ENA_N26 VSS cparasitic C=1f
XWENA_N27 ENA_N27 VSS cparasitic C=1f
XWENA_N28 ENA_N28 VSS cparasitic C=1f
XWENA_N29 ENA_N29 VSS cparasitic C=1f
XWENA_N30 ENA_N30 VSS cparasitic C=1f
XWENA_N31 ENA_N31 VSS cparasitic C=1f
XWENA_N32 ENA_N32 VSS cparasitic C=1f
XWENA_N33 ENA_N33 VSS cparasitic C=1f
XWENA_N34 ENA_N34 VSS cparasitic C=1f
XWENA_N35 ENA_N35 VSS cparasitic C=1f
XWENA_N36 ENA_N36 VSS cparasitic C=1f
XWENA_N37 ENA_N37 VSS cparasitic C=1f
XWENA_N38 ENA_N38 VSS cparasitic C=1f
XWENA_N39 ENA_N39 VSS cparasitic C=1f
XWENA_N40 ENA_N40 VSS cparasitic C=1f
XWENA_N41 ENA_N41 VSS cparasitic C=1f
XWENA_N42 ENA_N42 VSS cparasitic C=1f
XWENA_N43 ENA_N43 VSS cparasitic C=1f
XWENA_N44 ENA_N44 VSS cparasitic C=1f
XWENA_N45 ENA_N45 VSS cparasitic C=1f
XWENA_N46 ENA_N46 VSS cparasitic C=1f
XWENA_N47 ENA_N47 VSS cparasitic C=1f
XWENA_N48 ENA_N48 VSS cparasitic C=1f
XWENA_N49 ENA_N49 VSS cparasitic C=1f
XWENA_N50 ENA_N50 VSS cparasitic C=1f
XWENA_N51 ENA_N51 VSS cparasitic C=1f
XWENA_N52 ENA_N52 VSS cparasitic C=1f
XWENA_N53 ENA_N53 VSS cparasitic C=1f
XWENA_N54 ENA_N54 VSS cparasitic C=1f
XWENA_N55 ENA_N55 VSS cparasitic C=1f
XWENA_N56 ENA_N56 VSS cparasitic C=1f
XWENA_N57 ENA_N57 VSS cparasitic C=1f
XWENA_N58 ENA_N58 VSS cparasitic C=1f
XWENA_N59 ENA_N59 VSS cparasitic C=1f
XWENA_N60 ENA_N60 VSS cparasitic C=1f
XWENA_N61 ENA_N61 VSS cparasitic C=1f
XWENA_N62 ENA_N62 VSS cparasitic C=1f
XWENA_N63 ENA_N63 VSS cparasitic C=1f
XWDA_N0 DA_N0 VSS cparasitic C=1f
XWDA_N1 DA_N1 VSS cparasitic C=1f
XWDA_N2 DA_N2 VSS cparasitic C=1f
XWDA_N3 DA_N3 VSS cparasitic C=1f
XWDA_N4 DA_N4 VSS cparasitic C=1f
XWDA_N5 DA_N5 VSS cparasitic C=1f
XWDA_N6 DA_N6 VSS cparasitic C=1f
XWDA_N7 DA_N7 VSS cparasitic C=1f
XWDA_N8 DA_N8 VSS cparasitic C=1f
XWDA_N9 DA_N9 VSS cparasitic C=1f
XWDA_N10 DA_N10 VSS cparasitic C=1f
XWDA_N11 DA_N11 VSS cparasitic C=1f
XWDA_N12 DA_N12 VSS cparasitic C=1f
XWDA_N13 DA_N13 VSS cparasitic C=1f
XWDA_N14 DA_N14 VSS cparasitic C=1f
XWDA_N15 DA_N15 VSS cparasitic C=1f
XWDA_N16 DA_N16 VSS cparasitic C=1f
XWDA_N17 DA_N17 VSS cparasitic C=1f
XWDA_N18 DA_N18 VSS cparasitic C=1f
XWDA_N19 DA_N19 VSS cparasitic C=1f
XWDA_N20 DA_N20 VSS cparasitic C=1f
XWDA_N21 DA_N21 VSS cparasitic C=1f
XWDA_N22 DA_N22 VSS cparasitic C=1f
XWDA_N23 DA_N23 VSS cparasitic C=1f
XWDA_N24 DA_N24 VSS cparasitic C=1f
XWDA_N25 DA_N25 VSS cparasitic C=1f
XWDA_N26 DA_N26 VSS cparasitic C=1f
XWDA_N27 DA_N27 VSS cparasitic C=1f
XWDA_N28 DA_N28 VSS cparasitic C=1f
XWDA_N29 DA_N29 VSS cparasitic C=1f
XWDA_N30 DA_N30 VSS cparasitic C=1f
XWDA_N31 DA_N31 VSS cparasitic C=1f
XWDA_N32 DA_N32 VSS cparasitic C=1f
XWDA_N33 DA_N33 VSS cparasitic C=1f
XWDA_N34 DA_N34 VSS cparasitic C=1f
XWDA_N35 DA_N35 VSS cparasitic C=1f
XWDA_N36 DA_N36 VSS cparasitic C=1f
XWDA_N37 DA_N37 VSS cparasitic C=1f
XWDA_N38 DA_N38 VSS cparasitic C=1f
XWDA_N39 DA_N39 VSS cparasitic C=1f
XWDA_N40 DA_N40 VSS cparasitic C=1f
XWDA_N41 DA_N41 VSS cparasitic C=1f
XWDA_N42 DA_N42 VSS cparasitic C=1f
XWDA_N43 DA_N43 VSS cparasitic C=1f
XWDA_N44 DA_N44 VSS cparasitic C=1f
XWDA_N45 DA_N45 VSS cparasitic C=1f
XWDA_N46 DA_N46 VSS cparasitic C=1f
XWDA_N47 DA_N47 VSS cparasitic C=1f
XWDA_N48 DA_N48 VSS cparasitic C=1f
XWDA_N49 DA_N49 VSS cparasitic C=1f
XWDA_N50 DA_N50 VSS cparasitic C=1f
XWDA_N51 DA_N51 VSS cparasitic C=1f
XWDA_N52 DA_N52 VSS cparasitic C=1f
XWDA_N53 DA_N53 VSS cparasitic C=1f
XWDA_N54 DA_N54 VSS cparasitic C=1f
XWDA_N55 DA_N55 VSS cparasitic C=1f
XWDA_N56 DA_N56 VSS cparasitic C=1f
XWDA_N57 DA_N57 VSS cparasitic C=1f
XWDA_N58 DA_N58 VSS cparasitic C=1f
XWDA_N59 DA_N59 VSS cparasitic C=1f
XWDA_N60 DA_N60 VSS cparasitic C=1f
XWDA_N61 DA_N61 VSS cparasitic C=1f
XWDA_N62 DA_N62 VSS cparasitic C=1f
XWDA_N63 DA_N63 VSS cparasitic C=1f
XWENB0 ENB0 VSS cparasitic C=1f
XWENB1 ENB1 VSS cparasitic C=1f
XWENB2 ENB2 VSS cparasitic C=1f
XWENB3 ENB3 VSS cparasitic C=1f
XWENB4 ENB4 VSS cparasitic C=1f
XWENB5 ENB5 VSS cparasitic C=1f
XWENB6 ENB6 VSS cparasitic C=1f
XWENB7 ENB7 VSS cparasitic C=1f
XWENB8 ENB8 VSS cparasitic C=1f
XWENB9 ENB9 VSS cparasitic C=1f
XWENB10 ENB10 VSS cparasitic C=1f
XWENB11 ENB11 VSS cparasitic C=1f
XWENB12 ENB12 VSS cparasitic C=1f
XWENB13 ENB13 VSS cparasitic C=1f
XWENB14 ENB14 VSS cparasitic C=1f
XWENB15 ENB15 VSS cparasitic C=1f
XWENB16 ENB16 VSS cparasitic C=1f
XWENB17 ENB17 VSS cparasitic C=1f
XWENB18 ENB18 VSS cparasitic C=1f
XWENB19 ENB19 VSS cparasitic C=1f
XWENB20 ENB20 VSS cparasitic C=1f
XWENB21 ENB21 VSS cparasitic C=1f
XWENB22 ENB22 VSS cparasitic C=1f
XWENB23 ENB23 VSS cparasitic C=1f
XWENB24 ENB24 VSS cparasitic C=1f
XWENB25 ENB25 VSS cparasitic C=1f
XWENB26 ENB26 VSS cparasitic C=1f
XWENB27 ENB27 VSS cparasitic C=1f
XWENB28 ENB28 VSS cparasitic C=1f
XWENB29 ENB29 VSS cparasitic C=1f
XWENB30 ENB30 VSS cparasitic C=1f
XWENB31 ENB31 VSS cparasitic C=1f
XWENB32 ENB32 VSS cparasitic C=1f
XWENB33 ENB33 VSS cparasitic C=1f
XWENB34 ENB34 VSS cparasitic C=1f
XWENB35 ENB35 VSS cparasitic C=1f
XWENB36 ENB36 VSS cparasitic C=1f
XWENB37 ENB37 VSS cparasitic C=1f
XWENB38 ENB38 VSS cparasitic C=1f
XWENB39 ENB39 VSS cparasitic C=1f
XWENB40 ENB40 VSS cparasitic C=1f
XWENB41 ENB41 VSS cparasitic C=1f
XWENB42 ENB42 VSS cparasitic C=1f
XWENB43 ENB43 VSS cparasitic C=1f
XWENB44 ENB44 VSS cparasitic C=1f
XWENB45 ENB45 VSS cparasitic C=1f
XWENB46 ENB46 VSS cparasitic C=1f
XWENB47 ENB47 VSS cparasitic C=1f
XWENB48 ENB48 VSS cparasitic C=1f
XWENB49 ENB49 VSS cparasitic C=1f
XWENB50 ENB50 VSS cparasitic C=1f
XWENB51 ENB51 VSS cparasitic C=1f
XWENB52 ENB52 VSS cparasitic C=1f
XWENB53 ENB53 VSS cparasitic C=1f
XWENB54 ENB54 VSS cparasitic C=1f
XWENB55 ENB55 VSS cparasitic C=1f
XWENB56 ENB56 VSS cparasitic C=1f
XWENB57 ENB57 VSS cparasitic C=1f
XWENB58 ENB58 VSS cparasitic C=1f
XWENB59 ENB59 VSS cparasitic C=1f
XWENB60 ENB60 VSS cparasitic C=1f
XWENB61 ENB61 VSS cparasitic C=1f
XWENB62 ENB62 VSS cparasitic C=1f
XWENB63 ENB63 VSS cparasitic C=1f
XWENB_N0 ENB_N0 VSS cparasitic C=1f
XWENB_N1 ENB_N1 VSS cparasitic C=1f
XWENB_N2 ENB_N2 VSS cparasitic C=1f
XWENB_N3 ENB_N3 VSS cparasitic C=1f
XWENB_N4 ENB_N4 VSS cparasitic C=1f
XWENB_N5 ENB_N5 VSS cparasitic C=1f
XWENB_N6 ENB_N6 VSS cparasitic C=1f
XWENB_N7 ENB_N7 VSS cparasitic C=1f
XWENB_N8 ENB_N8 VSS cparasitic C=1f
XWENB_N9 ENB_N9 VSS cparasitic C=1f
XWENB_N10 ENB_N10 VSS cparasitic C=1f
XWENB_N11 ENB_N11 VSS cparasitic C=1f
XWENB_N12 ENB_N12 VSS cparasitic C=1f
XWENB_N13 ENB_N13 VSS cparasitic C=1f
XWENB_N14 ENB_N14 VSS cparasitic C=1f
XWENB_N15 ENB_N15 VSS cparasitic C=1f
XWENB_N16 ENB_N16 VSS cparasitic C=1f
XWENB_N17 ENB_N17 VSS cparasitic C=1f
XWENB_N18 ENB_N18 VSS cparasitic C=1f
XWENB_N19 ENB_N19 VSS cparasitic C=1f
XWENB_N20 ENB_N20 VSS cparasitic C=1f
XWENB_N21 ENB_N21 VSS cparasitic C=1f
XWENB_N22 ENB_N22 VSS cparasitic C=1f
XWENB_N23 ENB_N23 VSS cparasitic C=1f
XWENB_N24 ENB_N24 VSS cparasitic C=1f
XWENB_N25 ENB_N25 VSS cparasitic C=1f
XWENB_N26 ENB_N26 VSS cparasitic C=1f
XWENB_N27 ENB_N27 VSS cparasitic C=1f
XWENB_N28 ENB_N28 VSS cparasitic C=1f
XWENB_N29 ENB_N29 VSS cparasitic C=1f
XWENB_N30 ENB_N30 VSS cparasitic C=1f
XWENB_N31 ENB_N31 VSS cparasitic C=1f
XWENB_N32 ENB_N32 VSS cparasitic C=1f
XWENB_N33 ENB_N33 VSS cparasitic C=1f
XWENB_N34 ENB_N34 VSS cparasitic C=1f
XWENB_N35 ENB_N35 VSS cparasitic C=1f
XWENB_N36 ENB_N36 VSS cparasitic C=1f
XWENB_N37 ENB_N37 VSS cparasitic C=1f
XWENB_N38 ENB_N38 VSS cparasitic C=1f
XWENB_N39 ENB_N39 VSS cparasitic C=1f
XWENB_N40 ENB_N40 VSS cparasitic C=1f
XWENB_N41 ENB_N41 VSS cparasitic C=1f
XWENB_N42 ENB_N42 VSS cparasitic C=1f
XWENB_N43 ENB_N43 VSS cparasitic C=1f
XWENB_N44 ENB_N44 VSS cparasitic C=1f
XWENB_N45 ENB_N45 VSS cparasitic C=1f
XWENB_N46 ENB_N46 VSS cparasitic C=1f
XWENB_N47 ENB_N47 VSS cparasitic C=1f
XWENB_N48 ENB_N48 VSS cparasitic C=1f
XWENB_N49 ENB_N49 VSS cparasitic C=1f
XWENB_N50 ENB_N50 VSS cparasitic C=1f
XWENB_N51 ENB_N51 VSS cparasitic C=1f
XWENB_N52 ENB_N52 VSS cparasitic C=1f
XWENB_N53 ENB_N53 VSS cparasitic C=1f
XWENB_N54 ENB_N54 VSS cparasitic C=1f
XWENB_N55 ENB_N55 VSS cparasitic C=1f
XWENB_N56 ENB_N56 VSS cparasitic C=1f
XWENB_N57 ENB_N57 VSS cparasitic C=1f
XWENB_N58 ENB_N58 VSS cparasitic C=1f
XWENB_N59 ENB_N59 VSS cparasitic C=1f
XWENB_N60 ENB_N60 VSS cparasitic C=1f
XWENB_N61 ENB_N61 VSS cparasitic C=1f
XWENB_N62 ENB_N62 VSS cparasitic C=1f
XWENB_N63 ENB_N63 VSS cparasitic C=1f
XWDB_N0 DB_N0 VSS cparasitic C=1f
XWDB_N1 DB_N1 VSS cparasitic C=1f
XWDB_N2 DB_N2 VSS cparasitic C=1f
XWDB_N3 DB_N3 VSS cparasitic C=1f
XWDB_N4 DB_N4 VSS cparasitic C=1f
XWDB_N5 DB_N5 VSS cparasitic C=1f
XWDB_N6 DB_N6 VSS cparasitic C=1f
XWDB_N7 DB_N7 VSS cparasitic C=1f
XWDB_N8 DB_N8 VSS cparasitic C=1f
XWDB_N9 DB_N9 VSS cparasitic C=1f
XWDB_N10 DB_N10 VSS cparasitic C=1f
XWDB_N11 DB_N11 VSS cparasitic C=1f
XWDB_N12 DB_N12 VSS cparasitic C=1f
XWDB_N13 DB_N13 VSS cparasitic C=1f
XWDB_N14 DB_N14 VSS cparasitic C=1f
XWDB_N15 DB_N15 VSS cparasitic C=1f
XWDB_N16 DB_N16 VSS cparasitic C=1f
XWDB_N17 DB_N17 VSS cparasitic C=1f
XWDB_N18 DB_N18 VSS cparasitic C=1f
XWDB_N19 DB_N19 VSS cparasitic C=1f
XWDB_N20 DB_N20 VSS cparasitic C=1f
XWDB_N21 DB_N21 VSS cparasitic C=1f
XWDB_N22 DB_N22 VSS cparasitic C=1f
XWDB_N23 DB_N23 VSS cparasitic C=1f
XWDB_N24 DB_N24 VSS cparasitic C=1f
XWDB_N25 DB_N25 VSS cparasitic C=1f
XWDB_N26 DB_N26 VSS cparasitic C=1f
XWDB_N27 DB_N27 VSS cparasitic C=1f
XWDB_N28 DB_N28 VSS cparasitic C=1f
XWDB_N29 DB_N29 VSS cparasitic C=1f
XWDB_N30 DB_N30 VSS cparasitic C=1f
XWDB_N31 DB_N31 VSS cparasitic C=1f
XWDB_N32 DB_N32 VSS cparasitic C=1f
XWDB_N33 DB_N33 VSS cparasitic C=1f
XWDB_N34 DB_N34 VSS cparasitic C=1f
XWDB_N35 DB_N35 VSS cparasitic C=1f
XWDB_N36 DB_N36 VSS cparasitic C=1f
XWDB_N37 DB_N37 VSS cparasitic C=1f
XWDB_N38 DB_N38 VSS cparasitic C=1f
XWDB_N39 DB_N39 VSS cparasitic C=1f
XWDB_N40 DB_N40 VSS cparasitic C=1f
XWDB_N41 DB_N41 VSS cparasitic C=1f
XWDB_N42 DB_N42 VSS cparasitic C=1f
XWDB_N43 DB_N43 VSS cparasitic C=1f
XWDB_N44 DB_N44 VSS cparasitic C=1f
XWDB_N45 DB_N45 VSS cparasitic C=1f
XWDB_N46 DB_N46 VSS cparasitic C=1f
XWDB_N47 DB_N47 VSS cparasitic C=1f
XWDB_N48 DB_N48 VSS cparasitic C=1f
XWDB_N49 DB_N49 VSS cparasitic C=1f
XWDB_N50 DB_N50 VSS cparasitic C=1f
XWDB_N51 DB_N51 VSS cparasitic C=1f
XWDB_N52 DB_N52 VSS cparasitic C=1f
XWDB_N53 DB_N53 VSS cparasitic C=1f
XWDB_N54 DB_N54 VSS cparasitic C=1f
XWDB_N55 DB_N55 VSS cparasitic C=1f
XWDB_N56 DB_N56 VSS cparasitic C=1f
XWDB_N57 DB_N57 VSS cparasitic C=1f
XWDB_N58 DB_N58 VSS cparasitic C=1f
XWDB_N59 DB_N59 VSS cparasitic C=1f
XWDB_N60 DB_N60 VSS cparasitic C=1f
XWDB_N61 DB_N61 VSS cparasitic C=1f
XWDB_N62 DB_N62 VSS cparasitic C=1f
XWDB_N63 DB_N63 VSS cparasitic C=1f
XWTA TA VSS cparasitic C=4f
XWTB TB VSS cparasitic C=4f
XWTATB TA TB cparasitic C=1.5f
.ends gulcap_array
