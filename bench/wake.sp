Gulcap wake-up: PD release to the first decision from which every later one is right
.param vcm=0.6
.param inject=0.1
.csparam vdd={vdd}
.include macro_harness.spice

* STIMULUS
* Rising clock edges at 0.5 us + k us. PD falls 2 ns after the edges at 1.5 us and 9.5 us, as an SoC flop
* launches it, and rises again after the edge at 7.5 us, which aborts the first run.
Vclk clk_src 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 499.5n 1u)
Rclk clk_src clk 1k
Vpd pd_src 0 pwl(0 {vdd} 1.502u {vdd} 1.5025u 0 7.502u 0 7.5025u {vdd} 9.502u {vdd} 9.5025u 0)
Rpd pd_src pd 1k
Vrst rst_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 {vdd}
Rstart start_src start 1k
Venrol enrol_src 0 {vdd}
Renrol enrol_src enrol 1k

* INPUT STEP AT SWAP
* Auto-zero cancels any input present during reset, so the input is a step that follows SWAP. Its sign
* alternates from one evaluation to the next, changes only while CLK is low, and starts positive after
* the first release and negative after the second. 100 mV on 1 fF is about 1.1 mV on a top plate.
Valternate alternate 0 pulse(1 -1 3u 1n 1n 999n 2u)
Vflip flip 0 pwl(0 1 8u 1 8.001u -1)
Bsign sign 0 V = v(alternate) * v(flip)
Binject inject_src 0 V = {inject} * v(swap) / {vdd} * v(sign)
Rinject inject_src inject 1k
Cinject inject ta 1f

* CHALLENGE G = 80002000b0008210, V = 052000010000140a (twins 4 9 15 28 29 31 45 63 and 1 3 10 12 32 53 56 58); the sequencer library holds it as a constant, from bench/cosim/challenge_common.vh
.model sequencer d_cosim simulation="$ROOT/build/cosim/common/gulcap_seq_cosim.so" delay=100p queue_size=256

.control
save v(pd) v(xmacro.strobe) v(dec) v(sign) v(ta) v(tb)
tran 1n 15u 0 10n uic

* WAVEFORM
* Kept in the run folder for the datasheet's plot (doc/plots.py).
wrdata wake_waveform.txt v(pd) v(xmacro.strobe) v(dec) v(sign) v(ta) v(tb)
let vh = $&vdd/2

* WAKE-UPS
* A wake-up ends at the strobe of the first evaluation from which every later decision matches the sign
* of its input, so a comparator stuck at one level never passes.
let worst = 0
let wake = 1
while wake <= 2
  let pd_at = -1
  meas tran pd_at when v(pd)=$&vh fall=$&wake
  let release = 2.5u + 8u*(wake - 1)
  let first_good = 6
  let later_good = 1
  let n = 5
  while n >= 1
    let edge = release + 1u*(n - 1)
    let strobe_at = -1
    meas tran strobe_at when v(xmacro.strobe)=$&vh rise=1 td=$&edge
    if (strobe_at < edge) | (strobe_at > edge + 0.5u)
      let later_good = 0
    else
      let after_strobe = strobe_at + 100n
      meas tran decision find v(dec) at=$&after_strobe
      meas tran input_sign find v(sign) at=$&strobe_at
      if (decision > vh) <> (input_sign > 0)
        let later_good = 0
      end
    end
    if later_good > 0
      let first_good = n
      let good_at = strobe_at
    end
    let n = n - 1
  end
  if (first_good > 5) | (pd_at < 0)
    let wake_time = 1
  else
    let wake_time = good_at - pd_at
  end
  let wake_time_us = wake_time*1e6
  echo "wake-up $&wake: first good evaluation $&first_good, $&wake_time_us us"
  if wake_time > worst
    let worst = wake_time
  end
  let wake = wake + 1
end
let wake_us = worst*1e6
echo "wake_us = $&wake_us"
.endc
.end
