# Crossings of the specification's ranges

Before the corners count as closed, each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow.
`make crossings` makes these runs through bench/outside_ci.toml, which adds the corners below to the macro's configuration.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 105 C | wcs |

ss_cold and ff_hot_low are also CI corners. They are repeated here for the benches that CI runs only at other corners or samples.

## Bias and array

`signoff sim bench/outside_ci.toml bias sysdv` at every crossing, 2026-12-24, on the decks of commit 00b1f7f: the drawn array's extraction with the plate fences, the step guard and the default reltol of the macro harness and offset bench.
sysdv runs at 1.32 V at every corner, as its row states, so ss_cold and ss_cold_high give the same figures.

| Corner | Bias start (ns) | Tail current (uA) | Ramp error (%) | sys_dv (mV) | r | C_u (fF) | C_b (fF) |
|---|---|---|---|---|---|---|---|
| ss_cold | 112.9 | 14.6 | 0.0002 | 0.070 | 3.56 | 2.37 | 1.48 |
| ss_cold_high | 75.2 | 16.5 | 0.0001 | 0.070 | 3.56 | 2.37 | 1.48 |
| ff_hot_low | 45.7 | 25.9 | 0.00004 | 0.066 | 4.27 | 1.97 | 1.46 |
| sf | 63.1 | 20.1 | 0.0002 | 0.072 | 3.79 | 2.17 | 1.37 |
| fs | 58.0 | 20.8 | 0.0000 | 0.072 | 3.79 | 2.17 | 1.38 |
| ss_cold_bcs | 84.8 | 17.3 | 0.0002 | 0.073 | 4.05 | 1.97 | 1.28 |
| ff_hot_wcs | 51.9 | 24.2 | 0.0001 | 0.059 | 3.75 | 2.37 | 1.66 |

Every bias and sys_dv figure meets its row.
r misses its budget of 1.8 everywhere, as on the CI corners (pending, key parasitic_budget); the fences raised it by about 0.6 to 0.7 against the run before them (2.93 to 3.56 at ss_cold).
C_u and C_b were read by the sysdv bench's spare unit, which was still a schematic in these runs, so they do not move with the fences; C_b exceeds its 1.5 fF budget with wcs passives (1.66 fF at ff_hot_wcs).

## Reset cell

`signoff sim bench/outside_ci.toml tgrst --corner C --samples 20 -j 2` at every crossing and at tt and ff_hot, 2026-12-24, 20 mismatch samples each, on gulcap_tgrst alone with a 190 fF plate (bench/tgrst.sp). The row tgrst_mid_hold asks for the T-switch's middle node within 2 mV of VCM while the plate floats; CI runs it at the four CI corners with two samples.

| Corner | Middle node from VCM, worst (mV) | Plate droop (mV/us) | Power-down pull to 5 % of VDD (ns) |
|---|---|---|---|
| tt | 0.0009 | -0.0005 to -0.0004 | 2.96 to 3.27 |
| ss_cold | 0.00004 | -0.0001 to 0 | 4.61 to 5.43 |
| ss_cold_high | 0.0001 | -0.0002 to -0.0001 | 2.45 to 2.72 |
| ff_hot | 0.051 | -0.064 to -0.063 | 2.52 to 2.72 |
| ff_hot_low | 0.042 | -0.042 to -0.041 | 3.74 to 4.15 |
| sf | 0.0001 | -0.0013 to -0.0012 | 3.17 to 3.53 |
| fs | 0.0055 | 0.0002 to 0.0003 | 2.79 to 3.08 |
| ss_cold_bcs | 0.00004 | -0.0001 to 0 | 4.61 to 5.42 |
| ff_hot_wcs | 0.051 | -0.064 to -0.063 | 2.52 to 2.73 |

Every run meets the row with a margin of about 40 at the worst. A negative droop is a plate that rises: at 105 C the cell's leakage into the plate outweighs the T-switch's pull; which junction or channel gives it was not separated. The droop is read to 0.1 uV (vntol), so the figures at 27 C and below are at that resolution.
On the patched copy of the model fault (M5's gate on VDDA), the same bench gave 554 to 838 mV at tt, ss_cold, ff_hot and ff_hot_low with two samples each, with the middle node coupled below VSS by PD's fall, and a droop of 0.84 to 0.88 mV/us at ff_hot_low.

## Comparator

`signoff sim bench/outside_ci.toml offset --samples 10` at every crossing, 2026-12-24, on the same decks (the offset bench with the step guard and the default reltol). The comparator's circuit has not changed since the first crossing run.

| Corner | Offset sigma, 10 samples (mV) | First-stage gain | Before (2026-12-23) |
|---|---|---|---|
| ss_cold | 0.028 | 5.2 to 5.8 | 0.028 |
| ss_cold_high | 0.016 | 6.0 to 6.7 | 0.016 |
| ff_hot_low | 0.118 | 3.7 to 3.8 | 0.116 |
| sf | 0.036 | 4.8 to 5.1 | 0.035 |
| fs | 0.040 | 4.7 to 5.0 | 0.040 |
| ss_cold_bcs | 0.036 | 4.7 to 5.3 | 0.035 |
| ff_hot_wcs | 0.052 | 4.6 to 4.7 | 0.052 |

Every sigma meets the 0.25 mV row. The first-stage gain stays under its budget of 5 at ff_hot_low, sf, fs and ff_hot_wcs, as listed under gain_budget. The trip window of every search was under 0.005 mV.

## Whole macro

`signoff sim bench/outside_ci.toml function --samples 2 -j 5` at the five crossings that CI does not run, 2026-12-24, on the extracted array with the plate fences, the verilated sequencer and the macro harness of commit 00b1f7f with the approach guard on X5 added (robustness notes).
Every evaluation was judged, since every step exceeded 1 mV.

| Corner | Sample 1: ones, least step (mV), errors | Sample 2: ones, least step (mV), errors | Wall time a run |
|---|---|---|---|
| sf | 15, 2.69, 0 | 0, 2.74, 0 | 246 to 257 s |
| fs | 15, 2.68, 0 | 0, 2.73, 0 | 243 to 272 s |
| ss_cold_bcs | 15, 2.23, 0 | 0, 2.28, 0 | 232 to 235 s |
| ff_hot_wcs | 15, 2.81, 0 | 0, 2.96, 0 | 324 to 343 s |
| ss_cold_high | 15, 3.12, 0 | 0, 3.20, 0 | 240 to 243 s |

The wall times are from the run folders, with seven ngspice runs on the 8 cores.

The first try of these runs, on commit 00b1f7f without the approach guard, lost ss_cold_high sample 1 to "Timestep too small" 5 ns before the first strobe, and ran the other nine to the end with no errors. The cause and the fix are in the robustness notes (A collapse at ss_cold_high with the default tolerance); the table above is the run after the fix.

## Before the plate fences

The first crossing run (2026-12-23) was made on the array before the plate fences, with reltol = 1e-4 in the macro harness and offset bench. Its figures met every row as well: sys_dv 0.075 to 0.096 mV, r 2.93 to 3.56, offset sigma 0.016 to 0.116 mV, and no wrong decision in the whole-macro runs, of which the two at ss_cold_high ended with the card-overrun segmentation fault of the robustness notes and ran through when repeated in folders of another path length.
