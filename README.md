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

The table is signoff's specification table from `signoff run signoff/gulcap.toml` in a clean-clone run of .ci/run on 2026-12-24 (commit 722fd39, 19 min 18 s of wall time and 141 CPU minutes on 8 cores), which ended SIGNOFF OPEN with only the holder slip, a planted fault that the model does not catch, open.
The array is drawn with the plate fences, and every bench that holds it simulates its extraction (capacitance only), while the comparator, reset cells, bias and phase generator stay schematic, which signoff's status column calls "on the schematic".
The PUF rows come from the model, whose block runs are transistor simulations of the same netlists at each corner.
Every row is met. The model fault, planted on a copy (M3 of gulcap_tgrst with its source on VSS), fails the last row, intra_hd at ff_hot_low. The holder slip, planted before it against the same row, does not fail it and stays in signoff/pending as a listed miss with its reason; planted a second time, it fails the reset cell's own row (the last but one), as do the bias, layout and logic faults their rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Inter-chip Hamming distance of unmasked 128-bit responses (model) | at least 45, at most 55 | 49.947 | % | ff_hot_low | 49.947 | 50.018 | met on the schematic |
| Mean intra-chip Hamming distance over enrolled-stable bits (model) | at most 2 | 0.36614 | % | ff_hot_low | 0.021197 | 0.36614 | met on the schematic |
| Mean intra-chip Hamming distance, stretch (model) | at most 1 | 0.36614 | % | ff_hot_low | 0.021197 | 0.36614 | met on the schematic (stretch) |
| Challenges stable at enrolment (model) | at least 35 | 74.986 | % | ff_hot | 74.986 | 78.141 | met on the schematic |
| Model dV error over 32 challenges, as a share of max(10 % of dV, 0.2 mV) (model vs transistors) | at most 1 | 0.028786 |  | tt sample 1 | 0.021093 | 0.028786 | met on the schematic |
| Challenges whose model sign differs from the transistors' decision where the model margin exceeds 3 noise sigma | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Residual comparator offset sigma after auto-zero (transistors, fixed-seed mismatch) | at most 0.25 | 0.13672 | mV | ff_hot_low, sigma of 30 samples | 0.034662 | 0.13672 | met on the schematic |
| Systematic differential dV of the arrays without mismatch, worst of 32 challenges at 1.32 V (transistors, extracted arrays) | at most 0.2 | 0.0722 | mV | tt vdd=1.32 | 0.0663 | 0.0722 | met on the schematic |
| Wake-up from power-down to the first valid decision, 1 MHz clock (transistors) | at most 2 | 1.2185 | us | ss_cold | 1.2185 | 1.2185 | met on the schematic |
| Power at 1.2 V, 27 C and a 1 MHz clock (transistors) | at most 200 | 88.093 | uW | tt | 88.093 | 88.093 | met on the schematic |
| Analog power-down current (transistors) | at most 2 | 1.4777 | uA | ff_hot | 1.4777 | 1.4777 | met on the schematic |
| Whole macro at the typical corner: wrong or missing decisions and counts (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Whole macro at every corner: wrong or missing decisions and counts (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Bias settles within 2 % of its final current after power-down is released (transistors) | at most 800 | 112.92 | ns | ss_cold | 39.783 | 112.92 | met on the schematic |
| Bias current after a slow supply ramp, error against its settled value (transistors) | at most 2 | 0.00020532 | % | ss_cold | 3.4927e-05 | 0.00020532 | met on the schematic |
| Sequencer self-checking bench failures (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer's OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 7.65 | ns | tt | 7.65 | 7.65 | met |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.12 | ns | tt | 0.12 | 0.12 | met |
| Top-plate steps of a challenge run right after another, against the same challenge run from the parked state, worst evaluation (transistors, arrays with both reset cells) | at most 0.1 | 0.0407 | mV | ff_hot_low sample 2 | 0.0161 | 0.0407 | met on the schematic |
| Distance of gulcap_tgrst's T-switch middle node from VCM while the plate floats, worst over a 1 us window (transistors, the cell alone on a plate load) | at most 2 | 0.026144 | mV | ff_hot sample 2 | 8.5966e-06 | 0.026144 | met on the schematic |
| Mean intra-chip Hamming distance over enrolled-stable bits at the hot, low-supply corner (model) | at most 2 | 0.36614 | % | ff_hot_low | 0.36614 | 0.36614 | met on the schematic |

The model gives inter-chip HD 50.01, 50.02, 50.01 and 49.95 %, intra-chip HD 0.039, 0.021, 0.054 and 0.366 %, and a stable share of 76.6, 78.1, 75.0 and 75.0 % at tt, ss_cold, ff_hot and ff_hot_low.
The offset row's sigma is 0.050 mV at tt, 0.035 mV at ss_cold, 0.074 mV at ff_hot and 0.137 mV at ff_hot_low, each over 30 fixed-seed samples (schematic comparator).
The agreement bench gives dv_err_ratio 0.029 and 0.021 in its two samples, with the model's step within about 0.002 mV rms of the extracted array's (agreement notes).
Every function run at every corner (two samples each) had no wrong or missing decision.
In the same CI run the drawn array's own configuration, signoff/gulcap_array.toml, ended SIGNOFF PASS: zero DRC errors, an LVS match, sys_dv met on the extracted array alone at tt, ss_cold and ff_hot, and the guard fault caught.
Every one of the run's 178 simulations took under 5 minutes of wall time (run folders' file times); the longest were the array's own sysdv run at ss_cold and 1.32 V (4 min 3 s), the agreement bench (3 min 43 s and 3 min 40 s, one a sample) and the model at each corner (3 min 35 s to 3 min 37 s, 245 to 253 s of CPU time in its ngspice runs and about 4 s for the dies). The faults check took 96 s. On the model fault's patched copy the model gave intra_hd 4.58 % at ff_hot_low (0.366 % without the fault), with the offset sigma at the corner at 0.243 mV and the drift sigma at 0.129 mV (0.173 and 0.015 mV without it), because the grounded series device leaks from each plate at 105 C (model notes, Model fault). On the holder slip's copy the model gave 0.40 %, and the reset cell's row read 554 to 838 mV at the four CI corners.
The clean-clone run of commit d6ce6ab, after the function bench began to fail a run with no judged step, gave the same table in 21 min 38 s (159 CPU minutes), with all 15 evaluations judged in each of its 8 function runs and the model fault caught again at 4.58 %; its longest run was the array's sysdv at ss_cold and 1.32 V (4 min 55 s), and the model took 279 to 288 s of CPU time in its ngspice runs a corner.
The clean-clone runs of commits 8630cdb and 024babd, before the model fault, gave the same table to the printed digits in 19 min 9 s and 20 min 36 s (135 and 146 CPU minutes).
The clean-clone runs of commits 9e272a8 and 24117ae, before the reset cell's row, gave the same table to the printed digits in 19 min 59 s and 17 min 54 s (141 and 127 CPU minutes), with their longest runs at 4 min 15 s and 3 min 58 s. The runs before them (commits 2a99742, 462fa47 and 85b4932, 24 min 52 s, 25 min 20 s and 23 min 11 s) gave the same figures to the printed digits except agree_dv (0.032 and 0.024 in the first, with the deck's earlier reltol of 1e-4), the power (within 0.01 uW) and the model's intra_hd at ff_hot_low (0.36616 against 0.36614 %, after the model's runs were cut down; model notes, Run time). In the runs of commits 462fa47 and 85b4932 the model took 4 min 53 s to 6 min 28 s a corner, and in the first of them the function bench at ff_hot took up to 5 min 11 s (CI time attempts).
The whole macro also ran without error at the five crossings of the crossing notes, on the fenced array, after the collapse that the first crossing run found was removed (robustness notes).

## Budgets

We hold each block to the plan's budgets at the worst corner. Budgets are the plan's, not rows of the specification, and the ones that are missed are listed in signoff/pending. Figures come from the extracted array unless the line says otherwise.

| Budget | Plan | Measured | Run |
|---|---|---|---|
| Unit capacitance C_u | 2.17 fF | 2.17 fF (tt), 2.37 fF (cap wcs), 1.97 fF (cap bcs) | sysdv's spare unit (schematic) |
| Bottom-plate node C_b | at most 1.5 fF | about 2.05 fF with the plate fences, **missed** | extraction of the array (layout notes) |
| TA to TB coupling | at most 3 fF | 0.98 fF | extraction of the array |
| Parasitic ratio r, read 95 ns after SWAP | at most 1.8 | 3.79 (tt), 3.56 (ss_cold), 4.27 (ff_hot) with the plate fences, 3.12 at tt before them, **missed** | sysdv in CI |
| Signal sigma at 1.08 V | at least 1.2 mV | about 0.65 to 0.71 mV, from r, **missed** | sysdv in CI |
| First-stage gain | at least 5 | 3.58 to 5.82 over the CI corners (lowest at ff_hot_low), 4.6 to 6.7 at the other crossings, **missed** at ff and at sf, fs | offset in CI (schematic); crossing notes |
| Residual offset sigma | 0.12 mV target | 0.137 mV at ff_hot_low, **missed** | offset in CI (schematic) |
| Latch offset sigma | at most 10 mV | 6.6 to 9.2 mV, and 10.3 mV at the ff_hot_low corner, **missed** (20 seeds a condition) | the model's latch searches in CI (schematic), commit 722fd39, read from their run folders |
| Stage time constant, last clamp's injection mismatch | at most 2 ns, at most 5 mV at the latch input | not measured | none |
| Additive drift of TA - TB over a challenge | at most 0.1 mV sigma | 0.015 / 0.030 mV on the extracted array with the plate fences (ff_hot / ff_hot_low, 20 samples), 0.22 / 0.18 mV before them | drift bench (drift notes) |
| Noise estimate (.noise plus the kT/C left after the release sequence) | at most 0.45 mV | 0.13 to 0.22 mV, an estimate | make noise (schematic) |
| Bias settling after PD | within 0.8 us | 40 to 113 ns | bias |
| Wake-up to the first good decision | about 1.3 us | 1.22 us (ss_cold) | wake |
| Power at tt | about 90 uW | 88.1 uW | power |
| Power-down current at ff_hot | under 2 uA | 1.48 uA | pdcur |
| CI on 8 cores | about 30 min, no run over 5 min | 19 min 18 s and 21 min 38 s of wall time (141 and 159 CPU minutes); the longest run took 4 min 3 s and 4 min 55 s (the array's sysdv at ss_cold, 1.32 V) | .ci/run, commits 722fd39 and d6ce6ab |
| Model bench a corner | 3 CPU minutes (at most 5) | 249 to 257 s and 286 to 294 s of CPU time in the CI runs of 722fd39 and d6ce6ab, dies included, 226 to 237 s alone, **missed** against the plan's 3 minutes after three attempts | model in CI; model notes |

The runs made once outside CI are recorded in doc/: the drift run, the noise estimate, the crossings and the robustness stress runs.

## Use

The project needs the IHP SG13G2 kit under PDK_ROOT, xschem, Magic, Netgen and KLayout, ngspice with d_cosim and OSDI, Verilator (ngspice's vlnggen verilates the sequencer for d_cosim), OpenVAF (the benches' strobe step guard), Icarus Verilog (the logic bench), Yosys, OpenROAD and OpenROAD-flow-scripts with the ihp-sg13g2 platform under FLOW_HOME (the sequencer's flow), Python 3 with pytest and numpy, and `signoff`, the project's tested sign-off command.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make run        # the whole macro wakes and enrols one challenge at tt, and prints COUNT, BIT and STABLE
make flow       # the sequencer through the kit's OpenROAD flow, with its violations and worst slacks
make test       # the project's own tests, then signoff run on every configuration in signoff/, all at once, each log in build/test/
make drift      # outside CI: leakage drift of the floating plates at ff_hot and ff_hot_low, 20 samples
make crossings  # outside CI: each block's shortest bench at the crossings of the ranges
make noise      # outside CI: the comparator's noise estimate at the four corners
```

CI runs .ci/run, which installs the Python packages, builds everything from source and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (gulcap_unit, gulcap_tgrst, gulcap_pre, gulcap_strongarm, gulcap_srlatch, gulcap_bias, gulcap_phase) |
| layout/ | the array's placement file and Magic script (gulcap_array.tcl), the Magic scripts of the drawn leaves (gulcap_tgrst.tcl, gulcap_pre.tcl, gulcap_strongarm.tcl), the drawing helpers they share (draw.tcl), the writer of the array's netlist and LVS schematic (gulcap_array.py) and the plot script of the layout pictures |
| spice/ | gulcap_array (written by layout/gulcap_array.py from layout/twin_placement.txt), gulcap_comp, gulcap_core |
| rtl/ | gulcap_seq.sv |
| bench/ | ngspice testbenches, the macro harness with the verilated sequencer in d_cosim and the challenge of each cosimulated bench, the strobe step guard (Verilog-A), the agreement bench, the drive generators, the card-length check and the configurations of the runs made outside CI |
| model/ | the PUF model: the top-plate step equation, the block runs at each corner, the virtual dies and the Hamming-distance code |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and the reader of its reports |
| tests/ | the sequencer's self-checking testbench, the tests of the benches' measurements, the model and the flow reader, the planted faults and the project's own cases |
| signoff/ | the macro's configuration, the configurations of the drawn array, reset cell, preamplifier stage and StrongARM latch, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures, attempt records, the notes of the model, agreement, array layout, leaf layouts, drift, noise, crossing and robustness runs, the layout pictures and the plot script of the datasheet's pictures |
