# Leaf cell layouts

The reset cell, the StrongARM latch, the preamplifier stage, the phase generator, the bias and the SR latch are drawn by one Magic script each in layout/, and every bench of the macro simulates their extraction (capacitance only).

## Reset cell

gulcap_tgrst is drawn by layout/gulcap_tgrst.tcl, which `make layout` runs into build/layout/gulcap_tgrst.gds.
It is one compact cell of 4.1 x 4.71 um (19.3 um2), which the core will place once for TA and once, mirrored, for TB.
The five devices come from Magic's sg13g2 generators with the sizes of xschem/gulcap_tgrst.sch, set at the top of the script.

- The NMOS row holds, from the left, M4 (VSS | MID), M3 (MID | TOP) and M1 (TOP | VCM), each with its own diffusion, so that M3's source reaches MID through one short Metal1 bridge.
- The PMOS row above holds M5 (VCM | MID) over M4 and M2 (TOP | VCM) over M1, so MID, TOP and VCM each run straight up on Metal1.
- PD drives M4 and M3 through one poly bar under the NMOS row. A Metal2 line takes it up to M5's gate contact above the PMOS row.
- RST is contacted under M1 and RSTB above M2. VCM joins M1, M2 and M5 on a Metal2 line under the VDDA rail.
- VSS and VDDA are Metal1 rails at the bottom and top, with the substrate and well taps under them.

| Port | Layer | Place |
|---|---|---|
| TOP | Metal1 | strap from M1 and M3 up to M2 |
| VCM | Metal2 | line under the VDDA rail |
| RST | Metal1 | gate contact under M1 |
| RSTB | Metal1 | gate contact above M2 |
| PD | Metal2 | line from the NMOS gates to M5 |
| VDDA, VSS | Metal1 | top and bottom rails |

MID is labelled on its Metal1 strap as well, since bench/tgrst.sp probes it (v(xtg.mid)).
The drawing puts 0.48 fF of wiring on TOP, 0.24 fF of it to VCM, against the 1 fF wire load that the schematic carried before (extracted netlist of `signoff extract signoff/gulcap_tgrst.toml gulcap_tgrst`).

`signoff run signoff/gulcap_tgrst.toml` ended SIGNOFF PASS, with no DRC error, an LVS match and this row on the extracted cell:

| tgrst_mid_hold, mV (limit 2) | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| sample 1 | 0.00029 | 0.000027 | 0.0200 | 0.0164 |
| sample 2 | 0.00024 | 0.0000059 | 0.0218 | 0.0185 |

The macro configuration now simulates the extraction as well. `signoff sim signoff/gulcap.toml tgrst --corner ff_hot_low --samples 2` gave these figures before and after the cell's layout key was added:

| Figure | Schematic with 1 fF wire load | Extracted |
|---|---|---|
| mid_err_mv | 0.0154, 0.0221 | 0.0164, 0.0185 |
| droop_mv_us | -0.0414, -0.0413 | -0.0406, -0.0406 |
| pd_pull_ns | 4.11, 4.15 | 3.85, 3.86 |

With both reset cells extracted, the macro sysdv bench gave sys_dv = 0.072 mV and r = 3.77 at tt (`signoff sim signoff/gulcap.toml sysdv --corner tt`), against r = 3.79 with their 1 fF wire loads (whole array above).

Both reset-cell faults make their slip alike in the schematic and in the layout script, so LVS still matches on the patched copy and the extraction carries the slip.
On a patched copy with the holder slip (M5's gate on the VDDA rail) `signoff extract` matched, DRC was clean, and the same ff_hot_low run read mid_err_mv = 545.9 and 556.2 mV.
On a copy with M3's source on the VSS rail `signoff extract` matched and DRC was clean. The middle node stays held (0.0164 and 0.0185 mV), and the plate droops by 3.92 and 4.42 mV/us instead of -0.04 mV/us. Through the model at ff_hot_low this copy gives intra_hd 8.50 % against 0.415 % for the healthy copy (model notes, Model fault).

![Reset cell](layout_tgrst.png)

## StrongARM latch

gulcap_strongarm is drawn by layout/gulcap_strongarm.tcl into build/layout/gulcap_strongarm.gds, 6.8 x 11.16 um (75.9 um2).
The cell is mirrored about its vertical axis. The left half holds M1, M4, M6, M8 and M10 and the right half M2, M5, M7, M9 and M11, with the tail M3 on the axis.
Rows from the bottom are the tail, the input pair, the cross-coupled NMOS and the PMOS row.

- M3 is drawn as two fingers of 1 um with their shared drain on the axis, so TAIL leaves the tail on the axis.
- M1 and M2 share their source contact on the axis. Their gates are contacted beside the axis, and INP and INN leave on Metal2 towards the two edges.
- M4 and M6 (M5 and M7 on the right) share one poly gate through both rows, contacted between the rows on the outer side.
- The PMOS row holds, from the axis outwards, the output precharge (VDDA on the inner side), the cross-coupled PMOS and the internal precharge on each side.
- STROBE is fed from the axis. M3's fingers share a poly bar under the tail, and a Metal4 line on the axis takes STROBE up to the Metal2 line that joins the four precharge gates above the PMOS row.
- Each output leaves its drains on the upper of two Metal2 tracks, crosses the axis and reaches the other side's gates on the lower track. Either track thus holds one output on each side in mirror, and both paths are 3.8 um long. At the crossover OUTN bridges on Metal3 while OUTP steps down on Metal2.

| Port | Layer | Place |
|---|---|---|
| INP, INN | Metal2 | left and right edge, level with the input gate contacts |
| STROBE | Metal4 | line on the axis |
| OUTP, OUTN | Metal1 | right and left drain strap between the NMOS and PMOS rows |
| VDDA, VSS | Metal1 | top and bottom rails |

No bench probes an inner node of the latch, so X1, X2 and TAIL carry no label.

### Symmetry of the extracted latch

Every pair of mirrored couplings of INP and INN, X1 and X2 agrees within 0.001 fF in the extraction.
OUTN carries 2.23 fF of wiring and OUTP 2.13 fF, the difference being mostly at the crossover (0.06 fF more to VSS and 0.03 fF more to STROBE on OUTN).
Without mismatch the extracted latch trips at +2.29 mV (`signoff sim signoff/gulcap_strongarm.toml latch --corner tt --samples 0`), against -0.05 mV on the schematic.
This is a systematic offset, which the stages ahead divide by their gain of about 135 before it reaches the comparator's input (about 0.02 mV).
A first drawing ran both cross-coupling lines straight across at two heights and tripped at +4.25 mV (failure notes).

### Offset

The row latch_offset is the sigma of the trip point over 20 fixed seeds at tt, on the latch alone with 2 fF on each input and 1.5 fF on each output for the SR latch's input gates and wiring (bench/latch_offset.sp).
The bench finds each trip point by bisection within one ngspice run, as the model's latch runs do. Twelve runs of 3.5 ns halve a +-50 mV interval to about 0.1 mV, and a run in which the outputs end less than half the supply apart fails the draw.
A sample takes about one second.

| Run | Netlist | Samples | Mean | Sigma |
|---|---|---|---|---|
| `signoff run signoff/gulcap_strongarm.toml` (SIGNOFF PASS, no DRC error, LVS match) | extracted | 20 | 5.23 mV | 6.85 mV |
| `signoff sim signoff/gulcap_strongarm.toml latch --corner tt --samples 20 --schematic` | schematic | 20 | -1.18 mV | 7.12 mV |
| `signoff sim signoff/gulcap_strongarm.toml latch --corner tt --samples 2` | extracted | 2 | trips 7.08 and 2.29 mV | 3.38 mV |
| the same with `--schematic` | schematic | 2 | trips 1.42 and 3.86 mV | 1.73 mV |

The limit is the latch offset budget of the architecture, 10 mV.
The sigma of 20 samples is itself known to about 16 %, so the margin is smaller than it looks.

With the extracted latch and reset cells in the macro configuration, the whole-macro function bench still judged all 15 decisions of both samples at tt with no error, on steps of +2.69 and -2.74 mV (`signoff sim signoff/gulcap.toml function --corner tt --samples 2 -j 2`).
In the same configuration `signoff sim signoff/gulcap.toml offset --corner tt --samples 2` gave a residual offset of -0.073 and -0.031 mV (sigma 0.029 mV), against 0.044 and 0.085 mV (sigma 0.030 mV) on their schematics. The extracted cells renumber the devices, so each sample draws other mismatch values, and only the sigmas compare.

![StrongARM latch](layout_strongarm.png)

## Preamplifier stage

gulcap_pre is drawn by layout/gulcap_pre.tcl, which `make layout` runs into build/layout/gulcap_pre.gds.
The drawing is 25.2 x 59.7 um (1,508 um2) and is symmetric about a vertical axis, with the DP side (M1, R1, C1, C8 and the OUTN clamps) on the left.
From the bottom up it holds the tail and the power-down switch, the input pair, the two loads, the storage capacitors and the clamps.
The estimated wire loads are gone from xschem/gulcap_pre.sch, and every macro bench now simulates the extracted stage.

### Matching

- The pair is drawn as M1a M2a M2b M1b, each a 4 um half of its device, with a dummy of the same size at each end whose gate, source and drain are on VSS. M1's drains are the outer diffusions and M2's the inner ones. INP leaves the pair above it and INN below it, on Metal2 lines of equal length.
- Each load is three series strips of 23.935 um joined on Metal1, all in one orientation. From the axis outwards the strips are R1c R1b R1a and a dummy, with R2 in mirror image. VDDA enters at the top of the outer strips, and DP and DN leave at the bottom of the inner ones.
- C1 and C2 (10 x 10 um) and C8 and C7 (1.15 um) sit in mirror image about the axis, and so do the clamps, whose PMOS share one well with its VDDA tap on the axis.
- DP and DN run on Metal3 trunks over the pair and on Metal3 risers to the storage capacitors. Each trunk is the other's mirror image, and the drops from the loads are of equal length.
- The tail is one 8 um device. Two 4 um fingers carried 21 % less current than the schematic's single device at the same gate voltage, which moved the tail off the bias diode's ratio (failure notes).
- Magic writes rppd without EXTBlock, without which LVS sees no resistor, so the script adds it over each strip's pSD before the GDS gets its own name.

| Port | Layer | Place |
|---|---|---|
| INP, INN | Metal2 | right and left ends of the gate lines, beside C7 and C8 |
| OUTP, OUTN | Metal1 | clamp row, on the risers from the storage capacitors' top plates |
| CL, VCM | Metal2 | lines along the clamp row |
| CLB | Metal3 | line along the clamp row |
| VBN | Metal1 | below the tail |
| PD | Metal2 | above the power-down switch |
| VDDA | Metal2 | rail over the top of the loads |
| VSS | Metal1 | tap row between the pair and the tail |
| DP, DN (inner) | Metal3 | trunks over the pair |

![Preamplifier stage](layout_pre.png)

### Extracted stage

The figures come from the netlist of `signoff run signoff/gulcap_pre.toml` (2026-12-24, capacitance only), against the schematic's former estimates of 3 fF on DP and DN and 1 fF on the outputs.

| Net | Wiring to all nets | Largest parts |
|---|---|---|
| DP | 11.09 fF | 5.85 fF to VSS, 2.26 fF to CS, 0.92 fF to OUTN, 0.82 fF to DN |
| DN | 10.71 fF | 5.30 fF to VSS, 2.38 fF to CS, 0.92 fF to OUTP, 0.82 fF to DP |
| OUTP, OUTN | 3.57 fF each | 1.86 fF to VSS, 0.92 fF to DN or DP, 0.47 fF to each other |
| INP, INN | 3.24 fF, 3.21 fF | 0.47 fF from INP to DN and 0.38 fF from INN to DP, beside C7 and C8 |

The outputs match exactly. DP carries 0.37 fF more than DN, because the outer diffusions of the ABBA pair face the dummies, and that difference is static, so auto-zero stores it.
The stage's own configuration gives a gain of 3.81 at ff_hot_low (3.80 on the schematic without wire loads) and a residual sigma of 0.0046 mV over 10 samples.
At tt the extracted stage gives 5.26 (5.20 on the schematic).

### Time constant

The plan gives each stage a time constant of at most 2 ns. The stage bench reads it as the time from its 1 mV input step to 63.2 % of the output's settled change 30 ns later, with the next stage's clamps closed, so that its storage capacitors load the outputs fully. A project row, pre_tau, holds it to 2 ns at the four corners. `signoff sim signoff/gulcap_pre.toml pre_stage --corner tt,ss_cold,ff_hot,ff_hot_low -j 4` (2026-12-25, extracted stage, without mismatch and with 10 fixed-seed samples a corner) gave:

| Corner | Without mismatch | 10 samples |
|---|---|---|
| tt | 1.07 ns | 1.00 to 1.10 ns |
| ss_cold | 1.15 ns | 1.14 to 1.21 ns |
| ff_hot | 0.89 ns | 0.88 to 0.92 ns |
| ff_hot_low | 0.92 ns | 0.82 to 0.94 ns |

The reading is slowest at ss_cold, where the wcs loads are highest. The stage's gain over 10 samples was 5.21 to 5.33 at tt, 6.39 to 6.54 at ss_cold, 4.28 to 4.38 at ff_hot and 3.78 to 3.86 at ff_hot_low in the same runs. The three stages together settle within a few ns, far inside the 94 to 127 ns from SWAP to STROBE that the drawn phase generator gives with the core's route loads (ff_hot to ss_cold).

In the macro configuration the offset bench at tt (the array and gulcap_pre extracted, every other block schematic) gave the figures below. Before the drawing the stage was the schematic with its wire loads.

| Run | Before | Drawn |
|---|---|---|
| `signoff sim signoff/gulcap.toml offset --corner tt --samples 0` | 0.0020 mV, gains 4.89, 4.89, 5.68 | 0.0068 mV, gains 4.97, 4.97, 5.57 |
| `signoff sim signoff/gulcap.toml offset --corner tt --samples 2` | 0.044 and 0.085 mV | 0.104 and -0.068 mV |
| `signoff sim signoff/gulcap.toml offset --corner ff_hot --samples 0` | -0.0021 mV | 0.0119 mV |
| `signoff sim signoff/gulcap.toml offset --corner ss_cold --samples 0` | -0.0018 mV | no figure, the run stopped (below) |

The two samples draw other mismatch values once the stage is extracted (the pair is four devices and each load three strips), so they are not the same dies before and after.
The function bench on the same netlists (`signoff sim signoff/gulcap.toml function --corner tt --samples 2 -j 2`) still sees top-plate steps of -2.82 and +2.76 mV, with counts of 0 and 15 and no error.

That stop came from the offset bench as it was, which searched the trip point in 13 runs, and it was not traced further once the bench read the offset without a search; the rewritten bench runs through at ss_cold without mismatch (0.0115 mV).
With mismatch, seed 30 at ss_cold gave an operating point of NaN, which came from the capacitance-only nodes that Magic extracts for the rppd bodies and which every configuration now holds with rshunt (failure notes).

### Layout slips tried as faults

Two slips of the script were drawn on patched copies, and both pass DRC and LVS.
Neither moves a figure near a limit, so neither is planted.

| Slip | DP, DN wiring | Stage residual at ff_hot_low, no mismatch | Comparator offset, no mismatch (tt, ss_cold, ff_hot) |
|---|---|---|---|
| None | 11.09, 10.71 fF | 0.000032 mV | 0.0068, stopped, 0.0119 mV |
| Dummy gate beside M1b left out | 11.02, 10.66 fF | 0.000038 mV | 0.0067, 0.0065, 0.0119 mV |
| Dummy strip beside R2a left out | 11.09, 10.70 fF | 0.000034 mV | 0.0067, 0.0063, 0.0119 mV |

Extraction carries only capacitance here, and auto-zero stores every static difference, so a missing dummy changes the systematic offset by less than 0.001 mV against the 0.05 mV that would catch it.
The stage's residual row takes the sigma over mismatch, which a static slip cannot move (0.0046 mV clean, 0.0046 and 0.0081 mV with the slips, where the second differs only because one resistor fewer reorders the mismatch draws).

The planted layout fault of the drawn leaves is in the StrongARM instead (tests/faults/strobe_left_edge.patch).
It feeds STROBE up the cell's left edge on Metal1 instead of up the axis on Metal4, 0.235 um from X1's precharge riser. Every connection stays, so LVS matches on the patched copy, and the extraction gives STROBE 0.58 fF to X1 against 0.03 fF to X2 (0.04 fF each in the healthy cell).
On a patched copy (`signoff sim signoff/gulcap.toml offset --corner C --samples 0`, extracted stage, latch and reset cells) the latch's trip point moved from 2.76 to 14.53 mV at tt, 2.17 to 10.03 mV at ss_cold and 2.95 to 16.97 mV at ff_hot, and the systematic offset from 0.0201, 0.0115 and 0.0309 mV to 0.1059, 0.0529 and 0.1774 mV, past sys_offset's 0.05 mV at all three corners.

## Phase generator

gulcap_phase is drawn by layout/gulcap_phase.tcl into build/layout/gulcap_phase.gds, 59.6 x 26.6 um (1,585 um2).
Its 76 devices and five MIM capacitors have the sizes of xschem/gulcap_phase.sch, which no longer carries the 2 fF clamp-line loads. Those loads stand for the route to the preamplifiers, which lies outside the cell, so they moved to the wire loads of spice/gulcap_comp.spice.

The cell has two rows of columns, each column one NMOS and one PMOS on a shared poly gate.

- The delay row holds the five stages from left to right, each as its long NMOS (under the PMOS on the previous stage's output), the GO column and the output inverter. The four 8 x 8 um capacitors and the 12 x 12 um one of the strobe stage sit in one row below, each under its own stage, with its top plate rising on TopMetal1 to its X node and its Metal5 bottom plate joined to the VSS rail.
- The logic row is the delay row's mirror image about the shared VDDA rail. From the left it holds the PD inverter, the evaluate NAND and the GO driver, then each clamp NOR with its inverter under the stage output that drives it, the SWAP buffer under G4, and at the right end the STROBE buffer, the reset NOR and the RSTB and RST inverters.
- Between the NMOS and the PMOS of each row runs a band of horizontal Metal2 tracks (two in the delay row, five in the logic row). Gate pads sit on their net's track, and the drain straps leave their contacts outwards so that they pass the pads. G1 to G5 rise to the logic row on Metal3, and GO comes down twice.
- The two VSS rails join on Metal4 at both ends of the cell.

| Port | Layer | Place |
|---|---|---|
| CLK, EVAL, PD, SWAP | Metal2 | left edge, on the logic row's tracks |
| RST, RSTB, CL1 to CL3B, STROBE | Metal3 | top edge, above their drivers |
| VDDA | Metal1 | shared rail between the rows, left end |
| VSS | Metal1 | delay row's rail, left end |

X5 and G5 are labelled on their Metal2 track as well, since the step guards of the benches probe them.

![Phase generator](layout_phase.png)

### Extracted cell

The extraction (`signoff extract signoff/gulcap_phase.toml gulcap_phase`, capacitance only) puts 4.9 to 6.2 fF of wiring on each X node, about 5 % of its MIM capacitor, 16.2 fF on GO, whose track spans the delay row, and 5.5 fF on SWAP, which runs to the left edge. The clamp lines carry 2.55 fF (CL1 to CL3) and 1.2 fF (CL1B to CL3B) inside the cell, RST 1.1 fF, RSTB 2.2 fF and STROBE 2.6 fF.

The bench bench/phase_order.sp drives the cell alone with three evaluations and one period with EVAL low, and loads every output with the gates it drives in the core (both reset switches, one preamplifier's clamps on each clamp pair, the StrongARM's tail and precharge devices, 5 fF for the sequencer's SWAP input) and each line's route in the drawn core with the other cells' wiring on it (15 to 56 fF, core layout notes, Route loads). The first version of the bench carried only 2 to 3.8 fF of wire, which the figures of this section's first runs below still reflect.
It counts an order error for every switch pair that begins to open before the one ahead of it is open, a SWAP or STROBE out of turn, a float of 260 ns or more from the reset pair to STROBE, a STROBE that falls after RST begins to close, an output short of its level at the end of a phase, any output that moves while EVAL is low, and every missing edge.
Two edits of the bench, each run once at ss_cold without mismatch, show that it counts: with CL2 and CL3 exchanged at the cell's ports it gave 3 order errors (one in each evaluation), and with EVAL kept high through the fourth period 10 (every output left auto-zero). Its control section is also tested on known waveforms in tests/test_bench_measures.py.

`signoff run signoff/gulcap_phase.toml` ended SIGNOFF PASS (no DRC error, LVS match) with both rows at ss_cold on two fixed mismatch samples: no order error, and SWAP to STROBE at 125.17 and 127.40 ns against the limits of 50 and 220 ns. The plates floated 232.4 ns in both samples, and the clamp step was 25.3 and 25.6 ns.
Without mismatch (`signoff sim signoff/gulcap_phase.toml phase_order --corner C --samples 0`) the extracted cell and its schematic gave:

| Corner | SWAP to STROBE, ns | Float, ns | Clamp step, ns | Netlist |
|---|---|---|---|---|
| ss_cold | 127.2 | 231.6 | 25.8 | extracted |
| ss_cold | 121.7 | 219.9 | 24.4 | schematic, no wire loads |
| tt | 99.9 | 174.4 | 18.5 | extracted |
| ff_hot | 94.0 | 160.9 | 16.7 | extracted |
| ff_hot_low | 112.9 | 194.8 | 20.4 | extracted |

With the core's route loads (the same command, 2026-12-25) the extracted cell gave 127.35, 100.0, 94.1 and 113.0 ns from SWAP to STROBE, floats of 231.6, 174.4, 161.0 and 195.0 ns and clamp steps of 25.8, 18.5, 16.7 and 20.4 ns at ss_cold, tt, ff_hot and ff_hot_low, with no order error: the buffers drive the longer lines within 0.2 ns of the light loads.

Ten samples at ss_cold (`--samples 10`, seeds of signoff sim) spread SWAP to STROBE from 119.5 to 131.3 ns (sigma 3.9 ns) and the float from 224.8 to 237.8 ns, with no order error.
STROBE falls through half the supply only 0.4 ns before RSTB at ss_cold and 0.11 to 0.12 ns before it at ff_hot (ten samples, `--corner ff_hot --samples 10`, no order error). The order holds by construction, because STROBE is an input of the NOR that releases RSTB and RST. The margin is thin because the heavily loaded STROBE line falls more slowly than the NOR and the two inverters behind it switch.
The wiring on the X nodes makes every step about 6 % longer than on the schematic, which leaves the float at ss_cold 28 ns under the 260 ns allowed (Gulcap architecture, Operation).

In the macro configuration the phase generator's layout key makes every macro bench simulate this extraction. The runs below (2026-12-24) had the clamp-line loads in spice/gulcap_core.spice for wake and function, which puts the same loads on the same nets of the macro as their place in spice/gulcap_comp.spice, and the offset bench, which holds gulcap_comp but not the core, ran without and with them (0.020185 mV both times).

| Run | Figure | Wall time |
|---|---|---|
| `signoff sim signoff/gulcap.toml offset --corner tt --samples 0` | offset_mv 0.0202 (sys_offset limit 0.05), chain gain 137.2 | 29 to 33 s |
| `signoff sim signoff/gulcap.toml wake --corner ss_cold` | wake_us 1.2303 (limit 2) | 186 s |
| `signoff sim signoff/gulcap.toml function --corner tt -j 2` | errors 0 in both samples, 15 decisions judged in each, array steps -2.79 and +2.75 mV, STROBE 97.9 to 102.6 ns after SWAP | 255 s for both samples at once |
| `GULCAP_MODEL_JOBS=2 signoff sim signoff/gulcap.toml model --corner tt` | inter_hd 49.96 %, intra_hd 0.0375 %, stable 77.8 % | 193 s |

With the schematic phase generator the offset was 0.0201 mV at tt (StrongARM fault runs above) and the wake-up 1.2186 us (robustness notes). The wake-up is 12 ns longer, as the strobe at ss_cold is.

## Bias

gulcap_bias is drawn by layout/gulcap_bias.tcl into build/layout/gulcap_bias.gds, 28.5 x 22.9 um (652.7 um2).
The NMOS row lies at the bottom and the PMOS row at the top in one well, with the resistor right of the NMOS row and C1 over it.
Every device is one finger of its schematic width, drawn by the kit's generator.

- Horizontal Metal2 tracks carry the wiring: under the NMOS row for its gates and sources, between the rows for the drains (the NMOS and the PMOS drains on tracks of their own), and over the PMOS row for the PMOS gates. Vertical Metal3 links at the cell's left edge join each net's tracks.
- ST, which only M7 pulls up, has its link right of the NMOS row beside the start-up devices, so its tracks stay short.
- C1 (8 x 8 um) sits over the NMOS row. Its Metal5 bottom plate drops to the VSS rail, and its top plate reaches VBN's link through a TopVia1 left of the plate.
- Magic writes rppd without EXTBlock, so the script adds it over each strip's pSD before the GDS gets its own name, as for the preamplifier.

### Matching

- M3 and M4 lie in mirror image about M5 in the PMOS row, with a dummy of their size at each end. M1 lies beside M2 in the NMOS row, each with a dummy of its own size on its outer side. Every dummy has gate, source and drain on its rail.
- The mirror devices are not split into interdigitated units, because the kit's model gives a narrow finger a different current per um than a wide one. In a plain ngspice run at tt on the schematic bias with one 8 um tail (outside signoff), M2 drawn as four 2 um units cut the tail current by 21 %, and M5 drawn as two 1 um units raised it by 4.6 %. The preamplifier's tail met the same effect (failure notes).
- R1 is six series strips of 11 um (66 um in all), joined alternately at the top and the bottom on Metal1, between two dummy strips whose heads are both on VSS. 11 um puts each contact's middle on the grid (failure notes, the load length). Each strip brings its own two contacts, about 70 Ohm each by the kit's model, so R1 is about 2 % above the schematic's single device.

| Port | Layer | Place |
|---|---|---|
| VBN | Metal2 | left edge, on the VBN drain track between the rows |
| PD | Metal2 | left edge, on the PD track under the NMOS row |
| VDDA, VSS | Metal1 | top and bottom rails |

No bench probes an inner node of the bias, so NB, PB, ST and RS carry no label.

### Extracted bias

The extraction of `signoff extract signoff/gulcap_bias.toml gulcap_bias` holds 73.4 fF of wiring. VBN carries 14.4 fF (4.9 fF of it to NB) against the 10 fF wire load that the schematic carried, and ST 6.7 fF. With ST's link at the left edge, as first drawn, ST carried 21.1 fF, 6.5 fF of it to VBN.

`signoff run signoff/gulcap_bias.toml` ended SIGNOFF PASS, with no DRC error, an LVS match, the start-up fault caught and this row on the extracted bias alone (bench/bias_cell.sp, the three tails and power-down switches of the preamplifiers as kit devices in the deck, their drains held at 0.26 V as on the pairs' common source at tt):

| Corner | tt | ss_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|
| bias_cell_start, ns (limit 800) | 49.2 | 81.1 | 34.1 | 41.9 |
| tail current, uA | 20.13 | 15.55 | 26.52 | 24.10 |

Those runs loaded VBN with 5 fF of wire. With VBN's route in the drawn core, 56.6 fF (`signoff sim signoff/gulcap_bias.toml bias_cell`, 2026-12-25), the start took 54.2, 90.1, 37.1 and 44.9 ns at the same corners, with the same tail currents.

In the macro configuration the bias bench (`signoff sim signoff/gulcap.toml bias --corner C`, with the drawn preamplifiers) gave these figures before and after the bias's layout key was added:

| Figure | tt, schematic with 10 fF on VBN | tt, extracted | ss_cold, schematic | ss_cold, extracted |
|---|---|---|---|---|
| start_ns (bias_start, limit 800) | 59.1 | 75.2 | 112.2 | 139.8 |
| tail_ua | 20.33 | 19.99 | 14.39 | 14.14 |
| ramp_err_pct (bias_ramp, limit 2) | 0.000098 | 0.00015 | 0 | 0.00014 |

At ff_hot and ff_hot_low the same bench on the extracted bias gave start_ns = 49.1 and 57.9, tail_ua = 27.91 and 25.28, and ramp_err_pct under 0.0002.
The start is slower on the extracted bias mostly because M7 alone pulls up ST and its wiring (moving ST's link took the start at tt from 87.3 to 75.2 ns). The tail current is 1.7 % lower, close to the 2 % that R1's extra contacts add.
With both the bias and the SR latch drawn, `signoff sim signoff/gulcap.toml offset --corner tt --samples 0` gave a systematic offset of 0.0201 mV, with the latch's trip point at 2.71 mV.

### Start-up fault

tests/faults/bias_startup_open.patch puts M9's drain on NB instead of PB, alike in the schematic and in the layout script, so LVS matches on the patched copy and every bench simulates the slip through the extraction.
On a patched copy `signoff extract` matched and DRC was clean. The macro's bias bench at tt gave start_ns = 1400 (no start within the window, 0.004 uA of tail current) and ramp_err_pct = 4.8e5, and the cell's own bench gave 1400, 1400, 71.1 and 86.9 ns at tt, ss_cold, ff_hot and ff_hot_low, where leakage starts the core at 105 C.
The fault stands in the macro configuration against bias_start and in the bias's own configuration against bias_cell_start.

![Bias](layout_bias.png)

## SR latch

gulcap_srlatch is drawn by layout/gulcap_srlatch.tcl into build/layout/gulcap_srlatch.gds, 12.4 x 4.61 um (57.2 um2).
It is one row of ten gate columns at a pitch of 1.2 um, each a poly line through an NMOS below and a PMOS above, in signal order from SB on the left to RB on the right. The right half is the left half's mirror image.

| Column | 1 | 2 | 3, 4 | 5 | 6 | 7, 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|
| Devices | M13, M14 | M15, M16 | M2, M4 and M1, M3 | M11, M12 | M9, M10 | M5, M7 and M6, M8 | M19, M20 | M17, M18 |
| Gate | SB | SI | QBI, SL | QI | QBI | RL, QI | RI | RB |

- Each gate is contacted on the cell's outer side of its poly, on one of three Metal2 tracks between the rows.
- In each NAND the two NMOS join on Metal1 in the row (SN, RN), and so do the two PMOS drains, which drop from the outer column onto the output's track.
- Every net but the cross-coupled pair lies on the same track as its mirror image. QI runs on the middle track and QBI on the top one.
- Q and QB rise on Metal3 from the output straps in the middle to the top edge.

| Port | Layer | Place |
|---|---|---|
| SB | Metal2 | left edge, lower track |
| RB | Metal2 | right edge, lower track |
| QB, Q | Metal3 | top edge, left and right of the axis |
| VDDA, VSS | Metal1 | top and bottom rails |

The cell holds all 20 devices of the schematic in one row, so it equals no kit cell. Kind analog does not run signoff's original check, so this was not checked by signoff.

### Extracted latch

SB and RB each carry 0.51 fF of wiring, with the same parts (0.31 fF to VSS, 0.11 fF to SI or RI), so the StrongARM's two outputs see the same load. QI carries 3.36 fF and QBI 2.92 fF, 1.21 fF of it between them, and Q and QB 1.20 fF each (`signoff extract signoff/gulcap_srlatch.toml gulcap_srlatch`).

The row srlatch_hold takes bench/srlatch_hold.sp: an RB pulse clears the latch, an SB pulse sets it, Q is held high for 1.1 us with SB and RB idle, then an RB pulse resets it and Q is held low for 1.1 us. Q drives a kit inverter of drive 1 over 5 fF. The figure is the worst distance of Q from the rail it must hold, and a hold in which Q crosses half the supply counts as a lost state.
The sequencer's input switches near VDD/2, 0.66 V at ff_hot, and the limit of 66 mV is a tenth of that.

| Run | Corner | drop_mv (limit 66) | lost_states (limit 0) |
|---|---|---|---|
| `signoff run signoff/gulcap_srlatch.toml` (SIGNOFF PASS, no DRC error, LVS match) | ff_hot | 0.0137 | 0 |
| `signoff sim signoff/gulcap_srlatch.toml srlatch_hold --corner C` | tt, ss_cold, ff_hot_low | 0.000125, 0.000009, 0.0144 | 0, 0, 0 |
| the same with `--schematic` | ff_hot | 0.0137 | 0 |

A first drawing put RB at the right end of the top track, and the latch's trip point in the offset bench moved from 2.76 to -3.49 mV at tt (failure notes). The mirrored drawing gives 2.71 mV, and a systematic offset of 0.0201 mV at tt, the same as with the schematic latch.

![SR latch](layout_srlatch.png)

## Macro rows with the bias and the SR latch drawn

With both cells' layout keys in signoff/gulcap.toml (the phase generator still a schematic), we ran these benches of the macro configuration on 2026-12-24, outside CI, against the clean-clone CI run of 2e03f3e where both cells were schematics:

| Run | Figure | CI run of 2e03f3e | Drawn bias and SR latch |
|---|---|---|---|
| `signoff sim signoff/gulcap.toml pdcur --corner ff_hot` | ipd_ua (limit 2) | 1.465 | 1.464 |
| `signoff sim signoff/gulcap.toml wake --corner ss_cold` | wake_us (limit 2) | 1.2184 | 1.2184 |
| `signoff sim signoff/gulcap.toml power --corner tt` | power_uw (limit 200) | 87.257 | 85.778 |
| `signoff sim signoff/gulcap.toml function --corner tt --samples 2 -j 2` | errors (limit 0) | 0 | 0, 0, with 15 judged evaluations each |
| `signoff sim signoff/gulcap.toml agree --corner tt --samples 2 -j 1` | dv_err_ratio (limit 1), sign_errors (limit 0) | 0.0196 and 0.0285, 0 | 0.0201 and 0.0282, 0 |
| `signoff sim signoff/gulcap.toml offset --corner ff_hot_low --samples 0` | offset_mv | 0.0505 (open list, outside CI) | 0.0497, latch trip point 3.00 mV |

Power falls with the tail current, which is 1.7 % lower on the extracted bias.
