* Control section shared by bench/offset.sp and bench/core_offset.sp. Each deck copies the comparator's
* nodes to p_o1p ... p_ln and p_strobe, and sets first_stop, the end of its first run.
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
save v(ta) v(tb) v(dec) v(swap) v(p_strobe) v(p_o1p) v(p_o1n) v(p_o2p) v(p_o2n) v(p_o3p) v(p_o3n) v(p_lp) v(p_ln)

* CHAIN
* Run 0 has no input and run 1 the known input. Each reads the top-plate step and the stage outputs
* 1 ns before the strobe, and the line through the two gives the chain's gains and the step at which
* the latch input reaches any level. Run 0 goes on to the decision, run 1 stops past the strobe.
let run_stop = first_stop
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
  meas tran strobe_at when v(p_strobe)=$&half rise=1
  let before_swap = swap_at - 1n
  let before_strobe = strobe_at - 1n
  let dab = v(ta) - v(tb)
  let d1 = v(p_o1p) - v(p_o1n)
  let d2 = v(p_o2p) - v(p_o2n)
  let d3 = v(p_o3p) - v(p_o3n)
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
    let c3 = (v(p_o3p) + v(p_o3n))/2
    meas tran cm find c3 at=$&before_strobe
    meas tran ramp trig v(p_strobe) val=$low_edge rise=1 targ v(p_strobe) val=$high_edge rise=1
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
  meas tran high find v(p_lp) at=2n
  meas tran low find v(p_ln) at=2n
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
meas tran strobe_at when v(p_strobe)=$&half rise=1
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
