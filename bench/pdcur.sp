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
