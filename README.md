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

The table is signoff's specification table from `signoff run signoff/gulcap.toml` in the CI run of 2026-12-23 on a clean clone. Every transistor figure comes from the schematic netlists with estimated wire loads, since no layout is extracted yet. The model, agreement and flow rows are not built, and every row that is not met is listed in signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Inter-chip Hamming distance of unmasked 128-bit responses (model) | at least 45, at most 55 |  | % |  |  |  | not measured |
| Mean intra-chip Hamming distance over enrolled-stable bits (model) | at most 2 |  | % |  |  |  | not measured |
| Mean intra-chip Hamming distance, stretch (model) | at most 1 |  | % |  |  |  | not measured (stretch) |
| Challenges stable at enrolment (model) | at least 35 |  | % |  |  |  | not measured |
| Model dV error over 32 challenges, as a share of max(10 % of dV, 0.2 mV) (model vs transistors) | at most 1 |  |  |  |  |  | not measured |
| Challenges whose model sign differs from the transistors' decision where the model margin exceeds 3 noise sigma | at most 0 |  |  |  |  |  | not measured |
| Residual comparator offset sigma after auto-zero (transistors, fixed-seed mismatch) | at most 0.25 | 0.13515 | mV | ff_hot_low, sigma of 30 samples | 0.034484 | 0.13515 | met on the schematic |
| Systematic differential dV of the arrays without mismatch, worst of 32 challenges at 1.32 V (transistors, extracted arrays) | at most 0.2 | 0 | mV | tt vdd=1.32 | 0 | 0 | met on the schematic |
| Wake-up from power-down to the first valid decision, 1 MHz clock (transistors) | at most 2 | 1.2186 | us | ss_cold | 1.2186 | 1.2186 | met on the schematic |
| Power at 1.2 V, 27 C and a 1 MHz clock (transistors) | at most 200 | 88.047 | uW | tt | 88.047 | 88.047 | met on the schematic |
| Analog power-down current (transistors) | at most 2 | 1.428 | uA | ff_hot | 1.428 | 1.428 | met on the schematic |
| Whole macro at the typical corner: wrong or missing decisions and counts (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Whole macro at every corner: wrong or missing decisions and counts (transistors) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Bias settles within 2 % of its final current after power-down is released (transistors) | at most 800 | 112.92 | ns | ss_cold | 39.783 | 112.92 | met on the schematic |
| Bias current after a slow supply ramp, error against its settled value (transistors) | at most 2 | 0.00020532 | % | ss_cold | 3.4927e-05 | 0.00020532 | met on the schematic |
| Sequencer self-checking bench failures (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer's OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |

The offset row's sigma is 0.049 mV at tt, 0.034 mV at ss_cold, 0.073 mV at ff_hot and 0.135 mV at ff_hot_low, each over 30 fixed-seed samples (schematic).

## Budgets

We hold each block to the plan's budgets at the worst corner. The figures below are schematic figures from the benches of the same CI run (sysdv at 1.32 V without mismatch at every corner, so its ff_hot_low run repeats ff_hot, and offset over 30 fixed-seed mismatch samples at each corner). Budgets are the plan's, not rows of the specification, and the ones that are missed are listed in signoff/pending.

| Budget | Plan | Measured | Bench |
|---|---|---|---|
| Unit capacitance C_u | 2.17 fF | 2.17 fF (tt), 2.37 fF (ss_cold, cap wcs), 1.97 fF (ff, cap bcs) | sysdv |
| Bottom-plate node C_b | at most 1.5 fF | 1.38 fF (tt), 1.48 fF (ss_cold), 1.46 fF (ff_hot) | sysdv |
| Parasitic ratio r, read 95 ns after SWAP | at most 1.8 | 1.67 (tt), 1.63 (ss_cold), 1.89 (ff_hot), **missed at ff** | sysdv |
| Signal sigma at 1.08 V, sqrt(2) VDD sigma_u / (4 (1 + r)) with sigma_u = 0.87 % | at least 1.2 mV | 1.24 mV (tt), 1.26 mV (ss_cold), 1.15 mV (ff), **missed at ff**, computed from r | sysdv |
| First-stage gain | at least 5 | 4.5 to 5.1 (tt), 4.8 to 5.8 (ss_cold), 4.2 to 4.4 (ff_hot), 3.6 to 3.8 (ff_hot_low), **missed** | offset |
| Residual offset sigma | 0.12 mV target | 0.049 mV (tt), 0.034 mV (ss_cold), 0.073 mV (ff_hot), 0.135 mV (ff_hot_low), over 30 samples each, **missed at ff_hot_low** | offset |
| Bias settling after PD | within 0.8 us | 40 to 113 ns | bias |
| Wake-up to the first good decision | about 1.3 us | 1.22 us (ss_cold) | wake |
| Power at tt | about 90 uW | 88.0 uW (73.4 uA from VDDA) | power |
| Power-down current at ff_hot | under 2 uA | 1.43 uA | pdcur |
| Release sequence and strobe | SWAP within 200 ns of the rising edge, STROBE about 100 ns after SWAP | SWAP 62 to 100 ns after the edge, STROBE 86 to 119 ns after SWAP, over the four corners | function |
| CI on 8 cores | about 30 min, no run over 5 min | 17 min of wall time (spec check 1,019 s). The offset runs take about 45 % more CPU time than before, since the truncation error is now taken at its estimate. Under that load the longest runs took 6.2 min (sysdv at ss_cold) and 4.3 min (function at tt), from the run folders' file times; CPU minutes were not measured, **missed** | .ci/run |

The noise estimate (.noise plus reset and storage kT/C) belongs to the model, which is not built yet.

## Use

The project needs the IHP SG13G2 kit under PDK_ROOT, xschem, Magic, Netgen and KLayout, ngspice with d_cosim and OSDI, Verilator (ngspice's vlnggen verilates the sequencer for d_cosim), OpenVAF (the benches' strobe step guard), Icarus Verilog (the logic bench), Python 3 with pytest and numpy, and `signoff`, the project's tested sign-off command.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make run        # the whole macro wakes and enrols one challenge at tt, and prints COUNT, BIT and STABLE
make test       # the project's own tests, then signoff run on every configuration in signoff/
make drift      # outside CI: leakage drift of the floating plates at ff_hot and ff_hot_low, 20 samples
make crossings  # outside CI: each block's shortest bench at the crossings of the ranges
make noise      # outside CI: the comparator's noise estimate at the four corners
```

CI runs .ci/run, which installs the Python packages, builds everything from source and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (gulcap_unit, gulcap_tgrst, gulcap_pre, gulcap_strongarm, gulcap_srlatch, gulcap_bias, gulcap_phase) |
| layout/ | the array's placement file, its Magic script (gulcap_array.tcl), the writer of its netlist and LVS schematic (gulcap_array.py) and the plot script of the layout pictures |
| spice/ | gulcap_array (written by layout/gulcap_array.py from layout/twin_placement.txt), gulcap_comp, gulcap_core |
| rtl/ | gulcap_seq.sv |
| bench/ | ngspice testbenches, the macro harness with the verilated sequencer in d_cosim, the strobe step guard (Verilog-A), the drive generators of the sysdv, drift and back-to-back benches, and the configurations of the runs made outside CI |
| tests/ | the sequencer's self-checking testbench, the drive generator's tests, and the project's own cases |
| signoff/ | the macro's configuration, the drawn array's configuration, the locked limits and the list of open items |
| doc/ | design review, design failures, attempt records, and the notes of the layout, drift, noise, crossing and robustness runs |
