Gulcap power: supply power of the macro evaluating at 1 MHz
.param vcm=0.6
.param inject=0.1
.csparam vdd={vdd}
.csparam vcm={vcm}
.include macro_harness.spice

* STIMULUS
* Rising clock edges at 0.5 us + k us. PD falls 2 ns after the edge at 1.5 us.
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

* INPUT STEP AT SWAP
* An input of alternating sign makes the latches toggle at every evaluation.
Valternate alternate 0 pulse(1 -1 3u 1n 1n 999n 2u)
Binject inject_src 0 V = {inject} * v(swap) / {vdd} * v(alternate)
Rinject inject_src inject 1k
Cinject inject ta 1f

* CHALLENGE G = 80002000b0008210, V = 052000010000140a (twins 4 9 15 28 29 31 45 63 and 1 3 10 12 32 53 56 58)
abridge_chal [
+ 0 0 0 0 0 hi 0 hi 0 0 hi 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 hi 0 hi 0 0 0 0 0 0 hi 0 hi 0
+ hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 hi 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hi 0 hi hi 0 0 0 0 0 0 0 0 0 0 0 0
+ hi 0 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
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
save i(VDDA) i(VCM) v(xmacro.strobe)
tran 1n 8u 0 10n uic
let vh = $&vdd/2

* SEQUENCER CHECK
* Only the sequencer's EVAL lets the phase generator strobe, so a fifth strobe in the window shows that
* the cosimulated logic ran. Without it this measure fails, which voids the run.
meas tran fifth_strobe when v(xmacro.strobe)=$&vh rise=5 td=3u
let evaluations = 0
if (fifth_strobe gt 3u) & (fifth_strobe lt 8u)
  let evaluations = 5
end
echo "evaluations = $&evaluations"

* AVERAGE OVER FIVE EVALUATIONS
* Power drawn from VDDA and from the VCM reference, which the SoC supplies.
meas tran supply_current avg i(VDDA) from=3u to=8u
meas tran reference_current avg i(VCM) from=3u to=8u
let power_uw = (-supply_current*$&vdd - reference_current*$&vcm)*1e6
let supply_ua = -supply_current*1e6
echo "supply_ua = $&supply_ua"
if evaluations = 5
  echo "power_uw = $&power_uw"
else
  echo "the fifth strobe lies outside the window"
end
.endc
.end
