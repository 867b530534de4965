# Simulation robustness of the whole-macro benches

The function, wake, power and pdcur benches simulate the transistor-level macro of about 900 MOS through bench/macro_harness.spice, with the sequencer cosimulated in ngspice's d_cosim.
Runs outside CI's draws failed in two ways: a segmentation fault before the first time point when several runs started together, and a time-step collapse ("Timestep too small") at a strobe edge.
This note gives the cause and fix of each, and the stress runs made afterwards.
Every figure below comes from schematic netlists (no layout is extracted), with ngspice-45, Verilator 5.046 and the IHP SG13G2 models on this machine, on 2026-12-23.

## Sequencer cosimulation

With `simulation="ivlng"`, d_cosim runs the Icarus simulation of the sequencer in a second thread of ngspice (a running function deck has two threads).
The segmentation faults came before the first time point, where that thread is started, so the sequencer is now verilated into a shared library with ngspice's vlnggen script, and d_cosim calls it from ngspice's own thread (a running function deck has one thread).
The fault turned out to lie elsewhere in ngspice, in its parser of XSPICE cards (see the cause below).

ngspice's Verilator shim sets and reads every port bit with a 32-bit integer shift counted from bit 0.
A wider port either fails to compile (more than 64 bits) or loses bits (33 to 64 bits), and a port declared [127:96] is shifted by 96.
So the wrapper (bench/cosim/gulcap_seq_cosim.v) keeps ports of at most 32 bits, each declared [width-1:0], and the built shim's port list must equal bench/cosim/gulcap_seq_cosim.ports, or the build fails.
Verilator orders ports by word size, which for this wrapper keeps the order in[6] to in[0] and out[202] to out[0] that the deck uses.
The challenge is a constant of the library (bench/cosim/challenge_function.vh for the function bench, challenge_common.vh for wake, power and pdcur), because 128 challenge ports made the card too long for ngspice (below).
The compile log is checked for -march=native, and vlnggen passes only -fpic and Verilator's own -Os.

A library that does not load leaves d_cosim outputs at zero without stopping ngspice (signoff voids such a run from its "failed to load" message).
Each cosimulated bench also shows that the logic ran:

| Bench | Evidence |
|---|---|
| function | the counts and the comparison of COUNT, BIT and STABLE with the decisions |
| wake | strobes only come when the sequencer raises EVAL, and the wake-up needs five good decisions |
| power | a fifth strobe must fall inside the averaging window, or the measure fails and voids the run |
| pdcur | the current is printed only when EN and D_N are high and EN_N low on unit 0 |

Verilator simulates two states and starts every variable at zero.
RST_N is low from time zero in the benches and rises at 0.2 us, before the first falling clock edge, so the asynchronous reset branch never runs.
The registers start at zero, which equals their reset values except pd_seen (1 after reset).
Until the first falling edge PD is high, so the plate drive and READY are the same as after a reset.

## Time-step collapse at the strobe

### Cause

The collapse was reproduced with the offset bench at its default trtol (7): sample 27 at tt stopped in its first transient at 183.655 ns, the rising strobe edge, with "Timestep too small; timestep = 1.25e-21" and trouble at node vcm.
Node vcm is only the first node that ngspice checks, since with `set ngdebug` every retry reports "node vcm is nan".
We wrapped the evaluation of the OSDI models (a preloaded library that prints each instance's terminal voltages) to follow the failing step:

- The step had stayed at its 1 ns maximum while the strobe buffer input (gulcap_phase G5) rose by 0.1 V a step and STROBEB began to fall (1.197, 1.173, 1.006 V). The truncation error of these fF nodes did not shorten the step.
- The next 1 ns step takes in the whole strobe edge and the StrongARM decision. In Newton iteration 3 STROBE came out at 2.08 V, the StrongARM internal nodes then at -3.8 V, +8 V, and within seven iterations the SR latch nodes were at 6353 V and -2315 V. The PSP 103.6 model as compiled for OSDI has no voltage limiting, so nothing holds the iterate back. The model then returns inf and NaN.
- ngspice cuts the step by 8 and retries, but OSDI devices are evaluated at the last iterate, not at the accepted solution. NaN is already present in the first iteration of every retry, so every retry fails down to the minimum step.

A regenerative latch with a time constant of about 25 ps cannot be solved by Newton from the previous point over a 1 ns step. Whether a run fails depends on where the step grid falls on the edge, which is why single settings (trtol 6.99 or 7.01, chgtol 1.0001e-14, another seed, another maths library) only moved the failures. ngspice forces trtol = 1 in every deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), so the harness's trtol = 1 never changed the whole-macro benches.

### Fix

The benches bound the time step at the strobe edge.
bench/gulcap_step_guard.va is compiled by OpenVAF into an OSDI device that contributes no branch and calls $bound_step: 200 ps while its node is between 0.05 and 0.35 VDD, and 25 ps between 0.35 and 0.95 VDD. The first guard stopped at 0.75 VDD and began at 0.15 VDD; the window was then widened to 0.95 VDD and later narrowed again to 0.75 VDD with guards on the StrongARM outputs (see the end of this note).
The macro harness connects it to xmacro.xphase.g5 and the offset bench to xphase.g5.
With it the failing transient crosses the edge in 25 ps steps (STROBEB falls over 1 ns, STROBE rises in about 0.3 ns) and runs to the end.
The circuit is unchanged, and so are its figures (function at tt sample 1: mean step 4.1067 mV with and without the guard).

The failing transient was repeated with the rising clock edge moved in 100 steps of 10 ps, which moves the step grid against the strobe edge:

| Deck | Runs | Stopped | Mean CPU time |
|---|---|---|---|
| offset, tt sample 27, first transient, trtol 7, no guard | 100 | 1 | 3.06 s |
| the same with the guard | 100 | 0 | 3.05 s |

## Stress runs

All whole-macro stress runs were function benches on the committed decks (Verilator shim and step guard), started with `signoff sim signoff/gulcap.toml function --corner C --samples N -j 8 --out build/...`, so that eight ran together.
The machine was shared with other work (load average 6 to 11 on 8 cores), and wall times are from the run folders' file times.

| Batch | Corner | Samples | Ran together | Ran to the end | Wrong or missing decisions | Longest wall time | CPU time a run |
|---|---|---|---|---|---|---|---|
| 1 | tt | 1 to 22 | 8 | 22 | 0 | 488 s | 306 s |
| 2 | ff_hot_low | 1 to 12 | 8 | 9 | 0 | 394 s | 295 s |
| 3 | ss_cold, ff_hot | 1 to 3 each | 6 | 6 | 0 | 523 s | 352 s |

Of 40 runs, 37 ran to the end and 3 did not.
Samples 10, 11 and 12 at ff_hot_low ended with a segmentation fault 1 to 2 s after the start, after "Using SPARSE 1.3 as Direct Linear Solver" and before the transient began.
The kernel log shows the same fault in all three: a read at address 0x5d at offset 0x645caf of the ngspice executable.
The fault is deterministic and has nothing to do with load or with the cosimulation thread:

- Each of the three decks crashes again when run alone in its own run folder with signoff's command line. Sample 9 of the same batch does not.
- The sample 10 deck crashes in a folder whose path has the same length (stress_ffhx for stress_ffhl) and runs through in folders one character shorter or longer, and in every other folder we tried (64 copies of the deck shortened to 20 ns eight at a time, 30 two at a time, and the three full decks rerun three at a time). The reruns of samples 10 to 12 ran to the end with 0 wrong decisions.
- Under gdb the fault is in ngspice's front end, in the lookup of the word tree that keeps names for command completion, while it adds the plot name "tran1". A hardware watchpoint shows that the tree node it follows lies in memory that was freed and reused (a 24-byte block that then received the string "]"), so ngspice reads a dangling pointer. Whether the reused block falls there depends on the heap layout, which changes with the length of the deck's path.

So runs of one corner crash together because their folder names have the same length, and a rerun in another folder passes. The move to Verilator removed the second thread, but the fault was never in it. The dangling pointer was found later to be written by ngspice's XSPICE card parser (below).

No run stopped with "Timestep too small": 20 seeds at tt that CI does not run (samples 3 to 22), 10 at ff_hot_low (samples 3 to 12) and samples 1 to 3 at ss_cold and ff_hot.
The offset bench, with its 13 transients a sample, gave the following with the guard (`signoff sim signoff/gulcap.toml offset --corner C --samples 30`, two at a time):

| Corner | Samples run to the end | Offset sigma | Before the guard (README) |
|---|---|---|---|
| tt | 30 of 30 | 0.0497 mV | 0.049 mV |
| ss_cold | 30 of 30 | 0.0345 mV | 0.034 mV |
| ff_hot | 30 of 30 | 0.0742 mV | 0.073 mV |
| ff_hot_low | 30 of 30 | 0.1354 mV | 0.135 mV |

The ss_cold and ff_hot figures are the sample standard deviation of the run logs' offset_mv, because that signoff run was stopped before its ff_hot_low part, which ran on its own. The wake row gave 1.2186 us at ss_cold, the power row 88.05 uW at tt and the power-down current 1.428 uA at ff_hot, all on the committed decks.

## Run times

CPU time of one function run at tt (sample 1), with the deck from before the changes (Icarus bridge, no guard) and the committed one run side by side on the loaded machine (load average about 5):

| Deck | Time points | CPU time | Mean step |
|---|---|---|---|
| before | 12,907 | 303 s | 4.10671 mV |
| after | 15,578 | 319 s | 4.10669 mV |

The guard adds about a fifth of the time points, most of them cheap, and about 5 % of CPU time.
Under the stress load the function runs took 306 s of CPU time at tt and up to 523 s of wall time (ss_cold), against 5 minutes a run in CI. With eight of our own runs and the other work on 8 cores, the wall time of a run is not a CI figure, but the margin is thin.

## The segmentation fault after the merge

The first clean-clone CI run after the drawn array, the drift mend and the guard were merged (2026-12-23) stopped with a segmentation fault in the wake run at ss_cold, and two function runs at ss_cold_high of the crossings did the same.
The wake fault repeated within 2 s each time the run was started again with the CI run's environment and folder, so it could be probed by copies of that deck in folders whose paths differ only in length (20 to 45 lengths each, 10 s a copy, six at a time):

| Deck | Folder lengths | Crashed |
|---|---|---|
| as in CI | 45 | 4 |
| without the d_cosim sequencer | 45 | 2 |
| without the step guard | 45 | 2 |
| as in CI, without the duplicate `set num_threads=1` of the configuration | 16 | 3 (against 1 of 16 with it) |

The fault therefore needs neither the cosimulation nor the guard, and a deck crashes in a few per cent of folder lengths, whatever of these is changed.
No deck without XSPICE devices (offset, sysdv, drift, back-to-back) is known to have crashed.

## Cause of the segmentation fault

We watched the root of the plot-name tree (class 8 of the command-completion keyword table) under gdb in the CI wake deck at ss_cold, in a folder whose path length crashed.
The root was written twice: once by the tree code when the plot "const" was added at start-up, and once by the XSPICE card parser while it read the card abridge_drive.

- ngspice's parser of A-device cards (MIF_INP2A) keeps a pointer to every token that it copies from one card in a static table of 512 entries, with a counter and no bound, and frees the tokens at the end of the card. It reads each card twice, so a card of n tokens stores about 2n pointers.
- The harness had cards of 344 tokens (the sequencer), 392 (the drive bridge) and 262 (the challenge bridge). The counter reached 785, and every entry from 512 on lands in the front end's own static data. Entry 772 is the flag that switches the keyword tree off, and entry 784 is the root of the plot-name tree, which then points at the freed token "]".
- ngspice writes the tree only while that flag is zero. The pointer stored over it reads as zero only when the low byte of the token's heap address is zero, about one time in 16. That address moves with the heap layout and so with the length of the folder's path, which explains the few per cent of folder lengths and the reruns that passed. Under valgrind the allocator places blocks elsewhere, so the flag was never zero and no invalid read was reported.

Every other crossing of the table's end also overwrote static data of ngspice's front end, so a run that did not crash was not known to be sound either.

### Fix

No XSPICE card of a deck carries more than 250 tokens, so that a card stores at most about 500 entries.

- The sequencer's challenge is a constant of its library, built once for each challenge, and the challenge bridge is gone. The sequencer card has 7 inputs and 203 outputs (216 tokens).
- The drive bridge is split into three bridges of 64 or 65 bits (134 to 136 tokens).
- `make cards` (bench/check_cards.py, part of `make all`) fails the build when a card in bench/ is longer, with tests on cases of 250 and 251 tokens.

Under gdb the counter now reaches at most 434 in the wake deck.
The decks were then probed as before, each copied into 60 folders of path lengths 1 to 60 and run until the transient began (bench/probe_folders.py, two at a time, on the decks that `signoff sim signoff/gulcap.toml BENCH --corner ss_cold` wrote):


| Deck | Cards over 250 tokens | Folder lengths | Crashed |
|---|---|---|---|
| wake at ss_cold, before the fix | 3 | 64 | 4 (lengths 6, 41, 48 and 60) |
| wake at ss_cold | 0 | 60 | 0 |
| function at ss_cold, sample 1 | 0 | 60 | 0 |
| power at ss_cold | 0 | 60 | 0 |
| pdcur at ss_cold | 0 | 60 | 0 |

A whole wake run at tt on the new harness met its row (1.166 us).

## A collapse at ss_cold with the plate fences

The first clean-clone CI run after the plate fences (commit 68d2eb0, 2026-12-23) lost the function run at ss_cold, sample 1, to "Timestep too small" at 2.70687 us, at the first strobe edge, with trouble reported at the guard's node.
The deck repeated the failure when copied and run alone with its stop time cut to 4 us.
At ss and -40 C the latch decides late against the strobe buffer's input, which had already passed 0.75 VDD, where the first guard stopped bounding the step.
Two copies with a wider window (0.05 to 0.95 VDD) and with a 100 ps approach step both ran through, and so did the deck with the guard's new defaults (0.05 to 0.35 VDD at 200 ps, 0.35 to 0.95 VDD at 25 ps).
The next clean-clone CI run (commit 80fd5cf) ran all eight function runs, the wake, power and pdcur runs and the 120 offset runs with the new window without a collapse.

## Default tolerances (2026-12-24)

The macro harness had set reltol = 1e-4 after the first collapse at ss_cold, before the step guard found its cause, and the offset bench had done the same to resolve its trip point.
Both now leave reltol at its default of 1e-3 (gear and trtol = 1 stay).
Profiled on a quiet machine before the change, a function deck at tt without mismatch took 307 s of CPU time in ngspice with reltol = 1e-4 (74,916 Newton iterations, 24,562 time points) and 187 s with the default, and its steps per evaluation (0.03785 mV in that deck) and its SWAP and strobe delays (71.2 and 96.9 ns) did not move by more than 0.1 uV or 0.1 ns.
The offset bench gave 0.043606 and 0.043589 mV at tt sample 1, and at ff_hot_low samples 1 to 4 0.0871473, 0.159214, 0.232525 and 0.0381003 mV with reltol = 1e-4 against 0.0871582, 0.159208, 0.232559 and 0.0381056 mV with the default, in 2 min 49 s of CPU time against 3 min 41 s.

The model's drift decks keep reltol = 1e-4: at the default, run by hand on six of its tt decks, a seed's drift, the mean of its two mirrored windows, moved by up to 0.022 mV (seed 2 at enrolment), the size of the figure they read. The agreement, bias, drift and back-to-back benches keep it too; they were not tried at the default.

The stress runs were repeated on the committed decks with the default tolerance, six at a time, while two other ngspice runs shared the 8 cores (`signoff sim signoff/gulcap.toml function --corner C --samples N -j 6 --out /tmp/r/stress_C`, 2026-12-24, extracted array with the plate fences):

| Corner | Samples | Ran to the end | Wrong or missing decisions | Wall time a run | CPU time a run (mean) |
|---|---|---|---|---|---|
| tt | 1 to 22 | 22 | 0 | 196 to 262 s | 233 s |
| ff_hot_low | 1 to 12 | 12 | 0 | 247 to 297 s | 268 s |

No run stopped with "Timestep too small" or a segmentation fault, and no log holds either message.
Decisions whose step is under 1 mV are not judged; the least steps of samples 3 to 22 at tt and 3 to 12 at ff_hot_low range from 0.019 to 0.89 mV, so those samples show that the runs go through, while only samples 1 and 2, whose challenge was chosen for them (pending, key function_challenge), judge their decisions.
Function runs of samples 1 and 2 at tt, ss_cold and ff_hot_low, three benches at a time, gave no errors, with least steps of 2.6852, 2.5708 and 2.0280 mV in sample 1 (2.69 mV at tt before the change) and 207 to 248 s of CPU time a run.

## A collapse at ss_cold_high with the default tolerance

The first crossing run on these decks (`make crossings`, 2026-12-24) lost the function run at ss_cold_high (ss, 1.32 V, -40 C), sample 1, to "Timestep too small" at 2.6431 us, about 5 ns before the first strobe.
A copy of the deck cut to 2.75 us failed at the same time; the same copy with reltol = 1e-4 ran through.
The vectors up to the failure show the cause: the step had grown to the deck's 10 ns maximum while X5, the last node of the phase generator's delay line, fell slowly through the threshold of the inverter that drives G5. G5 went from 4.6 mV to 54 mV over the last accepted 10 ns step, still under the guard's approach window (0.05 VDD, 66 mV), and the next 10 ns step took in the whole strobe edge and the latch decision, so Newton diverged as in the first collapse.
G5 rises about tenfold in 10 ns there, so any window on G5 alone can be leapt over by one long step.

### Fix

A second instance of the same guard watches X5 and bounds the step to 1 ns while X5 falls from 0.8 to 0.45 VDD, which covers the start of G5's rise at every corner and ends after G5 is inside its own windows.
The circuit is unchanged. The failing copy then ran through, with the first strobe at 2.650798 us against 2.650857 us from the copy at reltol = 1e-4.
The tt sample 1 deck of the next clean-clone CI run (commit 2a99742), run by hand side by side with and without the second guard, took 227 and 213 s of CPU time, with the same decisions, least steps of 2.68511 and 2.68516 mV and strobe delays of 94.266 and 94.285 ns, so the guard costs about 7 %.

## Guards on the StrongARM outputs

Time points of a function deck at tt (sample 1 of the run of commit 2a99742, cut to 2.75 and 3.7 us, with G5, X5 and the StrongARM outputs LP and LN saved) showed where the guards spend them: about 1,000 time points an evaluation, of which about 470 fall in the 12 ns that G5 spends between 0.35 and 0.95 VDD at 25 ps a step.
The StrongARM had decided long before: LP and LN were between 0.05 and 0.95 VDD for only 0.16 ns (2.6654 to 2.6656 us), as STROBE rose and while G5 was near 0.5 VDD. The window to 0.95 VDD only served the late decision at ss_cold (section A collapse at ss_cold with the plate fences).
The guard now ends its fine window at 0.75 VDD again, and two more instances of the same guard hold 25 ps while LP or LN is between 0.05 and 0.95 VDD, so the step stays short for exactly as long as the latch decides, early or late. The guard takes a new parameter, after, from which time on it acts: LP and LN follow VDDA through the 50 ns supply ramp of the macro harness, so their guards there start at 0.2 us. The offset bench, whose supply is constant, has the same guards from time zero.

Side by side on the same machine, 2026-12-24:

| Run | Before | After | Figures |
|---|---|---|---|
| function at tt, sample 1 (by hand) against `signoff sim signoff/gulcap.toml function --corner tt -j 2` | 281 s of CPU time | 243 s a run | the same decisions, least steps (2.6851 and 2.7351 mV), SWAP and strobe delays |
| `signoff sim signoff/gulcap.toml offset --corner ff_hot_low --samples 4 -j 2` | 190 s of CPU time | 155 s | the same offsets to the printed digits (0.0871582, 0.159208, 0.232559, 0.0381056 mV) and trip windows |

The function bench was then run on the new guards at five corners, eight at a time on the 8 cores (`signoff sim bench/outside_ci.toml function --corner tt,ff_hot_low,ss_cold,ss_cold_high,ff_hot --samples 6 -j 8 --out /tmp/r/stress_lg`, 2026-12-24, 17 min of wall time, 126 CPU minutes):

| Corner | Samples | Ran to the end | Wrong or missing decisions | Wall time a run |
|---|---|---|---|---|
| tt | 1 to 6 | 6 | 0 | 278 to 296 s |
| ff_hot_low | 1 to 6 | 6 | 0 | 255 to 318 s |
| ss_cold | 1 to 6 | 6 | 0 | 227 to 284 s |
| ss_cold_high | 1 to 6 | 6 | 0 | 214 to 243 s |
| ff_hot | 1 to 6 | 6 | 0 | 198 to 231 s |

No log holds "Timestep too small" or a segmentation fault. Samples 1 and 2 judged every decision (least steps 2.03 to 3.20 mV); samples 3 to 6 have least steps of 0.019 to 0.94 mV and show only that the runs go through. With eight runs at once a run took about 250 s of CPU time, against 243 s with two, so the wall times above are what CI's last phase sees.

