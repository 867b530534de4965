# Unit array layout

The two 64-unit arrays are drawn by one Magic script, layout/gulcap_array.tcl, which `make layout` runs into build/layout/gulcap_array.gds.
The twin order comes from layout/twin_placement.txt, which layout/gulcap_array.py also reads to write spice/gulcap_array.spice and the LVS schematic build/layout/gulcap_array_lvs.spice.
The LVS schematic carries the unit's subcircuit from xschem's netlist.

## Unit

Each unit is a cap_cmim of 1.15 x 1.15 um with its four-device driver under its own Metal5 bottom plate (3.3 x 2.72 um).
The devices come from Magic's sg13g2 generators with the sizes set at the top of layout/unit.tcl, which draws the unit for the array's script and for the unit's own, so a change of the unit's devices is made there.
M1 and M4 form the inverter on D_N that drives DRV, and M2 and M3 the transmission gate from DRV to the plate, as in xschem/gulcap_unit.sch.
The plate is reached by a via stack at its side, at least 0.81 um from the capacitor, because Magic's rules keep Via4 away from a MIM.
The TopVia1 contact is drawn over the whole capacitor, since the generator's contact leaves no room for a via in so small a MIM.
The VDDA and VSS rails (Metal1) and the taps lie under the plate's edges and run along the row.
D_N and EN leave the unit on Metal2 and EN_N on Metal3, all at the edge that faces the channel of the twin row.

The unit is also written alone, by layout/gulcap_unit.tcl into build/layout/gulcap_unit.gds, because the spare unit of the macro's sysdv bench instantiates gulcap_unit by itself and would otherwise simulate its schematic.
Both scripts draw it with the same code (layout/unit.tcl), and the array's GDS stayed the same shape for shape (XOR of every layer, flattened) with the same LVS netlist.
The cell alone carries its six ports: TOP on TopMetal1 over the capacitor, EN, EN_N and D_N where the drive wires leave its bottom edge, and VDDA and VSS on the rails.
It also carries the 1.64 um piece of the comb finger that crosses it in the array, which adds 0.13 fF from the top plate to the bottom plate (0.33 fF with it, 0.20 fF without, `signoff extract signoff/gulcap.toml gulcap_unit`), as a unit in the array sees.
The unit has no DRC error in the kit's deck and matches its schematic (5 devices, 6 ports), from signoff's drc and lvs checks on a scratch analog configuration that lists the unit alone, because the macro configuration is of kind models and runs no drawn checks.
Its schematic lost its 1 fF bottom-plate wire load, since the drawing replaces it.
It has none of the array's fences, guards and shields, so its C_b is about 0.7 fF below that of a unit in the array (C_b about 2.05 fF, Whole array below).

The sysdv figures on the drawn unit come from `signoff sim signoff/gulcap.toml sysdv --corner tt,ss_cold --samples 0 -j 2` (2026-12-24, every cell of the bench extracted). C_u includes the finger's part, and C_top is the top plate's own load to ground, which the calibration now reads and leaves out.

| Figure | tt, drawn unit | ss_cold, drawn unit | ss_cold, schematic unit (last CI run) |
|---|---|---|---|
| C_u (cu_ff) | 2.488 fF | 2.687 fF | 2.365 fF |
| C_b (cb_ff) | 1.344 fF | 1.349 fF | 1.483 fF, of which 1.1 fF estimated wire load |
| C_top (ctop_ff) | 0.449 fF | 0.450 fF | |
| r (r_ratio) | 3.819 | 3.585 | 3.586 |
| sys_dv (dv_max_mv) | 0.0764 mV | 0.0745 mV | 0.0745 mV |

r and sys_dv do not depend on the spare unit, since C_u cancels in r. The last CI run was made before the bias and SR latch were drawn.
C_u at tt agrees with the mean unit charge of 2.49 fF on the extracted array (agreement notes).
With `--schematic` at ss_cold the new calibration gives C_u = 2.362 fF, C_b = 0.387 fF (junctions only) and C_top = -0.003 fF.
The model does not instantiate gulcap_unit, and its run at tt (`GULCAP_MODEL_JOBS=2 signoff sim signoff/gulcap.toml model --corner tt`, same day) gave inter_hd 49.96 %, intra_hd 0.035 %, stable 77.7 % and a unit sigma of 0.890 % on its 512 cap_cmim units (model notes).

## Array

- Twin i has A_i and B_i directly above each other in mirror image. Even twin rows are A over B and odd ones B over A, so that across each guard an array faces only itself.
- Between the two rows of a twin row lies the channel, where the drive wires of that twin row run to the left (columns 0 to 3) or right (columns 4 to 7) edge. Each layer is routed without crossings, and every wire stays at least 2 um inside a grounded Metal5 shield. EN, EN_N and D_N therefore run only under their own unit.
- A grounded Metal5 guard, 2 um wide, runs between twin rows and outside the outer rows. Every plate sees a guard or a shield 2 um from its long edges.
- A grounded Metal5 guard beside each end column reaches from 2 um off the end plates to the spines.
- A grounded Metal5 fence, 0.3 um wide, runs between neighbouring plates of a row from the guard to the channel shield. Without it a plate coupled 0.16 fF to each neighbour, and a driven neighbour's swing moved a floating plate, which leaked back at 105 C (drift notes).
- TA and TB are TopMetal1 combs with one finger per unit row. Both overhang the end plates by 4 um, over the end guards, and the TA spine (left) and TB spine (right) both run up to the top edge, where a later LSB sub-DAC can attach. Each spine is shielded by Metal5 where it crosses a channel.
- A full ring of dummy units surrounds the array. Their bottom plates go down to a VSS rail and their top plates reach their own bottom plate through a TopVia1 beside the capacitor.

The drawing is 66.3 x 229.9 um (15,242 um2).

| Port | Layer | Place |
|---|---|---|
| TA, TB | TopMetal1 | top end of the left and right spine |
| ENA_i, ENA_N_i, DA_N_i, ENB_i, ENB_N_i, DB_N_i | Metal2 (EN, D_N) and Metal3 (EN_N) | wire ends at the left edge for columns 0 to 3 and the right edge for columns 4 to 7 |
| VDDA | Metal1 | left strap |
| VSS | Metal1 | right strap |

![Whole array](layout_array.png)

## Symmetry as the extraction sees it

The systematic dV of a challenge is the sum over its 16 twins of the charge that the A unit sends to TA minus the charge that the B unit sends to TB.
A twin whose units differ by 0.01 fF already moves dV by about 0.1 mV, so every difference between A_i and B_i counts.
We took each difference from the netlist of `signoff extract` and read it against a linear charge model of the sysdv challenges, which followed the simulated dV within about 30 %.
The first drawing gave 4.3 mV at tt, and these were the causes, in the order they were removed:

- The TA fingers ended over the last column's plates while the TB fingers ran on to their spine, and the reverse at the first column, so the end units differed by 0.15 fF. Both combs now overhang alike.
- Bottom plates of the end columns saw the other array's spine, and the drive wires of column 0 passed under the TA spine close to the shield's edge. The end guards, the spine shields and 4 um between finger ends and spines took these under 0.001 fF.
- The outer rows are A rows, which face the dummy ring, while every B row faces another B row and its TB finger across a guard. With the rows of facing twin rows 6 um apart, their combs are 7 um apart and the outer rows match the inner ones within 0.002 fF.

## Extracted strip

Before the whole array, two twin rows were drawn and extracted (`GULCAP_TWIN_ROWS=2` with the script, then Magic with `ext2spice cthresh 0`).

| Figure | Strip | Budget |
|---|---|---|
| Bottom-plate wiring of a unit, median | 1.53 fF, of which 0.36 fF goes to its own top plate and acts as part of C_u |  |
| C_b, the wiring less the own top plate, with the driver junctions (0.38 fF, from the schematic bench) | 1.55 fF | at most 1.5 fF |
| TA to TB coupling | 0.245 fF for two twin rows, so about 1 fF for eight | at most 3 fF |
| TA to everything but its own plates | 23.1 fF for two twin rows |  |
| r, estimated from these | about 3.5 | at most 1.8 |

The figures above are from the strip of the final drawing, extracted on 2026-12-23.
The first strip, with plates 0.3 um from each other and from the guards, had a median bottom-plate wiring of 3.3 fF, half of it to the guards and neighbours, which is why the plates are now 1 um apart and 2 um from guards and shields.

![Strip of two twin rows](layout_strip.png)

The estimate takes r = (48 C_u C_b / (C_u + C_b) + C_top + 2 C_TATB + C_rest) / (16 C_u), with C_u = 2.53 fF (the MIM and the finger over its plate), C_top scaled to eight twin rows and C_rest = 10.5 fF for the reset switches and the stage-1 input, which is what the schematic sysdv bench left at tt.
The comb's share shows already in the strip: a 1.64 um TopMetal1 finger costs about 0.08 fF per um over bare field and 0.2 fF per um over Metal5, against the 4 fF that the netlist estimate gave the whole net.

## Whole array

All figures below are from the extracted layout with the plate fences (`signoff run signoff/gulcap_array.toml -j 2`, 2026-12-23, no mismatch).

| Figure | tt | ss_cold | ff_hot | Limit or budget |
|---|---|---|---|---|
| sys_dv, worst of 32 challenges at 1.32 V | 0.075 mV | 0.073 mV | 0.064 mV | at most 0.2 mV |
| sys_dv with the guard between twin rows 3 and 4 left out (fault) | 0.460 mV | 0.464 mV | 0.379 mV | must exceed 0.2 mV |

Before the fences the same run gave 0.080, 0.078 and 0.091 mV, and 0.620, 0.619 and 0.454 mV with the fault. The strip figures above are from the drawing before the fences.

The macro configuration's sysdv bench, with gulcap_tgrst and the first preamplifier on the extracted array (`signoff sim signoff/gulcap.toml sysdv --corner tt`), gave sys_dv = 0.077 mV and r = 3.12 at tt before the plate fences, and 0.072 mV and r = 3.79 with them, against 1.67 on the schematic with estimated wire loads.

The table gives the extraction with the plate fences, from the netlist of that tt run, with the figures before the fences in parentheses.

| Figure | Extracted array | Budget |
|---|---|---|
| TA to TB coupling | 0.98 fF (0.98 fF) | at most 3 fF |
| Bottom-plate wiring of a unit, median | 1.99 fF (1.53 fF), of which 0.32 fF goes to its own top plate | |
| C_b, wiring less the own top plate, with the junctions | about 2.05 fF (1.55 fF) | at most 1.5 fF |
| TA to everything but its own plates | 86.8 fF (83.6 fF) | 12 fF with the switches and stage 1 |
| r (macro sysdv bench, tt) | 3.79 (3.12) | at most 1.8 |

The function bench's challenge had been chosen from the unit capacitances of its two samples on the schematic.
The extracted netlist draws other mismatch values for the units, so that challenge gave only 0.55 mV and 0.82 mV (tt, samples 1 and 2), under the 1 mV above which decisions are judged, and both runs passed without judging a decision.
We chose a new one from the single-twin steps of the extracted array alone in the same two samples (64 periods, one twin each, at 1.2 V).
In the function bench on the extracted array it gives +2.85 mV and -2.94 mV (`signoff sim signoff/gulcap.toml function --corner tt`, 2026-12-23), with every decision right.
The choice holds only for this drawing: any change of the layout reorders the extracted devices and their mismatch draws, so the challenge must be chosen again.

r misses its budget by far. With the drawn core's routes as well, the signal sigma at 1.08 V is 0.54 to 0.63 mV over the corners against the plan's 1.2 mV (README, Budgets).
The comb's 580 um of TopMetal1 per net is most of it. Shorter combs need a shorter array (fewer channel tracks per twin row, drive wires on Metal1 as well) or fingers that do not overhang, and each such change must keep the symmetry above.

## Run times

| Run | Wall | CPU |
|---|---|---|
| `signoff run signoff/gulcap_array.toml -j 2`, whole, faults included | 3.8 min | 6.9 min |
| sysdv, array configuration, tt, alone on the machine | 41 s | 40 s |
| sysdv, macro configuration, tt, extracted array | 56 s | 54 s |
| sysdv, macro configuration, tt, `--schematic` | 46 s | 46 s |
| function, macro configuration, tt, 2 samples, extracted array, old challenge | 11.9 min | 11.7 min |
| function, macro configuration, tt, 2 samples, extracted array, new challenge, `-j 2` | 6.2 min | 12.3 min |
| function, macro configuration, tt, 2 samples, `--schematic` | 10.6 min | 10.4 min |

The function runs were made while the machine's load average was 5 to 13, so their CPU time is higher than on a quiet machine.
Note that `--schematic` now simulates the LVS schematic of the array, which has no wire loads at all.
