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

* CHALLENGE G = 0000841510200100, V = 6600000002040880 (twins 8 21 28 32 34 36 42 47 and 7 11 18 25 57 58 61 62)
* On the extracted array the top-plate step of this challenge is about +2.8 mV in the first fixed
* mismatch sample and about -2.9 mV in the second, so every decision is judged and a comparator stuck
* at either level fails one of them. It was chosen from the single-twin steps of the extracted array in
* those samples, and it must be chosen again whenever the drawing changes, because the extracted netlist
* then draws other mismatch values for the units.
abridge_chal [
+ 0 hi hi 0 0 hi hi 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 hi 0 0 0 0 0 0 hi 0 0
+ 0 0 0 0 hi 0 0 0 hi 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 0 hi 0 hi 0 hi
+ 0 0 0 hi 0 0 0 0 0 0 hi 0 0 0 0 0
+ 0 0 0 0 0 0 0 hi 0 0 0 0 0 0 0 0
+ ] [
+ d_v63 d_v62 d_v61 d_v60 d_v59 d_v58 d_v57 d_v56 d_v55 d_v54 d_v53 d_v52 d_v51 d_v50 d_v49 d_v48
+ d_v47 d_v46 d_v45 d_v44 d_v43 d_v42 d_v41 d_v40 d_v39 d_v38 d_v37 d_v36 d_v35 d_v34 d_v33 d_v32
+ d_v31 d_v30 d_v29 d_v28 d_v27 d_v26 d_v25 d_v24 d_v23 d_v22 d_v21 d_v20 d_v19 d_v18 d_v17 d_v16
+ d_v15 d_v14 d_v13 d_v12 d_v11 d_v10 d_v9 d_v8 d_v7 d_v6 d_v5 d_v4 d_v3 d_v2 d_v1 d_v0
+ d_g63 d_g62 d_g61 d_g60 d_g59 d_g58 d_g57 d_g56 d_g55 d_g54 d_g53 d_g52 d_g51 d_g50 d_g49 d_g48
+ d_g47 d_g46 d_g45 d_g44 d_g43 d_g42 d_g41 d_g40 d_g39 d_g38 d_g37 d_g36 d_g35 d_g34 d_g33 d_g32
+ d_g31 d_g30 d_g29 d_g28 d_g27 d_g26 d_g25 d_g24 d_g23 d_g22 d_g21 d_g20 d_g19 d_g18 d_g17 d_g16
+ d_g15 d_g14 d_g13 d_g12 d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ ] bridge_in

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
echo "step_mean_mv = $&step_mean_mv"
echo "step_least_mv = $&step_least_mv"
echo "errors = $&errors"
.endc
.end
