Gulcap challenge run right after another against the same challenge run from the parked state
.include plate_harness.spice
.include ../build/bench/backtoback_drive.spice
.csparam vdd={vdd}
.option reltol=1e-4

.control
save v(ta) v(tb)
tran 1n $&stop 0 10n

* STEPS
* The drive runs challenge X from the parked state, then Y, whose units all float in X, then X again
* after one parked period. Each step is taken from the release of the last clamp (CL3) to the strobe.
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

* REPEAT ERROR
* The error of an evaluation is the largest change of the A step, the B step and their difference
* between the first and the third challenge.
let worst = -1
let k = 0
let again = 2 * samples
while k < samples
  let change_a = step_a[k + again] - step_a[k]
  let change_b = step_b[k + again] - step_b[k]
  let change = abs(change_a)
  if abs(change_b) > change
    let change = abs(change_b)
  end
  if abs(change_a - change_b) > change
    let change = abs(change_a - change_b)
  end
  let n = k + 1
  let first_mv = (step_a[k] - step_b[k]) * 1e3
  let change_uv = change * 1e6
  echo "evaluation $&n step_mv $&first_mv change_uv $&change_uv"
  if change > worst
    let worst = change
  end
  let k = k + 1
end

let repeat_err_mv = worst * 1e3
let step_first_mv = (step_a[0] - step_b[0]) * 1e3
let step_between_mv = (step_a[samples] - step_b[samples]) * 1e3
if failed = 0 & challenges = 3 & worst >= 0
  echo "repeat_err_mv = $&repeat_err_mv"
  echo "step_first_mv = $&step_first_mv"
  echo "step_between_mv = $&step_between_mv"
else
  echo "backtoback: $&failed measurements failed"
end
.endc
.end
