Gulcap power-down current: VDDA current with PD held high
.param vcm=0.6
.csparam vdd={vdd}
.include macro_harness.spice

* STIMULUS
* PD stays high while the clock runs and the sequencer is out of reset, as in a sleep between authentications.
Vclk clk_src 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 499.5n 1u)
Rclk clk_src clk 1k
Vpd pd_src 0 {vdd}
Rpd pd_src pd 1k
Vrst rst_src 0 pwl(0 0 0.2u 0 0.2005u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 {vdd}
Rstart start_src start 1k
Venrol enrol_src 0 {vdd}
Renrol enrol_src enrol 1k

* CHALLENGE G = 80002000b0008210, V = 052000010000140a (twins 4 9 15 28 29 31 45 63 and 1 3 10 12 32 53 56 58); the sequencer library holds it as a constant, from bench/cosim/challenge_common.vh
.model sequencer d_cosim simulation="$ROOT/build/cosim/common/gulcap_seq_cosim.so" delay=100p queue_size=256

.control
save i(VDDA) v(ta) v(tb) v(en0) v(d_n0) v(en_n0)
* Taken from a transient, because a failed operating point would fall back to one without saying so.
tran 1n 3u 0 20n uic
let vh = $&vdd/2

* SEQUENCER CHECK
* In power-down the sequencer drives EN and D_N high and EN_N low on every unit. A library that did not
* load leaves all three low, so the current is not printed then and the row fails.
meas tran enable_low min v(en0) from=2u to=3u
meas tran data_n_low min v(d_n0) from=2u to=3u
meas tran enable_n_high max v(en_n0) from=2u to=3u
let driven = (enable_low gt vh) & (data_n_low gt vh) & (enable_n_high lt vh)

meas tran supply_current avg i(VDDA) from=2u to=3u
meas tran plate_a max v(ta) from=2u to=3u
meas tran plate_b max v(tb) from=2u to=3u
let ipd_ua = -supply_current*1e6
let plate_a_mv = plate_a*1e3
let plate_b_mv = plate_b*1e3
echo "plate_a_mv = $&plate_a_mv"
echo "plate_b_mv = $&plate_b_mv"
if driven
  echo "ipd_ua = $&ipd_ua"
else
  echo "the sequencer does not drive the plates to VSS"
end
.endc
.end
