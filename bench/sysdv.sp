Gulcap systematic differential step of the arrays, 32 challenges
.include ../spice/gulcap_array.spice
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
* PUF mode: ENA = ENB and DA = DB for every twin
xarray ta tb
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63
+ vdda 0 gulcap_array

* TOP-PLATE RESET
xresetA ta vcm rst rstb pd vdda 0 gulcap_tgrst
xresetB tb vcm rst rstb pd vdda 0 gulcap_tgrst

* STAGE-1 LOAD
xpre ta tb outp outn cl1 cl1b vcm vbn pd vdda 0 gulcap_pre
xbias vbn pd vdda 0 gulcap_bias

* UNIT CALIBRATION
* A spare unit loads a 2 fF bench capacitor. The top-plate step gives C_u when the bottom plate swings
* by VDD, and C_u in series with C_b when the floating bottom plate follows a 0.2 V step on the capacitor.
xcal calt calen cald vdda 0 gulcap_unit
Ccal calt cals 2f
Vcals cals 0 pwl(0 0 100n 0 100.5n 0.2)
Rcal calt vcm 100G
Vcalen calen_src 0 pwl(0 {vdd} 80n {vdd} 80.5n 0)
Rcalen calen_src calen 1k
Vcald cald_src 0 pwl(0 0 20n 0 20.5n {vdd} 60n {vdd} 60.5n 0)
Rcald cald_src cald 1k

.control
save v(ta) v(tb) v(calt)
tran 2n $&stop

* UNIT AND BOTTOM PLATE
let cref = 2e-15
let t15 = 1e9
let t55 = 1e9
let t95 = 1e9
let t135 = 1e9
meas tran t15 find v(calt) at=15n
meas tran t55 find v(calt) at=55n
meas tran t95 find v(calt) at=95n
meas tran t135 find v(calt) at=135n
let unitstep = t55 - t15
let seriesstep = t135 - t95
let cunit = cref * unitstep / (vdd - unitstep)
let cseries = cref * (0.2 - seriesstep) / seriesstep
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
let g_step_mv = gstep * 1e3
if failed = 0 & abs(t15) < 1e8 & abs(t55) < 1e8 & abs(t95) < 1e8 & abs(t135) < 1e8
  echo "dv_max_mv = $&dv_max_mv"
  echo "r_ratio = $&ratio"
  echo "cu_ff = $&cu_ff"
  echo "cb_ff = $&cb_ff"
  echo "g_step_mv = $&g_step_mv"
else
  echo "sysdv: $&failed measurements failed"
end
.endc
.end
