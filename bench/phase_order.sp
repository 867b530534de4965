Gulcap phase generator: release order and SWAP-to-STROBE delay on the loads of the core

* gulcap_phase alone, every output loaded as in the core. Three evaluations with EVAL high, then one
* period with EVAL low, in which every output must stay in auto-zero. On each rising edge the switches
* must open in signal order (RST, CL1, CL2, CL3, each pair fully open before the next begins), then
* SWAP and STROBE rise, and the top plates may float for less than 260 ns from the first edge of the
* reset pair to STROBE. On each falling edge STROBE must fall before RST closes, and every output must
* be back in auto-zero before the next rising edge. Each breach and each missing edge is one order error.

.option method=gear reltol=1e-4

.param vcm=0.6 tedge=0.5n
.csparam vdd={vdd}

* SUPPLY AND INPUTS
* Rising edges at 0.1, 1.1, 2.1 and 3.1 us. EVAL falls after the falling edge at 2.6 us, as the
* sequencer changes it, so the fourth period must stay in auto-zero.
Vdd vdda 0 {vdd}
Vcm vcm 0 {vcm}
Vclk clk_s 0 pulse(0 {vdd} 0.1u {tedge} {tedge} 499.5n 1u)
Rclk clk_s clk 1k
Veval eval_s 0 pwl(0 {vdd} 2.65u {vdd} 2.6505u 0)
Reval eval_s eval 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k

Xphase clk eval pd rst rstb cl1 cl1b cl2 cl2b cl3 cl3b swap strobe vdda 0 gulcap_phase

* LOADS
* Gates of the reset switches in both gulcap_tgrst cells (M1 and M2, source and drain at VCM)
XrstA top_a rst vcm 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XrstB top_b rst vcm 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XrstbA top_a rstb vcm vdda sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XrstbB top_b rstb vcm vdda sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Rtop_a top_a vcm 1k
Rtop_b top_b vcm 1k

* Output clamps of one gulcap_pre on each clamp pair (M5 and M7 on CL, M6 and M8 on CLB)
.subckt clamps cl clb vcm vdda vss
Xn1 outp cl vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xn2 outn cl vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xp1 outp clb vcm vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp2 outn clb vcm vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Routp outp vcm 1k
Routn outn vcm 1k
.ends
Xclamps1 cl1 cl1b vcm vdda 0 clamps
Xclamps2 cl2 cl2b vcm vdda 0 clamps
Xclamps3 cl3 cl3b vcm vdda 0 clamps

* StrongARM clock: the tail M3 and the four precharge devices M8 to M11
Xtail tail strobe 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Rtail tail 0 1k
Xpre1 vdda strobe vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpre2 vdda strobe vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpre3 vdda strobe vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpre4 vdda strobe vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Sequencer's SWAP input, as the offset bench loads it
Cswap swap 0 5f

* Wires: each line's route in the drawn core, with the other cells' own wiring on it, as the core's
* extraction gives it less the phase generator's own (core layout notes, Route loads)
Cw_rst rst 0 15.3f
Cw_rstb rstb 0 18f
Cw_cl1 cl1 0 34.1f
Cw_cl2 cl2 0 46.6f
Cw_cl3 cl3 0 54.7f
Cw_cl1b cl1b 0 40.2f
Cw_cl2b cl2b 0 49.1f
Cw_cl3b cl3b 0 56.4f
Cw_swap swap 0 29.7f
Cw_strobe strobe 0 47.4f

.control
save v(clk) v(rst) v(rstb) v(cl1) v(cl1b) v(cl2) v(cl2b) v(cl3) v(cl3b) v(swap) v(strobe)
tran 1n 3.6u
let half = $&vdd / 2
let low = 0.1 * $&vdd
let high = 0.9 * $&vdd
let errors = 0
let missing = 0

* RELEASES
* Each crossing is measured only once the window is known to hold it, so that a missing edge counts as
* an error instead of stopping the run. Every reading starts from a value that fails its check.
let period = 0
while period < 3
  let rise_at = 0.1e-6 + period * 1e-6
  let fall_at = rise_at + 0.5e-6
  let window_end = fall_at - 1e-9
  let t_rst = 0
  let t_rstb = 0
  let t_cl1 = 0
  let t_cl1b = 0
  let t_cl2 = 0
  let t_cl2b = 0
  let t_cl3 = 0
  let t_cl3b = 0
  let t_swap = 0
  let t_strobe = 0
  foreach node rst cl1 cl2 cl3
    let least = 2 * $&vdd
    let most = -1
    meas tran least min v($node) from=$&rise_at to=$&window_end
    meas tran most max v($node) from=$&rise_at to=$&window_end
    if least < half & most > half
      meas tran t_$node when v($node)=$&half fall=1 from=$&rise_at to=$&window_end
    else
      let missing = missing + 1
    end
  end
  foreach node rstb cl1b cl2b cl3b swap strobe
    let least = 2 * $&vdd
    let most = -1
    meas tran least min v($node) from=$&rise_at to=$&window_end
    meas tran most max v($node) from=$&rise_at to=$&window_end
    if least < half & most > half
      meas tran t_$node when v($node)=$&half rise=1 from=$&rise_at to=$&window_end
    else
      let missing = missing + 1
    end
  end

  * each switch fully open before the next begins to open, then SWAP, then STROBE
  if t_rst > t_cl1 | t_rst > t_cl1b | t_rstb > t_cl1 | t_rstb > t_cl1b
    let errors = errors + 1
  end
  if t_cl1 > t_cl2 | t_cl1 > t_cl2b | t_cl1b > t_cl2 | t_cl1b > t_cl2b
    let errors = errors + 1
  end
  if t_cl2 > t_cl3 | t_cl2 > t_cl3b | t_cl2b > t_cl3 | t_cl2b > t_cl3b
    let errors = errors + 1
  end
  if t_cl3 > t_swap | t_cl3b > t_swap | t_swap > t_strobe
    let errors = errors + 1
  end

  * full levels at the end of the high phase
  foreach node rst cl1 cl2 cl3
    let v_end = 2 * $&vdd
    meas tran v_end find v($node) at=$&window_end
    if v_end > low
      let errors = errors + 1
    end
  end
  foreach node rstb cl1b cl2b cl3b swap strobe
    let v_end = -1
    meas tran v_end find v($node) at=$&window_end
    if v_end < high
      let errors = errors + 1
    end
  end

  if missing = 0
    let swap_strobe_ns = (t_strobe - t_swap) * 1e9
    let release = t_rst
    if t_rstb < release
      let release = t_rstb
    end
    let float_ns = (t_strobe - release) * 1e9
    if float_ns >= 260
      let errors = errors + 1
    end
    let step_ns = (t_cl2 - t_cl1) * 1e9
    if t_cl3 - t_cl2 < t_cl2 - t_cl1
      let step_ns = (t_cl3 - t_cl2) * 1e9
    end
    echo "swap_strobe_ns = $&swap_strobe_ns"
    echo "float_ns = $&float_ns"
    echo "clamp_step_ns = $&step_ns"
  end
  let period = period + 1
end

* RETURNS TO AUTO-ZERO
* STROBE falls before either reset switch begins to close, and every output is back before the next
* rising edge.
let period = 0
while period < 3
  let fall_at = 0.6e-6 + period * 1e-6
  let window_end = fall_at + 0.5e-6 - 1e-9
  let t_strobe_fall = 0
  let t_rst_rise = 0
  let t_rstb_fall = 0
  let ready = 1
  let least = 2 * $&vdd
  let most = -1
  meas tran least min v(strobe) from=$&fall_at to=$&window_end
  meas tran most max v(strobe) from=$&fall_at to=$&window_end
  if least < half & most > half
    meas tran t_strobe_fall when v(strobe)=$&half fall=1 from=$&fall_at to=$&window_end
  else
    let ready = 0
  end
  let least = 2 * $&vdd
  let most = -1
  meas tran least min v(rst) from=$&fall_at to=$&window_end
  meas tran most max v(rst) from=$&fall_at to=$&window_end
  if least < half & most > half
    meas tran t_rst_rise when v(rst)=$&half rise=1 from=$&fall_at to=$&window_end
  else
    let ready = 0
  end
  let least = 2 * $&vdd
  let most = -1
  meas tran least min v(rstb) from=$&fall_at to=$&window_end
  meas tran most max v(rstb) from=$&fall_at to=$&window_end
  if least < half & most > half
    meas tran t_rstb_fall when v(rstb)=$&half fall=1 from=$&fall_at to=$&window_end
  else
    let ready = 0
  end
  if ready = 0
    let missing = missing + 1
  else
    if t_strobe_fall > t_rst_rise | t_strobe_fall > t_rstb_fall
      let errors = errors + 1
    end
  end

  foreach node rst cl1 cl2 cl3
    let v_end = -1
    meas tran v_end find v($node) at=$&window_end
    if v_end < high
      let errors = errors + 1
    end
  end
  foreach node rstb cl1b cl2b cl3b swap strobe
    let v_end = 2 * $&vdd
    meas tran v_end find v($node) at=$&window_end
    if v_end > low
      let errors = errors + 1
    end
  end
  let period = period + 1
end

* EVAL LOW
* The fourth rising edge must leave every output in auto-zero.
let hold_from = 3.1e-6
let hold_to = 3.6e-6 - 1e-9
foreach node rst cl1 cl2 cl3
  let least = -1
  meas tran least min v($node) from=$&hold_from to=$&hold_to
  if least < high
    let errors = errors + 1
  end
end
foreach node rstb cl1b cl2b cl3b swap strobe
  let most = 2 * $&vdd
  meas tran most max v($node) from=$&hold_from to=$&hold_to
  if most > low
    let errors = errors + 1
  end
end

let order_errors = errors + missing
echo "order_errors = $&order_errors"
.endc
.end
