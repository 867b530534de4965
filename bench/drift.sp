Gulcap leakage drift of the floating plates over two challenges with G and V exchanged
.include plate_harness.spice
.include ../build/bench/drift_drive.spice
.csparam vdd={vdd}
.option reltol=1e-4

.control
save v(ta) v(tb)
tran 1n $&stop 0 10n

* STEPS
* Each step is taken from the release of the last clamp (CL3) to the strobe, the window in which a
* top-plate move reaches the latch instead of being stored by a clamp.
let total = challenges * samples
let step_a = vector(total) * 0
let step_b = vector(total) * 0
let failed = 0
let c = 0
while c < challenges
  let k = 0
  while k < samples
    let edge = first_edge + c * challenge_period + k * period
    let opens = edge + cl3_at
    let strobes = edge + strobe_at
    let a0 = 1e9
    let a1 = 1e9
    let b0 = 1e9
    let b1 = 1e9
    meas tran a0 find v(ta) at=$&opens
    meas tran a1 find v(ta) at=$&strobes
    meas tran b0 find v(tb) at=$&opens
    meas tran b1 find v(tb) at=$&strobes
    if abs(a0) > 1e8 | abs(a1) > 1e8 | abs(b0) > 1e8 | abs(b1) > 1e8
      let failed = failed + 1
    end
    let index = c * samples + k
    let step_a[index] = a1 - a0
    let step_b[index] = b1 - b0
    let k = k + 1
  end
  let c = c + 1
end

* SCALE AND ADDITIVE PARTS
* The second challenge is the first with G and V exchanged, so its signal has the opposite sign while
* a leakage drift keeps its own. Half the sum of the two differential steps is the additive part,
* half the difference the scaled signal.
let worst = 0
let k = 0
while k < samples
  let other = k + samples
  let x = step_a[k] - step_b[k]
  let y = step_a[other] - step_b[other]
  let add = (x + y) / 2
  let scale = (x - y) / 2
  let common_a = (step_a[k] + step_a[other]) / 2
  let common_b = (step_b[k] + step_b[other]) / 2
  let n = k + 1
  let x_mv = x * 1e3
  let y_mv = y * 1e3
  let add_mv = add * 1e3
  let scale_mv = scale * 1e3
  let common_a_mv = common_a * 1e3
  let common_b_mv = common_b * 1e3
  echo "evaluation $&n x_mv $&x_mv y_mv $&y_mv add_mv $&add_mv scale_mv $&scale_mv common_a_mv $&common_a_mv common_b_mv $&common_b_mv"
  if abs(add) > abs(worst)
    let worst = add
  end
  if n = 1
    let step_first_mv = x_mv
    let add_first_mv = add_mv
    let scale_first_mv = scale_mv
    let common_first_mv = (common_a_mv + common_b_mv) / 2
  end
  if n = samples
    let step_last_mv = x_mv
    let add_last_mv = add_mv
    let scale_last_mv = scale_mv
    let common_last_mv = (common_a_mv + common_b_mv) / 2
  end
  let k = k + 1
end

let add_worst_mv = worst * 1e3
let add_change_mv = add_last_mv - add_first_mv
if failed = 0 & challenges = 2
  echo "step_first_mv = $&step_first_mv"
  echo "step_last_mv = $&step_last_mv"
  echo "add_first_mv = $&add_first_mv"
  echo "add_last_mv = $&add_last_mv"
  echo "add_worst_mv = $&add_worst_mv"
  echo "add_change_mv = $&add_change_mv"
  echo "scale_first_mv = $&scale_first_mv"
  echo "scale_last_mv = $&scale_last_mv"
  echo "common_first_mv = $&common_first_mv"
  echo "common_last_mv = $&common_last_mv"
else
  echo "drift: $&failed measurements failed"
end
.endc
.end
