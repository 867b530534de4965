Gulcap preamplifier stage alone: small-signal gain and the offset left after its clamps release

* The stage auto-zeroes with CL high, its clamps release at 20 ns as the phase generator releases
* them, and the output is read 20 ns later with both inputs still at VCM. A differential step of amp
* then gives the gain, and the output left at release, divided by that gain, is the input-referred
* residual. The outputs carry a second stage with its clamps closed, as in the comparator while
* the stage behind is released. The stage's time constant is read as the time from the step to 63.2 %
* of the output's settled change: with the next stage clamped its storage capacitors load the
* outputs fully, which is the heavier of the stage's two loads.

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.param vcm=0.6 amp=1m tedge=0.5n
* gulcap_bias's output diode carries 5.84 uA at ff_hot_low in the bias bench, where the tail takes
* 25.9 uA. At the other corners the stage runs on this same current.
.param ibias=5.84u
.param trel=20n tread=40n tstep=41n tstop=71n
.csparam tread={tread}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam amp={amp}

* SUPPLY AND VCM
Vdd vdda 0 {vdd}
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 100
* decoupling of the SoC's VCM reference
Ccm vcm 0 2p

* BIAS
* a diode like gulcap_bias's output device, with its decoupling MIM
Ibias vdda vbn {ibias}
XMd vbn vbn 0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XCd vbn 0 cap_cmim w=8e-6 l=8e-6 m=1
Vpd pd 0 0
Vtail vdda vdd1 0

* CLAMP PHASES
* CL comes from a NOR output (1.2 um PMOS, 0.3 um NMOS) and CLB from an inverter on CL, as in the
* phase generator, each with its 2 fF wire load.
Vgo go 0 PWL(0 0 {trel} 0 {trel+tedge} {vdd})
XMclp cl go vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMcln cl go 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbp clb cl vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMbn clb cl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Ccl cl 0 2f
Cclb clb 0 2f

* INPUT STEP
Binp inp_s 0 V = {vcm} + 0.5 * {amp} * (time > {tstep} ? 1 : 0)
Binn inn_s 0 V = {vcm} - 0.5 * {amp} * (time > {tstep} ? 1 : 0)
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* STAGE AND ITS LOAD
Xdut inp inn outp outn cl clb vcm vbn pd vdd1 0 gulcap_pre
Xnext outp outn nextp nextn vdda 0 vcm vbn pd vdda 0 gulcap_pre

.control
save v(outp) v(outn) i(Vtail)
tran 0.1n $&tstop
let dout = v(outp) - v(outn)
let before = 1e9
let after = 1e9
let tail = 1e9
let t63 = 1e9
meas tran before find dout at=$&tread
meas tran after find dout at=$&tstop
meas tran tail find i(Vtail) at=$&tread
let level = before + 0.632 * (after - before)
meas tran t63 when dout=$&level cross=1 from=$&tstep
if abs(before) > 1e8 | abs(after) > 1e8 | abs(tail) > 1e8 | t63 > 1e8
  echo "pre_stage: a measurement failed"
else
  let gain = (after - before) / $&amp
  let out = 1e3 * before
  let residual = out / gain
  let tail_ua = 1e6 * tail
  let tau_ns = 1e9 * (t63 - $&tstep)
  echo "gain = $&gain"
  echo "out_mv = $&out"
  echo "residual_mv = $&residual"
  echo "tail_ua = $&tail_ua"
  echo "tau_ns = $&tau_ns"
end
.endc
.end
