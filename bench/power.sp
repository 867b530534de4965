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

* CHALLENGE G = 80002000b0008210, V = 052000010000140a (twins 4 9 15 28 29 31 45 63 and 1 3 10 12 32 53 56 58); the sequencer library holds it as a constant, from bench/cosim/challenge_common.vh
.model sequencer d_cosim simulation="$ROOT/build/cosim/common/gulcap_seq_cosim.so" delay=100p queue_size=256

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
