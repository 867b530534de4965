# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures come from schematic runs of `signoff sim` unless the entry says otherwise.

## Comparator

- **Stage gain of about 3.** The next pair's Miller input capacitance against a 50 fF storage capacitor divided the signal by about two. We added cross-coupled 2.2 fF MIM neutralisation capacitors across each pair and raised the storage capacitors to about 150 fF.
- **Stage gain still under 5 at tt and at the fast corners.** The pair's output resistance is only 70 to 80 kOhm at 10 uA, and the constant-gm current rises by about 1.3 at 105 C, which eats the load's headroom at ff_hot_low. VCM was lowered to 0.6 V and the loads set to 37 kOhm. The gain is 4.9 at tt and 3.7 at ff_hot_low, which misses the budget of 5, while the residual offset is far inside its target. It is not fixed yet.
- **Systematic offset of 0.12 to 0.15 mV at ff_hot and ff_hot_low without mismatch.** The SR latch's NAND inputs loaded the two StrongARM outputs differently, depending on the stored state. Two-inverter buffers now sit in front of the SR latch, and the residual is under 0.001 mV.
- **Pair close to triode at ff_hot_low with VCM = 0.8 V.** The pair's V_GS is only about 0.25 V there. VCM is 0.6 V, which still leaves the tail 62 mV above its saturation voltage at ss_cold.
- **The first stage loads each top plate with about 30 fF**, against 12 fF in the budget. The pair is 8/0.25 um so that its current density matches the bias core. Not fixed yet.

## Phases and arrays

- **RST rose before STROBE fell.** RST was taken from the evaluate gate alone, and the heavily loaded strobe node returned about 1 ns later. STROBE is now an input of the NOR that makes RST.
- **Unselected bottom plates do not stay floating at ff and 105 C.** The first unit driver's plate-side devices were 0.5 um long, and a floating plate relaxed towards VSS within about 20 ns, so the parasitic ratio r read 2.9 at ff_hot against 1.7 at tt. A pass gate on the D wire with 2 um devices was tried next and read r = 2.8. A review then showed that in this process a longer channel leaks more at small drain voltage, not less (0.12 nA at 0.13 um against 1.55 nA at 2 um, for a 0.15 um NMOS at ff and 105 C), and that r read at the strobe time was 3.5. The unit now has a four-device tri-state inverter on VDDA with minimum-length devices, whose EN_N and D_N complements come from the sequencer. r read at the strobe time is 1.89 at ff_hot.
- **Floating plates drifted up by half a volt at 105 C.** In the tri-state driver the node between the two PMOS charged to VDDA within about 1 us after EN fell, and the PMOS next to the plate then leaked about 1 nA into it, against 0.2 to 0.8 nA through the off NMOS. Each top plate moved 15 to 18 mV between the last clamp's release and the strobe in the first evaluation, and the additive sigma of TA - TB was 1.4 mV at ff_hot and 1.6 mV at ff_hot_low (drift bench, 12 samples each). The same four devices now form an inverter that drives DRV and a transmission gate from DRV to the plate. A floating plate then sees no drain-source voltage, and the sigma is 0.067 and 0.023 mV (20 samples each).
- **Launch kick.** At the launch edge the C_V units swing the top plates while the unselected units' gates are still turning off, so the floating plates end about 21 mV below VSS and recover with a time constant of about 190 ns. That tail dominates the first evaluation's drift at ff_hot. Raising the C_V units one period later removes it but would push the wake-up to about 2.2 us, past the 2 us limit. It is not fixed, and it stays within the drift budget.
- **Drift came back on the extracted array** (0.22 and 0.18 mV sigma at ff_hot and ff_hot_low against 0.067 and 0.023 mV on the schematic array). Each bottom plate coupled 0.16 fF to its row neighbours, so a driven neighbour kicked a floating plate by tens of millivolts at SWAP, and the off transmission gate drained the kick at 105 C before the strobe. The same kick gave the agreement bench a per-plate error of 2.2 mV rms. Fix: grounded Metal5 fences between the plates of a row. Drift is now 0.015 and 0.030 mV, at the cost of r rising from 3.12 to 3.79 at tt.
- **A plate left floating between challenges.** The first-cut sequencer dropped EN and D of the C_V group on the same edge at the end of a challenge, so their plates could float into the next challenge at any level. On the back-to-back bench this gave 3.9 and 4.5 mV of step change at ff_hot_low. The sequencer now parks every plate at VSS between challenges, and the change is 0.0002 mV.
- **The whole macro was too slow to simulate.** The 8-transistor unit driver made about 1,170 MOS in all, and the operating point of a macro whose plates float failed through gmin and source stepping before a transient fallback. The unit now has 4 MOS, because the sequencer supplies the complements of EN and D, and the macro benches start from zero with uic and a 50 ns supply ramp. One enrolment at tt now runs in about 1 to 2 minutes.

## Array layout

Figures in this section come from Magic extractions of the drawn array (capacitance only) and from signoff runs on them.

- **The first strip's C_b was about 3 fF.** Its bottom-plate wiring had a median of 3.3 fF, half of it to guards and neighbours 0.3 um away. Plates are now 1 um apart and 2 um from guards and shields, and the median is 1.53 fF, of which 0.36 fF goes to the unit's own top plate and acts as part of C_u.
- **Extracted sys_dv was 4.3 mV at tt.** TA fingers ended over the last column's plates while TB fingers ran on to their spine, and the reverse at the first column, so the end units differed by 0.15 fF. Both combs now overhang the end plates alike, by 4 um over grounded end guards.
- **Then 0.71 mV, then about 0.3 mV.** End plates saw the other array's spine, and column-0 drive wires coupled to the TA spine near the shield's edge. End guards now reach the spines, Metal5 surrounds each spine where it crosses a channel, finger ends keep 4 um from the spines, and wires stay 2 um inside the shield. Each difference was found by reading the extraction against a linear charge model, which followed the simulation within about 30 %.
- **Outer A rows face the dummy ring while B rows face B rows.** The outer A units read up to 0.01 fF lower. Facing twin rows are now 6 um apart and match within 0.002 fF. A 6 um guard would match better still, but the guard fault would then move sys_dv by only about 0.1 mV (an estimate), so the guard stays 2 um wide.
- **The TopMetal1 combs give about 84 fF per plate against 4 fF estimated**, so r is 3.12 at tt on the extracted array. A 1.64 um finger costs about 0.08 fF/um over field and 0.2 fF/um over Metal5. Not fixed.
- **Magic exits 0 when the script stops, and `load` read stale .mag files from the working folder.** The Makefile removes the GDS and checks that it comes back, and the script creates its cells in memory.
- **Magic's cap_cmim generator refuses 1.15 um, and its TopVia1 contact is too small for a via.** The script overrides the generator's minimum length and width and draws the contact over the whole MIM.
- **The function bench's challenge judged no decision on the extracted array.** The extraction's devices draw other mismatch values than the schematic's, and the old challenge gave only 0.55 and 0.82 mV, under the 1 mV from which decisions are judged. It was chosen again from the single-twin steps of the extracted array and gives +2.85 and -2.94 mV.

## Benches and simulator

- **d_cosim hung on a 135-bit input port.** ngspice's Icarus bridge keeps each port in one 32-bit word. The wrapper cuts both vectors into ports of at most 32 bits, declared from the top down.
- **"time reversal" errors from the Icarus bridge.** With a precision of 1 ps, every rejected analog time step that stepped back by more than 1 ps was reported as an error. The cosimulated modules use a precision of 1 ns.
- **A decision flipped with 1.18 mV at the input.** With trapezoidal integration one of 15 decisions came out wrong at tt, and the same run with gear was right. The macro benches use gear. They also took reltol = 1e-4 after a time step collapsed at the StrongARM decision at ss_cold, which did not remove the collapse (its cause and the step guard are below); with the guard they went back to the default reltol, which changed no step of the function run at tt by more than 0.1 uV and cut its CPU time from 307 to 187 s (robustness notes).
- **The function bench could not see a stuck comparator.** Its first challenge gave positive steps in both fixed samples, so a DEC stuck high would have passed. The challenge now gives about +3.5 mV in one sample and -5 mV in the other, chosen from the unit capacitances of the two samples.
- **SWAP and STROBE glitch while the supplies ramp up** from a zero start, which shifted the count of crossings by one. The function bench counts crossings from 1.6 us on.
- **`>` inside an ngspice `let` redirects output to a file**, so a comparison silently became a copy. The decks use gt and lt in `let` lines.
- **The offset bench's operating point was singular**, because the floating bottom plates of its passive array load had no DC path. Each carries a 1 TOhm bench resistor that stands for its off driver.
- **The bias settling measure found nothing** when the current did not overshoot, which voided the run. The settling time is computed from the vectors.
- **sysdv read r too early.** It took the step 35 ns after SWAP, while a floating plate was still relaxing at 105 C, so r at ff_hot read about a fifth lower than at the strobe. The step is now read 95 ns after SWAP, close to the strobe delay at tt.
- **Rare time-step collapses at the latch decision.** 1 to 6 of the 120 offset runs, and now and then a whole-macro run, stopped with "Timestep too small" at a strobe edge, always reported at vcm, which is only the first node ngspice checks. Tolerances, KLU, a step limit, backward Euler, wire loads and trtol = 1 only moved the failures, and ngspice already forces trtol = 1 in a deck with XSPICE devices. Following the failing step (tt sample 27 of the offset bench at the default trtol) showed the cause: the step sat at its 1 ns maximum while the strobe buffer's input rose slowly, and the next step took in the whole strobe edge and the StrongARM decision. Newton then diverged, because the kit's PSP model has no voltage limiting, and the iterate went to NaN within seven iterations. ngspice retries OSDI devices from that iterate, so every shorter retry failed as well. Fix: a Verilog-A step guard in the benches, which draws no current, bounds the step to 25 ps while the strobe buffer's input crosses its threshold and to 200 ps on the approach. With the clock edge shifted in 100 steps of 10 ps, 1 of 100 runs stopped without it and 0 of 100 with it, and no collapse was seen in the stress runs of the robustness notes. It costs about 5 % more CPU time in a function run. With the plate fences one function run at ss_cold still collapsed at the first strobe, because the latch there decides after the buffer's input has passed 0.75 VDD, where the guard stopped. The fine window was widened to 0.95 VDD; it now ends at 0.75 VDD again, and guards on the StrongARM outputs hold the short step while the latch decides, early or late, which took 14 % off a function run (robustness notes). With the default reltol a function run at ss, 1.32 V and -40 C collapsed 5 ns before the first strobe: the step had grown to 10 ns while G5 was still under the approach window, and G5 rises tenfold in 10 ns. A second guard on X5, the delay node that drives G5's inverter, bounds the step to 1 ns from 0.8 to 0.45 VDD (robustness notes).
- **A function run could pass with no decision judged.** Decisions are judged only where the step exceeds 1 mV, and on the design review's held-out draw (seed 1 at tt) one sample's step was 0.097 mV, so that run gave zero errors having judged nothing. The bench now counts a run with no judged step as an error, so such a draw fails. A known input at SWAP that resolves on any draw is not built yet (pending, key function_challenge).
- **Segmentation fault at the start of a run.** It was taken to come from the Icarus thread of d_cosim, but it came back after the sequencer moved to Verilator. Under gdb ngspice-45 reads a freed block in its command-completion word tree while it adds the plot name tran1. It is deterministic for a given deck and length of the run folder's path, so runs of one corner crash together and reruns elsewhere pass (3 of 40 function runs, ff_hot_low samples 10 to 12). The cause was our own card length. ngspice's XSPICE card parser keeps every token of a card in a static table of 512 entries with no bound, twice over, and the sequencer and drive-bridge cards of 344 and 392 tokens wrote past it over the front end's keyword-tree flag and root. Fix: the challenge is a constant of the cosimulated library, the drive bridge is split in three, and the build fails any card over 250 tokens (robustness notes).
- **Verilator shim port width.** ngspice's Verilator shim sets and reads each bit with a 32-bit shift counted from bit 0, so ports wider than 32 bits lose bits and a port declared [127:96] is shifted by 96. The wrapper keeps ports of at most 32 bits declared from bit 0, and the build checks the shim's port order.
- **VCM had only a source resistance and junctions on it.** The benches give the SoC's VCM reference 2 pF of decoupling.
- **sysdv read C_u 1.4 to 3 % off** when the charge was integrated through a source. C_u and C_b are taken from a capacitive divider with a bench capacitor.
- **The agreement bench missed agree_dv (1.03) on charges it read wrongly.** It integrated the saved hold currents with a trapezoidal sum after the run, which does not add gear's currents back to the plates' charges; on a test case of ideal capacitors it read the units 0.3 to 5 % low (at reltol = 1e-4; 3.5 % low at the default). Each hold current now charges an ideal capacitor inside the simulation, which reads that case within 2e-5, and dv_err_ratio is 0.03 (agreement notes).
- **The model's shortened offset runs first failed their own checks.** With the reading moved to where G5 enters the strobe guard's fine window, the drift runs took the first seed's strobe time, and at 1.08 V the seeds' strobe times spread by several ns, so the median reading came after that strobe and the phase check stopped the run. The drift's strobe is now the median reading plus the first seed's delay from reading to strobe. At ss_cold one seed's first run stopped at the crossing itself, so its reading fell just outside the run ("out of interval"). The first run now stops at 0.4 VDD and reads at 0.35 VDD (model notes, Run time).
- **The function bench still depended on its challenge's draw.** With decisions judged only above 1 mV, a draw whose own step is small judged nothing, and the challenge was chosen on CI's two samples. The deck now adds a known step of about 5.6 mV at SWAP through 2 fF on TA (an equal capacitor on TB), with its sign in a fixed pattern of 10 positive and 5 negative evaluations. Every decision is judged against the sign of the measured total step, an evaluation whose step is under 1 mV or against the pattern counts as an error, and COUNT, BIT and STABLE are judged against the pattern. On the held-out draw (seed 1 at tt) the array's own steps were 0.096 and -0.580 mV, and both samples judged all 15 evaluations with no error.
- **The offset read without a search first missed part of the latch's offset.** The StrongARM's trip point was taken in place with its inputs held through 1 Ohm and a strobe edge of 50 ps, and the offsets of tt samples 10001 and 10002 (seed 1) came out at -0.0569 and 0.0973 mV against -0.0689 and 0.0814 mV from the search. At a real decision the inputs float on the stage-3 coupling capacitors, so the StrongARM's kickback moves them, and the strobe rises in about 0.4 ns. The latch drive now releases the inputs 0.2 ns before the strobe and ramps the strobe at the phase generator's own rate, and the readings stay within 0.0041 mV of the search (CI time attempts, attempt 5).

## Leaf layouts

- **The first StrongARM drawing tripped at +4.25 mV without mismatch** (extracted, tt), against -0.05 mV on the schematic. Its two cross-coupling lines ran straight across the axis at two heights, so the upper one (OUTN) coupled 0.20 fF to STROBE against 0.10 fF on OUTP, and the lower one (OUTP) 0.11 fF to the two inputs against 0.02 fF on OUTN. Each output now leaves its drains on the upper track and reaches the other side's gates on the lower one, crossing over at the axis, which puts one output on each side of either track in mirror. The trip point without mismatch is now +2.29 mV, from the crossover itself (OUTN bridges on Metal3, OUTP steps on Metal2), which leaves OUTN 0.1 fF more wiring. It is not removed further, because the stages ahead divide it by about 135.
- **The loads' series joints were shorted to VDDA.** Magic's rppd generator puts a Via1 and Metal2 on each contact by default, so the VDDA rail on Metal2 across the tops of the strips touched every head, which LVS showed as parallel strips. The strips are drawn with `vias 0` and get their vias where a wire needs them.
- **The extracted tail carried 21 % less current** (19.6 against 24.9 uA at tt). The tail had been drawn as two 4 um fingers, and the kit's model gives two 4 um devices less current than one 8 um device at the same gate voltage, so the tail fell off the bias diode's ratio. The tail is now one 8 um device, and the extracted stage draws 24.6 uA at tt.
- **The offset bench stopped at ss_cold without mismatch** on the drawn stage, 17 ns into its third run, with "Timestep too small" at STROBE, while the bench still searched the trip point. The operating point had left gulcap_srlatch at its metastable point (both internal nodes at 0.53 V). The rewritten bench, which reads the offset without a search, ran through at ss_cold without mismatch, so that stop was not traced further.
- **The operating point came out NaN** at ss_cold on mismatch seed 30 of the offset bench, after gulcap_pre was drawn, in every run of the deck, with gmin and source stepping failing too. The schematic stage passed on the same deck. Cause: Magic extracts the capacitance of each rppd strip's body onto a node of its own that no device touches, so each drawn stage carries eight nodes held only by capacitors and the DC matrix is singular. A nodeset or an initial condition on the SR latch did not help. Fix: `rshunt=1e14` in the spice options of every configuration that simulates the drawn stage, 10 fS from every node to ground, which holds those nodes and draws a few fA from the others. 1e15 was not enough on that draw.
- **A load length off the layout grid left DP and DN open.** With gulcap_pre's load strips at 20.000 um, the middle of each strip's contact (half the length plus 0.2425 um from its centre) fell between grid points, and Magic wrote the via stack that takes each inner strip down to its trunk with its metal pads but without Via1, Via2 or Via3 cuts. LVS reported DP, DN and a strip end unmatched. A length whose contact middle lands on the grid, such as the drawn 23.935 um or 19.935 um, keeps its cuts. A new load length must keep its contact middle on the grid.
- **Two benches could take a stale or default reading.** The function bench read each evaluation's plate steps, decision and input sign, and the result's COUNT, BIT and STABLE, without a value the reading could not take, so a failed meas would have kept the last evaluation's value. The stage bench started its readings at 0, so a failed meas would have printed a gain and a residual. Both now start from impossible values and count or report a failed reading. The function bench at tt without mismatch (2026-12-24) still judged 15 evaluations with no error, and the stage bench at ff_hot_low gave the same gain of 3.81.
- **The first phase generator drawing failed LVS and DRC.** G4's track ended where a 5 um stage's gate would be, short of the 15 um strobe stage's gate, so the strobe stage's long NMOS and its PMOS formed a net of their own. The track now ends at the next stage's own gate. DRC then found 36 Metal1 notches of 0.035 um, where a drain strap left a contact taller than its 0.2 um jog, and four lone Metal2 pads under the 0.144 um2 area rule where outputs step up to Metal3. Each jog is now as tall as its contact, and the lone pads are 0.6 um long.

## Core layout

- **Every control wire of the array came out at one point.** Magic's `findlabel` leaves the box where it was when the label is not found, and the array's labels are found only once the cell is loaded and selected. The script now selects the array before it looks, and stops on any label that is not at the array's edge.
- **Fan-out pads too close to a passing wire (Metal2 spacing).** The columns are ordered by channel, then layer, then distance from the channel's centre, so a via's pad only has a wire beside it on the centre's side. The centre of each twin's two wires was computed in floating point, and centres that differed in the last digit split a channel into groups, which put an inner pair before an outer one. The centre is rounded to 0.01 um.
- **Via stacks failed the minimum metal area** on Metal2 to Metal4, where a 0.3 um pad in the middle of a stack joins no wire. Pads between the two ends of a stack are 0.4 um.
- **signoff read 391 ports for gulcap_array** ("xarray has 388 nodes") from the LVS netlist while it held the array's subcircuit as build/layout/gulcap_array_lvs.spice writes it, with its comments and a blank line after the port list. Written with its lines joined and without comments, it reads 388 ports and LVS matches.
- **Clamp lines coupled tens of fF into each other.** The first drawing ran the right-hand risers 0.3 um apart for up to 200 um, and the extraction gave 27 fF from CL3 to CL2B and 36 fF from STROBE to CL3B, so CL3's release would have pulled stage 2's PMOS clamp gates down. The risers are now 2 um apart with a grounded Metal3 line between each two, the channel puts PD between CL2B and CL3 and VBN next to VCM, and the largest coupling between two phase lines is 12.4 fF (CL3 to its own complement), with 8.5 fF from PD to CL3 and 6.9 fF from CL3B to STROBE. DEC, which first ran next to SWAP and the VCM loop (30 fF and 23 fF), runs innermost with a grounded line between it and CLK.
- **The top channel line saw one spine more than the other.** Without mismatch the extraction gave STROBE, then on the top but one place, 0.0117 fF to TA against 0.0012 fF to TB, because VBN, the top line, did not cross TA, which left STROBE the top line there. Every place now has its strip under both spines whether or not a line runs there, VBN runs as far before TA as after TB, a grounded guard line runs above the top place, and each phase line has the same coupling to TA and TB within 0.0001 fF except RST and RSTB (0.048 against 0.040 fF and 0.088 against 0.087 fF), which are released while every clamp is still closed.
- **The first SR latch drawing loaded the StrongARM's outputs unequally.** SB entered at the left edge on the lowest track, while RB ran from column 9 to the right edge on the top track over the last inverter, so RB carried 1.02 fF of wiring (0.42 fF of it to RL) against 0.51 fF on SB. The StrongARM's trip point in the offset bench at tt moved from 2.76 to -3.49 mV, and the systematic offset from 0.0201 to -0.0258 mV. The right half of the cell is now the left half's mirror image, SB and RB carry 0.51 fF each, and the trip point is 2.71 mV.
- **The bias's start-up node was drawn long.** With every Metal3 link at the cell's left edge, ST ran on three tracks across the whole cell to M7 at the right end of the PMOS row and carried 21.1 fF, 6.5 fF of it to VBN, which M7 alone pulls up. The bias bench at tt started in 87.3 ns against 59.1 ns on the schematic. ST's link now lies beside the start-up devices, ST carries 6.7 fF, and the start takes 75.2 ns.
- **sysdv read the drawn spare unit's C_u a fifth low and its C_b 2.6 times too high.** The calibration took the top-plate node as the bench capacitor and C_u alone, which held for the schematic unit. The drawn unit carries the piece of the comb finger over it, and with it 0.45 fF from its top plate to ground, so at ss_cold C_u read 2.19 fF and C_b 3.50 fF against 2.69 and 1.35 fF. A third step, on the bench capacitor with the bottom plate held, now reads the whole top-plate load and takes it out. The schematic unit still reads 2.362 fF against 2.365 fF before (layout notes, Unit).
- **A model run at tt stopped on offset seed 15** with "Timestep too small" at 91 ns (trouble reported at vcm), the same deck every time, while the bias and SR latch were still schematics. The model put its own `.option seed=N` line in place of the corner header's, which also carries the configuration's options, so every run with a seed had lost rshunt=1e14 and pivtol=1e-20. The deck ran through with either of them back, and with the drawn bias and SR latch it also runs without them. Only the seed is replaced now.
- **The drawn core missed its systematic offset at ff_hot** (0.0501 mV against 0.05 mV, extracted core without mismatch), because its StrongARM tripped at about 4.1 mV against 2.7 mV on the same leaves joined by the SPICE level. The STROBE line above the third stage started on the axis and crossed O3N only (0.179 against 0.121 fF), and the clamp lines, VCM, PD, VBN, the StrongARM's supply and DEC were tapped or run on one side of the axis. The STROBE line now crosses both outputs, and every other line is tapped or run on both sides in mirror. The offset is 0.025, 0.035 and 0.033 mV at tt, ss_cold and ff_hot, with the trip point at 2.1 to 2.6 mV (core layout notes, Systematic offset).
- **The phase generator's and the bias's own benches loaded their outputs as the first estimates did.** bench/phase_order.sp put 2 to 3.8 fF of wire on each phase line and bench/bias_cell.sp 5 fF on VBN, while the drawn core carries 15 to 56 fF on the phase lines and 56.6 fF on VBN, so both rows were judged on loads up to twenty times too light. Both now carry the extracted routes (core layout notes, Route loads). The phase order bench also began some readings from 0 or from the previous line's value, so a failed measure could have passed as a clean level; every reading now starts from a value that fails its check.
- **The core's sysdv run paired the k-th SWAP with the k-th STROBE** without checking that both fell in the same period, so a missing strobe would have read a step across two periods. Both edges must now lie in period k's high phase, or the step counts as not measured.

- **Simulations passed 5 minutes of wall time in CI although none takes 5 minutes alone.** In the clean-clone runs of d1d855b and d192471 every configuration started at once, each with one job a core, and the macro's model corners ran three ngspice runs each, so about 27 ngspice runs shared the 8 cores in the first minutes: the model, the agreement bench and the core's sysdv runs at tt took 389 to 455 s, against 79 to 99 s alone. The test target now runs two streams whose ngspice runs add up to the cores (CI time attempts, attempt 8), and no simulation of the runs of bbf27ba and ce7c029 took over 254 s.
- **The bias start-up fault stopped applying after the bias script was reworked.** Its two device rows went into one procedure with the GDS unchanged, and the fault's patch still held the old lines, so the faults check of the clean-clone run of d1d855b could not apply it and failed. The patch was rebased on the procedure (d192471). After the vias procedure moved into layout/draw.tcl (1b037d1), every fault patch was checked with `git apply --check` before CI, and each applied in the next clean-clone run.
- **The model and the whole-macro benches left out TA's and TB's routes.** The SPICE level of the core carried the drawn routes of the comparator and phase nets but none on the top plates, and the model's ratio runs took the plate harness, which had none either, so the model's r was 0.20 under the drawn core's. Both now carry 8.0 and 7.96 fF, the core's extraction less the cells' own wiring, and a test keeps the two netlists alike (b6e077f; core layout notes, Route loads in the macro's benches).
