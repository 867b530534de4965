# Model time attempts: the CPU time of the model bench a corner

The model may take 5 CPU minutes a corner, and the plan gives it 3. Each attempt below was run with `signoff sim signoff/gulcap.toml model --corner C` unless said otherwise; CPU times are the bench's own block_cpu_s (the ngspice runs) and die_cpu_s (the 1,000 dies).

## Attempt 1: the offset runs at the default reltol

The offset runs take the offset bench's circuit and options, and went to reltol = 1e-3 with it (robustness notes, Default tolerances). Before, a corner took 400 to 550 s of CPU time. After, tt took 344 s with two parallel runs among six other ngspice runs (2026-12-24) and 398 s with three parallel runs on an otherwise idle machine (2026-12-24, after a restart of the machine). Not enough.

## Attempt 2: the same measurements in fewer time points and fewer parses

Changes, each run against the earlier deck on a few seeds (model notes, Run time; comments in model/blocks.py):

- offset runs read where the strobe's delay node enters the strobe guard's fine window and stop just past it; the first seed's run goes on to the strobe for the delay to it;
- offset transients with steps of up to 4 ns between the edges, and the known input altered on a source instead of a parameter with a reset;
- the drift challenge and the exchanged challenge in one deck, with a selector source that exchanges the G and V groups' D_N waveforms;
- ratio transients with steps of up to 10 ns between the edges;
- the latch search's strobe at 0.5 ns instead of 2 ns;
- pivtol = 1e-18 in the decks of the extracted array, where at -40 C the default made SPARSE order the matrix again at every factorisation (a drift deck took 16 s at ss_cold, 6 s after).

Tried and not taken:

- the latch search with steps of up to 100 ps: its trip points at 1.08 V moved by up to 0.4 mV towards zero (seed 9 at tt: -15.87 mV against -16.16 mV at 5 and 10 ps and -16.26 mV at 20 ps), so the 20 ps bound stays;
- KLU instead of SPARSE: a drift deck at tt took 3.7 s against 3.1 s, and one at ss_cold had not finished after 10 minutes and was stopped;
- vntol = 1e-6 and abstol = 1e-12 in the offset runs: 2 to 4 % fewer iterations;
- noopiter: about 100 fewer iterations of some 3,400 in an offset deck;
- pivtol = 1e-18 in the whole-macro function bench at ss_cold: 254 s against 257 s, so it stays out of the benches.

Result, each corner alone with three parallel runs on an otherwise idle machine, 2026-12-24:

| Corner | block_cpu_s | die_cpu_s | wall_s |
|---|---|---|---|
| tt | 222.5 | 3.7 | 81 |
| ss_cold | 233.3 | 3.7 | 83 |
| ff_hot | 222.5 | 3.8 | 80 |
| ff_hot_low | 228.5 | 3.8 | 82 |

Within the 5 CPU minutes at every corner when the model runs alone, and above the plan's 3. With two corners at once (six ngspice runs on the 8 cores), ss_cold took 346 s and ff_hot_low 323 s: the CPU time of a run grows with the load on the machine. In the clean-clone CI run of commit 9e272a8, with every bench running at once, the four corners took 256.3 to 267.8 s in their ngspice runs and 4.1 to 4.3 s for the dies, and 3 min 44 s to 3 min 49 s of wall time each.

## Outcome

Taken. The model stays within the 5 CPU minutes at every corner, also in CI, and misses the plan's 3 CPU minutes, which stays on the open list (key model_budget).

## What is left

The 40 offset runs are now about 60 % of the time, at about 1,700 iterations a run pair, and the plan asks for two runs a seed at 20 seeds and both conditions (DR26). The 40 latch searches are about a quarter.

## Attempt 3: fewer latch transients and one parse a seed (measured, not built)

The two cuts left that keep every run that the plan asks for (two offset runs a seed at 20 seeds and both conditions, DR26) were measured on the decks of the tt model run of the clean-clone CI run of commit 8630cdb, each alone on the idle machine (2026-12-24, user CPU time of `ngspice -b`):

| Deck | Whole deck | Reading the kit and netlist only |
|---|---|---|
| offset, seed 3, corner | 3.00 s (two transients) | 0.63 s |
| latch, seed 3, corner | 1.03 s (12 transients) | 0.24 s |
| drift, seed 3, corner | 5.74 s (two challenges) | 1.26 s |
| ratio, corner | 3.26 s | |

- The latch search takes 12 transients of about 0.065 s. A search that interpolates the latch's differential output while it still regenerates would need about 7. On seed 3 at tt the output 0.3 ns after the strobe is linear within about 1 mV of the trip point (-0.23 mV at 4.4 mV and +19.4 mV at 4.6 mV of input), but its zero lies at 4.40 mV against 4.44 mV for the decision at 3 ns, and it saturates 10 mV away, so the search would still start with bisection. The saving is at most 5 transients a deck, about 13 s a corner.
- The enrolment and the corner differ only in supply and temperature, so one deck a seed could run both and read the kit and netlist once. That saves at most 20 x 0.63 s in the offset runs, 20 x 0.24 s in the latch runs, 6 x 1.26 s in the drift runs and about 1.3 s in the ratio runs, about 27 s a corner. It would need the temperature changed inside one ngspice session, and the supply and each phase and drive source (ten PWL sources in a drift deck, from the other condition's phase timing) altered in place, since a parameter change with a reset would read the netlist again and draw new mismatch.

Both together would save at most about 40 s of the 222 to 233 s that a corner takes alone, so about 185 s alone and about 205 s under CI's load (the model took 243 to 250 s a corner in the clean-clone CI run of 8630cdb). Neither was built: the plan's 3 CPU minutes stay out of reach while the offset runs keep two transients a seed at 20 seeds and both conditions, which are about 120 s a corner on their own.

## Outcome after three attempts

The model stays within the 5 CPU minutes a corner at every corner, in CI too, and misses the plan's 3 CPU minutes; model_budget stays on the open list with the figures of the latest CI run.
