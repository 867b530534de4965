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

`signoff sim bench/outside_ci.toml bias sysdv` at every crossing, 2026-12-23, on the drawn array's extraction after the merge of the drawn array, the drift mend and the step guard.
sysdv runs at 1.32 V at every corner, as its row states, so ss_cold and ss_cold_high give the same figures.

| Corner | Bias start (ns) | Tail current (uA) | Ramp error (%) | sys_dv (mV) | r | C_u (fF) | C_b (fF) |
|---|---|---|---|---|---|---|---|
| ss_cold | 112.9 | 14.6 | 0.0002 | 0.075 | 2.93 | 2.37 | 1.48 |
| ss_cold_high | 75.2 | 16.5 | 0.0001 | 0.075 | 2.93 | 2.37 | 1.48 |
| ff_hot_low | 45.7 | 25.9 | 0.00004 | 0.096 | 3.56 | 1.97 | 1.46 |
| sf | 63.1 | 20.1 | 0.0002 | 0.077 | 3.12 | 2.17 | 1.37 |
| fs | 58.0 | 20.8 | 0.0000 | 0.077 | 3.12 | 2.17 | 1.38 |
| ss_cold_bcs | 84.8 | 17.3 | 0.0002 | 0.078 | 3.34 | 1.97 | 1.28 |
| ff_hot_wcs | 51.9 | 24.2 | 0.0001 | 0.087 | 3.14 | 2.37 | 1.66 |

Every bias and sys_dv figure meets its row.
r misses its budget of 1.8 everywhere, as on the CI corners (pending, key parasitic_budget).
C_b read by the sysdv bench's spare unit, which stays schematic, exceeds its 1.5 fF budget with wcs passives (1.66 fF at ff_hot_wcs).

## Comparator

`signoff sim bench/outside_ci.toml offset --samples 10` at every crossing, 2026-12-23, on commit 4afd22e, before the step guard was added to the offset bench. The comparator's circuit has not changed since.

| Corner | Offset sigma, 10 samples (mV) | First-stage gain |
|---|---|---|
| ss_cold | 0.028 | 5.2 to 5.8 |
| ss_cold_high | 0.016 | 6.0 to 6.7 |
| ff_hot_low | 0.116 | 3.7 to 3.8 |
| sf | 0.035 | 4.8 to 5.1 |
| fs | 0.040 | 4.7 to 5.0 |
| ss_cold_bcs | 0.035 | 4.7 to 5.3 |
| ff_hot_wcs | 0.052 | 4.6 to 4.7 |

Every sigma meets the 0.25 mV row. The first-stage gain stays under its budget of 5 at ff_hot_low, sf, fs and ff_hot_wcs, as listed under gain_budget.

## Whole macro

`signoff sim bench/outside_ci.toml function --samples 2 -j 5` at the five crossings that CI does not run, 2026-12-23, on the extracted array with the verilated sequencer and the step guard.
Every evaluation was judged, since every step exceeded 1 mV.

| Corner | Sample 1: ones, least step (mV), errors | Sample 2: ones, least step (mV), errors |
|---|---|---|
| sf | 15, 2.85, 0 | 0, 2.94, 0 |
| fs | 15, 2.83, 0 | 0, 2.93, 0 |
| ss_cold_bcs | 15, 2.36, 0 | 0, 2.44, 0 |
| ff_hot_wcs | 15, 2.58, 0 | 0, 3.42, 0 |
| ss_cold_high | ngspice ended with a segmentation fault | ngspice ended with a segmentation fault |

Both ss_cold_high runs ended with exit code -11 about five minutes into the run, in folders whose paths have the same length, which matches the card overrun of the robustness notes, found and fixed after these runs. The crash came later in these runs than in the probed ones, and these two were not probed.
The same two decks, rerun with `--out build/crossings/function_ss_cold_high` so that their folders' paths have another length, ran to the end: 15 ones with a least step of 3.32 mV and 0 ones with 3.44 mV, no errors.

