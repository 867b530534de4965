Gulcap agreement of the model's top-plate step with the transistors, 32 challenges
* bench/agree.py puts the corner's header, the cells, the comparator and the drive of each run after this title.
.csparam vdd={vdd}
* reltol stays at its default: at tt 1e-4 moved no step by more than 1 uV nor a C_P by more than 0.02 fF
* (agreement notes), and took four times as long.
.option method=gear trtol=1

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VCM vcm_src 0 0.6
RCM vcm_src vcm 100
* decoupling of the SoC's VCM reference
CCM vcm 0 2p
Vpd pd_src 0 0
Rpd pd_src pd 1k

* ARRAYS
* PUF mode: both arrays take the same wires of every twin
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

* COMPARATOR
xcomp ta tb vcm cl1 cl1b cl2 cl2b cl3 cl3b strobe pd dec vdda 0 gulcap_comp
xload dec 0 cparasitic C=5f

* STROBE STEP GUARD
* The strobe comes straight from a PWL source here, so the guard watches it (see the macro harness).
.model strobe_guard gulcap_step_guard vdd={vdd}
Nstrobe_guard strobe strobe_guard

* PLATE HOLD
* While the charges are read, ideal switches hold TA and TB at the levels of VHOLDA and VHOLDB, whose
* currents are integrated. Off, they leave under 1e-16 A on a plate.
.model agree_hold sw vt=0.5 vh=0.05 ron=10 roff=1e14
Sholda ta hold_a hold 0 agree_hold
Sholdb tb hold_b hold 0 agree_hold

* CHARGE READ
* Each hold current charges an ideal 1 pF capacitor through a CCCS, so the charge is integrated by the
* simulator's own method, the one that gave the current from the plate's charges; on the charge-read
* test case it is within 2e-5 of each unit. A trapezoidal integral of the saved currents, used before,
* read that case's units 0.3 to 5 % low at reltol = 1e-4 and 3.5 % low at the default, and its plate
* charges 1 % low, with errors that move with the time points.
Fqa 0 qa vholda 1
Cqa qa 0 1p
Rqa qa 0 1e13
Fqb 0 qb vholdb 1
Cqb qb 0 1p
Rqb qb 0 1e13

.control
save v(ta) v(tb) v(dec) v(qa) v(qb)
tran 1n $&stop 0 10n

* CHARGES
* The operating point leaves the held plate's leakage times 1e13 Ohm on each integrator, so its value at
* time zero is taken off before anything is read.
let charge_a = (v(qa) - v(qa)[0]) * 1e-12
let charge_b = (v(qb) - v(qb)[0]) * 1e-12

* UNIT CHARGES
* Each bottom plate rises from VSS to VDDA in turn while both plates are held, so the charge into each
* hold source is that unit's C VDD.
let i = 0
while i < twins
  let from = unit_first + i * unit_spacing - 1e-9
  let to = from + unit_spacing
  let a_from = 1e9
  let a_to = 1e9
  let b_from = 1e9
  let b_to = 1e9
  meas tran a_from find charge_a at=$&from
  meas tran a_to find charge_a at=$&to
  meas tran b_from find charge_b at=$&from
  meas tran b_to find charge_b at=$&to
  let unit_a = a_to - a_from
  let unit_b = b_to - b_from
  if abs(a_from) > 1e8 | abs(a_to) > 1e8 | abs(b_from) > 1e8 | abs(b_to) > 1e8
    let unit_a = 1e9
  end
  echo "unit $&i $&unit_a $&unit_b"
  let i = i + 1
end

* RETURN OF ALL UNITS
* Every bottom plate falls back to VSS at once, so this charge checks the sum of the unit charges.
let park_a = 1e9
let park_b = 1e9
let a_from = 1e9
let a_to = 1e9
let b_from = 1e9
let b_to = 1e9
meas tran a_from find charge_a at=$&park_from
meas tran a_to find charge_a at=$&park_to
meas tran b_from find charge_b at=$&park_from
meas tran b_to find charge_b at=$&park_to
if abs(a_from) < 1e8 & abs(a_to) < 1e8 & abs(b_from) < 1e8 & abs(b_to) < 1e8
  let park_a = a_to - a_from
  let park_b = b_to - b_from
end
echo "park $&park_a $&park_b"

* PLATE CHARGES
* With the clamps open, each hold source in turn steps its plate by delta while the other plate stays
* held. The first window gives the charge that flows with no step.
let t0 = plate_base
let t1 = t0 + plate_window
let t2 = t1 + plate_window
let t3 = t2 + plate_window
let a0 = 1e9
let a1 = 1e9
let a2 = 1e9
let a3 = 1e9
let b0 = 1e9
let b1 = 1e9
let b2 = 1e9
let b3 = 1e9
meas tran a0 find charge_a at=$&t0
meas tran a1 find charge_a at=$&t1
meas tran a2 find charge_a at=$&t2
meas tran a3 find charge_a at=$&t3
meas tran b0 find charge_b at=$&t0
meas tran b1 find charge_b at=$&t1
meas tran b2 find charge_b at=$&t2
meas tran b3 find charge_b at=$&t3
let base_a = a1 - a0
let base_b = b1 - b0
let step_aa = a2 - a1
let step_ba = b2 - b1
let step_ab = a3 - a2
let step_bb = b3 - b2
if abs(a0) > 1e8 | abs(a1) > 1e8 | abs(a2) > 1e8 | abs(a3) > 1e8
  let base_a = 1e9
end
if abs(b0) > 1e8 | abs(b1) > 1e8 | abs(b2) > 1e8 | abs(b3) > 1e8
  let base_b = 1e9
end
echo "plate $&delta $&base_a $&base_b $&step_aa $&step_ba $&step_ab $&step_bb"

* STEPS AND DECISIONS
let k = 0
while k < challenges
  let start = first + k * period
  let t_before = start + before
  let t_after = start + after
  let t_decide = start + decide
  let a_before = 1e9
  let a_after = 1e9
  let b_before = 1e9
  let b_after = 1e9
  let decision = 1e9
  meas tran a_before find v(ta) at=$&t_before
  meas tran a_after find v(ta) at=$&t_after
  meas tran b_before find v(tb) at=$&t_before
  meas tran b_after find v(tb) at=$&t_after
  meas tran decision find v(dec) at=$&t_decide
  let step_a = a_after - a_before
  let step_b = b_after - b_before
  if abs(a_before) > 1e8 | abs(a_after) > 1e8 | abs(b_before) > 1e8 | abs(b_after) > 1e8
    let step_a = 1e9
  end
  echo "challenge $&k $&step_a $&step_b $&decision"
  let k = k + 1
end
echo "agree deck done"
.endc
.end
