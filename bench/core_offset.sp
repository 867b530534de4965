Gulcap residual offset of the drawn core after auto-zero

.include ../spice/gulcap_comp.spice
.include ../spice/gulcap_core.spice
.include ../build/bench/core_drive.spice
* The offset is read to a few uV, so the node and current tolerances are tightened to match.
* trtol = 1 takes the truncation error at its estimate (the default overestimates it sevenfold).
.option method=gear abstol=1e-13 vntol=1e-7 trtol=1

* The first sysdv challenge drives the arrays, and its own step is part of each reading, so it cancels
* in the trip point.
.param vcm=0.6 amp=0 part=0
.csparam vdd={vdd}

* SUPPLY AND VCM
Vdd vdda 0 {vdd}
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 100
* decoupling of the SoC's VCM reference
Ccm vcm 0 2p
Veval eval_s 0 {vdd}
Reval eval_s eval 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k

* CORE
Xcore clk eval pd vcm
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
* the sequencer's inputs
Cswap swap 0 5f
Cdec dec 0 5f

* STEP GUARDS
* as in the macro harness: the strobe edge and the StrongARM's decision are taken in short steps
.model strobe_guard gulcap_step_guard vdd={vdd} fine_high=0.75
Nstrobe_guard xcore.xphase.g5 strobe_guard
.model latch_guard gulcap_step_guard vdd={vdd} near_low=0.05 fine_low=0.05 fine_high=0.95
Nlatch_guard_p xcore.xcomp.lp latch_guard
Nlatch_guard_n xcore.xcomp.ln latch_guard
.model approach_guard gulcap_step_guard vdd={vdd} near_low=0.45 fine_low=0.8 fine_high=0.8 near_step=1n
Napproach_guard xcore.xphase.x5 approach_guard

* INPUT STEP AT SWAP
* The step follows SWAP and enters through equal small capacitors on both plates, so only its
* amplitude differs between TA and TB.
Binj inj_s 0 V = {amp} * v(swap) / {vdd}
Rinj inj_s inj 1k
Cinja inj ta 2f
Cinjb 0 tb 2f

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
Blatchp 0 xcore.xcomp.o3p I = v(force) * v(latch_hold) * (v(latch_cm) + v(latch)/2 - v(xcore.xcomp.o3p))
Blatchn 0 xcore.xcomp.o3n I = v(force) * v(latch_hold) * (v(latch_cm) - v(latch)/2 - v(xcore.xcomp.o3n))
Blatch_cl3 0 xcore.cl3 I = -v(force) * v(xcore.cl3)
Blatch_cl3b 0 xcore.cl3b I = v(force) * (v(vdda) - v(xcore.cl3b))
Blatch_strobe_drive 0 xcore.strobe I = v(force) * (v(latch_strobe) - v(xcore.strobe))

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
save v(ta) v(tb) v(dec) v(swap) v(xcore.strobe) v(xcore.xcomp.o1p) v(xcore.xcomp.o1n) v(xcore.xcomp.o2p) v(xcore.xcomp.o2n) v(xcore.xcomp.o3p) v(xcore.xcomp.o3n) v(xcore.xcomp.lp) v(xcore.xcomp.ln)

* CHAIN
* Run 0 has no input and run 1 the known input. Each reads the top-plate step and the stage outputs
* 1 ns before the strobe, and the line through the two gives the chain's gains and the step at which
* the latch input reaches any level. Run 0 goes on to the decision, run 1 stops past the strobe.
let run_stop = 0.95 * period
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
  meas tran strobe_at when v(xcore.strobe)=$&half rise=1
  let before_swap = swap_at - 1n
  let before_strobe = strobe_at - 1n
  let dab = v(ta) - v(tb)
  let d1 = v(xcore.xcomp.o1p) - v(xcore.xcomp.o1n)
  let d2 = v(xcore.xcomp.o2p) - v(xcore.xcomp.o2n)
  let d3 = v(xcore.xcomp.o3p) - v(xcore.xcomp.o3n)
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
    let c3 = (v(xcore.xcomp.o3p) + v(xcore.xcomp.o3n))/2
    meas tran cm find c3 at=$&before_strobe
    meas tran ramp trig v(xcore.strobe) val=$low_edge rise=1 targ v(xcore.strobe) val=$high_edge rise=1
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
  meas tran high find v(xcore.xcomp.lp) at=2n
  meas tran low find v(xcore.xcomp.ln) at=2n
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
meas tran strobe_at when v(xcore.strobe)=$&half rise=1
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
