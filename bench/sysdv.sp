Gulcap systematic differential step of the arrays, 32 challenges
.include ../build/bench/sysdv_drive.spice
.csparam vdd={vdd}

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

* STAGE-1 LOAD
xpre ta tb outp outn cl1 cl1b vcm vbn pd vdda 0 gulcap_pre
xbias vbn pd vdda 0 gulcap_bias

* UNIT CALIBRATION
* A spare unit loads a 2 fF bench capacitor. The top-plate step gives C_u when the bottom plate swings
* by VDD, the whole top-plate load when the capacitor steps by 0.2 V with the bottom plate held, and C_u
* in series with C_b when the floating bottom plate follows a second 0.2 V step.
xcal calt calen calen_n cald_n vdda 0 gulcap_unit
Ccal calt cals 2f
Vcals cals 0 pwl(0 0 100n 0 100.5n 0.2 180n 0.2 180.5n 0.4)
Rcal calt vcm 100G
Vcalen calen_src 0 pwl(0 {vdd} 140n {vdd} 140.5n 0)
Rcalen calen_src calen 1k
Vcalen_n calen_n_src 0 pwl(0 0 140n 0 140.5n {vdd})
Rcalen_n calen_n_src calen_n 1k
Vcald_n cald_n_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 60n 0 60.5n {vdd})
Rcald_n cald_n_src cald_n 1k

.control
save v(ta) v(tb) v(calt)
* Between the drive's edges the step may grow to 10 ns: a third fewer time points, with dv_max within
* 0.002 mV and r within 0.06 % of the 2 ns steps at tt, ss_cold and ff_hot_low.
tran 2n $&stop 0 10n

* UNIT AND BOTTOM PLATE
* The drawn unit's top plate has its own capacitance to ground (C_top), which the held-plate step takes
* out: without it C_u read about a fifth low and C_b more than twice too high.
let cref = 2e-15
let t15 = 1e9
let t55 = 1e9
let t95 = 1e9
let t135 = 1e9
let t175 = 1e9
let t215 = 1e9
meas tran t15 find v(calt) at=15n
meas tran t55 find v(calt) at=55n
meas tran t95 find v(calt) at=95n
meas tran t135 find v(calt) at=135n
meas tran t175 find v(calt) at=175n
meas tran t215 find v(calt) at=215n
let unitstep = t55 - t15
let heldstep = t135 - t95
let seriesstep = t215 - t175
let cload = cref * 0.2 / heldstep
let cunit = cload * unitstep / vdd
let ctop = cload - cref - cunit
let cseries = cref * 0.2 / seriesstep - cref - ctop
let cbottom = cunit * cseries / (cunit - cseries)

* STEPS ACROSS THE SWAP
let worst = 0
let failed = 0
let k = 0
while k <= challenges
  let tbefore = k * period + before
  let tafter = k * period + after
  let vab = 1e9
  let vaa = 1e9
  let vbb = 1e9
  let vba = 1e9
  meas tran vab find v(ta) at=$&tbefore
  meas tran vaa find v(ta) at=$&tafter
  meas tran vbb find v(tb) at=$&tbefore
  meas tran vba find v(tb) at=$&tafter
  if abs(vab) > 1e8 | abs(vaa) > 1e8 | abs(vbb) > 1e8 | abs(vba) > 1e8
    let failed = failed + 1
  end
  let stepa = vaa - vab
  let stepb = vba - vbb
  if k < challenges
    let dv = abs(stepa - stepb)
    if dv > worst
      let worst = dv
    end
  else
    let gstep = stepa
  end
  let k = k + 1
end

* PARASITIC RATIO
* The last period swings only the 8 G units, so the step is 8 C_u VDD / (16 C_u + C_P).
let ctotal = 8 * cunit * vdd / gstep
let ratio = (ctotal - 16 * cunit) / (16 * cunit)

let dv_max_mv = worst * 1e3
let cu_ff = cunit * 1e15
let cb_ff = cbottom * 1e15
let ctop_ff = ctop * 1e15
let g_step_mv = gstep * 1e3
if failed = 0 & abs(t15) < 1e8 & abs(t55) < 1e8 & abs(t95) < 1e8 & abs(t135) < 1e8 & abs(t175) < 1e8 & abs(t215) < 1e8
  echo "dv_max_mv = $&dv_max_mv"
  echo "r_ratio = $&ratio"
  echo "cu_ff = $&cu_ff"
  echo "cb_ff = $&cb_ff"
  echo "ctop_ff = $&ctop_ff"
  echo "g_step_mv = $&g_step_mv"
else
  echo "sysdv: $&failed measurements failed"
end
.endc
.end
