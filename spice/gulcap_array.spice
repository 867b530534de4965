* Written by bench/gulcap_array.py from tests/cases/twin_placement.txt. Edit those, not this file.
.subckt gulcap_array TA TB
+ ENA0 ENA1 ENA2 ENA3 ENA4 ENA5 ENA6 ENA7 ENA8 ENA9 ENA10 ENA11 ENA12 ENA13 ENA14 ENA15
+ ENA16 ENA17 ENA18 ENA19 ENA20 ENA21 ENA22 ENA23 ENA24 ENA25 ENA26 ENA27 ENA28 ENA29 ENA30 ENA31
+ ENA32 ENA33 ENA34 ENA35 ENA36 ENA37 ENA38 ENA39 ENA40 ENA41 ENA42 ENA43 ENA44 ENA45 ENA46 ENA47
+ ENA48 ENA49 ENA50 ENA51 ENA52 ENA53 ENA54 ENA55 ENA56 ENA57 ENA58 ENA59 ENA60 ENA61 ENA62 ENA63
+ DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DA8 DA9 DA10 DA11 DA12 DA13 DA14 DA15
+ DA16 DA17 DA18 DA19 DA20 DA21 DA22 DA23 DA24 DA25 DA26 DA27 DA28 DA29 DA30 DA31
+ DA32 DA33 DA34 DA35 DA36 DA37 DA38 DA39 DA40 DA41 DA42 DA43 DA44 DA45 DA46 DA47
+ DA48 DA49 DA50 DA51 DA52 DA53 DA54 DA55 DA56 DA57 DA58 DA59 DA60 DA61 DA62 DA63
+ ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14 ENB15
+ ENB16 ENB17 ENB18 ENB19 ENB20 ENB21 ENB22 ENB23 ENB24 ENB25 ENB26 ENB27 ENB28 ENB29 ENB30 ENB31
+ ENB32 ENB33 ENB34 ENB35 ENB36 ENB37 ENB38 ENB39 ENB40 ENB41 ENB42 ENB43 ENB44 ENB45 ENB46 ENB47
+ ENB48 ENB49 ENB50 ENB51 ENB52 ENB53 ENB54 ENB55 ENB56 ENB57 ENB58 ENB59 ENB60 ENB61 ENB62 ENB63
+ DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15
+ DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 DB25 DB26 DB27 DB28 DB29 DB30 DB31
+ DB32 DB33 DB34 DB35 DB36 DB37 DB38 DB39 DB40 DB41 DB42 DB43 DB44 DB45 DB46 DB47
+ DB48 DB49 DB50 DB51 DB52 DB53 DB54 DB55 DB56 DB57 DB58 DB59 DB60 DB61 DB62 DB63
+ VDDA VSS

* TWINS
* A_i sits directly above B_i in mirror image, and a grounded Metal5 guard separates twin rows
* twin row 0, unit rows 1 (A) and 2 (B)
XA0 TA ENA0 DA0 VDDA VSS gulcap_unit
XB0 TB ENB0 DB0 VDDA VSS gulcap_unit
XA1 TA ENA1 DA1 VDDA VSS gulcap_unit
XB1 TB ENB1 DB1 VDDA VSS gulcap_unit
XA2 TA ENA2 DA2 VDDA VSS gulcap_unit
XB2 TB ENB2 DB2 VDDA VSS gulcap_unit
XA3 TA ENA3 DA3 VDDA VSS gulcap_unit
XB3 TB ENB3 DB3 VDDA VSS gulcap_unit
XA4 TA ENA4 DA4 VDDA VSS gulcap_unit
XB4 TB ENB4 DB4 VDDA VSS gulcap_unit
XA5 TA ENA5 DA5 VDDA VSS gulcap_unit
XB5 TB ENB5 DB5 VDDA VSS gulcap_unit
XA6 TA ENA6 DA6 VDDA VSS gulcap_unit
XB6 TB ENB6 DB6 VDDA VSS gulcap_unit
XA7 TA ENA7 DA7 VDDA VSS gulcap_unit
XB7 TB ENB7 DB7 VDDA VSS gulcap_unit
* twin row 1, unit rows 3 (A) and 4 (B)
XA8 TA ENA8 DA8 VDDA VSS gulcap_unit
XB8 TB ENB8 DB8 VDDA VSS gulcap_unit
XA9 TA ENA9 DA9 VDDA VSS gulcap_unit
XB9 TB ENB9 DB9 VDDA VSS gulcap_unit
XA10 TA ENA10 DA10 VDDA VSS gulcap_unit
XB10 TB ENB10 DB10 VDDA VSS gulcap_unit
XA11 TA ENA11 DA11 VDDA VSS gulcap_unit
XB11 TB ENB11 DB11 VDDA VSS gulcap_unit
XA12 TA ENA12 DA12 VDDA VSS gulcap_unit
XB12 TB ENB12 DB12 VDDA VSS gulcap_unit
XA13 TA ENA13 DA13 VDDA VSS gulcap_unit
XB13 TB ENB13 DB13 VDDA VSS gulcap_unit
XA14 TA ENA14 DA14 VDDA VSS gulcap_unit
XB14 TB ENB14 DB14 VDDA VSS gulcap_unit
XA15 TA ENA15 DA15 VDDA VSS gulcap_unit
XB15 TB ENB15 DB15 VDDA VSS gulcap_unit
* twin row 2, unit rows 5 (A) and 6 (B)
XA16 TA ENA16 DA16 VDDA VSS gulcap_unit
XB16 TB ENB16 DB16 VDDA VSS gulcap_unit
XA17 TA ENA17 DA17 VDDA VSS gulcap_unit
XB17 TB ENB17 DB17 VDDA VSS gulcap_unit
XA18 TA ENA18 DA18 VDDA VSS gulcap_unit
XB18 TB ENB18 DB18 VDDA VSS gulcap_unit
XA19 TA ENA19 DA19 VDDA VSS gulcap_unit
XB19 TB ENB19 DB19 VDDA VSS gulcap_unit
XA20 TA ENA20 DA20 VDDA VSS gulcap_unit
XB20 TB ENB20 DB20 VDDA VSS gulcap_unit
XA21 TA ENA21 DA21 VDDA VSS gulcap_unit
XB21 TB ENB21 DB21 VDDA VSS gulcap_unit
XA22 TA ENA22 DA22 VDDA VSS gulcap_unit
XB22 TB ENB22 DB22 VDDA VSS gulcap_unit
XA23 TA ENA23 DA23 VDDA VSS gulcap_unit
XB23 TB ENB23 DB23 VDDA VSS gulcap_unit
* twin row 3, unit rows 7 (A) and 8 (B)
XA24 TA ENA24 DA24 VDDA VSS gulcap_unit
XB24 TB ENB24 DB24 VDDA VSS gulcap_unit
XA25 TA ENA25 DA25 VDDA VSS gulcap_unit
XB25 TB ENB25 DB25 VDDA VSS gulcap_unit
XA26 TA ENA26 DA26 VDDA VSS gulcap_unit
XB26 TB ENB26 DB26 VDDA VSS gulcap_unit
XA27 TA ENA27 DA27 VDDA VSS gulcap_unit
XB27 TB ENB27 DB27 VDDA VSS gulcap_unit
XA28 TA ENA28 DA28 VDDA VSS gulcap_unit
XB28 TB ENB28 DB28 VDDA VSS gulcap_unit
XA29 TA ENA29 DA29 VDDA VSS gulcap_unit
XB29 TB ENB29 DB29 VDDA VSS gulcap_unit
XA30 TA ENA30 DA30 VDDA VSS gulcap_unit
XB30 TB ENB30 DB30 VDDA VSS gulcap_unit
XA31 TA ENA31 DA31 VDDA VSS gulcap_unit
XB31 TB ENB31 DB31 VDDA VSS gulcap_unit
* twin row 4, unit rows 9 (A) and 10 (B)
XA32 TA ENA32 DA32 VDDA VSS gulcap_unit
XB32 TB ENB32 DB32 VDDA VSS gulcap_unit
XA33 TA ENA33 DA33 VDDA VSS gulcap_unit
XB33 TB ENB33 DB33 VDDA VSS gulcap_unit
XA34 TA ENA34 DA34 VDDA VSS gulcap_unit
XB34 TB ENB34 DB34 VDDA VSS gulcap_unit
XA35 TA ENA35 DA35 VDDA VSS gulcap_unit
XB35 TB ENB35 DB35 VDDA VSS gulcap_unit
XA36 TA ENA36 DA36 VDDA VSS gulcap_unit
XB36 TB ENB36 DB36 VDDA VSS gulcap_unit
XA37 TA ENA37 DA37 VDDA VSS gulcap_unit
XB37 TB ENB37 DB37 VDDA VSS gulcap_unit
XA38 TA ENA38 DA38 VDDA VSS gulcap_unit
XB38 TB ENB38 DB38 VDDA VSS gulcap_unit
XA39 TA ENA39 DA39 VDDA VSS gulcap_unit
XB39 TB ENB39 DB39 VDDA VSS gulcap_unit
* twin row 5, unit rows 11 (A) and 12 (B)
XA40 TA ENA40 DA40 VDDA VSS gulcap_unit
XB40 TB ENB40 DB40 VDDA VSS gulcap_unit
XA41 TA ENA41 DA41 VDDA VSS gulcap_unit
XB41 TB ENB41 DB41 VDDA VSS gulcap_unit
XA42 TA ENA42 DA42 VDDA VSS gulcap_unit
XB42 TB ENB42 DB42 VDDA VSS gulcap_unit
XA43 TA ENA43 DA43 VDDA VSS gulcap_unit
XB43 TB ENB43 DB43 VDDA VSS gulcap_unit
XA44 TA ENA44 DA44 VDDA VSS gulcap_unit
XB44 TB ENB44 DB44 VDDA VSS gulcap_unit
XA45 TA ENA45 DA45 VDDA VSS gulcap_unit
XB45 TB ENB45 DB45 VDDA VSS gulcap_unit
XA46 TA ENA46 DA46 VDDA VSS gulcap_unit
XB46 TB ENB46 DB46 VDDA VSS gulcap_unit
XA47 TA ENA47 DA47 VDDA VSS gulcap_unit
XB47 TB ENB47 DB47 VDDA VSS gulcap_unit
* twin row 6, unit rows 13 (A) and 14 (B)
XA48 TA ENA48 DA48 VDDA VSS gulcap_unit
XB48 TB ENB48 DB48 VDDA VSS gulcap_unit
XA49 TA ENA49 DA49 VDDA VSS gulcap_unit
XB49 TB ENB49 DB49 VDDA VSS gulcap_unit
XA50 TA ENA50 DA50 VDDA VSS gulcap_unit
XB50 TB ENB50 DB50 VDDA VSS gulcap_unit
XA51 TA ENA51 DA51 VDDA VSS gulcap_unit
XB51 TB ENB51 DB51 VDDA VSS gulcap_unit
XA52 TA ENA52 DA52 VDDA VSS gulcap_unit
XB52 TB ENB52 DB52 VDDA VSS gulcap_unit
XA53 TA ENA53 DA53 VDDA VSS gulcap_unit
XB53 TB ENB53 DB53 VDDA VSS gulcap_unit
XA54 TA ENA54 DA54 VDDA VSS gulcap_unit
XB54 TB ENB54 DB54 VDDA VSS gulcap_unit
XA55 TA ENA55 DA55 VDDA VSS gulcap_unit
XB55 TB ENB55 DB55 VDDA VSS gulcap_unit
* twin row 7, unit rows 15 (A) and 16 (B)
XA56 TA ENA56 DA56 VDDA VSS gulcap_unit
XB56 TB ENB56 DB56 VDDA VSS gulcap_unit
XA57 TA ENA57 DA57 VDDA VSS gulcap_unit
XB57 TB ENB57 DB57 VDDA VSS gulcap_unit
XA58 TA ENA58 DA58 VDDA VSS gulcap_unit
XB58 TB ENB58 DB58 VDDA VSS gulcap_unit
XA59 TA ENA59 DA59 VDDA VSS gulcap_unit
XB59 TB ENB59 DB59 VDDA VSS gulcap_unit
XA60 TA ENA60 DA60 VDDA VSS gulcap_unit
XB60 TB ENB60 DB60 VDDA VSS gulcap_unit
XA61 TA ENA61 DA61 VDDA VSS gulcap_unit
XB61 TB ENB61 DB61 VDDA VSS gulcap_unit
XA62 TA ENA62 DA62 VDDA VSS gulcap_unit
XB62 TB ENB62 DB62 VDDA VSS gulcap_unit
XA63 TA ENA63 DA63 VDDA VSS gulcap_unit
XB63 TB ENB63 DB63 VDDA VSS gulcap_unit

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
XWDA0 DA0 VSS cparasitic C=1f
XWDA1 DA1 VSS cparasitic C=1f
XWDA2 DA2 VSS cparasitic C=1f
XWDA3 DA3 VSS cparasitic C=1f
XWDA4 DA4 VSS cparasitic C=1f
XWDA5 DA5 VSS cparasitic C=1f
XWDA6 DA6 VSS cparasitic C=1f
XWDA7 DA7 VSS cparasitic C=1f
XWDA8 DA8 VSS cparasitic C=1f
XWDA9 DA9 VSS cparasitic C=1f
XWDA10 DA10 VSS cparasitic C=1f
XWDA11 DA11 VSS cparasitic C=1f
XWDA12 DA12 VSS cparasitic C=1f
XWDA13 DA13 VSS cparasitic C=1f
XWDA14 DA14 VSS cparasitic C=1f
XWDA15 DA15 VSS cparasitic C=1f
XWDA16 DA16 VSS cparasitic C=1f
XWDA17 DA17 VSS cparasitic C=1f
XWDA18 DA18 VSS cparasitic C=1f
XWDA19 DA19 VSS cparasitic C=1f
XWDA20 DA20 VSS cparasitic C=1f
XWDA21 DA21 VSS cparasitic C=1f
XWDA22 DA22 VSS cparasitic C=1f
XWDA23 DA23 VSS cparasitic C=1f
XWDA24 DA24 VSS cparasitic C=1f
XWDA25 DA25 VSS cparasitic C=1f
XWDA26 DA26 VSS cparasitic C=1f
XWDA27 DA27 VSS cparasitic C=1f
XWDA28 DA28 VSS cparasitic C=1f
XWDA29 DA29 VSS cparasitic C=1f
XWDA30 DA30 VSS cparasitic C=1f
XWDA31 DA31 VSS cparasitic C=1f
XWDA32 DA32 VSS cparasitic C=1f
XWDA33 DA33 VSS cparasitic C=1f
XWDA34 DA34 VSS cparasitic C=1f
XWDA35 DA35 VSS cparasitic C=1f
XWDA36 DA36 VSS cparasitic C=1f
XWDA37 DA37 VSS cparasitic C=1f
XWDA38 DA38 VSS cparasitic C=1f
XWDA39 DA39 VSS cparasitic C=1f
XWDA40 DA40 VSS cparasitic C=1f
XWDA41 DA41 VSS cparasitic C=1f
XWDA42 DA42 VSS cparasitic C=1f
XWDA43 DA43 VSS cparasitic C=1f
XWDA44 DA44 VSS cparasitic C=1f
XWDA45 DA45 VSS cparasitic C=1f
XWDA46 DA46 VSS cparasitic C=1f
XWDA47 DA47 VSS cparasitic C=1f
XWDA48 DA48 VSS cparasitic C=1f
XWDA49 DA49 VSS cparasitic C=1f
XWDA50 DA50 VSS cparasitic C=1f
XWDA51 DA51 VSS cparasitic C=1f
XWDA52 DA52 VSS cparasitic C=1f
XWDA53 DA53 VSS cparasitic C=1f
XWDA54 DA54 VSS cparasitic C=1f
XWDA55 DA55 VSS cparasitic C=1f
XWDA56 DA56 VSS cparasitic C=1f
XWDA57 DA57 VSS cparasitic C=1f
XWDA58 DA58 VSS cparasitic C=1f
XWDA59 DA59 VSS cparasitic C=1f
XWDA60 DA60 VSS cparasitic C=1f
XWDA61 DA61 VSS cparasitic C=1f
XWDA62 DA62 VSS cparasitic C=1f
XWDA63 DA63 VSS cparasitic C=1f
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
XWDB0 DB0 VSS cparasitic C=1f
XWDB1 DB1 VSS cparasitic C=1f
XWDB2 DB2 VSS cparasitic C=1f
XWDB3 DB3 VSS cparasitic C=1f
XWDB4 DB4 VSS cparasitic C=1f
XWDB5 DB5 VSS cparasitic C=1f
XWDB6 DB6 VSS cparasitic C=1f
XWDB7 DB7 VSS cparasitic C=1f
XWDB8 DB8 VSS cparasitic C=1f
XWDB9 DB9 VSS cparasitic C=1f
XWDB10 DB10 VSS cparasitic C=1f
XWDB11 DB11 VSS cparasitic C=1f
XWDB12 DB12 VSS cparasitic C=1f
XWDB13 DB13 VSS cparasitic C=1f
XWDB14 DB14 VSS cparasitic C=1f
XWDB15 DB15 VSS cparasitic C=1f
XWDB16 DB16 VSS cparasitic C=1f
XWDB17 DB17 VSS cparasitic C=1f
XWDB18 DB18 VSS cparasitic C=1f
XWDB19 DB19 VSS cparasitic C=1f
XWDB20 DB20 VSS cparasitic C=1f
XWDB21 DB21 VSS cparasitic C=1f
XWDB22 DB22 VSS cparasitic C=1f
XWDB23 DB23 VSS cparasitic C=1f
XWDB24 DB24 VSS cparasitic C=1f
XWDB25 DB25 VSS cparasitic C=1f
XWDB26 DB26 VSS cparasitic C=1f
XWDB27 DB27 VSS cparasitic C=1f
XWDB28 DB28 VSS cparasitic C=1f
XWDB29 DB29 VSS cparasitic C=1f
XWDB30 DB30 VSS cparasitic C=1f
XWDB31 DB31 VSS cparasitic C=1f
XWDB32 DB32 VSS cparasitic C=1f
XWDB33 DB33 VSS cparasitic C=1f
XWDB34 DB34 VSS cparasitic C=1f
XWDB35 DB35 VSS cparasitic C=1f
XWDB36 DB36 VSS cparasitic C=1f
XWDB37 DB37 VSS cparasitic C=1f
XWDB38 DB38 VSS cparasitic C=1f
XWDB39 DB39 VSS cparasitic C=1f
XWDB40 DB40 VSS cparasitic C=1f
XWDB41 DB41 VSS cparasitic C=1f
XWDB42 DB42 VSS cparasitic C=1f
XWDB43 DB43 VSS cparasitic C=1f
XWDB44 DB44 VSS cparasitic C=1f
XWDB45 DB45 VSS cparasitic C=1f
XWDB46 DB46 VSS cparasitic C=1f
XWDB47 DB47 VSS cparasitic C=1f
XWDB48 DB48 VSS cparasitic C=1f
XWDB49 DB49 VSS cparasitic C=1f
XWDB50 DB50 VSS cparasitic C=1f
XWDB51 DB51 VSS cparasitic C=1f
XWDB52 DB52 VSS cparasitic C=1f
XWDB53 DB53 VSS cparasitic C=1f
XWDB54 DB54 VSS cparasitic C=1f
XWDB55 DB55 VSS cparasitic C=1f
XWDB56 DB56 VSS cparasitic C=1f
XWDB57 DB57 VSS cparasitic C=1f
XWDB58 DB58 VSS cparasitic C=1f
XWDB59 DB59 VSS cparasitic C=1f
XWDB60 DB60 VSS cparasitic C=1f
XWDB61 DB61 VSS cparasitic C=1f
XWDB62 DB62 VSS cparasitic C=1f
XWDB63 DB63 VSS cparasitic C=1f
XWTA TA VSS cparasitic C=4f
XWTB TB VSS cparasitic C=4f
XWTATB TA TB cparasitic C=1.5f
.ends gulcap_array
