# Agreement of the step model with the transistors

The agree bench (bench/agree.py with the deck bench/agree.sp) checks the top-plate step equation of the model against the extracted array with the whole comparator attached.
It drives 32 challenges (tests/cases/agree_challenges.txt, drawn at random with a fixed seed, none of them in the sysdv set) straight into the array from PWL sources, without the sequencer and without XSPICE.
The phases of each challenge come from PWL sources too, in the order of the phase generator: RST opens, CL1, CL2 and CL3 open 10 ns apart, SWAP follows, and STROBE comes 95 ns after SWAP, about the delay at tt.

## Method

Each run first reads the charges that the model needs, on the same netlist and mismatch draw as the steps that follow (DR10).
While the charges are read, TA and TB are held by ideal switches at sources whose currents are integrated, and the tgrst cells are off.

- Each bottom plate rises from VSS to VDDA in turn with every other bottom plate driven, so the charge into each hold source is that unit's C VDD, for twin i of both arrays at once.
- The units of the first challenge are then driven and the others float, the clamps are opened and the stage-1 bias runs. Each plate is stepped by 2 mV in turn with the other held.
- C_P is taken from the load of a differential step (TA up, TB down), built from the two single steps. The coupling between TA and TB, about 10 fF and mostly the Miller part of stage 1, then counts twice, as it does in V(TA) - V(TB). Taking each plate's load with the other held instead made the model's steps about 5 % too large.
- The charges are read from an ideal 1 pF capacitor that each hold current charges through a current-controlled source, so the simulator integrates them with the same method that gave the currents from the plates' charges. On the charge-read test case (ideal capacitors, tests/cases/agree_charge_read.sp) this read is within 2e-5 of each charge. The first two versions of the bench read the charges from the trapezoidal running integral of each saved hold current (ngspice's `meas integ` had overstated a 1 ns pulse by 5 %), which reads that test case's units 0.3 to 5 % low (at reltol = 1e-4; 3.5 % low at the default) (section With the exact charge read).

The transistor step of a challenge is V(TA) - V(TB) 1 ns before the strobe less the same 2 ns before SWAP, and the decision is DEC 15 ns after the strobe.
The model step is `top_plate_step` of model/step.py with the unit capacitances and C_P read in the same run.

| Figure | Definition |
|---|---|
| dv_err_ratio | worst over the 32 challenges of \|model - transistors\| / max(10 % of the transistor step, 0.2 mV) |
| sign_errors | decisions whose sign differs from the model's where \|model\| exceeds 3 times the noise estimate |
| sign_judged | challenges whose sign was judged |
| step_max_mv | largest transistor step, the analog figure that differs between samples |
| dv_err_rms_mv | rms of model - transistors over the challenges |
| plate_err_rms_mv | rms over the challenges of the mean of the two plates' own errors (transistor plate step less model plate step) |
| cp_a_ff, cp_b_ff, cu_mean_ff, c_ab_ff | C_P of each plate, mean unit capacitance, coupling between the plates |
| unit_sum_ratio | sum of the unit charges against the charge when every bottom plate falls back at once |

The noise estimate is a constant of the bench, taken from the `.noise` estimate of the comparator noise note (0.164 mV at tt).
The 32 challenges are split over two ngspice runs of 16 (every other challenge), each about 2 min 45 s of wall time on this machine with reltol = 1e-4 and about 70 s at the default (section Default tolerance). Both runs read the charges again, and the bench fails unless they agree to within 1e-6, which shows that both drew the same mismatch.

## Results

`signoff sim signoff/gulcap.toml agree --corner tt -j 2 --out build/agree_runs/agree_tt_3` on the extracted array (comparator, reset cells and bias on the schematic), 2 fixed mismatch samples (seeds 1 and 2), 5 min 18 s of wall time for both samples on two cores.

| Sample | dv_err_ratio | sign_errors (judged) | step_max_mv | dv_err_rms_mv | plate_err_rms_mv | cp_a_ff | cp_b_ff | c_ab_ff |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.892 | 0 (17) | 1.616 | 0.085 | 2.22 | 157.2 | 155.0 | 10.7 |
| 2 | **1.431** | 0 (14) | 1.581 | 0.102 | 2.24 | 156.0 | 154.0 | 10.1 |

The unit charges add up to 0.992 of the charge drawn when all bottom plates fall back at once, in both samples.
The unit charges give a mean C_u of 2.49 fF on the extracted array, against 2.17 fF for the spare schematic unit of the sysdv bench. A unit charge counts every path from the swinging bottom node and its drive onto the held top plate, and the difference has not been traced further.

agree_sign is met. agree_dv is missed in the second sample, where the worst challenge (the second of the file) steps by 0.516 mV against 0.802 mV from the model, and two more challenges exceed the bound.

## What the model misses

Each plate's own step differs from its model step by about 2.2 mV rms, almost equally on TA and TB, while their difference agrees to about 0.1 mV rms.
An earlier version of the deck, run by hand without mismatch on the kit's typical models, shows the same per-plate error (2.27 mV rms on TA, 2.30 mV on TB) with a differential residual of only 0.024 mV rms, so the per-plate error is systematic in the extracted array. That version read the charges with `meas integ`, which moves the model's plate steps by a few percent of their own size, far below these errors.
In that run it correlates (0.71) with the number of boundaries between a selected unit and a floating neighbour, counted positive for G and negative for V, at about 0.4 mV per boundary.
We suspect the sidewall coupling between neighbouring bottom plates (DR5): a swinging bottom plate moves a floating neighbour, which couples onto the top plate through its own unit, and the unit charges, read with every neighbour driven, do not see this path.
The extraction holds 0.16 fF between neighbouring bottom plates in a row. With about 1.4 fF from a floating bottom plate to ground and 2.5 fF to its top plate, a 1.2 V swing moves the neighbour by about 47 mV and the top plate by about 0.6 mV, the size of the fitted 0.4 mV per boundary.
Mismatch turns a few percent of that common step into a differential error, which is what fails agree_dv. This has not been shown by a run that removes the coupling.

## With the plate fences

The array now has grounded Metal5 fences between the plates of each row (layout notes), which cut the coupling that the previous section suspected. The same bench (`signoff sim signoff/gulcap.toml agree --corner tt --samples 2`, 2026-12-23) then gave:

| Sample | dv_err_ratio | sign_errors (judged) | step_max_mv | dv_err_rms_mv | plate_err_rms_mv | cp_a_ff | cp_b_ff |
|---|---|---|---|---|---|---|---|
| 1 | 0.717 | 0 (17) | 1.520 | 0.062 | 0.152 | 169.5 | 167.5 |
| 2 | **1.027** | 0 (14) | 1.513 | 0.069 | 0.153 | 170.8 | 168.5 |

The per-plate error fell from 2.2 to 0.15 mV rms, which confirms the neighbour path. agree_dv is still missed by a little in the second sample, where a challenge of 0.466 mV reads 0.672 mV in the model. The remaining differential error of about 0.07 mV rms has not been traced.

## With the exact charge read

The differential error of about 0.07 mV rms left with the fences was of the size that an error of a few tenths of a per cent in each unit charge gives over the 16 to 32 units that a challenge moves.
The deck had read every charge from a trapezoidal integral of hold currents that gear had computed, over pulses of a few time points.
On the charge-read test case, three twins of ideal capacitors with known values, that read came out 0.3 to 5 % low (at reltol = 1e-4; 3.5 % low at the default) on the units and 1 % low on the plate charges, with errors that follow the time points.
The bench now integrates each hold current on an ideal capacitor inside the simulation, which reads the same case to within 2e-5 (test_charge_read_is_exact_on_stored_charge).
The circuit, the challenges and the model's equation were not changed.

`signoff sim signoff/gulcap.toml agree --corner tt --samples 2 -j 2` on the extracted array with the plate fences (comparator, reset cells and bias on the schematic), 2026-12-24, about 6 min of wall time for both samples on a loaded machine:

| Sample | dv_err_ratio | sign_errors (judged) | step_max_mv | dv_err_rms_mv | plate_err_rms_mv | cu_mean_ff | unit_sum_ratio | cp_a_ff | cp_b_ff | c_ab_ff |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.032 | 0 (18) | 1.520 | 0.0026 | 0.126 | 2.496 | 1.000 | 174.4 | 172.1 | 11.1 |
| 2 | 0.024 | 0 (12) | 1.513 | 0.0019 | 0.125 | 2.495 | 1.000 | 172.7 | 170.6 | 10.4 |

agree_dv and agree_sign are met in both samples. The model's step now agrees with the transistors to about 0.002 mV rms, a thirtieth of the error before, and the unit charges add up to the charge of the common return to within the printed digits (0.992 before).
C_P reads about 3 % higher than with the trapezoidal read, and the judged challenges changed with it (18 and 12 against 17 and 14), because the model's steps moved by up to 0.2 mV.
Each plate's own step still differs from its model step by about 0.125 mV rms, equally on both plates, so that part is common to TA and TB and does not reach the decision; it has not been traced.
The attempt is recorded with the earlier two in the attempt notes (agreement attempt 3).

## Default tolerance

The deck had reltol = 1e-4. With the charges integrated inside the simulation it was run again at the default reltol (gear and trtol = 1 kept) in a scratch copy of the project, `signoff sim signoff/gulcap.toml agree --corner tt --samples 2 -j 2`, 2026-12-24, on a machine with two other ngspice runs: 76 s of wall time and 288 s of CPU time for both samples, against 364 to 367 s of wall time a sample for the same bench at reltol = 1e-4 in the clean-clone CI run of commit 2a99742.

| Sample | dv_err_ratio (1e-4, CI) | dv_err_ratio (default) | dv_err_rms_mv (1e-4, default) | cp_a_ff (1e-4, default) | c_ab_ff (1e-4, default) |
|---|---|---|---|---|---|
| 1 | 0.0321 | 0.0288 | 0.00262, 0.00260 | 174.446, 174.436 | 11.09, 11.10 |
| 2 | 0.0238 | 0.0211 | 0.00192, 0.00197 | 172.653, 172.648 | 10.43, 10.46 |

The transistor steps of the first challenges moved by less than 1 uV, the unit charges not in the printed digits, and sign_errors stayed 0 with 18 and 12 challenges judged. The bench now uses the default reltol.

