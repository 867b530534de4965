# PUF model

The model enrols and authenticates 1,000 virtual dies on 128 challenges and gives the figures of the rows inter_hd, intra_hd, intra_hd_stretch and stable.
It is the command bench `model` of signoff/gulcap.toml (`python3 -m model.run`), and it takes every parameter from block simulations that it runs itself at the corner, through the corner's header and netlist.
The array is the extracted layout and the comparator, reset switches and phase generator are schematic.

## Equations

Each die draws its 64 A units and 64 B units as C_i = C_d + C_m sigma_m z_i with z_i standard normal, where C_m and sigma_m are the MIM's mean and relative mismatch and C_d is the drawn unit's mean charge into its top plate per volt, which adds the piece of the comb finger over its bottom plate (about 0.3 fF that every unit shares alike).
For a challenge with groups G and V, twin i of both arrays being driven alike, the top-plate step of one array is

    dV = VDD (sum_G C_i - sum_V C_i) / (sum_G+V C_i + C_P),    C_P = r 16 C_d

since r is read on the drawn arrays.

and the comparator sees dV_A - dV_B (`top_plate_step` in model/step.py).
Evaluation j of challenge k on die d reads a one when

    dV_A - dV_B + a_dk + n_dkj > o_d

where o_d is the residual offset after auto-zero (the input step at which the latch trips), a_dk the additive leakage drift and n_dkj the noise, drawn afresh for each evaluation.
Each challenge is evaluated 15 times, and the count of ones is kept.

| Quantity | Rule |
|---|---|
| BIT | count of 8 or more |
| STABLE | count of 1 or less, or 14 or more, at enrolment |
| inter_hd_pct | mean distance over every pair of dies of the unmasked 128-bit responses at the corner |
| intra_hd_pct | mean over dies of the share of enrolment-stable bits whose bit at the corner differs from enrolment |
| stable_pct | share of die and challenge pairs that are stable at enrolment |

Enrolment is at 1.08 V and 27 C and authentication at the corner's supply and temperature, both at the corner's process and passive corners.
The same unit draws serve both, while C_m, sigma_m, C_d, r and the noise are those of the run at each condition.
The offset pair (o at enrolment, o at the corner) of a die is drawn from the normal law fitted to the pairs of the fixed-seed offset runs, so the per-die offset and its change between the two conditions both come from simulation.
The drift pair of each die and challenge is drawn the same way from the drift runs.
Challenges are drawn with a fixed seed and are valid only with exactly 8 units in G, 8 in V and none in both.

The counts are written as soft-response files in the run folder (enrol_counts.txt and auth_counts.txt, one line a die, one hex digit a challenge) and read back by the Hamming-distance code (model/hamming.py), which refuses a truncated or garbled file.

## Block runs

Every run is made at both conditions, enrolment and the corner, and its deck and log stay in the run folder under runs/.
Mismatch runs use the kit's *_mismatch sections with fixed seeds, because the model rows carry no samples. Each run keeps the configuration's spice options (rshunt, pivtol) and sets only its own seed.

| Run | Circuit | What it gives |
|---|---|---|
| units_* | 512 cap_cmim units of 1.15 x 1.15 um, one mismatch draw each, seed 1, read by an AC current at 1 MHz | C_u and sigma_u |
| ratio_* | extracted array with both gulcap_tgrst cells, stage 1 and its bias (the plate harness), no mismatch, the function bench's challenge | r of each array |
| offset_*_1 to 20 | the circuit of the offset row's bench (gulcap_comp, gulcap_phase, both gulcap_tgrst cells, plate load), seeds 1 to 20, with the injection's amplitude on a source | residual chain offset, chain gain and the phase timing |
| latch_*_1 to 20 | gulcap_strongarm with gulcap_srlatch, seeds 1 to 20 | latch trip point |
| drift_*_1 to 6 | plate harness on the extracted array, one challenge and then the same with G and V exchanged in the same deck, from the parked state, seeds 1 to 6 | additive drift |
| noise_* | the comparator noise bench (three preamplifiers in their amplify phase) | noise estimate |

- The parasitic ratio is taken by charge sharing. With the plates released, the 8 G units step up alone and then the 8 V units step down alone, and each step is read 100 ns after its edge. Each step is VDD C_group / (C_G + C_V + C_P), so r = VDD / (step_G + step_V) - 1 needs no unit calibration.
- The residual offset is read without a search. Each seed runs the offset circuit twice, with no input and with the offset bench's 10 mV injection step at SWAP, and reads the top-plate step and the latch input where the strobe's delay node G5 enters the strobe guard's fine window (0.35 VDD), about 2.8 ns before the strobe at tt. The line through the two runs gives the chain gain and the step at which the latch input crosses zero. Up to that point the readings stayed within 1 uV of those 1 ns before the strobe, where the offset bench reads (tt, seed 3), and the runs stop there, so they skip the strobe edge and the latch's decision. The first seed's run goes on to the strobe once, for the delay from the reading to the strobe that the drift runs need. The known input is set by altering a source (Vamp) that the model puts in place of the bench's parameter, so the second run needs no new parse and keeps the draw.
- The latch input is clamped to VCM rather than auto-zeroed, so the StrongARM's own offset is not in that reading. It is found by a 10-step search on the latch alone (inputs altered in place, so the models are read once) and divided by the chain gain. The two parts come from different devices and so are independent draws, and each seed keeps its own pair across the two conditions.
- The drift runs launch the challenge on a falling clock edge from the parked state, release at the next rising edge and read TA - TB from the release of the last clamp (CL3) to the strobe, the window in which a move of a plate reaches the latch. RST, CL1, CL3 and SWAP follow the median phase timing that the offset runs read from gulcap_phase at the same condition, and STROBE the median reading time plus the first seed's delay from the reading to the strobe (the seeds' strobe times spread by several ns at 1.08 V). The challenge with G and V exchanged reverses the signal and not the leakage, so half the sum of the two readings is the additive part a. Both run in one deck: a selector source exchanges the waveforms of the G and V groups' D_N sources for the second run, which gave the same two readings within 0.1 uV as separate decks (tt, seed 3: -1.0265 and 1.0316 mV against -1.0265 and 1.0315 mV).
- Every EN, EN_N and D_N line has its own 1 kOhm from its group's source, as in the drift bench. A first version shared one resistor among the lines of a group, which gave the floating units' gates a common source impedance about 50 times higher, and the additive part came out about five times smaller than the drift bench's.
- On seed 1 at ff_hot_low, with the drift bench's phase timing, the model's drift deck gives the drift bench's first-evaluation steps within 1 uV (0.5799 and -0.7818 mV against 0.5793 and -0.7820 mV, `signoff sim bench/drift.toml drift --corner ff_hot_low --samples 2`). The exchanged challenge run first from the parked state gave the same step within 2 uV as when it follows the first challenge, so the separate runs lose nothing.
- Only the first evaluation of a challenge is simulated. It carried the largest additive part in every recorded drift run (see the leakage drift notes). The drift of the function bench's challenge is used for all 128 challenges.
- Both the offset runs and the drift runs hold the two gulcap_tgrst cells and the stage-1 input, so the mismatch of their leakage is counted twice. This is pessimistic and small against the latch's part.
- The noise is an estimate. It is the .noise of the preamplifier chain, sampled twice, together with the last clamp's storage kT/C, as in the comparator noise notes. The reset kT/C of the top plates and the first two clamps' samples are stored by the clamp behind them and cancelled with the offsets.

## Results

Model figures on the extracted array before the plate fences, with the schematic comparator, `signoff sim signoff/gulcap.toml model --corner C` with two workers, 2026-12-23. The fences removed the drift that made intra_hd miss at the hot corners (last section).

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| C_u (fF) | 2.168 | 2.366 | 1.970 | 1.970 |
| sigma_u (%) | 0.890 | 0.890 | 0.890 | 0.890 |
| r at the corner, A and B | 3.26, 3.21 | 3.06, 3.02 | 3.64, 3.60 | 3.65, 3.61 |
| r at enrolment, A and B | 3.26, 3.22 | 3.06, 3.02 | 3.49, 3.44 | 3.49, 3.44 |
| chain gain at enrolment and corner | 106, 134 | 124, 185 | 94, 94 | 94, 61 |
| offset sigma at enrolment and corner (mV) | 0.080, 0.054 | 0.061, 0.039 | 0.100, 0.082 | 0.100, 0.173 |
| sigma of the offset shift (mV), 95 % interval | 0.028 (0.021 to 0.041) | 0.024 (0.018 to 0.035) | 0.027 (0.020 to 0.039) | 0.075 (0.057 to 0.109) |
| drift sigma at enrolment and corner (mV) | 0.003, 0.002 | 0.001, 0.003 | 0.011, 0.231 | 0.011, 0.170 |
| noise estimate at enrolment and corner (mV) | 0.172, 0.164 | 0.168, 0.134 | 0.176, 0.201 | 0.176, 0.220 |
| inter_hd_pct | 50.01 | 50.02 | 50.02 | 50.01 |
| intra_hd_pct | 0.029 | 0.016 | 2.66 | 2.50 |
| stable_pct | 79.1 | 80.6 | 77.7 | 77.7 |
| ngspice CPU time (s) | 398 | 546 | 423 | 398 |
| wall time (s) | 205 | 280 | 218 | 205 |

inter_hd and stable are met at every corner. intra_hd is met at tt and ss_cold and missed at ff_hot (2.66 %) and ff_hot_low (2.50 %), so it stays open.
The misses come from the additive leakage drift of the extracted array at 105 C, 0.23 and 0.17 mV against 0.011 mV at enrolment, which agrees with the drift record of the extracted array (0.22 and 0.18 mV over 20 samples).
With the corner drift's spread removed, the same dies at ff_hot_low give 0.32 %.
The runs at enrolment are the same at ff_hot and ff_hot_low, as they should be, since both enrol at ff, 1.08 V and 27 C on the same seeds.
At ff_hot_low the chain gain falls to 61, so the latch's trip point, divided by a smaller gain, also moves between enrolment and authentication.
The drift runs use 6 seeds, so their sigmas are known only to within a factor of about 0.6 to 2.5.
The area is that of the drawn array, 15,242 um2, and gates nothing.

The offset runs at ff_hot_low give an offset sigma of 0.173 mV at the corner, against 0.135 mV from the offset row's bisection over 30 samples on the same circuit. With 20 seeds the 95 % interval of a sigma spans about 0.76 to 1.46 times the estimate, so the two agree within it. A test that compares them at tt is not written.

## Run time

Before the offset bench went to the default reltol, a corner took 400 to 550 s of CPU time in ngspice and about 4 s for the dies. With two parallel ngspice runs on a loaded machine that was 3.4 to 4.7 minutes of wall time. Most of it is the 40 offset runs. This is above the plan's 3 CPU minutes a corner.

The offset runs take the offset bench's circuit and options, so they went to the default reltol with it (robustness notes, Default tolerances). `GULCAP_MODEL_JOBS=2 signoff sim signoff/gulcap.toml model --corner tt`, 2026-12-24, with six other ngspice runs on the 8 cores, then took 344 s of CPU time and 183 s of wall time, with the same figures as before to the printed digits (intra_hd 0.039 %, stable 76.6 %). The same bench with three parallel runs on an otherwise idle machine took 398 s of CPU time at tt (2026-12-24): 218 s in the 40 offset runs, 73 s in the 40 latch searches, 86 s in the 24 drift runs and 18 s in the two ratio runs (sums of each run's wall time from the run folders' file times).

The runs were then cut down without changing what they measure (model time attempts):

- The offset runs stop where G5 enters the strobe guard's fine window and read there, and only the first seed's run goes on to the strobe. The strobe edge and the latch's decision had taken about a third of the time points.
- Their transients take steps of up to 4 ns between the edges (1 ns before), and the known input is altered on a source instead of a parameter, so the second run needs no reset.
- Each drift deck runs the challenge and the exchanged challenge one after the other, so the extracted array (about 2.3 s to read and expand) is read 12 times instead of 24.
- The ratio runs take steps of up to 10 ns between the edges.
- The latch searches raise the strobe at 0.5 ns instead of 2 ns.
- The decks of the extracted array set pivtol = 1e-18. At -40 C the default 1e-13 made SPARSE order the matrix again at every factorisation, and a drift deck took 16 s instead of 6 s.

Each change was run against the earlier deck on a few seeds (comments in model/blocks.py). At tt the bench's figures are the same as before to the printed digits, except for the drift sigmas, which moved by up to 3 % (enrol drift sigma 0.00167 against 0.00172 mV) because STROBE now comes from the median reading time and the first seed's delay. At the other corners intra_hd and stable are the same as in the earlier CI runs to the printed digits. Each corner alone, with three parallel ngspice runs on an otherwise idle machine (`signoff sim signoff/gulcap.toml model --corner C`, 2026-12-24), took:

| Corner | CPU time of the ngspice runs | CPU time of the dies | wall time | intra_hd | stable |
|---|---|---|---|---|---|
| tt | 222.5 s | 3.7 s | 81 s | 0.039 % | 76.6 % |
| ss_cold | 233.3 s | 3.7 s | 83 s | 0.021 % | 78.1 % |
| ff_hot | 222.5 s | 3.8 s | 80 s | 0.054 % | 75.0 % |
| ff_hot_low | 228.5 s | 3.8 s | 82 s | 0.366 % | 75.0 % |

This is within the 5 CPU minutes that the model may take and above the plan's 3 CPU minutes (pending, key model_budget). The CPU time of a run depends on the load: with two corners of the model at once (six ngspice runs), ss_cold took 346 s and ff_hot_low 323 s, and the same offset deck took 3.2 s alone and 4.3 to 4.6 s among six. In the clean-clone CI run of commit 9e272a8, where every bench runs at once, the model took 256 to 268 s of CPU time in its ngspice runs and 4.1 to 4.3 s for the dies a corner, and 3 min 44 s to 3 min 49 s of wall time.
The number of parallel ngspice runs is set by GULCAP_MODEL_JOBS and is 3 unless given. CI's test target sets 2, so that the macro's five jobs, of which the model's four corners are the first, hold 10 ngspice runs beside the other configurations' 3 (CI time attempts, attempt 8). Alone at tt on this machine the model took 99 s of wall time and 255 s of CPU time in its ngspice runs with 3 (`signoff sim signoff/gulcap.toml model --corner tt`, 2026-12-25: 142 s in the 40 offset runs, 53 s in the 40 latch searches, 51 s in the 12 drift runs, sums of each run's wall time).

## With the plate fences

The figures above are from the array before the plate fences (layout notes). With the fences, the same bench gave the following (`GULCAP_MODEL_JOBS=2 signoff sim signoff/gulcap.toml model --corner C`, 2026-12-23). The CI run of commit 80fd5cf in the README gives all four corners: intra_hd 0.039, 0.021, 0.054 and 0.366 % and stable 76.6, 78.1, 75.0 and 75.0 % at tt, ss_cold, ff_hot and ff_hot_low.

| Figure | ff_hot | ff_hot_low |
|---|---|---|
| inter_hd_pct | 50.01 | 49.95 |
| intra_hd_pct | 0.054 | 0.366 |
| stable_pct | 75.0 | 75.0 |
| drift sigma at the corner (mV) | 0.007 | 0.015 |
| ratio r at enrolment, TA and TB | 4.07, 4.02 | 4.07, 4.02 |

## With the drawn leaves

With gulcap_tgrst, gulcap_pre and gulcap_strongarm drawn, the block runs simulate their extraction, and the offset runs take the rewritten offset bench's circuit. The clean-clone CI run of commit 7985d1f gave:

| Figure | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| chain gain at the corner | 133 | 182 | 94 | 60 |
| offset sigma at the corner (mV) | 0.054 | 0.042 | 0.079 | 0.157 |
| drift sigma at the corner (mV) | 0.001 | 0.003 | 0.007 | 0.016 |
| inter_hd_pct | 49.96 | 49.99 | 49.83 | 48.98 |
| intra_hd_pct | 0.039 | 0.016 | 0.054 | 0.453 |
| stable_pct | 77.8 | 79.2 | 76.4 | 76.4 |
| ngspice CPU time (s) | 335 | 352 | 330 | 332 |
| wall time (s) | 290 | 296 | 288 | 287 |

inter_hd falls to 48.98 % at ff_hot_low (49.95 % before). The drawn StrongARM trips at about +3 mV without mismatch, and the chain's gain of 60 leaves about 0.05 mV of it at the input, shared by every die, which biases the bits towards one value (leaf layout notes). Whether it accounts for the whole fall was not checked.
The runs took about a quarter more CPU time than before the preamplifier was drawn. At tt the 40 offset runs took about 490 s of the roughly 840 s of run time (sums of each run's wall time from the run folders' file times, three at once on the loaded machine), the 24 drift runs 178 s and the 40 latch searches 147 s.

With the phase generator, bias, SR latch and unit drawn as well, and with the seeded runs keeping the configuration's spice options, `GULCAP_MODEL_JOBS=2 signoff sim signoff/gulcap.toml model --corner tt` (2026-12-24) gave inter_hd 49.96 %, intra_hd 0.035 % and stable 77.7 %, with C_u = 2.168 fF and sigma_u = 0.890 % from the 512 units, a chain gain of 128 and an offset sigma of 0.055 mV at the corner. It took 182 s of wall time and 351 s of CPU time in its ngspice runs.
Before the bias and SR latch were drawn, the same run without the options stopped on offset seed 15 (failure notes), and with them it gave inter_hd 49.96 %, intra_hd 0.036 % and stable 77.8 %. How much of the change from the phase generator's run at tt (intra_hd 0.0375 %, leaf layout notes) comes from the options was not separated.
No model run instantiates gulcap_unit, so its layout key changes none of these figures.

The runs of this section drew the units as bare cap_cmim, which the section The drawn unit corrects.

## Model fault

The model's planted fault is tests/faults/tgrst_series_on_vss.patch.
It wires the source of M3, the outer device of gulcap_tgrst's T-switch pull-down, to VSS instead of the middle node.
The T-switch then acts as a single off NMOS with VCM across it, which is the plain pull-down of the first review (DR2), while M5 still holds the middle node at VCM.
The cell's own row tgrst_mid_hold therefore passes, and only the plates' leakage shows.
That leakage matters only at 105 C, so enrolment at 27 C is almost untouched, and the leakage mismatch of the two cells appears as a change between enrolment and the corner.
The model sees it twice, in the offset runs (read at the latch input just before the strobe, about 126 ns after the release of CL3) and in the drift runs, since both hold the two reset cells.
The fault is judged on intra_hd_hot, which costs one model run at ff_hot_low.

Before it was planted, the model ran once at ff_hot_low on a patched copy and once on the healthy copy (`signoff sim signoff/gulcap.toml model --corner ff_hot_low`, 2026-12-24, extracted array, schematic comparator and reset cells):

| Figure | healthy | patched |
|---|---|---|
| intra_hd_pct | 0.366 | 4.58 |
| inter_hd_pct | 49.95 | 48.51 |
| stable_pct | 75.0 | 75.0 |
| offset sigma at the corner (mV) | 0.173 | 0.243 |
| sigma of the offset shift (mV), 95 % interval | 0.075 (0.057 to 0.109) | 0.180 (0.137 to 0.264) |
| drift sigma at enrolment and corner (mV) | 0.005, 0.015 | 0.011, 0.129 |

intra_hd and intra_hd_hot fail by more than twice their 2 % limit, while the stable share, which is set at enrolment, does not move.
The faults check of the clean-clone CI run of commit 722fd39 gave the same figures to the printed digits, and caught the fault on intra_hd_hot.
The reset cell's bench on the patched copy (`signoff sim signoff/gulcap.toml tgrst --corner ff_hot_low`, two samples) gave a middle node 0.015 to 0.022 mV from VCM, inside tgrst_mid_hold's 2 mV, and a plate droop of 1.57 to 2.89 mV/us, against -0.042 mV/us for the healthy cell (crossing notes, Reset cell).

With gulcap_tgrst and gulcap_strongarm drawn, the patch makes the same slip in the schematic and in the cell's layout script, so LVS still matches and every bench simulates it through the extraction (design review, DR33).
The model ran again once on a patched copy and once on the healthy copy at ff_hot_low (`signoff sim signoff/gulcap.toml model --corner ff_hot_low`, 2026-12-24, extracted array, reset cells and StrongARM, schematic preamplifiers, bias and phase generator):

| Figure | healthy | patched |
|---|---|---|
| intra_hd_pct | 0.415 | 8.50 |
| inter_hd_pct | 49.03 | 44.64 |
| stable_pct | 75.1 | 75.2 |
| offset sigma at the corner (mV) | 0.150 | 0.154 |
| sigma of the offset shift (mV), 95 % interval | 0.064 (0.049 to 0.093) | 0.093 (0.071 to 0.136) |
| drift sigma at enrolment and corner (mV) | 0.005, 0.015 | 0.016, 0.273 |

The drawn cell leaks more through the grounded series device than its schematic did, which shows mainly in the drift runs.
The faults check of the clean-clone CI run of commit 7985d1f, after the offset runs took the rewritten offset bench's circuit and the preamplifier was drawn as well, gave 9.08 % on the patched copy against 0.453 % healthy, with corner drift sigmas of 0.277 and 0.016 mV. The holder slip's copy gave 0.77 % there (corner drift sigma 0.045 mV), still not caught.

### The holder slip

The model fault of the plan before this one puts the gate of M5, the middle node's holder, on VDDA (tests/faults/tgrst_hold_off.patch).
It stays planted against intra_hd_hot and is not caught, a listed miss on the open list.
With the middle node floating, the reset cell's bench gives only 0.84 to 0.88 mV/us of droop at ff_hot_low with little spread between samples (crossing notes, Reset cell). With the cell drawn and the slip made in its layout script as well, the same bench on a patched copy gave 1.00 and 1.20 mV/us (`signoff sim signoff/gulcap.toml tgrst --corner ff_hot_low --samples 2`, 2026-12-24).
In the 126 ns that count that is about 0.11 mV a plate, and the two cells' mismatch leaves a small part of it between TA and TB.
On a patched copy at ff_hot_low the model's corner drift sigma rose from 0.015 to 0.036 mV and intra_hd from 0.37 % to 0.40 %.
Before the plate fences, intra_hd already missed at ff_hot_low without the fault, and the patched copy gave 2.05 % against 2.50 %, within the spread of 6 drift seeds.
The same slip is planted a second time (fault tgrst_hold_off_cell) for the row tgrst_mid_hold, which reads the middle node itself and fails by 554 to 838 mV against 2 mV.

## The drawn unit

Until the unit cell was written alone, the model drew its units as bare MIM capacitors, C_u = 2.168 fF at tt, and took C_P as r times those, while r is read on the drawn arrays, whose units carry about 0.3 fF more from the comb finger over each bottom plate. The signal was therefore about 15 % high.
A block run now reads C_d on the extracted gulcap_unit at each condition, as the sysdv bench reads its spare unit (a 2 fF bench capacitor on the top plate, a swing of the bottom plate, and a held step that takes out the top plate's own load).
At ff_hot_low (`signoff sim signoff/gulcap.toml model --corner ff_hot_low`, 2026-12-24, every leaf extracted) C_d was 2.283 and 2.289 fF at enrolment and at the corner against C_m of 1.969 and 1.970 fF (cap bcs), and the model gave:

| Figure | Before (CI of 7ff29c8) | With C_d |
|---|---|---|
| inter_hd_pct | 48.97 | 48.63 |
| intra_hd_pct | 0.460 | 0.573 |
| stable_pct | 76.3 | 72.8 |

The clean-clone CI run of 9a2b5bc gave the same figures at ff_hot_low, and at tt, ss_cold and ff_hot inter_hd 49.94, 49.99 and 49.77 %, intra_hd 0.043, 0.022 and 0.062 % and a stable share of 74.5, 76.5 and 72.7 %, with C_d of 2.488, 2.667 and 2.298 fF against C_m of 2.168, 2.366 and 1.970 fF at the corner.
In the clean-clone CI run of d192471, after the macro's route loads were taken from the mirrored core, intra_hd was 0.042 % at tt and 0.575 % at ff_hot_low, and every other figure above was unchanged to the digits shown; the model's ngspice runs took 305 to 315 s of CPU time a corner.

## The core's top-plate routes

Since commit b6e077f the plate harness of the ratio and drift runs carries TA's and TB's routes from the array's edge to the reset cells and stage 1, with their shields, as the drawn core's extraction gives them: 8.0 and 7.96 fF (core layout notes, Route loads in the macro's benches).
They raise the model's r on TA at the corner by 0.20 at tt, ss_cold and ff_hot, as much as the extracted core's core_r exceeds the macro's own sysdv r (0.19 to 0.22).
Model figures in the clean-clone CI runs of ce7c029 (without the routes) and b6e077f (with them):

| Corner | r on TA, corner, before and after | inter_hd_pct | intra_hd_pct | stable_pct |
|---|---|---|---|---|
| tt | 3.822, 4.022 | 49.94, 49.93 | 0.042, 0.048 | 74.5, 73.5 |
| ss_cold | 3.589, 3.793 | 49.99, 49.99 | 0.022, 0.024 | 76.5, 75.5 |
| ff_hot | 4.227, 4.425 | 49.77, 49.75 | 0.062, 0.062 | 72.7, 71.8 |
| ff_hot_low | 4.240, 4.438 | 48.63, 48.53 | 0.575, 0.592 | 72.8, 71.8 |

The model fault tgrst_series_on_vss gave 10.39 % at ff_hot_low in the run of b6e077f (10.45 % before), and the holder slip 0.95 % (0.90 %).
The model's offsets come from the offset bench's circuit, whose comparator is the macro's SPICE level of the extracted stages and latch, and carry no share of the drawn core's systematic offset, which is 0.006 to 0.024 mV larger than the macro's own at tt, ss_cold and ff_hot (core layout notes; open list, core_layout).
