Gulcap bias start-up after power-down and after a slow supply ramp

.option method=gear reltol=1e-4

.param vcm=0.6 tpd=100n tedge=0.5n
.param vstart={vdd} tramp=1n pdhigh={vdd} tstop=1.5u
.csparam tpd={tpd}
.csparam vdd={vdd}
.csparam tstop={tstop}

* SUPPLY AND VCM
Vdd vdda 0 PWL(0 {vstart} {tramp} {vdd})
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 100
* decoupling of the SoC's VCM reference
Ccm vcm 0 2p

* CONTROLS
Vpd pd_s 0 PWL(0 {pdhigh} {tpd} {pdhigh} {tpd+tedge} 0)
Rpd pd_s pd 1k
Vcl cl_s vdda 0
Rcl cl_s cl 1k
Vclb clb_s 0 0
Rclb clb_s clb 1k

* BIAS AND ITS THREE TAILS
Xbias vbn pd vdda 0 gulcap_bias
Vtail1 vdda vdd1 0
Xpre1 vcm vcm o1p o1n cl clb vcm vbn pd vdd1 0 gulcap_pre
Xpre2 vcm vcm o2p o2n cl clb vcm vbn pd vdda 0 gulcap_pre
Xpre3 vcm vcm o3p o3n cl clb vcm vbn pd vdda 0 gulcap_pre
Xwire vbn 0 cparasitic C=5f

.control
save i(Vtail1)

* START FROM POWER-DOWN
tran 1n $&tstop
let itail = i(Vtail1)
let final = 0
meas tran final avg itail from=1.4u to=1.5u
set final = "$&final"

* The last time point outside the 2 % band marks the settling time. A core that stays in its
* zero-current state also settles, so a final tail current under a quarter of its 20 uA design
* value counts as no start, and the whole window after PD is given.
let excess = abs(itail - $final) - 0.02*abs($final)
let outside = (excess + abs(excess))/(2*abs(excess) + 1e-30)
let tsettle = vecmax(time*outside)
let start = 1e9*(tsettle - $&tpd)
if abs($final) lt 5e-6
  echo "bias: tail current $final A at the end, the core did not start"
  let start = 1e9*($&tstop - $&tpd)
end
let tail = 1e6*$final
echo "start_ns = $&start"
echo "tail_ua = $&tail"

* SLOW SUPPLY RAMP WITH PD LOW
alterparam vstart = 0
alterparam tramp = 20u
alterparam pdhigh = 0
reset
tran 10n 22u
let itail = i(Vtail1)
let ramped = 0
let midway = 0
meas tran midway find itail at=10u
meas tran ramped avg itail from=21.5u to=22u
let error = 100*abs(ramped - $final)/$final
echo "ramp_err_pct = $&error"
.endc
.end
