Gulcap systematic differential step of the drawn core, 4 of the 32 sysdv challenges a run, and the parasitic ratio in the last run
.include ../spice/gulcap_comp.spice
.include ../spice/gulcap_core.spice
.include ../build/bench/core_drive.spice
.option method=gear trtol=1
.param part=0
.csparam vdd={vdd}
.csparam part={part}

* SUPPLIES AND REFERENCE
Vdd vdda 0 {vdd}
Vcm vcm_s 0 0.6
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

.control
set half = $&vdd
let half = $half/2
set half = "$&half"
save v(ta) v(tb) v(swap) v(xcore.strobe)
* Between the edges the step may grow to 10 ns, as in the array's own sysdv deck.
tran 2n $&stop 0 10n

* STEPS ACROSS THE SWAP
* Each step runs from 1 ns before SWAP to 1 ns before the strobe, as the comparator sees it.
let worst = 0
let failed = 0
let dab = v(ta) - v(tb)
let k = 1
while k <= challenges
  let swap_at = 0
  let strobe_at = 0
  meas tran swap_at when v(swap)=$half rise=$&k
  meas tran strobe_at when v(xcore.strobe)=$half rise=$&k
  let before_swap = swap_at - 1n
  let before_strobe = strobe_at - 1n
  let before = 1e9
  let after = 1e9
  * SWAP and STROBE must both fall in period k's high phase, or a missing edge would pair the
  * wrong ones
  let high_from = (k - 1) * period + 100n
  let high_to = k * period
  if swap_at > high_from & strobe_at > swap_at & strobe_at < high_to
    meas tran before find dab at=$&before_swap
    meas tran after find dab at=$&before_strobe
  end
  if abs(before) > 1e8 | abs(after) > 1e8
    let failed = failed + 1
  else
    let dv = abs(after - before)
    if dv > worst
      let worst = dv
    end
  end
  let k = k + 1
end

* PARASITIC RATIO
* In the last run's extra period the first challenge's 8 G units swing by VDD and its 8 V units stay
* high, so each plate steps by 8 C_u VDD / (16 C_u + C_P), and r = C_P / (16 C_u) = VDD / (2 step) - 1,
* the unit's own capacitance dropping out.
let ratio_failed = 0
if ratio_period = 1
  let k = challenges + 1
  let swap_at = 0
  let strobe_at = 0
  meas tran swap_at when v(swap)=$half rise=$&k
  meas tran strobe_at when v(xcore.strobe)=$half rise=$&k
  let before_swap = swap_at - 1n
  let before_strobe = strobe_at - 1n
  let a_before = 1e9
  let a_after = 1e9
  let b_before = 1e9
  let b_after = 1e9
  let high_from = (k - 1) * period + 100n
  let high_to = k * period
  if swap_at > high_from & strobe_at > swap_at & strobe_at < high_to
    meas tran a_before find v(ta) at=$&before_swap
    meas tran a_after find v(ta) at=$&before_strobe
    meas tran b_before find v(tb) at=$&before_swap
    meas tran b_after find v(tb) at=$&before_strobe
  end
  let step_a = a_after - a_before
  let step_b = b_after - b_before
  if abs(a_before) > 1e8 | abs(a_after) > 1e8 | abs(b_before) > 1e8 | abs(b_after) > 1e8
    let ratio_failed = 1
  else
    if step_a <= 0 | step_b <= 0
      let ratio_failed = 1
    end
  end
  if ratio_failed = 0
    let r_ratio_a = vdd / (2 * step_a) - 1
    let r_ratio_b = vdd / (2 * step_b) - 1
    let r_ratio = r_ratio_a
    if r_ratio_b > r_ratio_a
      let r_ratio = r_ratio_b
    end
    echo "r_ratio_a = $&r_ratio_a"
    echo "r_ratio_b = $&r_ratio_b"
    echo "r_ratio = $&r_ratio"
  else
    echo "core sysdv: the ratio's step was not measured"
  end
end

let dv_max_mv = worst * 1e3
if failed > 0
  echo "core sysdv: $&failed of $&challenges steps not measured"
end
if failed = 0 & ratio_failed = 0
  echo "dv_max_mv = $&dv_max_mv"
end
.endc
.end
