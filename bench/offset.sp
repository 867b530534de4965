Gulcap comparator residual offset after auto-zero

.include ../spice/gulcap_comp.spice
* The offset is read to a few uV, so the node and current tolerances are tightened to match.
* trtol = 1 takes the truncation error at its estimate (the default overestimates it sevenfold).
* reltol stays at its default: 1e-4 moved the trip point by less than 0.1 uV and took half as long again.
.option method=gear abstol=1e-13 vntol=1e-7 trtol=1

.param vcm=0.6 amp=0
.param tclk=20n tedge=0.5n tstop=320n
.csparam tstop={tstop}
.csparam vdd={vdd}

* SUPPLY AND VCM
Vdd vdda 0 {vdd}
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 100
* decoupling of the SoC's VCM reference
Ccm vcm 0 2p

* PHASES
* CLK is low at the operating point, so the auto-zero has settled before the rising edge at 20 ns.
Vclk clk_s 0 PWL(0 0 {tclk} 0 {tclk+tedge} {vdd})
Rclk clk_s clk 1k
Veval eval_s 0 {vdd}
Reval eval_s eval 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k
Xphase clk eval pd rst rstb cl1 cl1b cl2 cl2b cl3 cl3b swap strobe vdda 0 gulcap_phase

* STROBE STEP GUARDS
* A long time step across the strobe edge let Newton diverge in the StrongARM to NaN, from which no
* shorter retry recovered. The guards bound the step across the strobe edge and while the StrongARM
* decides (see the macro harness), and draw no current.
.model strobe_guard gulcap_step_guard vdd={vdd} fine_high=0.75
Nstrobe_guard xphase.g5 strobe_guard
.model latch_guard gulcap_step_guard vdd={vdd} near_low=0.05 fine_low=0.05 fine_high=0.95
Nlatch_guard_p xcomp.lp latch_guard
Nlatch_guard_n xcomp.ln latch_guard
Xswapload swap 0 cparasitic C=5f

* INPUT STEP AT SWAP
* The step follows SWAP and enters through equal small capacitors on both plates, so only its
* amplitude differs between TA and TB.
Binj inj_s 0 V = {amp} * v(swap) / {vdd}
Rinj inj_s inj 1k
Cinja inj ta 2f
Cinjb 0 tb 2f

* TOP PLATES
Xrsta ta vcm rst rstb pd vdda 0 gulcap_tgrst
Xrstb tb vcm rst rstb pd vdda 0 gulcap_tgrst
Xloada ta 0 plate
Xloadb tb 0 plate

* COMPARATOR
Xcomp ta tb vcm cl1 cl1b cl2 cl2b cl3 cl3b strobe pd dec vdda 0 gulcap_comp
Xload dec 0 cparasitic C=5f

* LATCH DRIVE
* FORCE at 1 sets the latch inputs to LATCH_CM +- LATCH/2 through 1 Ohm until 0.3 ns, with the last
* clamp held open, and then leaves them floating on their coupling capacitors, as at a decision. The
* strobe follows at 0.5 ns with the ramp time of the phase generator's own edge. At 0 no source carries
* current.
Vforce force 0 0
Vlatch latch 0 0
Vlatch_cm latch_cm 0 {vcm}
Vlatch_ramp latch_ramp 0 50p
Vlatch_hold latch_hold 0 pwl(0 1 0.3n 1 0.35n 0)
Blatch_strobe latch_strobe 0 V = {vdd} * min(max((time - 0.5n) / v(latch_ramp), 0), 1)
Blatchp 0 xcomp.o3p I = v(force) * v(latch_hold) * (v(latch_cm) + v(latch)/2 - v(xcomp.o3p))
Blatchn 0 xcomp.o3n I = v(force) * v(latch_hold) * (v(latch_cm) - v(latch)/2 - v(xcomp.o3n))
Blatch_cl3 0 cl3 I = -v(force) * v(cl3)
Blatch_cl3b 0 cl3b I = v(force) * (v(vdda) - v(cl3b))
Blatch_strobe_drive 0 strobe I = v(force) * (v(latch_strobe) - v(strobe))

* ARRAY TOP-PLATE LOAD
.subckt plate TOP VSS
* driven units
XD0 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD1 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD2 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD3 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD4 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD5 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD6 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD7 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD8 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD9 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD10 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD11 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD12 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD13 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD14 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
XD15 TOP VSS cap_cmim w=1.15e-6 l=1.15e-6 m=1
* floating units, with the off driver as a leakage path
XF0 TOP B0 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB0 B0 VSS cparasitic C=1.3f
RB0 B0 VSS 1T
XF1 TOP B1 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB1 B1 VSS cparasitic C=1.3f
RB1 B1 VSS 1T
XF2 TOP B2 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB2 B2 VSS cparasitic C=1.3f
RB2 B2 VSS 1T
XF3 TOP B3 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB3 B3 VSS cparasitic C=1.3f
RB3 B3 VSS 1T
XF4 TOP B4 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB4 B4 VSS cparasitic C=1.3f
RB4 B4 VSS 1T
XF5 TOP B5 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB5 B5 VSS cparasitic C=1.3f
RB5 B5 VSS 1T
XF6 TOP B6 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB6 B6 VSS cparasitic C=1.3f
RB6 B6 VSS 1T
XF7 TOP B7 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB7 B7 VSS cparasitic C=1.3f
RB7 B7 VSS 1T
XF8 TOP B8 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB8 B8 VSS cparasitic C=1.3f
RB8 B8 VSS 1T
XF9 TOP B9 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB9 B9 VSS cparasitic C=1.3f
RB9 B9 VSS 1T
XF10 TOP B10 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB10 B10 VSS cparasitic C=1.3f
RB10 B10 VSS 1T
XF11 TOP B11 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB11 B11 VSS cparasitic C=1.3f
RB11 B11 VSS 1T
XF12 TOP B12 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB12 B12 VSS cparasitic C=1.3f
RB12 B12 VSS 1T
XF13 TOP B13 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB13 B13 VSS cparasitic C=1.3f
RB13 B13 VSS 1T
XF14 TOP B14 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB14 B14 VSS cparasitic C=1.3f
RB14 B14 VSS 1T
XF15 TOP B15 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB15 B15 VSS cparasitic C=1.3f
RB15 B15 VSS 1T
XF16 TOP B16 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB16 B16 VSS cparasitic C=1.3f
RB16 B16 VSS 1T
XF17 TOP B17 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB17 B17 VSS cparasitic C=1.3f
RB17 B17 VSS 1T
XF18 TOP B18 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB18 B18 VSS cparasitic C=1.3f
RB18 B18 VSS 1T
XF19 TOP B19 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB19 B19 VSS cparasitic C=1.3f
RB19 B19 VSS 1T
XF20 TOP B20 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB20 B20 VSS cparasitic C=1.3f
RB20 B20 VSS 1T
XF21 TOP B21 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB21 B21 VSS cparasitic C=1.3f
RB21 B21 VSS 1T
XF22 TOP B22 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB22 B22 VSS cparasitic C=1.3f
RB22 B22 VSS 1T
XF23 TOP B23 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB23 B23 VSS cparasitic C=1.3f
RB23 B23 VSS 1T
XF24 TOP B24 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB24 B24 VSS cparasitic C=1.3f
RB24 B24 VSS 1T
XF25 TOP B25 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB25 B25 VSS cparasitic C=1.3f
RB25 B25 VSS 1T
XF26 TOP B26 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB26 B26 VSS cparasitic C=1.3f
RB26 B26 VSS 1T
XF27 TOP B27 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB27 B27 VSS cparasitic C=1.3f
RB27 B27 VSS 1T
XF28 TOP B28 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB28 B28 VSS cparasitic C=1.3f
RB28 B28 VSS 1T
XF29 TOP B29 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB29 B29 VSS cparasitic C=1.3f
RB29 B29 VSS 1T
XF30 TOP B30 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB30 B30 VSS cparasitic C=1.3f
RB30 B30 VSS 1T
XF31 TOP B31 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB31 B31 VSS cparasitic C=1.3f
RB31 B31 VSS 1T
XF32 TOP B32 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB32 B32 VSS cparasitic C=1.3f
RB32 B32 VSS 1T
XF33 TOP B33 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB33 B33 VSS cparasitic C=1.3f
RB33 B33 VSS 1T
XF34 TOP B34 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB34 B34 VSS cparasitic C=1.3f
RB34 B34 VSS 1T
XF35 TOP B35 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB35 B35 VSS cparasitic C=1.3f
RB35 B35 VSS 1T
XF36 TOP B36 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB36 B36 VSS cparasitic C=1.3f
RB36 B36 VSS 1T
XF37 TOP B37 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB37 B37 VSS cparasitic C=1.3f
RB37 B37 VSS 1T
XF38 TOP B38 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB38 B38 VSS cparasitic C=1.3f
RB38 B38 VSS 1T
XF39 TOP B39 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB39 B39 VSS cparasitic C=1.3f
RB39 B39 VSS 1T
XF40 TOP B40 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB40 B40 VSS cparasitic C=1.3f
RB40 B40 VSS 1T
XF41 TOP B41 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB41 B41 VSS cparasitic C=1.3f
RB41 B41 VSS 1T
XF42 TOP B42 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB42 B42 VSS cparasitic C=1.3f
RB42 B42 VSS 1T
XF43 TOP B43 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB43 B43 VSS cparasitic C=1.3f
RB43 B43 VSS 1T
XF44 TOP B44 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB44 B44 VSS cparasitic C=1.3f
RB44 B44 VSS 1T
XF45 TOP B45 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB45 B45 VSS cparasitic C=1.3f
RB45 B45 VSS 1T
XF46 TOP B46 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB46 B46 VSS cparasitic C=1.3f
RB46 B46 VSS 1T
XF47 TOP B47 cap_cmim w=1.15e-6 l=1.15e-6 m=1
XB47 B47 VSS cparasitic C=1.3f
RB47 B47 VSS 1T
* comb
XW TOP VSS cparasitic C=4f
.ends plate

.control
set half = $&vdd
let half = $half/2
set half = "$&half"
let edge = 0.2*$&vdd
set low_edge = "$&edge"
let edge = 0.8*$&vdd
set high_edge = "$&edge"
set probe = 0.01
set margin = 0.5e-3
set ok = 1
save v(ta) v(tb) v(dec) v(swap) v(strobe) v(xcomp.o1p) v(xcomp.o1n) v(xcomp.o2p) v(xcomp.o2n) v(xcomp.o3p) v(xcomp.o3n) v(xcomp.lp) v(xcomp.ln)

* CHAIN
* Run 0 has no input and run 1 the known input. Each reads the top-plate step and the stage outputs
* 1 ns before the strobe, and the line through the two gives the chain's gains and the step at which
* the latch input reaches any level. Run 0 goes on to the decision, run 1 stops past the strobe.
let run_stop = tstop
set run = 0
repeat 2
  if $run = 1
    alterparam amp = $probe
    reset
  end
  tran 1n $&run_stop
  let swap_at = 0
  let strobe_at = 0
  meas tran swap_at when v(swap)=$&half rise=1
  meas tran strobe_at when v(strobe)=$&half rise=1
  let before_swap = swap_at - 1n
  let before_strobe = strobe_at - 1n
  let dab = v(ta) - v(tb)
  let d1 = v(xcomp.o1p) - v(xcomp.o1n)
  let d2 = v(xcomp.o2p) - v(xcomp.o2n)
  let d3 = v(xcomp.o3p) - v(xcomp.o3n)
  let before = 1e9
  let after = 1e9
  let s1 = 1e9
  let s2 = 1e9
  let s3 = 1e9
  meas tran before find dab at=$&before_swap
  meas tran after find dab at=$&before_strobe
  meas tran s1 find d1 at=$&before_strobe
  meas tran s2 find d2 at=$&before_strobe
  meas tran s3 find d3 at=$&before_strobe
  if (swap_at <= 0) | (strobe_at <= swap_at) | abs(before) > 1e8 | abs(after) > 1e8 | abs(s1) > 1e8 | abs(s2) > 1e8 | abs(s3) > 1e8
    set ok = 0
  end
  let step = after - before
  if $run = 0
    let decision = -1
    let decide_at = strobe_at + 20n
    meas tran decision find v(dec) at=$&decide_at
    if decision < 0
      set ok = 0
    end
    set zero_one = 0
    if decision > $half
      set zero_one = 1
    end
    let cm = 1e9
    let ramp = 1e9
    let c3 = (v(xcomp.o3p) + v(xcomp.o3n))/2
    meas tran cm find c3 at=$&before_strobe
    meas tran ramp trig v(strobe) val=$low_edge rise=1 targ v(strobe) val=$high_edge rise=1
    if abs(cm) > 1e8 | abs(ramp) > 1e8
      set ok = 0
    end
    let ramp = ramp/0.6
    set cm0 = "$&cm"
    set ramp0 = "$&ramp"
    set step0 = "$&step"
    set s10 = "$&s1"
    set s20 = "$&s2"
    set s30 = "$&s3"
    set strobe0 = "$&strobe_at"
  else
    set step1 = "$&step"
    set s11 = "$&s1"
    set s21 = "$&s2"
    set s31 = "$&s3"
  end
  let run_stop = strobe_at + 3n
  set run = 1
end

* LATCH
* The latch input is clamped to VCM while the stages auto-zero, so the chain's readings leave out the
* StrongARM's own offset (5 to 7 mV sigma on the drawn latch, 10 mV in the budget). It is found on the same latch by the latch drive, in
* 2 ns runs before the clock edge: 11 halvings of a 100 mV bracket, under 1 uV at the plates.
alter vforce dc = 1
alter vlatch_cm dc = $cm0
alter vlatch_ramp dc = $ramp0
set lo = -0.05
set hi = 0.05
set latch_run = 0
repeat 13
  if $latch_run = 0
    set din = $hi
  end
  if $latch_run = 1
    set din = $lo
  end
  if $latch_run > 1
    let mid = ($lo + $hi)/2
    set din = "$&mid"
  end
  alter vlatch dc = $din
  tran 20p 2.05n
  let high = 1e9
  let low = 1e9
  meas tran high find v(xcomp.lp) at=2n
  meas tran low find v(xcomp.ln) at=2n
  if abs(high) > 1e8 | abs(low) > 1e8
    set ok = 0
  end
  if $latch_run = 0 & high < low
    set ok = 0
  end
  if $latch_run = 1 & high > low
    set ok = 0
  end
  if $latch_run > 1
    if high > low
      set hi = $din
    else
      set lo = $din
    end
  end
  let next = $latch_run + 1
  set latch_run = "$&next"
end
alter vforce dc = 0

* TRIP POINT
* The offset is the top-plate step at which the latch input reaches the latch's own trip point.
* Vectors do not outlive the plot of their run, so the results are kept as variables.
let latch_trip = ($lo + $hi)/2
let gain = ($s31 - $s30)/($step1 - $step0)
let trip = $step0 + (latch_trip - $s30)/gain
set latch_trip = "$&latch_trip"
set gain = "$&gain"
set trip = "$&trip"

* KNOWN INPUT
* Run 2 puts the step 0.5 mV beyond the trip point, on the other side from run 0's, so the comparator
* must decide the other way. A wrong trip point or a comparator that does not resolve fails it.
if $zero_one = 1
  let target = $trip - $margin
else
  let target = $trip + $margin
end
let amp_known = $probe*(target - $step0)/($step1 - $step0)
set amp_known = "$&amp_known"
alterparam amp = $amp_known
reset
let run_stop = $strobe0 + 25n
tran 1n $&run_stop
let swap_at = 0
let strobe_at = 0
meas tran swap_at when v(swap)=$&half rise=1
meas tran strobe_at when v(strobe)=$&half rise=1
let before_swap = swap_at - 1n
let before_strobe = strobe_at - 1n
let decide_at = strobe_at + 20n
let dab = v(ta) - v(tb)
let before = 1e9
let after = 1e9
let decision = -1
meas tran before find dab at=$&before_swap
meas tran after find dab at=$&before_strobe
meas tran decision find v(dec) at=$&decide_at
if (swap_at <= 0) | (strobe_at <= swap_at) | abs(before) > 1e8 | abs(after) > 1e8 | decision < 0
  set ok = 0
end
let known_one = decision gt $half
if known_one = $zero_one
  set ok = 0
  echo "the known input did not change the decision"
end

if $ok = 1
  let offset_mv = 1e3*$trip
  let chain_offset_mv = 1e3*($step0 - $s30/$gain)
  let latch_trip_mv = 1e3*$latch_trip
  let known_step_mv = 1e3*(after - before)
  let gain1 = ($s11 - $s10)/($step1 - $step0)
  let gain2 = ($s21 - $s20)/($s11 - $s10)
  let gain3 = ($s31 - $s30)/($s21 - $s20)
  echo "gain1 = $&gain1"
  echo "gain2 = $&gain2"
  echo "gain3 = $&gain3"
  echo "chain_gain = $gain"
  echo "chain_offset_mv = $&chain_offset_mv"
  echo "latch_trip_mv = $&latch_trip_mv"
  echo "known_step_mv = $&known_step_mv"
  echo "decision_zero = $zero_one"
  echo "latch_cm = $cm0"
  echo "strobe_ramp = $ramp0"
  echo "offset_mv = $&offset_mv"
else
  echo "offset: a measurement failed or the latch search does not bracket its trip point"
end
.endc
.end
