# Core layout

gulcap_core is drawn by layout/gulcap_core.tcl, which `make layout` runs into build/layout/gulcap_core.gds and build/layout/gulcap_core.lef.
The script reads the GDS of the seven drawn leaves from build/layout/, writes them back unchanged, and draws every wire between them itself.
The core is 199.0 x 495.9 um (98,675 um2, the core_area figure of `signoff run signoff/gulcap_core.toml`).

![Core layout](layout_core.png)

## Floorplan

The array keeps its own coordinates at the bottom, and the comparator stands above it as one column on the array's axis.

- The first stage sits lowest, mirrored so that its INP faces TA's spine, with the second and third stages above it, each mirrored the same way. The StrongARM and the SR latch sit on top.
- Between the array's top edge and the first stage is the channel: both reset cells, one mirrored, and the horizontal phase lines.
- The phase generator, flipped so that its outputs face the channel, sits to the left of the column above the channel. The bias sits to the right, beside the risers that take the clamp lines, STROBE, PD and VBN up to the stages.
- The array's control wires fan out on both sides and run down to the bottom edge, where the sequencer will sit.
- VCM, VDDA and VSS run as three loops around everything, VCM innermost.

| Block | Place |
|---|---|
| gulcap_array | x -18.1 to 48.2, y -224.8 to 5.1 (the array's own origin) |
| gulcap_tgrst | in the channel 3 um from each spine, partly under its inner shield, B mirrored |
| gulcap_pre | stacked on the axis (x = 15.05), 10 um apart, all mirrored |
| gulcap_strongarm, gulcap_srlatch | on the axis above the third stage |
| gulcap_phase | left of the column, flipped, above the channel |
| gulcap_bias | right of the risers, above the channel |

## Top-plate routes

Each spine runs on up from the array's top edge on TopMetal1 to the first stage's input height and turns in to that stage's TopMetal1 input stub.
TA and TB are mirror images of each other and have the same length, about 30 um up and 13 um across.
A grounded TopMetal1 shield runs 2 um from each route on both sides, tied to the reset cells' VSS line at its foot.
Each reset cell's TOP goes up to Metal5 and across to its spine under the inner shield.

No phase line runs beside TA or TB. The phase lines cross the two spines in the channel at right angles, on Metal2, 13 um below the routes' horizontal runs, with the lower shield between.
Under each spine every line's place has a grounded Metal3 strip of its own above it, tied at both ends to Metal4 bars under the shields, and a grounded guard line runs above the top place.
Every phase line crosses both spines, and RST and RSTB, which end in the channel, end as far beyond TB as they start before TA, so that whatever reaches one spine through its strip reaches the other alike.
The nearest vertical phase wires are the phase generator's RST output, 6.4 um from TA's spine, and the reset cells' RSTB risers, 4.65 um from their spines, each with a shield between.

## Comparator routes

Each stage's outputs leave their storage capacitors' via stacks on Metal4, jog out to the next stage's edge and rise to its input via stacks, in mirror.
The third stage's outputs climb on Metal4 beside the StrongARM and step down to its inputs on Metal2.
The StrongARM's outputs leave their drain straps on Metal2 and Metal3 between its cross-coupling and STROBE lines and reach the SR latch's inputs at its two edges, in mirror.
STROBE comes down the StrongARM's axis from its line above the third stage, and that line starts 8 um left of the axis, so it crosses both of the third stage's outputs.

The wiring that the outputs pass is drawn as a mirror image about the axis wherever the circuit is symmetric:

- Each stage's CL, CLB and VCM lines are tapped on both sides of the axis, and the CL and CLB lines start 7 um left of it.
- The PD and VBN lines below each stage start 2 um beyond the left output's riser, so they cross both risers.
- The StrongARM's VSS and VDDA come from the straps by a Metal1 line on each side.
- DEC leaves Q on a Metal2 line that runs on over the SR latch's right half as far as over its left half.

Above each stage are, from the bottom, its VSS strap (Metal1), CL and CLB on Metal2 across the axis and out to the risers, VCM (Metal2) and VDDA (Metal5) from ring to ring, and the output jogs (Metal4). Below the next stage are its PD and VBN lines from the risers.
The risers are 2 um apart with a grounded Metal3 line between each two. In the channel PD sits between CL2B and CL3, and VBN next to VCM, so that no clamp release reaches a held clamp line or the bias directly.

## Control wires and ports

Each twin's A and B wires leave the array at its left or right edge as mirror images about their channel's centre. Both are carried out to a column of their own and joined there by one Metal4 line, which runs down to the bottom edge as the twin's port, so the same wire drives both units.
Columns are 0.5 um apart, 96 on each side.
CLK, EVAL, PD and SWAP come up the left edge on Metal4 to the phase generator's inputs, and DEC runs innermost from the SR latch, with a grounded line between it and CLK.
The ring's three loops each run on down their left side to the bottom edge as their ports.
TA and TB are labelled on their TopMetal1 routes, inside the core.
The pins, as the LEF gives them, are listed in the datasheet (Analog core outline), whose table layout/lef_table.py writes from build/layout/gulcap_core.lef (`make pins`).

The phase lines, VBN, the stage outputs and the StrongARM's outputs are labelled in the top cell, so that a bench can still probe them on a patched copy.

## Sign-off

signoff/gulcap_core.toml lists the core alone and judges its extraction (capacitance only) with project rows without mismatch:

| Row | Bench | Corners | Limit |
|---|---|---|---|
| sys_dv | bench/core_sysdv.sp: the 32 sysdv challenges at 1.32 V, in eight runs of four (the run's part), each challenge one CLK period of 400 ns from the parked state, its step read from 1 ns before SWAP to 1 ns before STROBE | tt, ss_cold, ff_hot | at most 0.2 mV |
| core_r | the last sysdv run's fifth period, in which the first challenge's 8 G units swing and its 8 V units stay high | tt, ss_cold, ff_hot | printed; the plan's budget is 1.8 |
| sys_offset | bench/core_offset.sp: the offset bench's reading on the whole core, with the arrays driven by the first sysdv challenge | tt, ss_cold, ff_hot, ff_hot_low | within 0.05 mV either way |
| sys_offset_enrol | the same at the model's enrolment condition, tt at 1.08 V and 27 C | tt at 1.08 V | within 0.05 mV either way |

Every sysdv run is at 1.32 V, where ff_hot_low is ff_hot and the enrolment condition is tt, so sys_dv and core_r are not run there.
The core's planted fault core_shield_left_out must fail sys_offset. The whole core is simulated on KLU with 1 pS from every node to ground (CI time attempts, attempt 7), and core_area is printed as a stretch row.
The model takes r from its own ratio runs, which since commit b6e077f carry the routes of TA and TB as the core's extraction gives them, so that they rise by as much as core_r exceeds the macro's sysdv r (Route loads in the macro's benches); its offsets carry no share of the core's systematic offset (open list, core_layout).

### Parasitic ratio on the core

In the ratio's period each plate steps by 8 C_u VDD / (16 C_u + C_P), so r = C_P / (16 C_u) = VDD / (2 step) - 1 and the unit's own capacitance drops out; the macro's sysdv bench computes the same ratio from its spare unit's C_u, which cancels in the same way.
The step is read from 1 ns before SWAP to 1 ns before STROBE, the span of the challenge steps, where the macro's sysdv reads it 95 ns after SWAP.
`signoff sim signoff/gulcap_core.toml core_sysdv --corner tt` and `--corner ss_cold,ff_hot -j 2`, each with `--at part=7 --at vdd=1.32` (2026-12-25, outside CI):

| Corner at 1.32 V | r of TA | r of TB | r of the macro's sysdv (array, reset cells and first stage, no routes) |
|---|---|---|---|
| tt | 4.019 | 3.969 | 3.82 |
| ss_cold | 3.770 | 3.723 | 3.58 |
| ff_hot | 4.522 | 4.466 | 4.30 |

The routes thus raise r by about 0.15 to 0.22, 6 to 9 fF of C_P at 16 C_u of 2.49 fF, against the 11.7 fF that the extraction gives each route; the difference between the two reads was not looked into.
TA's r is about 0.05 above TB's at every corner.
Both are above the plan's budget of 1.8, as the macro's own are (open list, parasitic_budget).
The run of part 7 at tt took 122 s alone, against 79 s for part 0 with no ratio period (`signoff sim signoff/gulcap_core.toml core_sysdv --corner tt --at part=0`, the same day).
The clean-clone CI run of ce7c029 gave the same r to the printed digits, with sys_dv unchanged (0.027 to 0.132 mV); there the last run took 120 s at tt beside the other runs.

### Offset at ff_hot_low and at enrolment

`signoff sim signoff/gulcap_core.toml core_offset --corner ff_hot_low` and `--corner tt --at vdd=1.08` (2026-12-25, outside CI) gave 0.0443 mV and 0.0289 mV, within the row's 0.05 mV; ff_hot_low, the leakiest corner with the smallest supply, is the closest to the limit.
The clean-clone CI run of ce7c029 gave the same (0.044324 and 0.028883 mV), and the layout fault core_shield_left_out failed sys_offset at all four corners (0.083 to 0.098 mV).

After the comparator's wiring was mirrored (next section), `signoff run signoff/gulcap_core.toml --only drc,lvs,pex,lef` (2026-12-24) passed DRC with no error, LVS (873 devices and 202 ports match), extraction and the lef check.

## Systematic offset

The comparator's systematic offset without mismatch is read on the extracted core by bench/core_offset.sp, as the top-plate step at which the latch trips.
It is the chain's own residual after auto-zero plus the StrongARM's trip point, found in place by bisection, over the chain's gain.
Every figure below comes from `signoff sim signoff/gulcap_core.toml core_offset` on the extracted core (capacitance only, 2026-12-24), at the corners named, with -j 2 where three corners ran together.

The first drawing met the row at tt and ss_cold but missed it at ff_hot by 0.1 uV.
Its StrongARM tripped at about 4.1 mV, where the same leaves joined by the SPICE level of the comparator trip at about 2.7 mV (offset bench, tt), so the core's own wiring added about 1.4 mV.
The extraction showed where: the STROBE line above the third stage started on the axis and ran right, so it crossed O3N and not O3P, and each stage's CL, CLB and VCM were tapped right of the axis only, beside the right-hand output.
The StrongARM's supply came up on the left only, PD and VBN below each stage crossed the right-hand output's riser only, and DEC left Q over the SR latch's set half only.

| Coupling (fF) | First drawing, P and N | Mirrored, P and N |
|---|---|---|
| O3P, O3N to STROBE | 0.121, 0.179 | 0.176, 0.179 |
| O3P, O3N to VCM | 0.227, 0.407 | 0.407, 0.407 |
| O3P, O3N to VSS | 2.969, 2.770 | 2.774, 2.768 |
| O3P, O3N to CL3, CL3B | 0.046 and 0.015, 0.061 and 0.036 | 0.066 and 0.035, 0.069 and 0.037 |
| O1P, O1N to VCM (O2 alike) | 0.243, 0.432 | 0.432, 0.432 |
| O1P, O1N to PD, VBN (O2 alike) | 0, 0.046 and 0.043 | 0.042 and 0.031, 0.046 and 0.043 |
| LP, LN to VDDA | 0.672, 0.704 | 0.697, 0.705 |
| LP, LN to DEC | 0.003, 0.021 | 0.024, 0.021 |

The differences that remain on LP and LN (0.064 fF to VSS, 0.026 fF to STROBE) are the StrongARM's own.
The wiring is now a mirror image about the axis as described under comparator routes. Two intermediate drawings, each run at tt only, show that the STROBE crossing carried most of the added trip point.

| Drawing | Corner | offset_mv | latch_trip_mv | chain_gain | chain_offset_mv |
|---|---|---|---|---|---|
| First drawing | tt | 0.0370 | 4.126 | 134.93 | 0.0064 |
| First drawing | ss_cold | 0.0483 | 3.589 | 185.79 | 0.0290 |
| First drawing | ff_hot | 0.0501 | 4.077 | 94.42 | 0.0069 |
| First drawing, latch supply on both sides | tt | 0.0363 | 4.028 | 134.92 | 0.0064 |
| First drawing, STROBE line across both outputs | tt | 0.0276 | 2.856 | 134.95 | 0.0064 |
| Mirrored | tt | 0.0249 | 2.564 | 134.81 | 0.0059 |
| Mirrored | ss_cold | 0.0351 | 2.124 | 185.70 | 0.0236 |
| Mirrored | ff_hot | 0.0326 | 2.515 | 94.38 | 0.0060 |

The worst corner is now ss_cold, at 0.035 mV against the limit of 0.05 mV, and most of it is the chain's own residual there.
The trip point left is the StrongARM's own, which its leaf notes put at about 2.3 mV.

The core's layout fault (tests/faults/core_shield_left_out.patch) still applies to the mirrored script without offset, and on a patched copy the same command gave 0.0835 mV at tt, 0.0872 mV at ss_cold and 0.0975 mV at ff_hot, with chain offsets of 0.064 to 0.076 mV and the latch's trip point unchanged, so the row catches it at every corner.

## Extracted couplings

The figures come from build/extracted/gulcap_core.spice after `signoff extract signoff/gulcap_core.toml gulcap_core` (capacitance only, 2026-12-24), and the patched figures from the same command on a copy with tests/faults/core_shield_left_out.patch applied.

| Net | To TA | To TB |
|---|---|---|
| CL3 | 0.00117 fF | 0.00117 fF |
| CL3B, CL2, CL2B, STROBE | 0.00117 fF | 0.00117 fF |
| CL1, CL1B | 0.00236, 0.00215 fF | 0.00236, 0.00215 fF |
| RST | 0.0483 fF | 0.0396 fF |
| RSTB | 0.0881 fF | 0.0871 fF |
| PD | 0.0642 fF | 0.0642 fF |
| VCM | 0.282 fF | 0.282 fF |
| CL3, patched copy | 0.0121 fF | 0.00117 fF |

RST's difference of 0.009 fF is released while every clamp is still closed, so auto-zero stores it.
TA carries 119.73 fF of wiring capacitance in the extracted core and TB 117.68 fF, against 108.01 and 106.03 fF on the array alone (`signoff extract signoff/gulcap_array.toml gulcap_array`), so the routes, the reset cells' TOP and the first stage's input add 11.72 fF to TA and 11.65 fF to TB. The first stage's own INP and INN wiring is 3.24 and 3.21 fF and each reset cell's TOP 0.48 fF (leaf layout notes), which leaves about 8.0 fF for each route with its shields, against the 15 to 30 fF that the design review estimated (DR34). The 2 fF between TA and TB is the array's own.

On the patched copy LVS still matches and DRC is clean, and CL3 has 0.011 fF more to TA than to TB.
A throwaway deck that is not in the project ran the extracted core without mismatch from a zero start through one rising clock edge, with every unit floating, and read TA - TB 3 ns before and 10 ns after CL3 falls (`signoff sim` at each corner, 2026-12-24).
The release of the last clamp, which no clamp behind it stores, moved TA - TB by these amounts:

| Corner | Healthy core | Patched copy |
|---|---|---|
| tt | -0.001 uV | -66.2 uV |
| ss_cold | -0.006 uV | -59.1 uV |
| ff_hot | +0.90 uV | -71.6 uV |

With 16 units driven, as in a challenge, TA carries more capacitance and the kick is somewhat smaller. Whether it fails the core's systematic offset row, and with which sign it adds to the comparator's own systematic offset, has not been run.

The routes between the comparator's cells add about as much as the schematic's estimates, except on VBN and DEC, which run the length of the column or the core. The route is what the extracted core carries beyond the leaves' own wiring (each leaf's extraction by `signoff extract` on its own configuration).

| Net | In the core | Leaves' own | Route | Former estimate |
|---|---|---|---|---|
| O1P, O1N (and O2P, O2N) | 9.18, 9.16 fF | 6.80, 6.78 fF | 2.38, 2.38 fF | 1.5 fF |
| O3P, O3N | 5.68, 5.68 fF | 4.46, 4.46 fF | 1.22, 1.22 fF | 2 fF |
| LP, LN | 3.88, 3.98 fF | 2.64, 2.74 fF | 1.24, 1.24 fF | 1 fF |
| VBN | 71.0 fF | | | 5 fF |
| DEC | 50.2 fF | | | 3 fF |

The stage outputs run on Metal4, where TopMetal1 added 3.4 fF to each.
LN has 0.256 fF to STROBE and LP 0.230 fF, which is the StrongARM's own difference, and the StrongARM alone already puts 0.10 fF more wiring on its OUTN than on its OUTP.
The phase lines carry 35 to 58 fF each, against 2 fF of estimated load on RST, RSTB, STROBE and SWAP in the SPICE level of the core. The largest coupling between two phase lines is 13.4 fF (CL3 to CL3B, which switch together), then 8.5 fF from PD to CL3 and 6.9 fF from CL3B to STROBE.

## Phase timing on the extracted core

The same throwaway deck, run on to 450 ns after the clock edge on the healthy core without mismatch, found the phases in their order with the core's own line loads. Times are from the clock's rising edge to each line's midpoint.

| Corner | RST falls | CL1 falls | CL2 falls | CL3 falls | SWAP rises | STROBE rises |
|---|---|---|---|---|---|---|
| tt | 1.1 ns | 19.6 ns | 38.1 ns | 56.7 ns | 75.2 ns | 175.3 ns |
| ss_cold | 1.6 ns | 27.4 ns | 53.4 ns | 79.2 ns | 105.5 ns | 233.0 ns |

The decision itself and DEC were not read.

## Route loads in the macro's benches

The macro's benches still join the extracted leaves through spice/gulcap_comp.spice and spice/gulcap_core.spice, and the wire loads there now hold the routes as this extraction gives them, less each leaf's own wiring on the same net (`signoff extract` of the core and of each leaf's own configuration, 2026-12-25).

| Net | Route | Former estimate |
|---|---|---|
| O1P, O1N, O2P, O2N | 2.4 fF | 1.5 fF |
| O3P, O3N, LP, LN | 1.2 fF | 2 fF and 1 fF |
| VBN | 52 fF | 5 fF |
| DEC | 49 fF | 3 fF |
| CL1, CL1B | 32, 39 fF | 2 fF |
| CL2, CL2B | 45, 48 fF | 2 fF |
| CL3, CL3B | 53, 55 fF | 2 fF |
| STROBE | 44 fF | 2 fF |
| RST, RSTB | 15, 17 fF | 2 fF |
| SWAP | 30 fF | 2 fF |
| TA, TB | 8.0, 7.96 fF (since commit b6e077f) | none |

TA's and TB's routes with their shields are the core's 11.72 and 11.65 fF over the array alone, less the first stage's own INP and INN wiring and each reset cell's TOP (Extracted couplings). They are in spice/gulcap_core.spice, which the macro's whole-macro benches join, and in bench/plate_harness.spice, which the model's ratio and drift runs and the back-to-back bench take. With them the model's ratio run at tt gave r = 4.024 on TA and 3.974 on TB at 1.08 V (`signoff sim signoff/gulcap.toml model --corner tt,ff_hot_low -j 2`, 2026-12-25), against 4.019 and 3.969 from core_r on the extracted core at 1.32 V, and 3.824 and 3.774 without them (CI run of ce7c029). In the clean-clone CI run of b6e077f the routes raised the model's r on TA at the corner by 0.20 at tt, ss_cold and ff_hot (to 4.02, 3.79 and 4.42), as core_r exceeds the macro's sysdv r by 0.19 to 0.22; the model's own read, 100 ns after each edge on the sum of the G and V steps, gives 0.07 to 0.1 less than either sysdv bench at ff_hot with or without the routes. The macro's own sysdv bench and the agreement bench keep the array, the reset cells and the first stage without the routes, as their rows state; the offset bench keeps its lumped plate.
These are from the core as drawn after its comparator wiring was mirrored (Systematic offset), whose stage taps and longer STROBE line added 1 to 4 fF to the clamp lines, STROBE and VBN. The cells' own benches load their outputs the same way: the phase generator's order bench carries each line's route with the other cells' wiring on it (15 to 56 fF), and the bias's start-up bench 56.6 fF on VBN.
With the loads of the first drawing (1 to 4 fF less on the clamp lines, STROBE and VBN) the macro's offset bench without mismatch gave 0.0188, 0.0112, 0.0268 and 0.0426 mV at tt, ss_cold, ff_hot and ff_hot_low (`signoff sim signoff/gulcap.toml offset --samples 0`, 2026-12-24), against 0.0201, 0.0115, 0.0309 and 0.0497 mV with the former estimates. A STROBE load of 43 fF alone slows the strobe's edge from 0.41 to 0.63 ns at tt, as in the core, and moves the StrongARM's trip point from 2.71 to 2.51 mV, so the core's larger trip point (4.1 mV) does not come from the strobe's edge. Nor does DEC's load (2.71 mV with 48 fF on DEC).
