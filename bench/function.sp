Gulcap function: the whole macro wakes and enrols one challenge
.param vcm=0.6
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

* CHALLENGE G = 0000841510200100, V = 6600000002040880 (twins 8 21 28 32 34 36 42 47 and 7 11 18 25 57 58 61 62); the sequencer library holds it as a constant, from bench/cosim/challenge_function.vh
* On the extracted array the top-plate step of this challenge is about +2.8 mV in the first fixed
* mismatch sample and about -2.9 mV in the second, so every decision is judged and a comparator stuck
* at either level fails one of them. It was chosen from the single-twin steps of the extracted array in
* those samples, and it must be chosen again whenever the drawing changes, because the extracted netlist
* then draws other mismatch values for the units.
.model sequencer d_cosim simulation="$ROOT/build/cosim/function/gulcap_seq_cosim.so" delay=100p queue_size=256

.control
save v(ta) v(tb) v(swap) v(xmacro.strobe) v(dec) v(done) v(count0) v(count1) v(count2) v(count3) v(bit) v(stable)
tran 1n 17.3u 0 10n uic
let vh = $&vdd/2
let plates = v(ta) - v(tb)

* EVALUATIONS
* Each step is the top-plate difference just before the strobe less that just before SWAP. Crossings
* are counted from 1.6 us on, because the phase outputs can glitch while the supplies ramp up.
let errors = 0
let ones = 0
let judged = 0
let step_sum = 0
let step_least = 1
let swap_delay_ns = -1
let strobe_delay_ns = -1
let n = 1
while n <= 15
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
    meas tran plate_start find plates at=$&before_swap
    meas tran plate_end find plates at=$&before_strobe
    meas tran decision find v(dec) at=$&after_strobe
    let step = plate_end - plate_start
    let one = decision gt vh
    let ones = ones + one
    let step_sum = step_sum + step
    if abs(step) < step_least
      let step_least = abs(step)
    end
    if abs(step) > 1e-3
      let judged = judged + 1
    end
    if (abs(step) > 1e-3) & ((step > 0) <> one)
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

* A draw whose steps all stay under 1 mV shows nothing about the comparator, so it fails rather than
* passing with no decision judged.
if judged = 0
  let errors = errors + 1
end

* RESULT
let done_at = -1
meas tran done_at when v(done)=$&vh rise=1
if done_at < strobe_at
  let errors = errors + 1
else
  let result_at = done_at + 100n
  meas tran count_bit0 find v(count0) at=$&result_at
  meas tran count_bit1 find v(count1) at=$&result_at
  meas tran count_bit2 find v(count2) at=$&result_at
  meas tran count_bit3 find v(count3) at=$&result_at
  meas tran bit_level find v(bit) at=$&result_at
  meas tran stable_level find v(stable) at=$&result_at
  let count = (count_bit0 gt vh) + 2*(count_bit1 gt vh) + 4*(count_bit2 gt vh) + 8*(count_bit3 gt vh)
  let bit = bit_level gt vh
  let stable = stable_level gt vh
  if count <> ones
    let errors = errors + 1
  end
  if bit <> (ones >= 8)
    let errors = errors + 1
  end
  if stable <> (ones <= 1 | ones >= 14)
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
let step_mean_mv = step_sum/15*1e3
let step_least_mv = step_least*1e3
echo "ones = $&ones"
echo "judged = $&judged"
echo "step_mean_mv = $&step_mean_mv"
echo "step_least_mv = $&step_least_mv"
echo "errors = $&errors"
.endc
.end
