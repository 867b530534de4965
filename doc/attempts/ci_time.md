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

## Attempt 5: shorter benches after a slower machine's run

A reviewer's clean clone on an 8-core machine took 45 min 18 s and 325 CPU minutes, with every function run at 7.8 to 9.1 min, wake at ss_cold at 7.0 min, sysdv at ss_cold at 4.1 min and offset runs up to 3.1 min. The aim is a clean clone under 30 minutes there with no run over 5 minutes, so here every run should stay near 2.5 minutes of wall time with 8 runs sharing the machine. Work was cut and no time-out was raised.

The CPU times below are of one bench run alone (one ngspice process of ours), while the other helpers kept the machine's load average at 2 to 4 of its 8 cores.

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

## Outcome

Met: within 30 minutes, with no run over 5 minutes, in the runs of 9e272a8 and 24117ae. The margin of a single run was 45 s and 62 s of wall time on this machine.
