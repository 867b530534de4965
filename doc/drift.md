# Leakage drift of the floating plates

During a challenge the 48 unselected units of each array float for all 15 evaluations. Any leakage that moves their bottom plates couples into TA and TB, and the part of it that reaches the latch is the move between the release of the last clamp (CL3) and the strobe. Moves before CL3 opens are stored by a clamp that is still closed. We measure that window on both arrays with mismatch at the hot corners, where the drift is largest, and split the change of TA - TB into a part that scales the signal and an additive part.

## Bench

The drift bench (bench/drift.sp) holds both schematic arrays, both gulcap_tgrst cells and the first preamplifier with its bias as their load, as the sysdv bench does. Every drive line comes from a PWL source through 1 kOhm with 0.5 ns edges, written by bench/drift_drive.py:

- every unit parked at VSS (EN high, D low) for 2 us after power-up,
- challenge X launched on a falling clock edge (EN of the 48 unselected units falls, D of the C_V units rises), 15 evaluations at 1 MHz, then one period parked,
- the same challenge with G and V exchanged (X').

X is the function bench's challenge (G = 3004000000022c04, V = 01080000e100000a). RST, CL1 and the swap of D follow gulcap_phase's timing, read from its outputs in the first evaluation of a function run at each corner (schematic):

| Edge, ns after the clock edge | ff_hot_low | ff_hot |
|---|---|---|
| RST opens | 0.67 | 0.56 |
| CL1 opens | 19.65 | 15.95 |
| CL3 opens (read only) | 58.49 | 47.82 |
| SWAP rises | 78.36 | 64.03 |
| STROBE rises (read only) | 187.81 | 155.38 |
| SWAP falls, after the falling edge | 1.41 | 1.09 |
| CL1 closes | 1.00 | 0.79 |
| RST closes | 1.87 | 1.42 |

The drive takes the ff_hot set above 1.25 V and the ff_hot_low set otherwise. D follows SWAP 1 ns later.

For evaluation k let x_k be the step of TA - TB from CL3 to the strobe in X, and y_k the same in X'. The signal reverses with the exchange and a leakage drift does not, so a_k = (x_k + y_k) / 2 is the additive part and s_k = (x_k - y_k) / 2 the scaled signal. CM is the mean of the TA and TB steps over both challenges, the common-mode move of a plate.

`make drift` runs `signoff sim bench/drift.toml drift --corner C --samples 20 -j 3` at ff_hot and ff_hot_low and tabulates each run with bench/drift_table.py. The drift bench has no row in signoff/gulcap.toml, so CI does not run it.

## Leakage path

In the first cut's unit, the driver was a PMOS stack (M1 on D_N at VDDA, M2 on EN_N at the plate) over an NMOS stack (M3 on EN at the plate, M4 on D_N at VSS). While a unit floats, both PMOS are off and the node between them was free. Parked, it sat near VSS behind the on M2, but after EN fell it charged to about 1.04 V through M1 within about 1 us. M2 then had the whole supply across it and leaked about 1 nA into the plate at ff, 1.08 V, 105 C, against 0.2 to 0.8 nA through the off M3. A single floating unit whose top plate was held at 0.6 V rose to 124 mV 1 us after EN fell and to 554 mV after 15 us. Junction and gate-induced drain leakage of the plate diffusions are only about 9 pA.

The unit is now an inverter on D_N (M1, M4) that drives the node DRV, and a transmission gate (M2, M3) from DRV to the plate, with the same four devices and sizes. While the unit floats, D_N is high and M4 holds DRV at VSS, so neither gate device sees a drain-source voltage, and the plate stays within a millivolt of VSS for the whole challenge. Each attempt has its own record among the project's attempt records.

## Results

Sigma of the additive part over fixed-seed samples, schematic, 2026-12-23:

| Corner | Unit | Samples | Worst evaluation | From the second evaluation on | a_15 - a_1 | CM in evaluation 1 | CM in evaluation 15 |
|---|---|---|---|---|---|---|---|
| ff_hot | first cut | 12 | 1.40 mV (1st) | at most 1.31 mV | 1.33 mV | 14.5 to 17.8 mV | 0.38 to 0.70 mV |
| ff_hot_low | first cut | 12 | 1.61 mV (1st) | at most 1.48 mV | 1.59 mV | 15.0 to 18.6 mV | 0.21 to 0.50 mV |
| ff_hot | inverter and gate | 20 | 0.067 mV (1st) | at most 0.025 mV | 0.058 mV | 0.28 to 0.39 mV | -0.19 to -0.16 mV |
| ff_hot_low | inverter and gate | 20 | 0.023 mV (1st) | at most 0.014 mV | 0.014 mV | -0.09 to -0.04 mV | -0.23 to -0.19 mV |

The additive sigma is within the 0.1 mV budget at both corners. With 20 samples the one-sided 95 % upper confidence bound of a sigma is about 1.37 times the estimate, 0.092 mV at ff_hot.

The steady common-mode move of -0.16 to -0.23 mV per evaluation, which repeats from the third evaluation on, is a constant leakage of about 0.15 nA off each top plate, most likely the gate current of the first preamplifier's input pair. It is the same on both plates and its mismatch is part of a_k.

### Launch edge

The first evaluation carries most of what remains at ff_hot. At the launch edge the eight C_V units of each array rise while the unselected units' transmission gates are still turning off. The top plate jumps by about 170 mV before the reset switch pulls it back, and the floating plates, still partly clamped to DRV during the jump, end about 21 mV below VSS. They return to VSS through M3 with a time constant of about 190 ns, and the rest of that return falls into the first evaluation's window. A scratch run in which the C_V units rise one clock period after the unselected units are released removes the kick: the additive sigma at ff_hot is then 0.012 mV at every evaluation. That launch would delay the first decision after power-down to about 2.2 us, beyond the 2 us wake-up limit, so it is not used.

### Scale part

s_1 is about 1 % smaller than s_15 in both units, with a sigma of the change of 0.02 to 0.03 mV. Its cause was not traced. With the plates now held at VSS, the off M3 has no drain-source voltage and a floating plate follows a top-plate step only partly, relaxing towards DRV with the same 190 ns, which is the condition under which sysdv reads r (1.89 at ff_hot, 95 ns after SWAP, unchanged by the new unit). The first-cut unit gave a signal 14 to 16 % larger during a challenge, most likely because its plates had drifted to where M3 saturates and no longer relaxes them.

## On the extracted array

Once the array was drawn, the same bench was run on its extraction (`make drift` for ff_hot and ff_hot_low, and `signoff sim bench/drift.toml drift --corner tt --samples 20 -j 3`, 2026-12-23, after the merge of the drawn array; tables in build/drift/ of that run, not committed).

| Corner | Samples | Worst evaluation | Last evaluation | sigma of a_15 - a_1 | CM in evaluation 1 | CM in evaluation 15 |
|---|---|---|---|---|---|---|
| tt | 20 | 0.004 mV (1st) | 0.0025 mV | 0.002 mV | -0.02 to -0.01 mV | about -0.01 mV |
| ff_hot | 20 | 0.223 mV (1st) | 0.185 mV | 0.044 mV | 0.45 to 0.97 mV | 0.59 to 1.04 mV |
| ff_hot_low | 20 | 0.181 mV (1st) | 0.124 mV | 0.068 mV | -0.06 to 0.38 mV | 0.43 to 0.72 mV |

On the extracted array the additive sigma misses the 0.1 mV budget at both hot corners, while at tt it is only 0.004 mV, so it is a leakage effect that will differ between enrolment and authentication.
Unlike the schematic result it is nearly the same in every evaluation, and each top plate moves by 0.5 to 1 mV in common mode in each window.
No device of the extraction touches TA or TB except the MIM top plates, so the move must come from the floating bottom plates.
Our working explanation, checked later by the plate fences below, was the Metal5 sidewall coupling between neighbouring plates of one row, which the schematic did not carry: a selected neighbour that swings by VDD kicks a floating plate by tens of millivolts, and the transmission gate pulls it back much faster from below VSS than from above, so part of the recovery does not reverse with the challenge.
The back-to-back row reads 0.029 mV on the extracted array against 0.0002 mV on the schematic, which fits the same picture.

### Plate fences

The explanation was then confirmed by its fix. A grounded Metal5 fence between the plates of each row (attempt 4) took the worst additive part of two ff_hot_low samples from about -0.11 mV to at most 0.022 mV, and the model's drift sigma at ff_hot_low from 0.170 to 0.015 mV.
Over 20 samples the additive sigma of the fenced array is 0.015 mV at ff_hot and 0.030 mV at ff_hot_low in the worst evaluation, which meets the 0.1 mV budget. The per-sample tables are below.

## Back-to-back challenges

The sequencer parks every plate at VSS for at least one period between challenges. The backtoback bench (bench/backtoback.sp, row back_to_back of signoff/gulcap.toml) runs X from the parked state, then a challenge Y whose 16 selected units all float in X, then X again, and compares the A step, the B step and their difference evaluation by evaluation. At ff_hot_low with two fixed-seed samples the worst difference is 0.0002 mV, so the parked period returns every plate to the same state. A scratch drive that parks as the first-cut sequencer did (every unit floating while idle, EN and D of a unit dropped on the same edge) gave 3.9 and 4.5 mV on the same bench and unit, so the bench does see the hazard. The row's two runs take about 61 s of CPU time each (75 to 90 s of wall time on a loaded machine), and the bench also runs at tt, ss_cold and ff_hot (at most 0.003 mV, at most 203 s of wall time).

## Per-sample figures

### ff_hot, extracted array with the plate fences, 20 samples

`signoff sim bench/drift.toml drift --corner ff_hot --samples 20 -j 1 --out build/drift/ff_hot`, then bench/drift_table.py, 2026-12-23. The additive sigma is 0.015 mV in the worst evaluation (the first) and 0.004 mV in the last, against 0.223 and 0.185 mV before the fences.

| Sample | x_1 | x_15 | a_1 | a_15 | worst a_k | s_1 | s_15 | CM 1 | CM 15 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.498 | 0.500 | -0.004 | 0.001 | -0.004 | 0.502 | 0.499 | -0.146 | -0.032 |
| 2 | 0.833 | 0.832 | 0.004 | 0.000 | 0.004 | 0.829 | 0.832 | -0.161 | -0.028 |
| 3 | -1.035 | -1.033 | -0.009 | -0.001 | -0.009 | -1.026 | -1.032 | -0.161 | -0.028 |
| 4 | 0.014 | -0.001 | -0.003 | -0.000 | -0.003 | 0.018 | -0.001 | -0.168 | -0.026 |
| 5 | -0.624 | -0.631 | 0.002 | 0.006 | 0.006 | -0.627 | -0.637 | -0.153 | -0.031 |
| 6 | 0.044 | 0.035 | 0.011 | 0.004 | 0.011 | 0.033 | 0.031 | -0.154 | -0.027 |
| 7 | 0.180 | 0.182 | -0.003 | 0.000 | -0.003 | 0.183 | 0.182 | -0.137 | -0.030 |
| 8 | -0.651 | -0.629 | -0.025 | 0.002 | -0.025 | -0.626 | -0.631 | -0.151 | -0.028 |
| 9 | 0.287 | 0.302 | -0.005 | 0.003 | -0.005 | 0.292 | 0.299 | -0.140 | -0.032 |
| 10 | -0.578 | -0.556 | -0.017 | 0.009 | -0.017 | -0.561 | -0.565 | -0.148 | -0.027 |
| 11 | -1.049 | -1.072 | 0.017 | -0.001 | 0.017 | -1.066 | -1.071 | -0.174 | -0.024 |
| 12 | -0.253 | -0.248 | -0.005 | 0.000 | -0.005 | -0.248 | -0.248 | -0.150 | -0.027 |
| 13 | 0.256 | 0.265 | -0.013 | -0.001 | -0.013 | 0.268 | 0.267 | -0.156 | -0.030 |
| 14 | -0.368 | -0.380 | -0.002 | -0.004 | -0.004 | -0.366 | -0.376 | -0.161 | -0.029 |
| 15 | 0.152 | 0.157 | -0.007 | 0.005 | -0.007 | 0.159 | 0.152 | -0.148 | -0.032 |
| 16 | 0.336 | 0.316 | 0.015 | -0.007 | 0.015 | 0.322 | 0.322 | -0.169 | -0.027 |
| 17 | 0.037 | 0.068 | -0.032 | 0.002 | -0.032 | 0.069 | 0.067 | -0.157 | -0.028 |
| 18 | 0.125 | 0.106 | 0.023 | -0.003 | 0.023 | 0.102 | 0.110 | -0.156 | -0.031 |
| 19 | 0.401 | 0.370 | 0.023 | -0.007 | 0.023 | 0.379 | 0.377 | -0.157 | -0.028 |
| 20 | -0.654 | -0.656 | -0.009 | 0.003 | -0.009 | -0.645 | -0.659 | -0.166 | -0.027 |


### ff_hot_low, extracted array with the plate fences, 20 samples

`signoff sim bench/drift.toml drift --corner ff_hot_low --samples 20 -j 2 --out build/drift/ff_hot_low`, then bench/drift_table.py, 2026-12-23. The additive sigma is 0.030 mV in the worst evaluation (the first) and 0.004 mV in the last, against 0.181 and 0.124 mV before the fences.

| Sample | x_1 | x_15 | a_1 | a_15 | worst a_k | s_1 | s_15 | CM 1 | CM 15 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.402 | 0.408 | -0.006 | 0.002 | -0.006 | 0.408 | 0.406 | -0.323 | -0.043 |
| 2 | 0.703 | 0.683 | 0.021 | -0.000 | 0.021 | 0.682 | 0.684 | -0.358 | -0.040 |
| 3 | -0.849 | -0.842 | -0.013 | -0.001 | -0.013 | -0.836 | -0.841 | -0.352 | -0.040 |
| 4 | 0.013 | -0.004 | 0.006 | -0.001 | 0.006 | 0.007 | -0.003 | -0.364 | -0.038 |
| 5 | -0.516 | -0.512 | -0.005 | 0.006 | 0.006 | -0.511 | -0.517 | -0.328 | -0.042 |
| 6 | 0.059 | 0.035 | 0.027 | 0.002 | 0.027 | 0.033 | 0.033 | -0.349 | -0.039 |
| 7 | 0.138 | 0.142 | -0.002 | -0.001 | 0.003 | 0.141 | 0.144 | -0.311 | -0.042 |
| 8 | -0.547 | -0.509 | -0.042 | 0.003 | -0.042 | -0.505 | -0.512 | -0.314 | -0.040 |
| 9 | 0.234 | 0.247 | -0.005 | 0.002 | -0.005 | 0.240 | 0.244 | -0.300 | -0.044 |
| 10 | -0.488 | -0.447 | -0.040 | 0.009 | -0.040 | -0.448 | -0.456 | -0.330 | -0.040 |
| 11 | -0.828 | -0.874 | 0.047 | -0.000 | 0.047 | -0.875 | -0.874 | -0.373 | -0.035 |
| 12 | -0.192 | -0.199 | 0.007 | 0.001 | 0.007 | -0.199 | -0.200 | -0.330 | -0.038 |
| 13 | 0.192 | 0.220 | -0.032 | -0.001 | -0.032 | 0.224 | 0.221 | -0.325 | -0.041 |
| 14 | -0.297 | -0.312 | 0.009 | -0.003 | 0.009 | -0.306 | -0.309 | -0.347 | -0.042 |
| 15 | 0.108 | 0.130 | -0.023 | 0.004 | -0.023 | 0.131 | 0.126 | -0.316 | -0.043 |
| 16 | 0.297 | 0.260 | 0.033 | -0.006 | 0.033 | 0.264 | 0.266 | -0.373 | -0.039 |
| 17 | -0.001 | 0.053 | -0.053 | 0.002 | -0.053 | 0.052 | 0.050 | -0.345 | -0.040 |
| 18 | 0.124 | 0.079 | 0.048 | -0.004 | 0.048 | 0.076 | 0.083 | -0.341 | -0.042 |
| 19 | 0.341 | 0.298 | 0.040 | -0.006 | 0.040 | 0.301 | 0.304 | -0.340 | -0.040 |
| 20 | -0.529 | -0.530 | -0.004 | 0.004 | -0.007 | -0.526 | -0.534 | -0.364 | -0.038 |



All figures in mV. x and s are differential steps, a the additive part, CM the common-mode move of one plate.

### ff_hot, inverter and transmission gate, 20 samples

| Sample | x_1 | x_15 | a_1 | a_15 | worst a_k | s_1 | s_15 | CM 1 | CM 15 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.666 | 3.698 | 0.002 | -0.009 | -0.011 | 3.664 | 3.707 | 0.310 | -0.182 |
| 2 | -5.149 | -5.310 | 0.080 | 0.005 | 0.080 | -5.229 | -5.315 | 0.355 | -0.177 |
| 3 | 1.689 | 1.651 | 0.072 | 0.005 | 0.072 | 1.617 | 1.646 | 0.359 | -0.173 |
| 4 | 1.460 | 1.519 | -0.055 | -0.014 | -0.055 | 1.516 | 1.533 | 0.294 | -0.176 |
| 5 | 1.561 | 1.636 | -0.045 | 0.008 | -0.045 | 1.606 | 1.628 | 0.390 | -0.178 |
| 6 | 0.148 | 0.176 | -0.035 | 0.003 | -0.035 | 0.183 | 0.174 | 0.363 | -0.168 |
| 7 | -0.635 | -0.666 | 0.020 | 0.005 | 0.020 | -0.655 | -0.671 | 0.372 | -0.169 |
| 8 | -0.645 | -0.621 | -0.047 | -0.018 | -0.047 | -0.598 | -0.603 | 0.354 | -0.162 |
| 9 | 1.883 | 1.887 | 0.036 | 0.008 | 0.036 | 1.847 | 1.879 | 0.385 | -0.178 |
| 10 | 0.154 | 0.051 | 0.122 | 0.028 | 0.122 | 0.032 | 0.023 | 0.309 | -0.172 |
| 11 | 0.507 | 0.572 | -0.066 | -0.001 | -0.066 | 0.573 | 0.573 | 0.355 | -0.169 |
| 12 | -1.036 | -1.094 | 0.059 | 0.011 | 0.059 | -1.095 | -1.104 | 0.327 | -0.170 |
| 13 | 0.381 | 0.469 | -0.088 | -0.014 | -0.088 | 0.469 | 0.483 | 0.386 | -0.173 |
| 14 | 1.719 | 1.774 | -0.042 | -0.014 | -0.044 | 1.761 | 1.788 | 0.360 | -0.177 |
| 15 | 1.267 | 1.310 | -0.019 | 0.001 | -0.019 | 1.286 | 1.309 | 0.332 | -0.194 |
| 16 | 1.509 | 1.603 | -0.083 | -0.015 | -0.083 | 1.592 | 1.617 | 0.281 | -0.180 |
| 17 | -0.640 | -0.754 | 0.106 | 0.006 | 0.106 | -0.746 | -0.760 | 0.365 | -0.166 |
| 18 | 1.022 | 1.106 | -0.088 | -0.017 | -0.088 | 1.110 | 1.124 | 0.378 | -0.180 |
| 19 | -0.896 | -0.870 | -0.050 | -0.016 | -0.050 | -0.847 | -0.854 | 0.388 | -0.159 |
| 20 | -1.158 | -1.222 | 0.054 | 0.001 | 0.054 | -1.212 | -1.223 | 0.309 | -0.166 |

### ff_hot_low, inverter and transmission gate, 20 samples

| Sample | x_1 | x_15 | a_1 | a_15 | worst a_k | s_1 | s_15 | CM 1 | CM 15 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.952 | 2.980 | -0.005 | -0.007 | -0.008 | 2.957 | 2.986 | -0.069 | -0.210 |
| 2 | -4.198 | -4.274 | 0.024 | 0.006 | 0.024 | -4.221 | -4.280 | -0.037 | -0.192 |
| 3 | 1.325 | 1.328 | 0.022 | 0.004 | 0.022 | 1.303 | 1.324 | -0.063 | -0.221 |
| 4 | 1.199 | 1.221 | -0.022 | -0.012 | -0.022 | 1.221 | 1.233 | -0.086 | -0.222 |
| 5 | 1.295 | 1.321 | -0.001 | 0.010 | 0.010 | 1.296 | 1.312 | -0.054 | -0.215 |
| 6 | 0.139 | 0.143 | -0.010 | 0.003 | -0.010 | 0.148 | 0.140 | -0.062 | -0.214 |
| 7 | -0.534 | -0.541 | -0.003 | -0.000 | 0.003 | -0.531 | -0.541 | -0.047 | -0.206 |
| 8 | -0.508 | -0.509 | -0.025 | -0.023 | -0.026 | -0.483 | -0.486 | -0.054 | -0.204 |
| 9 | 1.504 | 1.522 | 0.014 | 0.008 | 0.014 | 1.490 | 1.514 | -0.044 | -0.207 |
| 10 | 0.071 | 0.039 | 0.048 | 0.022 | 0.048 | 0.024 | 0.017 | -0.065 | -0.205 |
| 11 | 0.452 | 0.464 | -0.008 | 0.004 | -0.008 | 0.460 | 0.459 | -0.066 | -0.220 |
| 12 | -0.871 | -0.880 | 0.015 | 0.011 | 0.015 | -0.886 | -0.890 | -0.063 | -0.211 |
| 13 | 0.349 | 0.376 | -0.032 | -0.015 | -0.032 | 0.381 | 0.391 | -0.051 | -0.212 |
| 14 | 1.401 | 1.426 | -0.020 | -0.014 | -0.023 | 1.421 | 1.440 | -0.052 | -0.208 |
| 15 | 1.024 | 1.052 | -0.016 | -0.004 | -0.016 | 1.040 | 1.056 | -0.074 | -0.225 |
| 16 | 1.262 | 1.291 | -0.025 | -0.013 | -0.025 | 1.287 | 1.304 | -0.085 | -0.209 |
| 17 | -0.577 | -0.608 | 0.029 | 0.006 | 0.029 | -0.606 | -0.614 | -0.065 | -0.218 |
| 18 | 0.870 | 0.893 | -0.028 | -0.014 | -0.028 | 0.897 | 0.906 | -0.052 | -0.214 |
| 19 | -0.709 | -0.702 | -0.024 | -0.013 | -0.024 | -0.685 | -0.689 | -0.056 | -0.213 |
| 20 | -0.964 | -0.984 | 0.014 | 0.001 | 0.014 | -0.978 | -0.986 | -0.084 | -0.218 |

### ff_hot, first-cut unit, 12 samples

| Sample | x_1 | x_15 | a_1 | a_15 | worst a_k | s_1 | s_15 | CM 1 | CM 15 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 4.614 | 4.357 | 0.412 | 0.105 | 0.412 | 4.202 | 4.253 | 15.284 | 0.529 |
| 2 | -5.176 | -5.839 | 0.812 | 0.215 | 0.956 | -5.987 | -6.054 | 16.320 | 0.516 |
| 3 | 3.736 | 2.059 | 1.880 | 0.175 | 1.880 | 1.855 | 1.884 | 16.312 | 0.582 |
| 4 | 1.985 | 1.657 | 0.240 | -0.114 | -0.649 | 1.745 | 1.771 | 14.530 | 0.493 |
| 5 | -0.331 | 1.818 | -2.163 | -0.039 | -2.163 | 1.832 | 1.857 | 17.487 | 0.701 |
| 6 | 0.317 | 0.062 | 0.112 | -0.139 | -0.253 | 0.205 | 0.201 | 16.636 | 0.382 |
| 7 | -0.823 | -0.877 | -0.072 | -0.116 | 0.348 | -0.751 | -0.761 | 16.404 | 0.670 |
| 8 | -1.327 | -0.609 | -0.647 | 0.076 | -1.072 | -0.679 | -0.685 | 15.525 | 0.494 |
| 9 | 1.473 | 2.111 | -0.641 | -0.024 | -0.641 | 2.114 | 2.135 | 17.821 | 0.578 |
| 10 | 2.522 | 0.231 | 2.479 | 0.184 | 2.479 | 0.043 | 0.048 | 15.527 | 0.563 |
| 11 | -1.533 | 0.672 | -2.184 | 0.013 | -2.184 | 0.651 | 0.659 | 15.181 | 0.592 |
| 12 | -0.414 | -1.026 | 0.834 | 0.239 | 0.969 | -1.247 | -1.264 | 15.395 | 0.581 |

### ff_hot_low, first-cut unit, 12 samples

| Sample | x_1 | x_15 | a_1 | a_15 | worst a_k | s_1 | s_15 | CM 1 | CM 15 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.855 | 3.494 | 0.414 | 0.025 | 0.442 | 3.441 | 3.469 | 15.828 | 0.397 |
| 2 | -3.961 | -4.849 | 0.951 | 0.092 | 1.089 | -4.911 | -4.942 | 17.008 | 0.370 |
| 3 | 3.619 | 1.565 | 2.098 | 0.028 | 2.098 | 1.520 | 1.538 | 16.982 | 0.389 |
| 4 | 1.617 | 1.344 | 0.189 | -0.100 | -0.813 | 1.429 | 1.444 | 15.012 | 0.332 |
| 5 | -1.031 | 1.500 | -2.534 | -0.020 | -2.534 | 1.503 | 1.520 | 18.289 | 0.505 |
| 6 | 0.224 | 0.057 | 0.059 | -0.105 | -0.395 | 0.165 | 0.162 | 17.379 | 0.211 |
| 7 | -0.696 | -0.758 | -0.079 | -0.138 | 0.377 | -0.617 | -0.621 | 17.105 | 0.386 |
| 8 | -1.449 | -0.413 | -0.894 | 0.144 | -1.259 | -0.555 | -0.558 | 16.155 | 0.310 |
| 9 | 1.032 | 1.758 | -0.706 | 0.010 | -0.706 | 1.738 | 1.747 | 18.643 | 0.439 |
| 10 | 2.910 | 0.122 | 2.880 | 0.085 | 2.880 | 0.031 | 0.038 | 16.113 | 0.432 |
| 11 | -1.909 | 0.517 | -2.439 | -0.020 | -2.439 | 0.530 | 0.537 | 15.759 | 0.447 |
| 12 | 0.054 | -0.874 | 1.077 | 0.159 | 1.197 | -1.022 | -1.033 | 15.892 | 0.406 |
