# Gulcap datasheet

Gulcap is a capacitor-mismatch physically unclonable function (PUF) macro on IHP SG13G2.
Two arrays of 64 unit cap_cmim capacitors are read at the same unit positions.
A challenge drives 8 units of each array from ground to VDD (C_G) and 8 from VDD to ground (C_V) while the other 48 float, which moves each top plate by (C_G - C_V) VDD / (C_G + C_V + C_P).
An auto-zeroed comparator of three preamplifier stages and a StrongARM latch takes the sign of the difference between the two top plates.
A sequencer repeats each challenge 15 times and counts the ones, so that enrolment can mark the stable bits.
Between uses the macro sleeps at leakage level, and every plate is then grounded.

## Intended use

The response bit is the sign of V+ - V-, which is a linear function of the challenge: each selected twin adds or subtracts its own fixed capacitance difference.
A few hundred open challenge-response pairs are therefore enough to learn the 64 weights of a die and predict its other responses.
We intend the macro for key derivation from enrolled challenges.
The SoC enrols a fixed set of challenges once, keeps the stable ones with its helper data, and reads only those challenges afterwards, so that no response leaves the chip.
The macro is not meant for open challenge-response authentication, where the challenges and responses are seen outside the chip.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, 1.08 to 1.32 V. VDDA and VDDD must be one supply, because the macro has no level shifters. |
| VCM | analog input | reset level of the top plates and clamps, 0.6 V from the SoC |
| CLK | input | 1 MHz clock |
| RST_N | input | asynchronous logic reset, active low |
| PD | input | power-down, synchronous to CLK, changed just after a rising edge |
| START | input | starts one challenge, sampled on the falling edge |
| ENROL | input | enrolment (1) or authentication (0), sampled with START |
| CHAL_G[63:0], CHAL_V[63:0] | input | units that start at ground and at VDD, exactly 8 each and none in both |
| READY | output | awake and idle |
| BUSY | output | a challenge is running |
| DONE | output | one-period result strobe |
| ERR | output | invalid challenge, held until the next START |
| COUNT[3:0] | output | ones out of 15 evaluations |
| BIT | output | response bit, a count of 8 or more |
| STABLE | output | enrolment only, a count of 1 or less, or 14 or more |

## Operation

The sequencer acts on the falling edge of CLK, where the analog auto-zero starts.
One evaluation takes one period.

| Phase | Time | Action |
|---|---|---|
| Auto-zero | CLK low | top plates reset to VCM, the clamps behind each preamplifier stage closed, C_G bottom plates at VSS and C_V bottom plates at VDDA |
| Release | from the rising edge | RST opens, then CL1, CL2 and CL3 one step apart, then SWAP rises (64 to 78 ns after the edge at ff_hot and ff_hot_low on the schematic, drift notes) |
| Amplify | after SWAP | the groups swap, and the step settles through the three stages |
| Strobe | about 100 ns after SWAP | STROBE fires the latch, and the SR latch holds DEC until the next strobe |

Each release error is stored by the clamp that is still closed behind it, so the top-plate reset charge and every clamp error but the last are cancelled with the preamplifier offsets.

### Wake-up

With PD high the bias, the preamplifier tails and the phase generator are off, and every plate is grounded.
PD is released just after a rising edge, and the bias starts at once.
The sequencer sees PD low at the next falling edge, and READY rises one period later.
When START is given with the release, the first auto-zero runs in that low phase and the first decision is strobed about 250 ns after the following rising edge, about 1.3 us after PD falls.

### Enrolment and authentication

START, ENROL and the challenge are sampled on a falling edge while no challenge runs.
BUSY rises on that edge, and the next 15 falling edges each count the decision of the period before them.
On the 15th, DONE rises for one period with COUNT, BIT and, in enrolment, STABLE, and BUSY falls.
A challenge therefore takes 15 us at 1 MHz.
The challenge bits must stay valid only at the sampling edge, since the sequencer holds its own copy.

Twin i of both arrays is driven from one set of wires, with EN[i] = PD or IDLE or G[i] or V[i] and D[i] = not PD and not IDLE and ((G[i] and SWAP) or (V[i] and not SWAP)), where IDLE is high whenever no challenge runs.
Every plate is parked at VSS between challenges, and the unselected units float from VSS.

### Special cases

- A challenge without exactly 8 bits in CHAL_G, 8 in CHAL_V and none in both raises ERR at the sampling edge, and nothing is driven.
- PD rising during a challenge aborts it without DONE, and every plate is grounded at once, even with CLK stopped.
- RST_N low clears the sequencer and holds it asleep until PD is sampled low.

## Timing

These are the budgets of the sequencer's timing constraints, which the OpenROAD flow meets at the slow and fast corners with a 5 % derate on every cell and net.

| Path | Budget |
|---|---|
| CLK | 1 MHz, 0.2 ns setup and 0.05 ns hold uncertainty |
| PD, START, ENROL, CHAL_G, CHAL_V, RST_N | change 0 to 100 ns after the rising edge, sampled on the falling edge |
| DEC | changes 100 to 400 ns after the rising edge, sampled on the falling edge |
| SWAP to D and D_N | at most 10 ns, because each ns is lost from the amplify window |
| Outputs | launched on the falling edge, valid 100 ns before the next rising edge |

In the flow run of the table below, D follows SWAP within 2.15 ns at the slow corner, derate included.

## Electrical characteristics

Every figure names the run that made it and says whether it comes from the model, the schematic or the extracted array.
"Extracted" means that the drawn arrays, reset cells, preamplifier stages and StrongARM are simulated from their extraction (capacitance only), while the bias, the phase generator and the SR latch stay schematic.
The CI figures are from `signoff run signoff/gulcap.toml` in the clean-clone CI run of 2026-12-24 (commit 2e03f3e), tabulated in the README's Results.

| Parameter | Conditions | Value | Limit | Source | Run |
|---|---|---|---|---|---|
| Inter-chip Hamming distance, unmasked 128-bit responses | every corner, 1,000 dies, 128 challenges | 48.98 to 49.99 % | 45 to 55 % | model | CI |
| Mean intra-chip Hamming distance over enrolled-stable bits | enrolment at 1.08 V, 27 C, authentication at each corner | 0.039 (tt), 0.016 (ss_cold), 0.054 (ff_hot), 0.453 % (ff_hot_low) | at most 2 % | model | CI |
| Stable share of challenges at enrolment, tt | 1,000 dies | 77.8 % | at least 35 % | model | CI |
| Stable share of challenges at enrolment, ss_cold | 1,000 dies | 79.2 % | at least 35 % | model | CI |
| Stable share of challenges at enrolment, ff_hot | 1,000 dies | 76.4 % | at least 35 % | model | CI |
| Stable share of challenges at enrolment, ff_hot_low | 1,000 dies | 76.4 % | at least 35 % | model | CI |
| Model step error over 32 challenges, share of max(10 % of dV, 0.2 mV) | tt, 2 samples | 0.028 and 0.020 | at most 1 | model against extracted array and cells | CI |
| Sign errors of the model where its margin exceeds 3 noise sigma | tt, 2 samples | 0 | 0 | model against extracted array and cells | CI |
| Residual comparator offset sigma after auto-zero | 30 fixed-seed samples, worst at ff_hot_low | 0.106 mV (tt 0.040, ss_cold 0.029, ff_hot 0.055) | at most 0.25 mV | extracted cells | CI |
| Systematic comparator offset, no mismatch | tt, ss_cold, ff_hot | 0.020, 0.011, 0.031 mV | within +-0.05 mV | extracted cells | CI |
| Systematic differential dV without mismatch | worst of 32 challenges at 1.32 V, worst at tt | 0.077 mV | at most 0.2 mV | extracted array and reset cells | CI |
| Wake-up from PD to the first valid decision | ss_cold (ss, 1.08 V, -40 C), 1 MHz | 1.22 us | at most 2 us | extracted | CI |
| Power | tt (1.2 V, 27 C), 1 MHz, analog only | 87.3 uW | at most 200 uW | extracted | CI |
| Analog power-down current | ff_hot (ff, 1.32 V, 105 C) | 1.47 uA | at most 2 uA | extracted | CI |
| Bias start after PD, within 2 % | worst at ss_cold | 113 ns | at most 800 ns | schematic | CI |
| Steps of a challenge run right after another, against the parked start | ff_hot_low, 2 samples | 0.021 mV | at most 0.1 mV | extracted | CI |
| Wrong or missing decisions and counts, whole macro | every corner, 2 samples each, known step at SWAP | 0 | 0 | extracted | CI |
| Noise estimate, input-referred | .noise plus the last clamp's kT/C, worst at ff_hot_low | 0.13 to 0.22 mV | budget 0.45 mV | schematic | noise notes, Results |
| Additive drift of TA - TB over a challenge | 20 samples, ff_hot and ff_hot_low | 0.015 and 0.030 mV sigma | budget 0.1 mV | extracted array | drift notes, Per-sample figures |
| Parasitic ratio r = C_P / (C_G + C_V) | read 95 ns after SWAP at 1.32 V | 3.82 (tt), 3.59 (ss_cold), 4.30 (ff_hot) | budget 1.8, missed | extracted array and reset cells | sysdv in CI |
| Unit capacitance C_u | tt, cap wcs, cap bcs | 2.17, 2.37, 1.97 fF | | schematic | crossing notes, Bias and array |
| TA to TB coupling | | 0.98 fF | budget 3 fF | extracted array | layout notes, Whole array |
| Array size | both arrays, drivers and dummy ring | 66.3 x 229.9 um | | layout | layout notes, Array |
| Sequencer routing violations | routing DRC, antenna, slew, capacitance and fanout | 0 | 0 | OpenROAD flow | flow bench |
| Sequencer worst setup slack | slow and fast, 5 % derate | 7.65 ns (slow), 8.96 ns (fast) | at least 0 | OpenROAD flow | flow bench |
| Sequencer worst hold slack | slow and fast, 5 % derate | 0.36 ns (slow), 0.12 ns (fast) | at least 0 | OpenROAD flow | flow bench |
| Sequencer size | 2,881 cells with fill excluded | 31,146 um2 of cells on a 331 x 331 um die | | OpenROAD flow | flow bench |

The flow bench figures are from `signoff sim signoff/gulcap.toml flow` of 2026-12-23 (flow/run.sh, 2 min 23 s of wall time on 2 cores), on the sources of this datasheet.
CI ran the same flow bench and gave the same three figures.

The crossings of the ranges (ss at 1.32 V, sf, fs and the passives against the transistors) were run once outside CI on the fenced array, 2026-12-24, and are recorded in the crossing notes.
Every row was met there. The first try lost one whole-macro run at ss, 1.32 V and -40 C to a time-step collapse before the strobe, which a second step guard in the bench removed (robustness notes); the circuit did not change.

The model rows come from the model's block runs at each corner in that CI run: unit sigma, r, offsets at enrolment and at the corner, drift and the noise estimate, each simulated on the same netlists, then 1,000 virtual dies on 128 challenges (model notes).
The model agrees with the transistors in sign on every judged challenge, and its step is within 3 % of the max(10 %, 0.2 mV) bound on every challenge of both samples, about 0.002 mV rms (agreement notes).
The first-stage gain (3.58 to 6.7 over the CI corners and the crossings, against a budget of 5) and r (3.6 to 4.3 against 1.8) miss their budgets, and each is listed in the project's open items.

The flow's own power report gives 32 uW for the sequencer at the slow corner and 48 uW at the fast one, with OpenSTA's default switching activity.
That is an estimate and not a measurement. The power row above does not include the sequencer, which runs as a cosimulated model.

## Curves

Residual offset after auto-zero at tt, 30 fixed-seed samples on the schematic comparator (`signoff sim signoff/gulcap.toml offset --corner tt --samples 30`, 2026-12-23), with a sigma of 0.0497 mV as in CI.
The red lines mark one sigma on each side of zero.

![Offset at tt](offset_tt.png)

Wake-up at ss_cold on the extracted array before the plate fences (`signoff sim signoff/gulcap.toml wake --corner ss_cold`, 2026-12-23, wake_us = 1.22, the same as in CI with the fences), from 1 to 7 us.
PD falls 2 ns after the rising edge at 1.5 us. The test input on TA alternates its sign (SIGN) from one evaluation to the next, and DEC follows it from the first strobe on.
Each lane is scaled to its own range.

![Wake-up at ss_cold](wake_ss_cold.png)

![Both arrays with their drivers and dummy ring](layout_array.png)

Intra-chip Hamming distance (%) and stable share (%) of the model at tt, ss_cold, ff_hot and ff_hot_low (FF 1.08), from the CI run of commit 80fd5cf; the run of commit 9e272a8 gave the same intra-chip HD to the printed digits and stable shares that round to the same tenth of a per cent.

![Model figures at each corner](model_corners.png)

The pictures of runs are drawn by doc/plots.py from the run folders, with `python3 doc/plots.py OFFSET_RUN_FOLDER WAKE_WAVEFORM [SPEC_VALUES_CSV]`, where the last is the values.csv that signoff leaves in its spec folder.

## Later release

A later release will share these arrays with a 10-bit SAR conversion mode.
The 64 units of a side then give the six most significant bits as a thermometer code, and a small LSB sub-DAC couples into TA and TB at the array's top edge, where both spines end.
That mode is not part of this release, which keeps the split A and B drive ports and never merges a unit with its twin.
