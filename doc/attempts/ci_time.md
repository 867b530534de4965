# CI time attempts: the clean clone within 30 minutes, no run over 5 minutes

Each CI run below is .ci/run on a clean clone of the named commit with an empty HOME, on the 8 cores of this machine; wall and CPU times are from `time`, and the times of single runs from the run folders' file times (run.sp or command.log.cmd to run.log or command.log).

| Commit | Wall time | CPU minutes | Runs over 5 minutes |
|---|---|---|---|
| 80fd5cf | 34 min 43 s | 221 | model corners (5.6 to 6.1 min); the function runs took about 6 CPU minutes each |
| 0c41a86 | 36 min 54 s | not recorded | not recorded |
| 2a99742 | 24 min 52 s | 173 | agree (6 min 4 s and 6 min 7 s); the other runs' times were not recorded |
| 462fa47 | 25 min 20 s | 177 | function at ff_hot (5 min 2 s and 5 min 11 s), model at ss_cold (5 min 45 s) |
| 85b4932 | 23 min 11 s | 161.5 | model corners (5 min 42 s to 6 min 28 s) |
| 9e272a8 | 19 min 59 s | 141 | none; the longest took 4 min 15 s |
| 24117ae (notes only after 9e272a8) | 17 min 54 s | 127 | none; the longest took 3 min 58 s |
| 8630cdb (the reset cell's bench, row and second fault) | 19 min 9 s | 135 | none; the longest took 4 min 0 s (the array's sysdv at ss_cold, 1.32 V) |
| 024babd (a bench comment and notes after 8630cdb) | 20 min 36 s | 146 | none; the longest took 4 min 12 s (the array's sysdv at ss_cold, 1.32 V); same table as 8630cdb |
| 722fd39 (the model fault tgrst_series_on_vss, one more model run in the faults check) | 19 min 18 s | 141 | none; the longest took 4 min 3 s (the array's sysdv at ss_cold, 1.32 V); same table as 8630cdb, faults check 96 s |
| d6ce6ab (the function bench's judged count, open list restated) | 21 min 38 s | 159 | none; the longest took 4 min 55 s (the array's sysdv at ss_cold, 1.32 V), the model 4 min 7 s to 4 min 14 s a corner; same table as 8630cdb, faults check 103 s |
| bbf27ba (the configurations in two streams of 5 and 3 jobs) | 23 min 0 s | 165 | none; the longest took 4 min 14 s (a function run at ss_cold), the model 3 min 33 s to 3 min 36 s a corner (attempt 8) |
| ce7c029 (the core's systematic offset at ff_hot_low and at enrolment, its r from a fifth period of the last sysdv run) | 23 min 54 s | 172 | none; the longest took 4 min 2 s (a function run at ff_hot_low), the model 3 min 43 s to 3 min 54 s a corner (attempt 8) |
| b6e077f (TA's and TB's routes in the model's and the whole-macro benches) | 24 min 59 s | 177 | none; the longest took 4 min 11 s (a function run at ss_cold), the model 3 min 36 s to 3 min 41 s a corner (attempt 8) |
| 3e9be2b (docs, plots and the plot script only after b6e077f) | 26 min 34 s | 192 | none; the longest took 4 min 48 s (a function run at ss_cold), the model 4 min 13 s to 4 min 16 s a corner (attempt 8) |

## Attempt 1: default reltol in the whole-macro and offset benches (commit 00b1f7f)

The macro harness and the offset bench went from reltol = 1e-4 to the default, with the stress runs repeated (robustness notes, Default tolerances). CI of 2a99742 took 24 min 52 s. The agreement bench (at 1e-4) was still over 5 minutes.

## Attempt 2: default reltol in the agreement bench (commit 462fa47)

After its charges were integrated inside the simulation, the agreement bench ran four times faster at the default reltol, with steps within 1 uV (agreement notes, Default tolerance). CI of 462fa47 took 25 min 20 s: the agreement runs fell under 5 minutes, and two function runs at ff_hot and the model at ss_cold were over.

## Attempt 3: step guards on the StrongARM outputs (commit 85b4932)

Guards that bound the step only while the latch decides let the strobe guard's window shrink back to 0.75 VDD: function runs 14 % and offset runs 18 % less CPU time with the same figures (robustness notes, Guards on the StrongARM outputs). CI of 85b4932 took 23 min 11 s, with only the model corners over 5 minutes.

## Attempt 4: the model's runs cut down (commit 9e272a8)

The model's measurements were kept and their runs shortened (model time attempts): 222 to 233 s of CPU time a corner alone instead of 398 s at tt. CI of 9e272a8 took 19 min 59 s and 141 CPU minutes, and no run took 5 minutes: the longest were the array's own sysdv at ss_cold and 1.32 V (4 min 15 s), the model (3 min 44 s to 3 min 49 s a corner) and the agreement bench (3 min 46 s and 3 min 47 s).

## Attempt 5: shorter benches after a slower machine's run

A reviewer's clean clone on an 8-core machine took 45 min 18 s and 325 CPU minutes, with every function run at 7.8 to 9.1 min, wake at ss_cold at 7.0 min, sysdv at ss_cold at 4.1 min and offset runs up to 3.1 min. The aim is a clean clone under 30 minutes there with no run over 5 minutes, so here every run should stay near 2.5 minutes of wall time with 8 runs sharing the machine. Work was cut and no time-out was raised.

The CPU times below are of single runs while the other helpers kept the machine's load average at 2.7 to 3.9 of its 8 cores, so one run of a deck alone was not possible. Where two decks are compared, they ran side by side at the same time as our only two ngspice processes. Repeats of one deck under that load spread by up to 20 % (a 4.6 us piece of the function deck took 49.0 and 59.2 s), so only larger changes are taken as real.

### Offset without a search

The offset bench searched the trip point with 13 whole-comparator runs. It now reads the stage outputs 1 ns before the strobe with no input and with a known input, as the model does, and takes the StrongARM's own trip point on the same latch in 2 ns runs before the clock edge. Those hold the latch inputs at the stage-3 common mode of the first run, leave them floating on their coupling capacitors from 0.3 ns, and strobe with the measured ramp of the phase generator's edge. A first version held the inputs through 1 Ohm and strobed in 50 ps, and read the latch's part 15 to 20 % low at tt (samples 10001 and 10002: -0.0569 and 0.0973 mV against -0.0689 and 0.0814 mV from the search), because the kickback onto the floating inputs and the strobe's slope are part of the trip point. A last run puts the step 0.5 mV past the trip point, on the other side from the first run's, and the comparator must decide the other way.

Both decks were run on the same draws, `signoff sim signoff/gulcap.toml offset --corner tt,ff_hot_low --samples 3 --seed 1` (schematic leaves, offset_mv in mV):

| Sample | Search, tt | Reading, tt | Search, ff_hot_low | Reading, ff_hot_low |
|---|---|---|---|---|
| 10001 | -0.06892 | -0.06740 | -0.12779 | -0.12908 |
| 10002 | 0.08138 | 0.08166 | 0.24507 | 0.24187 |
| 10003 | -0.02746 | -0.02547 | -0.07431 | -0.07022 |
| sigma | 0.07763 | 0.07687 | 0.20162 | 0.19936 |

The readings stay within 0.0041 mV of the search, whose own window was 0.0042 to 0.0045 mV. One run of tt sample 10001 took 28.9 s of CPU time with the search and 12.2 s with the reading (load average about 3.5). The same readings without mismatch, the new sys_offset row, gave 0.00019 mV at tt, -0.00018 mV at ss_cold and -0.00026 mV at ff_hot, half a bin of the latch search at the chain's gain.

The model's offset runs take the bench's circuit, which now holds the latch drive with no current in it. The model's offset deck for seed 3 at tt, built from the old and the new circuit and run alone, gave a chain offset of -0.075 and -0.081 uV and a chain gain of 155.10 and 155.06.

### Whole-macro decks

A function run at tt (seed 1, sample 10001) took 11,156 time points. A quarter of them were 25 ps steps while the strobe buffer's input G5 crossed the strobe guard's fine window from 0.35 to 0.75 VDD (about 4.9 ns an evaluation, while STROBE switches within 0.3 ns near 0.53 VDD of G5), and about 85 an evaluation were 10 ns steps between edges. With the fine window narrowed to 0.45 to 0.65 VDD and steps of up to 25 ns between edges, the function and wake decks gave the same figures (seed 1, two samples at each of tt, ss_cold, ff_hot and ff_hot_low: errors, judged, COUNT, BIT and STABLE the same, steps within 0.2 uV, SWAP and STROBE delays within 0.06 ns; wake_us at ss_cold 1.21845 against 1.21846 us; power at tt 88.0891 against 88.0925 uW) with 15 to 25 % fewer time points. Newton iterations fell by only 7 to 10 %, because the short steps converge in about one iteration each, and the CPU time did not fall:

| Deck, run side by side | Time points | Iterations | CPU time |
|---|---|---|---|
| function, tt sample 10001, as before | 13,062 | 44,079 | 259.5 s |
| function, narrowed window and 25 ns steps | 10,914 | 40,128 | 258.7 s |
| wake, ss_cold, as before | 9,903 | 33,171 | 173.7 s |
| wake, narrowed window and 25 ns steps | 8,468 | 30,972 | 167.5 s |

The change was taken out again, since it narrowed a convergence guard for no gain. KLU in place of SPARSE took 52.4 s against 55.4 s on the first 4.6 us of the function deck and was not taken either: the cost of these decks is the MOS evaluation at the edges (about 930 PSP devices, about 5 ms an iteration), not the matrix. The enrolment's 15 evaluations and the wake bench's two wake-ups of five evaluations each are what the rows judge, so their simulated time was not cut.

### sysdv

sysdv took its 2 ns print step as its largest step. With steps of up to 10 ns between the drive's edges it took 2,979 time points instead of 4,576 and 96.1 s of CPU time instead of 138.8 s at ss_cold and 1.32 V (side by side). The figures moved by less than the simulator's own tolerance on a plate at 0.6 V, but not to the printed digits:

| Corner at 1.32 V | dv_max_mv, 2 ns | dv_max_mv, 10 ns | r, 2 ns | r, 10 ns |
|---|---|---|---|---|
| tt | 0.0722 | 0.0740 | 3.79102 | 3.79307 |
| ss_cold | 0.0703 | 0.0715 | 3.56008 | 3.56186 |
| ff_hot_low | 0.0663 | 0.0660 | 4.26787 | 4.26955 |

C_u and C_b stayed within 0.05 %.

### CPU time of each bench

| Bench, run | Before | After |
|---|---|---|
| offset, tt sample 10001 | 28.9 s | 12.2 s |
| sysdv, ss_cold at 1.32 V | 138.8 s | 96.1 s |
| function, tt sample 10001 | 259.5 s | not cut |
| wake, ss_cold | 173.7 s | not cut |

With 120 offset runs in CI (30 samples at 4 corners), the reading saves about 33 CPU minutes here and the sysdv steps 2 to 3, less the 3 sys_offset runs (about 1 minute). The clean-clone CI was not run. A function run still takes about 4.3 CPU minutes at tt with the machine partly loaded, so it cannot stay near 2.5 minutes of wall time with 8 runs sharing this machine, and on the reviewer's machine it would again be near 8 minutes.

### Clean-clone runs with the drawn leaves

Two clean-clone runs of .ci/run with an empty HOME were made on this machine after the reset cells, the preamplifier stage and the StrongARM were drawn and the offset and sysdv runs were cut. Wall and CPU time come from /usr/bin/time around .ci/run.

| Commit | Wall time | CPU time (user and system) | Runs | Longest run |
|---|---|---|---|---|
| 7985d1f | 18 min 50 s | 136 min | 223 | the array's own sysdv at ss_cold, 1.32 V, 5 min 19 s |
| 2e03f3e | 18 min 53 s | 136 min | 223 | function at ss_cold, 4 min 56 s |
| 689140c | 21 min 5 s | 155 min | 223 | the model at ss_cold, 5 min 38 s, and the function runs at tt, 5 min 23 s and 5 min 22 s |

Between them the array's own sysdv deck took steps of up to 10 ns between drive edges, as the macro's sysdv deck already did. With the drawn first stage and reset cells in it, its ss_cold run had grown to 5 min 19 s. It then took 4 min 21 s, with sys_dv within 0.0016 mV of the 2 ns steps (0.0744, 0.0721 and 0.0689 mV against 0.0760, 0.0734 and 0.0687 mV at tt, ss_cold and ff_hot).

Wall time of each run in the full run of 2e03f3e, with every configuration running at once on the 8 cores (run folders' file times). The CPU time of single runs inside the full run was not recorded, except the model's own count of 312 to 336 s of CPU time in its ngspice runs a corner.

| Configuration | Bench | Runs | Each run | Sum |
|---|---|---|---|---|
| gulcap | agree | 2 | 253 to 256 s | 8.5 min |
| gulcap | backtoback | 2 | 85 to 86 s | 2.9 min |
| gulcap | bias | 4 | 3 to 4 s | 0.2 min |
| gulcap | flow | 1 | 133 to 133 s | 2.2 min |
| gulcap | function | 8 | 236 to 296 s | 36.4 min |
| gulcap | logic | 1 | 0 to 0 s | 0.0 min |
| gulcap | model | 4 | 271 to 286 s | 18.4 min |
| gulcap | offset | 123 | 13 to 54 s | 41.7 min |
| gulcap | pdcur | 1 | 10 to 10 s | 0.2 min |
| gulcap | power | 1 | 129 to 129 s | 2.1 min |
| gulcap | sysdv | 4 | 37 to 134 s | 4.3 min |
| gulcap | tgrst | 8 | 0 to 0 s | 0.0 min |
| gulcap | wake | 1 | 222 to 222 s | 3.7 min |
| gulcap_array | sysdv | 3 | 113 to 261 s | 8.2 min |
| gulcap_pre | pre_stage | 11 | 2 to 5 s | 0.5 min |
| gulcap_strongarm | latch | 20 | 1 to 5 s | 1.0 min |
| gulcap_tgrst | tgrst | 8 | 1 to 3 s | 0.2 min |

The function runs are now the longest items, at 3 min 56 s to 4 min 56 s each, with the model at 4 min 31 s to 4 min 46 s and the agreement bench at about 4 min 15 s. On a machine as slow as the reviewer's they would again pass 5 minutes.

## Attempt 6: the sparse solver's pivot tolerance at -40 C

The decks that start from an operating point ran about three times slower at ss_cold than at tt, with the same number of iterations: a 850 ns piece of the core's sysdv deck (two challenges) took 5,593 iterations and 123 s at ss_cold against 5,831 iterations and 44 s at tt, and 40 s at ss, 1.32 V and 27 C. At -40 C the off devices' conductances and the 10 fS shunts fall under the sparse solver's default pivot tolerance of 1e-13, so the solver kept reordering the matrix. With `pivtol=1e-20` the same piece took 36 s at ss_cold, while `pivrel=1e-6` alone changed nothing (127 s) and KLU (30 s) failed the operating point at tt, so KLU was not taken. The figures did not move beyond the solver's own tolerance (runs of 2026-12-24, schematic bias, phase generator and SR latch):

| Run at ss_cold | Default | pivtol=1e-20 |
|---|---|---|
| macro sysdv at 1.32 V: dv_max_mv, r_ratio | 0.0745, 3.58558 (CI of 689140c, 129 s) | 0.0745, 3.5856 (41 s) |
| core sysdv at 1.32 V, challenges 8 to 15: dv_max_mv | 0.049569 (7 min 30 s) | 0.049562 (2 min 9 s) |
| offset, samples 1 and 2: offset_mv | 0.00931474, -0.0337149 (CI of 689140c) | 0.0093162, -0.03372 |
| sys offset: offset_mv | 0.0114753 | 0.011483 |
| wake: wake_us | 1.21843 (223 s in CI) | 1.21843 (208 s) |

The wake deck starts from zero with uic and gained nothing. The option is now in the macro's, the array's and the core's configurations.

## Attempt 7: the drawn core's runs

The core's own configuration simulates the whole extracted core: 3,662 equations and about 54,000 matrix entries, with 13,321 capacitors. With the sparse solver a factorization took about 16 ms, which was two thirds of the run time, and a sysdv run of eight challenges took 9 min 13 s at tt (553 s) and the offset run 7 min 12 s, against 2 min 21 s and 1 min 46 s for the same decks on the schematic core. KLU factors the same matrix in about a quarter of the time, and found the operating point only with shunts of 1 pS on every node (with 10 fS it reported a singular matrix and failed every stepping). The core's configuration uses KLU with 1 pS shunts: the offset at tt moved from 0.037119 to 0.037003 mV, and sys_dv of the first eight challenges at tt from 0.070845 to 0.071061 mV, while the runs took 2 min 47 s and 3 min 38 s. sysdv is split into eight runs of four challenges (about 107 s each at ss_cold and ff_hot, 2026-12-24).

Running each challenge alone from the parked state and stopping it as STROBE starts to rise, so that no decision is simulated, took about 40 s a challenge at tt against 27 s in one continuous run, because each challenge needs its own operating point of the whole core. It was not taken.

The clean-clone run of 7ff29c8 (every leaf drawn, the core's configuration added, the macro's wire loads taken from the drawn core) took 26 min 44 s of wall time and 196 CPU minutes (user and system time of .ci/run, 732 % of one core) in 236 simulations. The core's configuration took 1,038 s for its rows and 199 s for its fault, and the macro's 1,425 s for its rows and 135 s for its faults. Every configuration ran at once and the load average reached 28, so 20 simulations took more than 5 minutes of wall time:

| Configuration | Bench | Runs | Each run | Over 5 minutes |
|---|---|---|---|---|
| gulcap | agree | 2 | 479 to 487 s | 2 |
| gulcap | function | 8 | 257 to 342 s | 6 |
| gulcap | model | 4 | 430 to 443 s | 4 |
| gulcap | offset | 123 | 17 to 83 s | 0 |
| gulcap | wake | 1 | 241 s | 0 |
| gulcap_core | core_sysdv | 24 | 190 to 457 s (426 to 457 s at tt, which ran first) | 8 |
| gulcap_core | core_offset | 3 | 160 to 188 s | 0 |
| gulcap_array | sysdv | 3 | 183 to 188 s | 0 |

## Per-configuration times

Since commit d1d855b each configuration's log in build/test/ is headed by the wall time and the user and system CPU time of its `signoff run`, which includes the tools that signoff starts. Two clean-clone runs of .ci/run with an empty HOME were made on this machine on 2026-12-25. d1d855b failed the faults check of the bias and of the macro, because the bias start-up fault's patch did not apply to the bias script after its two device rows were put into one procedure (the GDS was the same shape for shape); d192471 rebased the patch and changed nothing else. Both runs gave the same specification tables.

| Run | Wall time | CPU time | Runs | Over 5 minutes |
|---|---|---|---|---|
| d1d855b | 27 min 4 s | 182 min (673 % of one core) | 239 | 20 |
| d192471 | 22 min 43 s | 169 min (743 % of one core) | 239 | 15 |

| Configuration | Wall time, d1d855b | CPU time, d1d855b | Wall time, d192471 | CPU time, d192471 |
|---|---|---|---|---|
| gulcap | 1,594 s | 119.3 min | 1,334 s | 110.5 min |
| gulcap_core | 1,325 s | 54.0 min | 1,105 s | 49.9 min |
| gulcap_array | 507 s | 5.3 min | 406 s | 5.3 min |
| gulcap_bias | 62 s | 0.45 min | 58 s | 0.46 min |
| gulcap_phase | 62 s | 0.63 min | 50 s | 0.54 min |
| gulcap_pre | 63 s | 0.54 min | 46 s | 0.46 min |
| gulcap_srlatch | 58 s | 0.48 min | 44 s | 0.42 min |
| gulcap_strongarm | 60 s | 0.58 min | 45 s | 0.49 min |
| gulcap_tgrst | 52 s | 0.43 min | 51 s | 0.39 min |

`make all` and the project's tests took the first 30 s. Wall time of the simulations in the run of d192471, from the run folders' file times (start after the run began in seconds):

| Configuration | Bench | Runs | Each run | Started | Over 5 minutes |
|---|---|---|---|---|---|
| gulcap | model | 4 | 390 to 402 s | 50 s | 4 |
| gulcap | agree | 2 | 450 to 455 s | 49 s | 2 |
| gulcap | offset | 123 | 13 to 84 s | 42 to 1,193 s | 0 |
| gulcap | sysdv | 4 | 45 to 65 s | 861 to 869 s | 0 |
| gulcap | wake | 1 | 187 s | 870 s | 0 |
| gulcap | power | 1 | 117 s | 875 s | 0 |
| gulcap | function | 8 | 219 to 312 s | 882 to 1,057 s | 1 |
| gulcap | backtoback | 2 | 77 to 81 s | 1,128 to 1,175 s | 0 |
| gulcap | flow | 1 | 120 s | 1,127 s | 0 |
| gulcap_core | core_sysdv | 24 | 170 to 430 s (389 to 430 s at tt) | 50 to 651 s | 8 |
| gulcap_core | core_offset | 3 | 161 to 177 s | 809 to 812 s | 0 |
| gulcap_array | sysdv | 3 | 175 to 184 s | 49 s | 0 |

Every run over 5 minutes but one function run started within the first minute, when the model's four corners (three ngspice runs each), both agreement runs, the core's eight sysdv runs at tt, the array's three sysdv runs and two offset runs of the macro were all on, about 27 ngspice runs by count on 8 cores. Later runs of the same kind took far less: the core's sysdv runs at ss_cold and ff_hot took 170 to 188 s against 389 to 430 s at tt.

The two aims pull apart on this machine. The 169 to 182 CPU minutes need at least 21 to 23 minutes of wall time even with all 8 cores busy from start to end. Dividing the first minute's runs by the load of about 3.4 that they ran under, an estimate, the model's corners, the agreement runs and the core's sysdv runs at tt would take about 2 minutes each alone, so they would stay within 5 minutes up to a load of about twice the cores; the function runs, about 4.3 CPU minutes each at tt (attempt 5), only up to about 1.2 times. signoff's -j limits each configuration's own tool runs, not the machine's, and each of the model's corners runs three ngspice runs under one of them. Starting the core after the macro's first runs would be expected to take its 50 CPU minutes into the macro's function runs, which would then pass 5 minutes instead, and giving each configuration a fixed share of the cores (-j) leaves the shares idle at different times and lengthens the wall time. Neither was run. What would have to shrink is the work of the model, the agreement bench and the core's sysdv.

## Attempt 8: two streams that add up to the cores (commit bbf27ba)

In the runs of d1d855b and d192471 every configuration started at once, each with signoff's default of one job a core, and in the first minutes about 27 ngspice runs shared the 8 cores (per-configuration times). The work itself was not the cause: alone on this machine the model took 99 s of wall time and 255 s of CPU time at tt with its three ngspice runs (`signoff sim signoff/gulcap.toml model --corner tt`), each of the agreement bench's four ngspice runs 84 to 90 s (`agree --corner tt`), a core sysdv run of four challenges 79 s (`signoff sim signoff/gulcap_core.toml core_sysdv --corner tt --at part=0`), and a function run 233 to 235 s (`function --corner tt --samples 2`, two side by side), all on 2026-12-25 with nothing else running beside each bench's own runs. The Makefile's test target now runs the configurations in two streams side by side, whose ngspice runs add up to the 8 cores:

- the macro with 5 jobs, its model corners with 2 ngspice runs each (GULCAP_MODEL_JOBS=2), so that its first jobs, the four model corners and one agreement sample, hold 10 ngspice runs;
- the leaves, then the core, then the array, one after another, each with 3 jobs.

Nothing a bench simulates or judges changed, and the specification tables of every configuration were those of d192471 to the printed digits.

The clean-clone run of bbf27ba (.ci/run with an empty HOME, 2026-12-25) took 22 min 59.7 s of wall time and 165 CPU minutes (9,804 s of user and 96 s of system time, 717 % of one core), and none of its 239 simulations took 5 minutes. Each configuration's own time, from its log's header:

| Configuration | Jobs | Wall time | CPU time |
|---|---|---|---|
| gulcap | 5 | 1,344 s | 111.8 min |
| gulcap_core | 3 | 1,028 s | 47.0 min |
| gulcap_array | 3 | 79 s | 3.5 min |
| gulcap_bias, gulcap_phase, gulcap_pre, gulcap_srlatch, gulcap_strongarm, gulcap_tgrst | 3 | 9 to 16 s each | 0.2 to 0.5 min each |

Wall time of the simulations, from the run folders' file times, in seconds after the first simulation started (about 30 s after .ci/run began, after `make all` and the project's tests). With the load held near 8, a run's wall time is close to its CPU time.

| Configuration | Bench | Runs | Each run | Started |
|---|---|---|---|---|
| gulcap | model | 4 | 213 to 216 s (block_cpu_s 261 to 269 s, two ngspice runs) | 6 s |
| gulcap | agree | 2 | 115 and 166 s (two ngspice runs each) | 5 and 171 s |
| gulcap | offset | 123 | 13 to 26 s | 218 to 1,145 s |
| gulcap | sysdv | 4 | 31 to 39 s | 609 to 622 s |
| gulcap | wake | 1 | 163 s | 622 s |
| gulcap | power | 1 | 94 s | 648 s |
| gulcap | pdcur | 1 | 10 s | 651 s |
| gulcap | function | 8 | 223 to 254 s | 651 to 915 s |
| gulcap | flow | 1 | 140 s | 1,005 s |
| gulcap | backtoback | 2 | 72 and 98 s | 1,032 and 1,130 s |
| gulcap | faults (model at ff_hot_low, two patched copies) | 2 | 131 and 133 s | after the rows |
| gulcap_core | core_sysdv | 24 | 72 to 157 s (143 to 157 s for the first three at tt, started beside the model) | 84 to 751 s |
| gulcap_core | core_offset | 3 | 115 to 128 s | 825 to 844 s |
| gulcap_core | faults (core_offset on the patched core) | 3 | up to 135 s | after the rows |
| gulcap_array | sysdv | 3 | 37 to 39 s | 1,111 s |
| leaves | their benches | 49 | 0 to 14 s | 0 to 75 s |

The longest simulation was a function run at ss_cold, 254 s, a margin of 46 s. The two streams ended about 2.5 minutes apart (the array at about 1,190 s, the macro at about 1,375 s), so the split of the cores is near its best: one core more for the macro would leave the core's configuration with 2 jobs, and its 47 CPU minutes would then need about 24 minutes of wall time (an estimate).

The clean-clone run of ce7c029, which adds two core_offset runs (ff_hot_low and the enrolment condition), one more for the core's fault, and a fifth period to the core's last sysdv run at each corner, took 23 min 53.7 s of wall time and 172 CPU minutes (10,199 s of user and 108 s of system time, 718 % of one core), and none of its 241 simulations took 5 minutes. The macro took 1,317 s and 112.0 CPU minutes, the core 1,228 s and 53.3 CPU minutes, the array 73 s and 3.3 CPU minutes, and each other leaf 11 to 21 s. The longest simulations were the function runs (192 to 242 s), the model (223 to 234 s a corner, block_cpu_s 282 to 294 s), the agreement samples (126 and 180 s) and the core's sysdv runs (72 to 153 s; 120 s for the last run at tt with the ratio's period); the core's offset runs took 107 to 139 s. The second stream now ends about 80 s after the macro's.

The clean-clone run of b6e077f, which adds only two capacitors to the plate harness and the macro's SPICE level, took 24 min 58.9 s of wall time and 177 CPU minutes (10,509 s of user and 106 s of system time, 708 % of one core), and none of its 241 simulations took 5 minutes: the macro took 1,387 s and 114.6 CPU minutes, the core 1,275 s and 55.1 CPU minutes, the array 103 s and 4.3 CPU minutes, and each other leaf 12 to 19 s; the longest simulations were the function runs (225 to 251 s) and the model (216 to 221 s a corner, block_cpu_s 271 to 277 s). The second stream ended about 80 s after the macro's, as in the run of ce7c029; the run took 65 s more wall time than that one with nearly the same work, about the spread seen between runs of one commit on this machine (per-configuration times: 4 minutes between d1d855b and d192471).

The clean-clone run of 3e9be2b, whose benches, configurations and netlists are those of b6e077f, took 26 min 34.0 s of wall time and 192 CPU minutes (11,384 s of user and 113 s of system time, 721 % of one core), with every specification table the same to the printed digits. None of its 241 simulations took 5 minutes, but the function runs took 245 to 288 s, the longest 12 s short of 5 minutes, and the model 253 to 256 s a corner with block_cpu_s 310 to 323 s; the macro took 1,473 s and 125.1 CPU minutes and the core 1,374 s and 59.6 CPU minutes. The same work thus took 8 % more CPU time and 6 % more wall time than one run before, so on this machine the function runs' margin under 5 minutes ranges from 12 to 58 s over the four runs with two streams.

The function run at ss_cold, sample 1, of that run's folder, run again alone with `rusage all` added to a copy of its deck (2026-12-25), took 233.0 s: 15,287 time points (2,213 of them rejected), 49,347 iterations, 189.1 s in loading the devices and 25.0 s in factoring the matrix, with judged = 15 and errors = 0 as in CI. Four fifths of its time is thus the device evaluation, about 3.8 ms an iteration, which only fewer iterations would cut; in CI at full load the same run took 288 s.

On a machine whose cores are slower, as the design review's (DR31: 325 CPU minutes for work that took 136 here, 2.4 times), the function runs would take about 2.4 times their time here, near 9 minutes (an estimate), since they already hold a core each; that machine was not available, and its run was not repeated.

## Outcome

Met: within 30 minutes, with no run over 5 minutes, in the runs of 9e272a8 and 24117ae. The margin of a single run was 45 s and 62 s of wall time on this machine.

Met again in the clean-clone run of 2e03f3e (18 min 53 s, longest run 4 min 56 s), with a margin of 4 s on the longest run, and missed in that of 689140c, which changed only how two benches check their readings: it took 21 min 5 s and 155 CPU minutes, and three runs passed 5 minutes (the model at ss_cold 5 min 38 s, the function runs at tt 5 min 23 s and 5 min 22 s), with the same table. The reviewer's clean clone (45 min 18 s) did not meet it. Attempt 5 cut the offset and sysdv runs, while the function and wake runs are unchanged and remain the longest, so the item stays open.

In the clean-clone run of 7ff29c8 the wall time was met (26 min 44 s) and the 5 minutes a run were missed by 20 of 236 simulations, as above.

The clean-clone run of 9a2b5bc, which adds the drawn unit's block run to the model, took 28 min 52 s of wall time and 211 CPU minutes (user and system time, 732 % of one core). 21 of its 236 simulations took more than 5 minutes: both agreement runs (452 and 458 s), eight core sysdv runs (up to 445 s), the model at every corner (426 to 437 s) and seven of the eight function runs (299 to 416 s). The figures of every bench but the model were those of 7ff29c8.

The clean-clone run of d192471 took 22 min 43 s of wall time and 169 CPU minutes, and 15 of its 239 simulations took more than 5 minutes, 14 of them started in the run's first minute (per-configuration times).

In the clean-clone run of bbf27ba, with the configurations in two streams of 5 and 3 jobs (attempt 8), both aims were met on this machine: 23 min 0 s of wall time and no simulation over 5 minutes, the longest 4 min 14 s. So was the run of ce7c029: 23 min 54 s, the longest simulation 4 min 2 s. So was the run of b6e077f: 24 min 59 s, the longest simulation 4 min 11 s. The run of 3e9be2b met both as well (26 min 34 s, the longest simulation 4 min 48 s), with 12 s to spare on its longest function run.
