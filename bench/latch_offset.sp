Gulcap StrongARM offset: trip point of the latch alone, found by bisection within one run

* The same search as the model's latch runs: both inputs sit about 0.6 V, the strobe rises from a
* settled operating point, and the outputs are read 2.5 ns later. Twelve runs halve a +-50 mV
* interval down to about 0.1 mV. The SR latch that follows in gulcap_comp is stood in for by its
* input gates and wiring on each output.

.csparam vdd={vdd}

* SUPPLY, INPUTS AND STROBE
Vdd vdda 0 {vdd}
Vp inp_s 0 0.6
Rp inp_s inp 1k
Vn inn_s 0 0.6
Rn inn_s inn 1k
Vstrobe strobe_s 0 pwl(0 0 0.5n 0 0.55n {vdd})
Rstrobe strobe_s strobe 1k

* LATCH AND LOADS
Xlatch inp inn strobe outp outn vdda 0 gulcap_strongarm
Cinp inp 0 2f
Cinn inn 0 2f
Coutp outp 0 1.5f
Coutn outn 0 1.5f

.option reltol=1e-4

.control
save v(outp) v(outn)
set lo = -0.05
set hi = 0.05
set ok = 1
set run = 0
repeat 12
  if $run = 0
    set din = $hi
  end
  if $run = 1
    set din = $lo
  end
  if $run > 1
    let mid = ($lo + $hi) / 2
    set din = "$&mid"
  end
  * The inputs are altered in place, so the kit's models are read once.
  let plus = 0.6 + $din / 2
  let minus = 0.6 - $din / 2
  alter vp dc = $&plus
  alter vn dc = $&minus
  tran 20p 3.5n
  let high = 1e9
  let low = 1e9
  meas tran high find v(outp) at=3n
  meas tran low find v(outn) at=3n
  if abs(high) > 1e8 | abs(low) > 1e8
    set ok = 0
  end

  * A run counts only when the latch has decided, with its outputs at least half the supply apart.
  let split = abs(high - low)
  let half_supply = $&vdd / 2
  if split < half_supply
    set ok = 0
  end
  if $run = 0 & high < low
    set ok = 0
  end
  if $run = 1 & high > low
    set ok = 0
  end
  if $run > 1
    if high > low
      set hi = $din
    else
      set lo = $din
    end
  end
  let next = $run + 1
  set run = "$&next"
end

if $ok = 1
  let trip_mv = 1e3 * ($lo + $hi) / 2
  echo "trip_mv = $&trip_mv"
else
  echo "latch: a run did not decide, or the search interval does not bracket the trip point"
end
.endc
.end
