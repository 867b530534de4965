Gulcap bias alone: start-up after power-down into the three preamplifier tails

.option method=gear reltol=1e-4

.param tpd=100n tedge=0.5n tstop=1.5u
.csparam tpd={tpd}
.csparam tstop={tstop}

* SUPPLY AND CONTROL
Vdd vdda 0 {vdd}
Vpd pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
Rpd pd_s pd 1k

* BIAS AND ITS LOADS
* Each gulcap_pre holds an 8 um tail and a power-down switch on VBN. The tails' drains sit on the
* pairs' common source, 0.26 V at tt (0.19 V at ss_cold, 0.35 V at ff_hot on the macro's bias bench).
Xbias vbn pd vdda 0 gulcap_bias
Vcs cs 0 0.26
Vtail1 cs d1 0
Xtail1 d1 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xtail2 cs vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xtail3 cs vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xoff1 vbn pd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xoff2 vbn pd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xoff3 vbn pd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* VBN's route in the drawn core, the stages' own wiring on it included (core layout notes, Route loads)
Xwire vbn 0 cparasitic C=56.6f

.control
save i(Vtail1)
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
.endc
.end
