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
            | EN[63:0]       | D[63:0]         | EVAL         | SWAP   | DEC
            v                v                 |              |        |
   +-----------------------------------+   +---v--------------+--+     |
   | gulcap_array                      |   | gulcap_phase        |     |
   | twin i: A_i on TA, B_i on TB,     |   | RST, CL1..CL3, SWAP,|     |
   | separate ENA/DA and ENB/DB ports, |   | STROBE from CLK     |     |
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

The sequencer drives twin i of both arrays from one pair of wires, with EN[i] = PD or G[i] or V[i] and D[i] = not PD and ((G[i] and SWAP) or (V[i] and not SWAP)).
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

RESULTS_TABLE

## Budgets

BUDGETS_TABLE

## Use

The project needs the IHP SG13G2 kit under PDK_ROOT, xschem, ngspice with d_cosim, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's tested sign-off command.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

```
make run     # the whole macro wakes and enrols one challenge at tt, and prints COUNT, BIT and STABLE
make test    # the project's own tests, then signoff run on every configuration in signoff/
```

CI runs .ci/run, which installs the Python packages, builds everything from source and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (gulcap_unit, gulcap_tgrst, gulcap_pre, gulcap_strongarm, gulcap_srlatch, gulcap_bias, gulcap_phase) |
| spice/ | gulcap_array (written by bench/gulcap_array.py from tests/cases/twin_placement.txt), gulcap_comp, gulcap_core |
| rtl/ | gulcap_seq.sv |
| bench/ | ngspice testbenches, the macro harness with the sequencer in d_cosim, and the drive generator of the sysdv bench |
| tests/ | the sequencer's self-checking testbench, the drive generator's tests, and the project's own cases |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review, design failures and attempt records |
