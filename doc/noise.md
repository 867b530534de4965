# Comparator noise estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of the clocked comparator is an estimate from `.noise`.
The model will take these runs over. Nothing here gates CI.

## Method

The bench (bench/noise.sp) holds the bias and the three preamplifiers in their amplify phase, with the clamps open and the StrongARM latch in reset as its load.
TA carries the AC input on VCM and TB sits at VCM.
The output noise between the two latch inputs is integrated from 1 kHz to 10 GHz and referred to the input by the chain's gain at 1 MHz, because the strobe reads the settled latch input.

- Each stage's noise is stored once when its clamp opens and read again at the strobe, so the integrated noise is counted twice in power (a factor of sqrt(2)). This is exact for white noise and pessimistic for the 1/f part, which the auto-zero partly cancels.
- The top plates' reset kT/C (96 fF a side) and the samples of the first two clamps are stored by the clamp behind them and cancelled with the offsets. The bench prints the reset kT/C for reference but does not count it.
- The last clamp's kT/C stays at the latch input on the 152 fF storage capacitor and is divided by the whole gain.
- The rppd loads make noise in `.noise` (their body thermal noise is listed among the device contributions in each run's log).

## Results

Schematic netlists, `make noise` (`signoff sim bench/outside_ci.toml noise`) of 2026-12-23 on commit 4afd22e.
Noise figures are input-referred rms differential values.

| Corner | Tail current (uA) | Chain gain | Output noise (mV) | Chain, sampled twice (uV) | Last clamp kT/C (uV) | Estimate (uV) | Reset kT/C, cancelled (uV) |
|---|---|---|---|---|---|---|---|
| tt | 20.3 | 140 | 16.2 | 164 | 1.7 | 164 | 294 |
| ss_cold | 15.7 | 194 | 18.4 | 134 | 1.1 | 134 | 259 |
| ff_hot | 25.9 | 98 | 13.9 | 201 | 2.7 | 201 | 330 |
| ff_hot_low | 23.4 | 63 | 9.9 | 220 | 4.1 | 220 | 330 |

The rppd loads make noise in these runs: ngspice lists a body thermal noise of 4.1 mV at the output for each stage-1 load at tt, beside 10.4 mV for each stage-1 pair device and 13.6 mV for each stage-3 pair device.
These per-device figures are as ngspice prints them and do not add up to the total in power, so they are quoted only to show which devices make noise.

The estimate stays below the plan's budget of 0.45 mV at every corner.
If the reset kT/C were not cancelled, the total at ff_hot_low would be sqrt(0.22^2 + 0.33^2) = 0.40 mV, still inside that budget.
At ff_hot_low, where the signal is smallest, the estimate of 0.22 mV is about two fifths of the signal sigma of 0.54 mV at 1.08 V, which is computed from the model's parameters (README, Budgets).
