Gulcap function: the whole macro wakes and enrols one challenge
.param vcm=0.6 inject=0.6
.csparam vdd={vdd}
.include macro_harness.spice

* STIMULUS
* Rising clock edges at 0.5 us + k us. PD falls 2 ns after the edge at 1.5 us, as an SoC flop launches it.
Vclk clk_src 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 499.5n 1u)
Rclk clk_src clk 1k
Vpd pd_src 0 pwl(0 {vdd} 1.502u {vdd} 1.5025u 0)
Rpd pd_src pd 1k
Vrst rst_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 {vdd}
Rstart start_src start 1k
Venrol enrol_src 0 {vdd}
Renrol enrol_src enrol 1k

* KNOWN INPUT AT SWAP
* A step on 2 fF at SWAP adds about 5.6 mV to TA at tt, several times the array's own step on any draw
* (signal sigma 0.54 to 0.63 mV at 1.08 V), so every decision must resolve the sign pattern below. Its
* sign changes 250 ns before a clock edge, while SWAP is low: evaluations 3, 5, 8, 11 and 13 are
* negative, so a clean run counts 10, with BIT set and STABLE clear. TB takes an equal capacitor to
* ground.
Vsign sign 0 pwl(0 1 4.25u 1 4.2505u -1 5.25u -1 5.2505u 1 6.25u 1 6.2505u -1 7.25u -1 7.2505u 1
+ 9.25u 1 9.2505u -1 10.25u -1 10.2505u 1 12.25u 1 12.2505u -1 13.25u -1 13.2505u 1
+ 14.25u 1 14.2505u -1 15.25u -1 15.2505u 1)
Binject inject_src 0 V = {inject} * v(swap) / {vdd} * v(sign)
Rinject inject_src inject 1k
Cinjecta inject ta 2f
Cinjectb 0 tb 2f

* CHALLENGE G = 0000841510200100, V = 6600000002040880 (twins 8 21 28 32 34 36 42 47 and 7 11 18 25 57 58 61 62); the sequencer library holds it as a constant, from bench/cosim/challenge_function.vh
* The array's own step of this challenge was about +2.75 and -2.79 mV in CI's two fixed samples at tt on the
* extracted array, and is a draw of about 0.66 mV sigma on any other. It shows that the array moves the
* plates; the known input decides the signs.
.model sequencer d_cosim simulation="$ROOT/build/cosim/function/gulcap_seq_cosim.so" delay=100p queue_size=256

.control
save v(ta) v(tb) v(swap) v(xmacro.strobe) v(dec) v(sign) v(done) v(count0) v(count1) v(count2) v(count3) v(bit) v(stable)
tran 1n 17.3u 0 10n uic
let vh = $&vdd/2
let plates = v(ta) - v(tb)
* 1 for a positive known input, evaluations 1 to 15 (compose reads "1 -1" as a difference)
compose pattern values 1 1 0 1 0 1 1 0 1 1 0 1 0 1 1
let pattern_ones = 0
let n = 0
while n < 15
  let pattern_ones = pattern_ones + pattern[n]
  let n = n + 1
end

* EVALUATIONS
* Each step is the top-plate difference just before the strobe less that just before SWAP, and each
* decision is judged against its sign. A step under 1 mV or against the pattern cannot be judged and
* counts as an error. Crossings are counted from 1.6 us on, because the phase outputs can glitch while
* the supplies ramp up.
let errors = 0
let ones = 0
let judged = 0
let positive_sum = 0
let negative_sum = 0
let step_least = 1
let swap_delay_ns = -1
let strobe_delay_ns = -1
let n = 1
while n <= 15
  let expected = pattern[n - 1]
  let swap_at = -1
  let strobe_at = -1
  meas tran swap_at when v(swap)=$&vh rise=$&n td=1.6u
  meas tran strobe_at when v(xmacro.strobe)=$&vh rise=$&n td=1.6u
  if (swap_at < 0) | (strobe_at < swap_at)
    let errors = errors + 1
  else
    let before_swap = swap_at - 2n
    let before_strobe = strobe_at - 1n
    let after_strobe = strobe_at + 100n
    * A failed meas keeps the last evaluation's value, so each reading starts from a value it cannot take
    let plate_start = 1e9
    let plate_end = 1e9
    let decision = -1
    let input_sign = 0
    meas tran plate_start find plates at=$&before_swap
    meas tran plate_end find plates at=$&before_strobe
    meas tran decision find v(dec) at=$&after_strobe
    meas tran input_sign find v(sign) at=$&strobe_at
    if abs(plate_start) > 1e8 | abs(plate_end) > 1e8 | decision < 0 | input_sign = 0
      let errors = errors + 1
      let plate_start = 0
      let plate_end = 0
      let input_sign = 1 - 2*expected
    end
    let step = plate_end - plate_start
    let one = decision gt vh
    let ones = ones + one
    if expected = 1
      let positive_sum = positive_sum + step
    else
      let negative_sum = negative_sum + step
    end
    if abs(step) < step_least
      let step_least = abs(step)
    end
    if (abs(step) > 1e-3) & ((step > 0) = expected) & ((input_sign > 0) = expected)
      let judged = judged + 1
      if (step > 0) <> one
        let errors = errors + 1
      end
    else
      let errors = errors + 1
    end
    let step_mv = step*1e3
    if n = 1
      let swap_delay_ns = (swap_at - 2.5u)*1e9
      let strobe_delay_ns = (strobe_at - swap_at)*1e9
    end
    echo "evaluation $&n step_mv $&step_mv decision $&one"
  end
  let n = n + 1
end

* RESULT
* COUNT, BIT and STABLE are judged against the pattern, so a decision that follows a wrong step fails too.
let done_at = -1
meas tran done_at when v(done)=$&vh rise=1
if done_at < strobe_at
  let errors = errors + 1
else
  let result_at = done_at + 100n
  let count_bit0 = -1
  let count_bit1 = -1
  let count_bit2 = -1
  let count_bit3 = -1
  let bit_level = -1
  let stable_level = -1
  meas tran count_bit0 find v(count0) at=$&result_at
  meas tran count_bit1 find v(count1) at=$&result_at
  meas tran count_bit2 find v(count2) at=$&result_at
  meas tran count_bit3 find v(count3) at=$&result_at
  meas tran bit_level find v(bit) at=$&result_at
  meas tran stable_level find v(stable) at=$&result_at
  if count_bit0 < 0 | count_bit1 < 0 | count_bit2 < 0 | count_bit3 < 0 | bit_level < 0 | stable_level < 0
    let errors = errors + 1
  end
  let count = (count_bit0 gt vh) + 2*(count_bit1 gt vh) + 4*(count_bit2 gt vh) + 8*(count_bit3 gt vh)
  let bit = bit_level gt vh
  let stable = stable_level gt vh
  if count <> pattern_ones
    let errors = errors + 1
  end
  if bit <> (pattern_ones >= 8)
    let errors = errors + 1
  end
  if stable <> (pattern_ones <= 1 | pattern_ones >= 14)
    let errors = errors + 1
  end
  echo "count = $&count"
  echo "bit = $&bit"
  echo "stable = $&stable"
end

* PHASES OF THE FIRST EVALUATION
* SWAP is counted from the rising clock edge at 2.5 us, and STROBE from SWAP.
echo "swap_delay_ns = $&swap_delay_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"

* ARRAY AND INJECTED STEPS
* Half the sum and half the difference of the mean steps of either sign
let array_step_mv = 1e3*(positive_sum/pattern_ones + negative_sum/(15 - pattern_ones))/2
let inject_step_mv = 1e3*(positive_sum/pattern_ones - negative_sum/(15 - pattern_ones))/2
let step_least_mv = step_least*1e3
echo "ones = $&ones"
echo "judged = $&judged"
echo "array_step_mv = $&array_step_mv"
echo "inject_step_mv = $&inject_step_mv"
echo "step_least_mv = $&step_least_mv"
echo "errors = $&errors"
.endc
.end
