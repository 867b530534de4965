Gulcap SR latch: DEC held through strobe-free periods, set and reset

* gulcap_srlatch alone. An RB pulse clears it, an SB pulse sets it and it holds Q high for 1.1 us with
* SB and RB idle high, then an RB pulse resets it and it holds Q low for as long. The figure is the
* worst distance of Q from the rail that it must hold, which is close to the supply when a state is lost.

.option method=gear reltol=1e-4

.param tedge=50p twidth=2n
.param tclear=20n tset=100n treset=1.4u tstop=2.7u
.csparam vdd={vdd}
.csparam tset={tset}
.csparam treset={treset}
.csparam tstop={tstop}

* SUPPLY
Vdd vdda 0 {vdd}

* STROBE OUTPUTS
* The StrongARM's outputs rest high between strobes, and one of them falls for each decision.
Vsb sb_s 0 PWL(0 {vdd} {tset} {vdd} {tset+tedge} 0 {tset+twidth} 0 {tset+twidth+tedge} {vdd})
Rsb sb_s sb 1k
Vrb rb_s 0 PWL(0 {vdd} {tclear} {vdd} {tclear+tedge} 0 {tclear+twidth} 0 {tclear+twidth+tedge} {vdd}
+ {treset} {vdd} {treset+tedge} 0 {treset+twidth} 0 {treset+twidth+tedge} {vdd})
Rrb rb_s rb 1k

* LATCH AND ITS LOADS
* Q drives the sequencer's input, taken as a kit inverter of drive 1. The 5 fF on each output is far
* less than DEC's 49 fF route in the core, so a leak pulls a held output sooner here.
Xlatch sb rb q qb vdda 0 gulcap_srlatch
Xnext_p next q vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
Xnext_n next q 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
Cq q 0 5f
Cqb qb 0 5f

.control
save v(q)
tran 0.1n $&tstop

* Each hold runs from 100 ns after its pulse to the next pulse or the end, over 1.1 us.
let set_from = $&tset + 100n
let set_to = $&treset
let reset_from = $&treset + 100n
let reset_to = $&tstop
let high_least = -1
let low_most = 2*$&vdd
meas tran high_least min v(q) from=$&set_from to=$&set_to
meas tran low_most max v(q) from=$&reset_from to=$&reset_to

* A failed reading keeps its impossible value and counts as a lost state
let half = $&vdd / 2
let lost = 0
if high_least lt half
  let lost = lost + 1
end
if low_most gt half
  let lost = lost + 1
end
let high_drop = $&vdd - high_least
if high_least lt 0
  let high_drop = $&vdd
end
let low_drop = low_most
if low_most gt $&vdd
  let low_drop = $&vdd
end
let drop_mv = 1e3 * max(abs(high_drop), abs(low_drop))
echo "drop_mv = $&drop_mv"
echo "lost_states = $&lost"
.endc
.end
