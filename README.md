# Gulcap

Gulcap is a hard physically unclonable function (PUF) macro for a wearable health-monitor chip on IHP SG13G2.
It derives device-unique response bits from the random mismatch between unit cap_cmim capacitors.
Two arrays of 64 units are read at the same unit positions. A challenge drives 8 units of each array from ground to VDD and 8 from VDD to ground while the other 48 float, and an auto-zeroed comparator takes the sign of the difference between the two top plates.
A SystemVerilog sequencer repeats each challenge 15 times and counts the ones, so that enrolment can mark the stable bits.
Between authentications the macro sleeps at leakage level.

Everything is built at transistor level on sg13_lv MOS, with the kit's cap_cmim and rppd devices.

## Block diagram

```
   CHAL_G, CHAL_V, START, ENROL, PD, CLK, RST_N        READY BUSY DONE ERR COUNT BIT STABLE
                      |                                               ^
        +-------------v-----------------------------------------------+--------+
        |                    gulcap_seq (SystemVerilog)                         |
        +---+----------------+-----------------+--------------^--------^------+
            | EN, EN_N       | D_N             | EVAL         | SWAP   | DEC
            v                v                 |              |        |
   +-----------------------------------+   +---v--------------+--+     |
   | gulcap_array                      |   | gulcap_phase        |     |
   | twin i: A_i on TA, B_i on TB,     |   | RST, CL1..CL3, SWAP,|     |
   | separate A and B drive ports,     |   | STROBE from CLK     |     |
   | dummy ring                        |   +---+-----------------+     |
   +--------+-----------------+--------+       |                       |
         TA |                 | TB             |                       |
 VCM --[gulcap_tgrst]  [gulcap_tgrst]-- VCM    |                       |
            |                 |                |                       |
   +--------v-----------------v----------------v--------------------+  |
   | gulcap_comp: pre1 -> C1 -> pre2 -> C2 -> pre3 -> C3 ->         |--+
   |              StrongARM latch -> SR latch (DEC)                 |
   |              gulcap_bias (constant-gm, start-up, PD)           |
   +----------------------------------------------------------------+
```

The analog top (spice/gulcap_core.spice) holds the arrays, both top-plate reset cells, the comparator and the phase generator.
The sequencer is the logic block beside it.

## Operation

One evaluation takes one period of the 1 MHz clock.
While CLK is low the macro auto-zeroes: the top plates are reset to VCM, the clamps behind each preamplifier stage are on, and the selected bottom plates sit in their start state (C_G at VSS, C_V at VDDA).
At the rising edge gulcap_phase opens RST, then CL1, CL2 and CL3 one step apart, then raises SWAP.
Each release error is stored by the clamp that is still closed behind it, so the top-plate reset charge and every clamp error but the last are cancelled with the preamplifier offsets.
This sequential output-offset storage is what sets the design apart.
SWAP exchanges the two groups, which moves each top plate by (C_G - C_V) VDD / (C_G + C_V + C_P), and STROBE fires the StrongARM latch about 100 ns later.
The SR latch holds DEC, which the sequencer counts at the next falling edge.

The sequencer drives twin i of both arrays from the same wires, with EN[i] = PD or IDLE or G[i] or V[i] and D[i] = not PD and not IDLE and ((G[i] and SWAP) or (V[i] and not SWAP)), where IDLE is high whenever no challenge runs.
Every plate is therefore parked at VSS between challenges, and no clock edge changes EN and D of one unit together.
Each unit's bottom plate is driven by an inverter on D_N and a transmission gate on EN and EN_N, all minimum-length devices on VDDA, and the sequencer supplies EN, EN_N and D_N, so the plate follows D while EN is high and floats while it is low.
While a plate floats, the inverter holds the gate's inner node at VSS, so the gate devices see no drain-source voltage and the plate stays at VSS at 105 C.
D stays low on unselected units, so their floating drivers never toggle.
The PD pin itself enters these equations beside its sampled copy, so power-down grounds every plate even when CLK has already stopped.
BIT is a count of 8 or more, and in enrolment STABLE marks a count of 1 or less, or 14 or more.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, 1.08 to 1.32 V. VDDA and VDDD must be one supply, because the macro has no level shifters. |
| VCM | analog input | reset level of the top plates and clamps, 0.6 V from the SoC |
| CLK | input | 1 MHz clock |
| RST_N | input | asynchronous logic reset, active low |
| PD | input | power-down. It must be synchronous to CLK and change just after a rising edge, so that a full low phase of auto-zero follows the bias start-up. |
| START, ENROL | input | start one challenge, enrol (1) or authenticate (0) |
| CHAL_G[63:0], CHAL_V[63:0] | input | units that start at ground and at VDD, exactly 8 each and none in both |
| READY | output | awake and idle, one period after PD is seen low |
| BUSY | output | a challenge is running |
| DONE | output | one-period result strobe |
| ERR | output | invalid challenge, held until the next START. Nothing is driven. |
| COUNT[3:0], BIT, STABLE | output | ones out of 15, response bit, enrolment stability |

VCM is 0.6 V because the first preamplifier's tail must keep its saturation margin at ss, 1.08 V and -40 C.

## Results

The table is signoff's specification table from `signoff run signoff/gulcap.toml` in a clean-clone run of .ci/run with an empty HOME on 2026-12-25 (commit b6e077f, 24 min 59 s of wall time and 177 CPU minutes on 8 cores), which ended SIGNOFF OPEN with only the holder slip, a planted fault that the model does not catch, open. Since that commit TA and TB carry the drawn core's routes in the model's and the whole-macro benches (core layout notes, Route loads in the macro's benches), which moved the model rows (intra-chip HD at ff_hot_low from 0.575 to 0.592 %) and wake, power and back-to-back in their last digits; every other row is as in the clean-clone runs of d192471, bbf27ba and ce7c029.
Every leaf is drawn: the array and its unit, both reset cells, the three preamplifier stages, the StrongARM, the SR latch, the bias and the phase generator. Every bench simulates their extraction (capacitance only), and the SPICE levels that join them carry the route loads of the drawn core (core layout notes), so signoff's status column says "met" with no schematic left in any bench.
The PUF rows come from the model, whose block runs are transistor simulations of the same netlists at each corner.
Every row is met. The model fault (M3 of gulcap_tgrst with its source on VSS, made alike in the schematic and the layout script) fails intra_hd at ff_hot_low with 10.39 %. The holder slip, planted against the same row, gives 0.95 % there and stays in signoff/pending as a listed miss; planted a second time, it fails the reset cell's own row with 546 to 773 mV. The layout fault of the StrongARM (STROBE fed up its edge) fails the systematic offset with 0.051 to 0.142 mV, the bias start-up slip (made alike in the bias's schematic and layout script) fails bias_start with no start in 1.4 us at tt, and the logic fault fails its row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Inter-chip Hamming distance of unmasked 128-bit responses (model) | at least 45, at most 55 | 48.528 | % | ff_hot_low | 48.528 | 49.987 | met |
| Mean intra-chip Hamming distance over enrolled-stable bits (model) | at most 2 | 0.59192 | % | ff_hot_low | 0.024425 | 0.59192 | met |
| Mean intra-chip Hamming distance, stretch (model) | at most 1 | 0.59192 | % | ff_hot_low | 0.024425 | 0.59192 | met (stretch) |
| Challenges stable at enrolment (model) | at least 35 | 71.795 | % | ff_hot_low | 71.795 | 75.466 | met |
| Model dV error over 32 challenges, as a share of max(10 % of dV, 0.2 mV) (model vs transistors) | at most 1 | 0.027137 |  | tt sample 1 | 0.021488 | 0.027137 | met |
| Challenges whose model sign differs from the transistors' decision where the model margin exceeds 3 noise sigma | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| Residual comparator offset sigma after auto-zero (transistors, fixed-seed mismatch) | at most 0.25 | 0.10122 | mV | ff_hot_low, sigma of 30 samples | 0.027246 | 0.10122 | met |
| Systematic differential dV of the arrays without mismatch, worst of 32 challenges at 1.32 V (transistors, extracted arrays) | at most 0.2 | 0.0764 | mV | tt vdd=1.32 | 0.0686 | 0.0764 | met |
| Wake-up from power-down to the first valid decision, 1 MHz clock (transistors) | at most 2 | 1.2303 | us | ss_cold | 1.2303 | 1.2303 | met |
| Power at 1.2 V, 27 C and a 1 MHz clock (transistors) | at most 200 | 86.443 | uW | tt | 86.443 | 86.443 | met |
| Analog power-down current (transistors) | at most 2 | 1.4641 | uA | ff_hot | 1.4641 | 1.4641 | met |
| Whole macro at the typical corner: wrong or missing decisions and counts (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| Whole macro at every corner: wrong or missing decisions and counts (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| Bias settles within 2 % of its final current after power-down is released (transistors) | at most 800 | 139.82 | ns | ss_cold | 49.094 | 139.82 | met |
| Bias current after a slow supply ramp, error against its settled value (transistors) | at most 2 | 0.00015823 | % | ff_hot_low | 1.2138e-14 | 0.00015823 | met |
| Sequencer self-checking bench failures (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer's OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 7.65 | ns | tt | 7.65 | 7.65 | met |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.12 | ns | tt | 0.12 | 0.12 | met |
| Top-plate steps of a challenge run right after another, against the same challenge run from the parked state, worst evaluation (transistors, extracted arrays and reset cells) | at most 0.1 | 0.02 | mV | ff_hot_low sample 2 | 0.0151 | 0.02 | met |
| Systematic residual comparator offset after auto-zero, without mismatch (transistors, extracted preamplifiers and latch) | at least -0.05, at most 0.05 | 0.026843 | mV | ff_hot | 0.011251 | 0.026843 | met |
| Distance of gulcap_tgrst's T-switch middle node from VCM while the plate floats, worst over a 1 us window (extracted cell alone on a plate load) | at most 2 | 0.021831 | mV | ff_hot sample 2 | 9.0932e-06 | 0.021831 | met |
| Mean intra-chip Hamming distance over enrolled-stable bits at the hot, low-supply corner (model) | at most 2 | 0.59192 | % | ff_hot_low | 0.59192 | 0.59192 | met |

The model gives inter-chip HD 49.93, 49.99, 49.75 and 48.53 %, intra-chip HD 0.048, 0.024, 0.062 and 0.592 %, and a stable share of 73.5, 75.5, 71.8 and 71.8 % at tt, ss_cold, ff_hot and ff_hot_low. Its units carry the drawn unit's charge (2.49 fF at tt) with the MIM's mismatch alone (model notes, The drawn unit), and its ratio runs now carry TA's and TB's routes as the drawn core's extraction gives them, so its r at tt is 4.02 on TA, against 4.02 from core_r on the extracted core and 3.82 without the routes; this moved intra-chip HD at ff_hot_low from 0.575 % (CI run of ce7c029) to 0.592 % and the stable share there from 72.8 % to 71.8 % (model notes, The core's top-plate routes).
The offset row's sigma is 0.039 mV at tt, 0.027 mV at ss_cold, 0.056 mV at ff_hot and 0.101 mV at ff_hot_low, each over 30 fixed-seed samples, read from the stage outputs at a zero and a known input with the latch's own trip point taken in place.
Without mismatch the comparator's systematic offset is 0.019, 0.011 and 0.027 mV at tt, ss_cold and ff_hot (sys_offset), mostly the drawn StrongARM's own trip point of 2.1 to 2.5 mV over the chain's gain.
sysdv, on the arrays with the reset cells and the first stage but not the core's routes, reads r = 3.82, 3.58 and 4.30 at tt, ss_cold and ff_hot at 1.32 V, with C_u = 2.49 fF and C_b = 1.34 fF at tt on the drawn spare unit.
Every function run adds a known step of about 5.6 mV at SWAP in a fixed sign pattern, and all 8 runs judged all 15 evaluations with no error.
The agreement bench gives dv_err_ratio 0.027 and 0.021 in its two samples.

In the same CI run every other configuration ended SIGNOFF PASS, each with zero DRC errors and an LVS match:

| Configuration | Row on the extracted cell | Figure | Limit |
|---|---|---|---|
| gulcap_core | sys_dv, the 32 sysdv challenges at 1.32 V in eight runs of four, tt, ss_cold, ff_hot | 0.027 to 0.132 mV | at most 0.2 mV |
| gulcap_core | core_r, r of the worse plate from the first challenge's G units alone at 1.32 V, tt, ss_cold, ff_hot | 4.02, 3.77, 4.52 (TB 3.97, 3.72, 4.47) | printed; the plan's budget is 1.8 |
| gulcap_core | sys_offset without mismatch, tt, ss_cold, ff_hot, ff_hot_low | 0.025 to 0.044 mV (0.044 at ff_hot_low) | within 0.05 mV either way |
| gulcap_core | sys_offset_enrol without mismatch at the enrolment condition, tt at 1.08 V | 0.029 mV | within 0.05 mV either way |
| gulcap_array | sys_dv at 1.32 V, with both reset cells and the first stage, tt, ss_cold, ff_hot | 0.069 to 0.076 mV | at most 0.2 mV |
| gulcap_tgrst | tgrst_mid_hold, four corners, two samples | at most 0.022 mV | at most 2 mV |
| gulcap_pre | pre_gain at ff_hot_low | 3.81 | at least 3.42 |
| gulcap_pre | pre_tau, step to 63.2 % of the settled output, four corners | 0.89 to 1.15 ns | at most 2 ns |
| gulcap_pre | pre_residual at ff_hot_low, sigma of 10 samples | 0.0046 mV | at most 1 mV |
| gulcap_strongarm | latch_offset at tt, sigma of 20 samples | 6.85 mV | at most 10 mV |
| gulcap_bias | bias_cell_start, four corners, VBN loaded with the core's route | 37 to 90 ns | at most 800 ns |
| gulcap_srlatch | srlatch_hold and srlatch_lost at ff_hot, a set and a reset held 1.1 us each | 0.014 mV, 0 lost | at most 66 mV, 0 |
| gulcap_phase | phase_order and phase_strobe_delay at ss_cold, two samples | 0 errors, 125.3 to 127.5 ns | 0, 50 to 220 ns |

The core's layout fault (CL3's shield strip under TA left out) failed its sys_offset at all four corners with 0.083 to 0.098 mV, and the array's guard fault and the bias's start-up slip failed their own configurations' rows.
The core is 199.0 x 495.9 um (datasheet, Analog core outline).

The run took 24 min 59 s of wall time and 177 CPU minutes (user and system time of .ci/run, 708 % of one core), and none of its 241 simulations took 5 minutes of wall time; the longest were the function runs (225 to 251 s) and the model (216 to 221 s a corner), from the run folders' file times. The test target runs the configurations in two streams side by side whose ngspice runs add up to the 8 cores: the macro with 5 jobs and 2 ngspice runs a model corner, and the leaves, the core and the array one after another with 3 jobs. Each configuration's log in build/test/ is headed by its own wall and CPU time: the macro took 1,387 s and 115 CPU minutes, the core 1,275 s and 55 CPU minutes, the array 103 s and 4.3 CPU minutes, and each other leaf 12 to 19 s (CI time attempts, attempt 8).
A clean-clone run of 3e9be2b, whose benches and netlists are those of b6e077f, gave the same tables in 26 min 34 s and 192 CPU minutes, with no simulation over 5 minutes but its longest function run at 288 s, 12 s short of it, and the model's ngspice runs at 310 to 323 s of CPU time a corner (CI time attempts, attempt 8; open list, ci_budget and model_budget).
The clean-clone runs of bbf27ba, which first ran the two streams, and of ce7c029, which added the core's rows at ff_hot_low, at enrolment and for r, took 23 min 0 s and 23 min 54 s with 165 and 172 CPU minutes and no simulation over 5 minutes. Before them, with every configuration started at once, the run of d192471 took 22 min 43 s and 169 CPU minutes, and 15 of its 239 simulations passed 5 minutes while about 27 ngspice runs shared the 8 cores in its first minutes.
Earlier clean-clone runs are recorded in the CI time attempts.

## Budgets

We hold each block to the plan's budgets at the worst corner. Budgets are the plan's, not rows of the specification, and the ones that are missed are listed in signoff/pending. Figures come from the extracted array unless the line says otherwise.

| Budget | Plan | Measured | Run |
|---|---|---|---|
| Unit capacitance C_u | 2.17 fF | 2.49 fF (tt), 2.69 fF (ss_cold, cap wcs), 2.28 fF (ff_hot, cap bcs) on the drawn unit, of which about 0.3 fF is the comb finger over its plate; the bare MIM is 2.17 fF at tt | sysdv's spare unit in CI, commit d192471 |
| Bottom-plate node C_b | at most 1.5 fF | about 2.05 fF with the plate fences, **missed** | extraction of the array (layout notes) |
| TA to TB coupling | at most 3 fF | 0.98 fF | extraction of the array |
| Parasitic ratio r, read 95 ns after SWAP | at most 1.8 | 3.82 (tt), 3.58 (ss_cold), 4.30 (ff_hot) with the plate fences and the drawn reset cells and first stage, 3.12 at tt before the fences, **missed**; on the drawn core with its routes 4.02, 3.77 and 4.52 (TA, core_r) | sysdv in CI, commit d192471; core_r in CI, commit ce7c029 |
| Signal sigma at 1.08 V | at least 1.2 mV | 0.59, 0.63, 0.54 and 0.54 mV at tt, ss_cold, ff_hot and ff_hot_low, **missed**, computed as sqrt(2) VDD sigma_m C_m / (4 C_d (1 + r)) from the MIM's mismatch (sigma_m 0.890 %) and mean C_m (2.168, 2.366, 1.970 and 1.970 fF), the drawn unit's C_d (2.488, 2.667, 2.298 and 2.289 fF) and the model's r on TA at the corner with the core's routes (4.02, 3.79, 4.42 and 4.44) | the model's block runs on the extracted unit and array in CI, commits 9a2b5bc and d192471 (C_m, C_d) and b6e077f (r), and all of them again in 33d4dcf |
| First-stage gain | at least 5 | 3.57 to 5.82 over the CI corners and 30 samples on the drawn stage (3.57 to 3.82 at ff_hot_low, 4.15 to 4.41 at ff_hot, 4.51 to 5.08 at tt, 4.74 to 5.82 at ss_cold), 4.6 to 6.7 at the other crossings on the schematic stage, **missed** at ff and at sf, fs | offset in CI, commit d192471 (extracted stage); crossing notes |
| Residual offset sigma | 0.12 mV target | 0.101 mV at ff_hot_low | offset in CI, commit d192471 (every leaf extracted) |
| Latch offset sigma | at most 10 mV | 6.85 mV at tt over 20 seeds on the latch alone, 5.17 to 6.00 mV from the in-place trip points of 30 samples a corner | latch_offset and offset in CI, commit d192471 (extracted latch) |
| Stage time constant | at most 2 ns | 0.89 (ff_hot) to 1.15 ns (ss_cold) without mismatch, from an input step to 63.2 % of the settled output; 0.82 to 1.21 ns over 10 samples a corner outside CI | pre_tau in CI, commit d192471 (extracted stage); leaf layout notes, Time constant |
| Clamp release error of a stage | at most 5 mV at the latch input | 0.0046 mV input-referred, sigma of 10 samples at ff_hot_low | pre_residual in CI (extracted stage) |
| Additive drift of TA - TB over a challenge | at most 0.1 mV sigma | 0.015 / 0.030 mV on the extracted array with the plate fences (ff_hot / ff_hot_low, 20 samples), 0.22 / 0.18 mV before them | drift bench (drift notes) |
| Noise estimate (.noise plus the kT/C left after the release sequence) | at most 0.45 mV | 0.13 to 0.22 mV, an estimate | make noise (schematic) |
| Bias settling after PD | within 0.8 us | 49 to 140 ns on the drawn bias in the macro, 37 to 90 ns on the bias alone | bias and bias_cell_start in CI, commit d192471 |
| Wake-up to the first good decision | about 1.3 us | 1.23 us (ss_cold) | wake in CI, commit d192471 |
| Power at tt | about 90 uW | 86.4 uW | power in CI, commit d192471 |
| Power-down current at ff_hot | under 2 uA | 1.46 uA | pdcur in CI, commit d192471 |
| CI on 8 cores | about 145 CPU minutes and 20 min, function runs of at most 3 min, offset runs of at most 15 s; the specification's 30 min and 5 min a run | 24 min 59 s of wall time and 177 CPU minutes, function runs of 225 to 251 s, offset runs of 14 to 23 s, no run over 5 minutes; 26 min 34 s, 192 CPU minutes and the longest function run at 288 s in a run of the same work (3e9be2b); the plan's budget **missed**, the specification's aims met; not measured on a slower machine | .ci/run, commits b6e077f and 3e9be2b |
| Model bench a corner | 3 CPU minutes (at most 5) | 271 to 277 s of CPU time in its ngspice runs in the CI run of b6e077f and 310 to 323 s in that of 3e9be2b (255 s alone at tt), above 3 minutes and in one run above 5, **missed** after three attempts | model in CI; model notes |

The runs made once outside CI are recorded in doc/: the drift run, the noise estimate, the crossings and the robustness stress runs.

## Use

The project needs the IHP SG13G2 kit under PDK_ROOT, xschem, Magic, Netgen and KLayout, ngspice with d_cosim and OSDI, Verilator (ngspice's vlnggen verilates the sequencer for d_cosim), OpenVAF (the benches' strobe step guard), Icarus Verilog (the logic bench), Yosys, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under FLOW_HOME (the sequencer's flow), Python 3 with pytest and numpy, and `signoff`, the project's tested sign-off command.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make run        # the whole macro wakes and enrols one challenge at tt, and prints COUNT, BIT and STABLE
make flow       # the sequencer through the kit's OpenROAD flow, with its violations and worst slacks
make test       # the project's own tests, then signoff run on every configuration in signoff/ in two streams that share the 8 cores, each log in build/test/ with its wall and CPU time
make drift      # outside CI: leakage drift of the floating plates at ff_hot and ff_hot_low, 20 samples
make crossings  # outside CI: each block's shortest bench at the crossings of the ranges
make noise      # outside CI: the comparator's noise estimate at the four corners
```

CI runs .ci/run, which installs the Python packages, builds everything from source and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (gulcap_unit, gulcap_tgrst, gulcap_pre, gulcap_strongarm, gulcap_srlatch, gulcap_bias, gulcap_phase) |
| layout/ | the array's placement file and Magic script (gulcap_array.tcl), the unit cell they share with gulcap_unit.tcl (unit.tcl), the Magic scripts of the other leaves (gulcap_tgrst, gulcap_pre, gulcap_strongarm, gulcap_srlatch, gulcap_bias, gulcap_phase), the core's assembly script (gulcap_core.tcl), the drawing helpers they share (draw.tcl), the writers of the array's and the core's LVS schematics (gulcap_array.py, gulcap_core_lvs.py), the writer of the datasheet's core pin table from the LEF (lef_table.py) and the plot script of the layout pictures |
| spice/ | gulcap_array (written by layout/gulcap_array.py from layout/twin_placement.txt), gulcap_comp, gulcap_core |
| rtl/ | gulcap_seq.sv |
| bench/ | ngspice testbenches, the macro harness with the verilated sequencer in d_cosim and the challenge of each cosimulated bench, the strobe step guard (Verilog-A), the agreement bench, the drive generators, the card-length check and the configurations of the runs made outside CI |
| model/ | the PUF model: the top-plate step equation, the block runs at each corner, the virtual dies and the Hamming-distance code |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and the reader of its reports |
| tests/ | the sequencer's self-checking testbench, the tests of the benches' measurements, the model and the flow reader, the planted faults and the project's own cases |
| signoff/ | the macro's configuration, the configurations of the drawn core, array, reset cell, preamplifier stage, StrongARM latch, SR latch, bias and phase generator, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures, attempt records, the notes of the model, agreement, array layout, leaf layouts, core layout, drift, noise, crossing and robustness runs, the layout pictures and the plot script of the datasheet's pictures |
