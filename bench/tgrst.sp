Gulcap reset cell: T-switch middle node held at VCM while the plate floats, plate droop and power-down pull

* gulcap_tgrst alone on a plate load. It wakes from power-down, resets the plate to VCM, lets it float
* for 1 us and goes back to power-down. The T-switch's series device M3 has the plate on one side and
* the middle node on the other, so its subthreshold current goes as 1 - exp(-V_DS / V_T): the holder
* M5 must keep the middle node on VCM while PD is low, or M3 leaks from the floating plate.

.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7

.param vcm=0.6 tedge=0.5n
.param tpdoff=100n trst=110n trel=600n tend=1.6u tpdon=1.7u tstop=2.2u
.csparam vdd={vdd}
.csparam trel={trel}
.csparam tend={tend}
.csparam tpdon={tpdon}
.csparam tstop={tstop}

* SUPPLY AND VCM
Vdd vdda 0 {vdd}
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 100
* decoupling of the SoC's VCM reference
Ccm vcm 0 2p

* CONTROLS
* PD falls at 100 ns (wake), RST rises 10 ns later and falls at 600 ns (the plate floats), PD rises
* again at 1.7 us with RST low.
Vpd pd_s 0 PWL(0 {vdd} {tpdoff} {vdd} {tpdoff+tedge} 0 {tpdon} 0 {tpdon+tedge} {vdd})
Rpd pd_s pd 1k
Vrst rst_s 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
Rrst rst_s rst 1k
Vrstb rstb_s 0 PWL(0 {vdd} {trst} {vdd} {trst+tedge} 0 {trel} 0 {trel+tedge} {vdd})
Rrstb rstb_s rstb 1k

* CELL AND PLATE
Xtg top vcm rst rstb pd vdda 0 gulcap_tgrst
* 16 driven units of about 2.2 fF and C_P = r 16 C_u, 131 to 135 fF on the extracted array at the CI
* corners (r 3.6 to 4.3, sysdv in CI), rounded up. Only the droop depends on it.
Cplate top 0 190f

.control
save v(top) v(vcm) v(pd) v(xtg.mid)
tran 1n $&tstop
let mid_err = abs(v(xtg.mid) - v(vcm))
let after_release = $&trel + 20n
let fail = 0

* MIDDLE NODE: the worst distance from VCM while the plate floats, from 20 ns after RST falls
* to the end of the window.
let mid_worst = 1e9
meas tran mid_worst max mid_err from=$&after_release to=$&tend
if abs(mid_worst) > 1e8
  let fail = 1
end

* PLATE DROOP over the floating window, in mV per us, positive when the plate falls.
let top_start = 1e9
let top_end = 1e9
meas tran top_start find v(top) at=$&after_release
meas tran top_end find v(top) at=$&tend
if abs(top_start) > 1e8 | abs(top_end) > 1e8
  let fail = 1
end

* POWER-DOWN PULL: from PD's rise through half the supply to the plate under 5 % of the supply.
let half = $&vdd / 2
let low = 0.05 * $&vdd
let pd_at = 0
let top_low_at = 0
meas tran pd_at when v(pd)=$&half rise=1 from=$&tend
meas tran top_low_at when v(top)=$&low fall=1 from=$&tend

if fail = 0 & pd_at > tend & top_low_at > pd_at
  let mid_err_mv = 1e3 * mid_worst
  let droop_mv_us = 1e3 * (top_start - top_end) / (tend - after_release) * 1e-6
  let pd_pull_ns = 1e9 * (top_low_at - pd_at)
  echo "mid_err_mv = $&mid_err_mv"
  echo "droop_mv_us = $&droop_mv_us"
  echo "pd_pull_ns = $&pd_pull_ns"
else
  echo "tgrst: a measurement failed or lies outside the run"
end
.endc
.end
