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

## Attempt 1: default reltol in the whole-macro and offset benches (commit 00b1f7f)

The macro harness and the offset bench went from reltol = 1e-4 to the default, with the stress runs repeated (robustness notes, Default tolerances). CI of 2a99742 took 24 min 52 s. The agreement bench (at 1e-4) was still over 5 minutes.

## Attempt 2: default reltol in the agreement bench (commit 462fa47)

After its charges were integrated inside the simulation, the agreement bench ran four times faster at the default reltol, with steps within 1 uV (agreement notes, Default tolerance). CI of 462fa47 took 25 min 20 s: the agreement runs fell under 5 minutes, and two function runs at ff_hot and the model at ss_cold were over.

## Attempt 3: step guards on the StrongARM outputs (commit 85b4932)

Guards that bound the step only while the latch decides let the strobe guard's window shrink back to 0.75 VDD: function runs 14 % and offset runs 18 % less CPU time with the same figures (robustness notes, Guards on the StrongARM outputs). CI of 85b4932 took 23 min 11 s, with only the model corners over 5 minutes.

## Attempt 4: the model's runs cut down (commit 9e272a8)

The model's measurements were kept and their runs shortened (model time attempts): 222 to 233 s of CPU time a corner alone instead of 398 s at tt. CI of 9e272a8 took 19 min 59 s and 141 CPU minutes, and no run took 5 minutes: the longest were the array's own sysdv at ss_cold and 1.32 V (4 min 15 s), the model (3 min 44 s to 3 min 49 s a corner) and the agreement bench (3 min 46 s and 3 min 47 s).

## Outcome

Met: within 30 minutes, with no run over 5 minutes, in the runs of 9e272a8 and 24117ae. The margin of a single run was 45 s and 62 s of wall time on this machine.
