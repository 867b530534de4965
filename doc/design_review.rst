Design review
=============

The plan of Gulcap was read against the specification before any circuit was drawn, by readers who had no part in it.
Each finding below is a case that was worked through by hand and failed.
The fix is in the plan and in the circuits, and no limit was eased to make room for it.
The last column names the bench, test or run that shows the case no longer fails.
Where that part is not built yet, it stands under its key in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Unselected drivers toggled with every swap, so the 48 floating bottom plates of each array leaked 9 to 28 mV in 0.5 us at ff_hot_low. With minimum devices the A to B drift reached 1 to 8 mV per die against a 1.7 mV signal, and only at authentication corners.
     - D of an unselected unit stays low, so its driver never toggles. The strobe comes about 100 ns after SWAP, so plates float for less than 260 ns. The plan's long plate-side devices turned out to leak more than minimum-length ones (DR18).
     - function bench at ff_hot_low (function_corners), the drift run at ff_hot and ff_hot_low recorded in the drift notes, and the model bench's drift runs at each corner (model notes)
   * - DR2
     - high
     - A plain NMOS power-down pull-down on TA and TB sees VCM across it while off, and its leakage mismatch gives about 1.4 mV of differential droop at ff_hot_low.
     - gulcap_tgrst pulls down through a T-switch whose middle node is held at VCM while PD is low.
     - offset bench, which carries both gulcap_tgrst cells, at ff_hot and ff_hot_low
   * - DR3
     - high
     - With PD registered on the rising edge, the first decision came 2.5 us after PD fell at ss_cold.
     - The PD pin reaches the bias, gulcap_tgrst and gulcap_phase directly, and the sequencer samples PD, START and the challenge on the falling edge.
     - wake bench at ss_cold, with PD launched from a clock edge
   * - DR4
     - high
     - The model's rows carry no samples, so its command could not draw comparator offsets from mismatch.
     - The model builds its own mismatch runs from the kit's mismatch sections with fixed seeds, at enrolment and at authentication conditions.
     - model bench, whose offsets come from its own fixed-seed mismatch runs at enrolment and at each corner (model notes)
   * - DR5
     - high
     - With A and B columns alternating, a selected twin beside a floating one moved TA and TB apart by about 2 mV through Metal5 sidewall coupling, and 87 % of random challenges broke the 0.2 mV sys_dv limit.
     - Twins are interleaved by rows with A_i above B_i, a grounded Metal5 guard runs between twin rows, and EN and D run only under their own twin.
     - sysdv bench with 32 challenges that place every neighbour boundary in both orientations, on the extracted array alone in its own configuration (0.080, 0.078 and 0.091 mV at tt, ss_cold and ff_hot) and under the macro's stage-1 load, and the guard fault (0.45 to 0.62 mV)
   * - DR6
     - high
     - C_b was taken as 0.5 fF and TA to TB coupling was ignored, so r was 1.3 to 1.7 and the signal sigma 0.75 to 0.8 mV. A 1.14 um square unit also breaks the MIM minimum area.
     - 1.15 um square unit. C_b is budgeted at 1.5 fF, coupling at 3 fF, r at 1.8 and the signal at 1.2 mV, with an offset target of 0.12 mV.
     - r_ratio printed by the sysdv bench, and the model's parameters at every corner (model bench); r stays above its budget (pending, key parasitic_budget)
   * - DR7
     - medium
     - With BIT read as a count of 14 or more at enrolment, every unstable bit read 0, so inter-chip HD fell to 42 % at 60 % stable.
     - BIT is a count of 8 or more in both modes. STABLE is unchanged.
     - logic tests (tests/logic), inter_hd row of the model bench
   * - DR8
     - medium
     - Auto-zero stores any input present during reset, so a DC input in the wake or offset bench is cancelled.
     - Benches inject their input as a step at SWAP through a small capacitor on TA, driven through a source resistance.
     - offset, wake and power benches
   * - DR9
     - medium
     - Without mismatch each array's step is zero whatever the driver or C_P, so the planned faults could not fail sys_dv, and the planned model fault left every row passing.
     - Faults sized to fail: one B unit drawn 1.15 x 1.21 um, one B MIM drawn 0.1 um longer, one preamplifier load cut to a fifth.
     - faults check: the guard fault of the drawn array fails sys_dv and the bias start-up fault fails bias_start; the model fault (M3 of gulcap_tgrst with its source on VSS) fails intra_hd_hot, the holder slip is not caught through intra_hd (pending, key gulcap:faults:tgrst_hold_off) and fails the reset cell's row tgrst_mid_hold (DR29). The drawn array is simulated from its extraction, so a unit drawn too large would only fail LVS, and that fault was dropped
   * - DR10
     - medium
     - The agreement bench could not redraw the transistors' mismatch in Python, and C_P from the array alone missed the stage-1 gate and switch junctions.
     - Unit capacitances and C_P are read in the same run as the transistor steps, C_P by a charge measurement with the comparator biased.
     - agree bench, met at tt in both samples with the charges read by integrating capacitors (agreement notes)
   * - DR11
     - medium
     - With a search per offset sample and long function runs at every corner, CI needed 210 to 330 CPU minutes.
     - Offset runs of at most 15 s, one enrolment per function run, model block runs of at most 3 CPU minutes a corner.
     - CI wall time recorded in the README
   * - DR12
     - low
     - A plain tri-state inverter as unit driver inverts the swap and leaves bottom plates at VDDA in power-down.
     - The unit driver is non-inverting.
     - pdcur and function benches

Second review
-------------

These cases came from a second reading of the plan and were checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR13
     - high
     - One EN and one D wire drove both units of a twin, so a later SAR mode could never move TA against TB, and the drawn array would have to be redrawn.
     - gulcap_array has separate drive ports for the A and B unit of every twin, and each gulcap_tgrst has its own VCM input. In the PUF mode gulcap_core ties them to the same sequencer outputs.
     - netlist of gulcap_core read against gulcap_array's ports, and LVS of the drawn array with its separate A and B drive ports
   * - DR14
     - high
     - The wake bench stopped at the first decision that matched its input, so a comparator stuck at 1 passed.
     - The bench measures to the first decision from which every later one matches, and reports the worse of two wake-ups whose first inputs have opposite signs.
     - wake bench
   * - DR15
     - high
     - If CLK is stopped before PD rises, a sequencer that acts only on a sampled PD never grounds the plates.
     - The PD pin itself is ORed with its sampled copy in the EN and D equations.
     - logic tests (PD raised with CLK stopped)
   * - DR16
     - medium
     - PD released just before a falling edge starts an evaluation before the bias has settled.
     - PD must be synchronous to CLK and change just after its rising edge, which the pin table states. Benches launch PD from that edge.
     - wake and function benches
   * - DR17
     - medium
     - With VDDA at 1.32 V and VDDD at 1.08 V, each unit's EN inverter leaks with 0.24 V of gate drive, and 64 units exceed 2 uA in power-down.
     - VDDA and VDDD must be one supply, which the pin table and datasheet state. The macro has no level shifters.
     - pin table (no bench, since the corners define one supply)

Review of the first cut
-----------------------

Three changes to the plan were made while the first cut was built: a pass gate in place of the unit's tri-state driver, VCM at 0.6 V in place of about 0.8 V, and separate A and B drive ports on the array.
An independent reader worked cases through them with small simulations of the array and single devices.
VCM at 0.6 V held at ss_cold: the reset gate and the clamps have 144 kOhm and 405 kOhm there, which settle in 14 ns and about 73 ns against 500 ns of auto-zero.
The split ports held, and are tied per twin in gulcap_core and in the sysdv bench.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR18
     - high
     - The 2 um pass devices leak more than minimum-length ones at small drain voltage (1.55 nA against 0.12 nA for a 0.15 um NMOS at ff and 105 C). Every floating plate relaxed to VSS with a time constant of about 21 ns, so r at the strobe was 3.5 at ff_hot and the signal sigma fell to 0.73 mV.
     - The unit driver is a tri-state inverter with minimum-length devices.
     - r_ratio of the sysdv bench at ff_hot, read at the strobe time
   * - DR19
     - medium
     - sysdv read the step 35 ns after SWAP, while floating plates were still relaxing at 105 C, so r read about a fifth low at the hot corners. Its ff_hot_low run is at 1.32 V because of the row's supply.
     - The step is read 95 ns after SWAP, close to the strobe delay. The model measures r at each corner's own supply.
     - sysdv bench, and the model bench's ratio runs at each corner's own supply
   * - DR20
     - medium
     - The specification gives each unit a tri-state bottom-plate driver. With a pass gate the plate swing came from the logic's outputs on VDDD, and a p+ drain could be forward-biased into the VDDA well when VDDD is the higher supply.
     - Each unit has a four-device tri-state inverter on VDDA. The sequencer supplies EN, EN_N and D_N, so the device count stays at four.
     - logic tests (EN_N and D_N are checked against EN and D at every change), function bench
   * - DR21
     - low
     - 64 two-level units a side give at most 129 differential levels, about 7 bits, so a 10-bit SAR mode cannot be reached through the array's ports alone.
     - The array stays as it is. Its 64 units a side give the six most significant bits as a thermometer code (seven with the differential sign), and the remaining bits come from a small LSB sub-DAC that is a block of its own outside the array, coupling into TA and TB at the array's edge. That block belongs to the later release. This release keeps the split A and B drive ports, never merges a unit with its twin, and brings TA and TB out of the array at one edge.
     - gulcap_array's ports and its layout, where TA and TB leave at one edge

Review of the first cut and the plan for the drawn array
--------------------------------------------------------

One independent reader worked cases through the revised plan for the drawn array and the model, and its findings were checked against the first cut's netlists and signoff's extraction settings.
Held-out runs of the first cut at other mismatch draws and corners were made beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR22
     - high
     - At the last evaluation of a challenge the sequencer dropped EN and D of one group on the same edge, so up to 8 bottom plates per array could float into the next challenge at an undefined level, and the response depended on the previous challenge.
     - Every unit is parked at VSS (EN high, D low) while no challenge runs. A challenge only lowers EN of its unselected units and raises D of its C_V units, so no edge changes EN and D of one unit together.
     - logic bench (no half period in which EN and D of one unit both change, every plate parked while idle), tests of the drift drive, and the back_to_back row at ff_hot_low with two samples (0.0002 mV on the schematic array, 0.029 mV on the extracted one, against 0.1 mV; a drive that idles as the first cut did gave 3.9 and 4.5 mV)
   * - DR23
     - high
     - Floating plates leaked at 105 C. Each top plate moved 12 to 18 mV in common mode in the first evaluation, and the additive sigma of TA - TB over a challenge was 1.4 mV at ff_hot and 1.6 mV at ff_hot_low.
     - The node between the driver's two PMOS charged to VDDA once EN fell, and the PMOS at the plate then leaked about 1 nA into it. The same four devices now form an inverter on D_N and a transmission gate, so a floating plate's gate devices have no drain-source voltage. On the drawn array a driven neighbour kicked a floating plate through 0.16 fF of sidewall coupling, and the kick leaked back before the strobe, so grounded Metal5 fences now separate the plates of a row.
     - drift run at ff_hot and ff_hot_low with 20 samples on the schematic and on the extracted array, recorded with its attempts in the drift notes; the model's drift runs at every corner in CI (model bench, intra_hd rows)
   * - DR24
     - high
     - A preamplifier load cut to a fifth mostly stores its own offset and moves intra-chip HD by under 0.1 %, so it could not fail intra_hd.
     - The model fault is the gate of gulcap_tgrst's middle-node holder tied to its off level.
     - faults check with the model on the row intra_hd_hot; the holder slip is not caught, because the plates float only about 126 ns before the strobe (pending, key gulcap:faults:tgrst_hold_off). The same slip fails the reset cell's own row tgrst_mid_hold, and M3's source on VSS fails intra_hd_hot (DR29)
   * - DR25
     - high
     - With A over B in every twin row, the TA and TB fingers faced each other along every row, about 25 fF of coupling against 3 fF.
     - Twin rows alternate their orientation, so across each Metal5 guard an array faces itself.
     - extracted coupling of 0.98 fF for the whole array (0.245 fF in the two-row strip) in the layout notes; sys_dv met on the extracted array. r on the extracted array is 3.79 at tt with the plate fences against its budget of 1.8, because of the combs' capacitance to ground (pending, key parasitic_budget)
   * - DR26
     - medium
     - Bisection offsets for the model at enrolment and at each corner on 30 seeds would take 60 CPU minutes, and a single agree run with 32 challenges would exceed 5 minutes.
     - The model reads offsets from the stage outputs with a zero and a known input on at least 20 seeds, and the agree bench drives the array directly in runs of at most 5 minutes.
     - model and agree run times in the model notes, the agreement notes and the README; in the CI run of 8630cdb the model took 243 to 250 CPU seconds a corner in its ngspice runs and the agree runs 3 min 33 s and 3 min 36 s, and the plan's 3 CPU minutes for the model are still missed after three attempts (pending, key model_budget)
   * - DR27
     - medium
     - Magic's default ext2spice threshold of 2 fF on this kit would drop every coupling that sys_dv and the layout fault rely on.
     - Any extraction the project runs itself sets cthresh 0, as signoff's own does.
     - the guard fault fails sys_dv on signoff's extraction at all three corners (0.45 to 0.62 mV against 0.2 mV)
   * - DR28
     - high
     - Held-out whole-macro runs stopped with "Timestep too small" at a strobe edge, and runs started together ended with a segmentation fault before the first time point.
     - The collapse came from Newton diverging to NaN across a 1 ns step that took in the strobe edge, since the PSP model has no voltage limiting and ngspice retries from the NaN iterate. A step guard in the benches bounds the step while the strobe buffer switches. The sequencer is cosimulated through Verilator's shim, in ngspice's own thread. The crash came from cards of more than 250 tokens, which overrun a static token table of ngspice-45's XSPICE parser. The challenge is now a constant of the cosimulated library, the drive bridge is split, and the build checks every card's length.
     - function bench on tt samples 3 to 22 and ff_hot_low samples 3 to 12, 120 offset samples and 100 runs with a shifted clock, without a collapse, recorded in the robustness notes; 40 function runs eight at a time, of which 3 crashed before the card fix; the card check with its tests and the four whole-macro decks probed in 60 folder lengths each after the fix, recorded in the robustness notes

Model fault and the reset cell
------------------------------

This case came from the faults check of the clean-clone CI runs, where the model fault was not caught, and from the reset cell's bench that followed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR29
     - medium
     - The model fault (M5 of gulcap_tgrst, which holds the T-switch's middle node at VCM, with its gate on VDDA) moved intra_hd at ff_hot_low only from 0.37 % to 0.40 %, because the plates float for about 126 ns between the release of CL3 and the strobe, where DR2 assumed 0.5 us. No row then looked at the holder itself, so a slip in it would pass every check.
     - gulcap_tgrst got its own bench (bench/tgrst.sp: the cell alone on a 190 fF plate, woken from power-down, reset and left floating for 1 us) and the project row tgrst_mid_hold, which asks for the middle node within 2 mV of VCM while the plate floats, a tenth of kT/q at -40 C. The same slip is planted a second time for that row. The model's route takes another one-net slip in the same cell, M3's source on VSS, which leaves the holder working and the plate leaking with VCM across one off device, and which failed intra_hd on one model run at ff_hot_low on a patched copy before it was planted. The design is unchanged.
     - faults check: tgrst_series_on_vss fails intra_hd_hot (9.08 % in the clean-clone CI run of 2e03f3e with the cell drawn and the patch made alike in its layout script; 4.58 % against 0.366 % healthy on patched and healthy copies at ff_hot_low, and 4.58 % in the faults check of the clean-clone CI run of 722fd39; model notes, Model fault), and tgrst_hold_off_cell fails tgrst_mid_hold (554 to 838 mV at the four CI corners in the clean-clone CI run of 8630cdb, and the same on a patched copy run by hand); the healthy cell gives at most 0.051 mV over 20 samples at nine corners (crossing notes, Reset cell). The holder slip itself stays not caught by the model, a listed miss (pending, key gulcap:faults:tgrst_hold_off)

Review of the drawn array and the model
---------------------------------------

One independent reader read the landed netlists, layout pictures, drift, model and robustness notes and the open list, ran .ci/run on a clean clone with an empty HOME, ran the function bench on another mismatch draw, and ran three candidate model faults through the model at ff_hot_low on patched copies.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR30
     - high
     - The function bench judges only decisions whose top-plate step exceeds 1 mV, and its challenge was chosen on CI's draws. On seed 1 at tt one sample's step was 0.097 mV, so no decision was judged and a count of zero errors proved nothing.
     - A known input at SWAP in a fixed sign pattern, large enough to resolve on any draw, with every decision, count, BIT and STABLE judged.
     - the function bench adds a known step of about 5.6 mV at SWAP through 2 fF on TA (2 fF on TB too), negative on evaluations 3, 5, 8, 11 and 13 and positive on the others, judges every decision against the sign of the measured total step, counts a step under 1 mV or against the pattern as an error, and judges COUNT, BIT and STABLE against the pattern (10, 1 and 0); on seeds 1, 7 and 11 at tt and ff_hot_low, two samples each, all 12 runs judged 15 evaluations with no error while the array's own step ran from -0.646 to 1.053 mV (0.096 and -0.580 mV on the held-out draw); known-waveform tests of the bench's measurements
   * - DR31
     - high
     - A clean clone in the reader's run took 45 min 18 s and 325 CPU minutes, with function runs of 7.8 to 9.1 minutes, against 17 min 54 s to 21 min 38 s in this project's clean-clone runs since commit 9e272a8, so a CI aim of 30 minutes turns red on a slower or busier machine.
     - Cut work rather than raise time-outs, and report wall and CPU time of every clean-clone run.
     - the offset bench reads the chain's outputs at a zero and a known input and the latch's own trip point in place, with no search (one run 12.2 s of CPU time against 28.9 s, every sample within 0.0041 mV of the search on the same draws), and the sysdv deck takes longer steps between drive edges (96 s against 139 s at ss_cold); the function and wake decks were tried with a narrower guard window and longer steps, which kept their figures but not their CPU time, and were left as they were (CI time attempts); with every leaf drawn and the core's configuration added, the clean-clone run of d192471 took 22 min 43 s and 169 CPU minutes, and 15 of its 239 runs passed 5 minutes while every configuration started at once and about 27 ngspice runs shared the 8 cores; the test target now runs the configurations in two streams whose ngspice runs add up to the 8 cores (the macro with 5 jobs and 2 ngspice runs a model corner, the other configurations one after another with 3 jobs), and the clean-clone runs of bbf27ba, ce7c029, b6e077f and 3e9be2b took 23 min 0 s, 23 min 54 s, 24 min 59 s and 26 min 34 s with 165, 172, 177 and 192 CPU minutes and no run over 5 minutes (longest 254, 242, 251 and 288 s, function runs; pending, key ci_budget), each configuration's log stating its wall and CPU time (CI time attempts, attempt 8); the reader's machine was not available, and there the function runs, about 4 minutes each on a core of their own here, would be expected near 9 minutes (an estimate from its 2.4 times the CPU time)
   * - DR32
     - low
     - The open list called a documented behaviour of signoff a tool fault: a row whose bench holds a cell with no layout keeps a schematic item until that layout exists.
     - The item was reworded as the project's own. With gulcap_tgrst and gulcap_pre drawn, the array's own bench holds both reset cells and the first preamplifier in place of kit devices sized like them, and its configuration lists both cells with their layouts, so the bench simulates their extraction.
     - signoff/gulcap_array.toml, sys_dv on the extracted array, reset cells and first stage at tt, ss_cold and ff_hot

Review of the plan for the drawn leaves, the core and the modes
---------------------------------------------------------------

One reader worked cases through the plan's steps beyond the drawn array. None of these parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR33
     - high
     - Once a leaf is drawn, its planted schematic faults patch only the schematic while every bench simulates the extraction, so the fault is no longer simulated and cannot be caught.
     - Plant such faults again as slips in the cell's layout script that LVS cannot see and extraction carries, each shown failing its row on one patched run first. With gulcap_tgrst drawn, its two slips (M3's source on VSS, M5's gate on VDDA) are each one patch that makes the same slip in the schematic and in the layout script, so LVS matches on the patched copy and every bench simulates the slip through the extraction. The layout fault of the drawn leaves is strobe_left_edge: gulcap_strongarm's STROBE fed up the cell's left edge on Metal1 instead of up the axis, which leaves every connection alone and couples 0.58 fF from STROBE to X1 against 0.03 fF to X2. Slips that were tried on patched copies and do not fail a row (systematic offset at tt, ss_cold and ff_hot without mismatch, on the offset bench as it was before its rewrite, which gave 0.0068 mV at tt and 0.0119 mV at ff_hot for the healthy stage and stopped on it at ss_cold): gulcap_pre's pair dummy at one end left out, 0.0067, 0.0065 and 0.0119 mV, and one load dummy strip left out, 0.0067, 0.0063 and 0.0119 mV, since the capacitance-only extraction carries no stress effect of a dummy; a Metal2 spur of CL across OUTP's strap (0.126 against 0.025 fF), 0.025, 0.060 and 0.037 mV on the present bench (healthy 0.020, 0.011 and 0.031 mV), caught only at ss_cold, because the clamp that is still on absorbs most of its own clock's feedthrough; STROBE along INP's Metal2 line (0.12 against 0.05 fF), 0.0062, 0.0025 and 0.0120 mV. The load strips drawn short fail LVS, since the match compares the merged resistor's length. With gulcap_bias drawn, its start-up slip (M9's drain on NB) is made alike in the schematic and in the layout script, and on a patched copy the macro's bias bench at tt saw no start within 1.4 us. gulcap_phase and gulcap_srlatch are drawn with no planted fault of their own. The drawn core carries the layout fault core_shield_left_out (CL3's shield strip under TA left out).
     - faults check of the clean-clone CI runs of 7985d1f and 2e03f3e: tgrst_series_on_vss fails intra_hd_hot through the drawn cell (9.08 % against 0.453 % healthy; 8.50 % against 0.415 % on patched and healthy copies before the offset bench's rewrite, model notes, Model fault), tgrst_hold_off_cell fails tgrst_mid_hold (546 to 773 mV at the four CI corners), strobe_left_edge fails sys_offset (0.053 to 0.178 mV at tt, ss_cold and ff_hot, against 0.05 mV); faults check of the clean-clone CI runs of 7ff29c8 and 9a2b5bc: bias_startup_open fails bias_start through the drawn bias (1400 ns, no start), core_shield_left_out fails the core's sys_offset (0.083 to 0.098 mV), tgrst_series_on_vss gives 10.46 % in the second with the model's drawn unit
   * - DR34
     - high
     - The macro's rows and the model never see the core's TA and TB routes. A shielded route of 60 to 100 um adds about 15 to 30 fF to C_P (an estimate), and a systematic offset shared by every die biases every bit, of which inter_hd allows only about 0.25 mV.
     - The core's configuration adds ff_hot_low and the enrolment condition, rows for r and the systematic offset, and core runs of at most 8 challenges. The model takes the core's r and mean offset.
     - in part: signoff/gulcap_core.toml judges the extracted core with sys_dv (the 32 challenges at 1.32 V in eight runs of four) at tt, ss_cold and ff_hot, the systematic offset at tt, ss_cold, ff_hot and ff_hot_low (0.025 to 0.044 mV) and at the enrolment condition (sys_offset_enrol, 0.029 mV), and its layout fault at all four corners, and prints r of both plates from a fifth period of the last sysdv run (core_r: 4.02, 3.77 and 4.52 on TA at tt, ss_cold and ff_hot against 3.82, 3.58 and 4.30 on the macro's sysdv without routes), all in the clean-clone CI runs of ce7c029 and b6e077f; every sysdv run is at 1.32 V, where ff_hot_low is ff_hot and the enrolment condition is tt. The row's 0.05 mV is tighter than the 0.25 mV that inter_hd allows. Since b6e077f the model's ratio runs and the whole-macro benches carry TA's and TB's routes as the core's extraction gives them (8.0 and 7.96 fF), which raise the model's r by 0.20 at every corner, as much as core_r exceeds the macro's sysdv r; intra_hd at ff_hot_low went from 0.575 to 0.592 % (model notes, The core's top-plate routes). The model's offsets carry no share of the core's systematic offset (pending, key core_layout)
   * - DR35
     - high
     - At 2 MHz the phase generator's fixed delays put STROBE past the falling edge at ss, 1.08 V, 105 C with wcs passives, so the SR latch holds the previous DEC and the sequencer counts stale bits.
     - Judge the 2 MHz runs at that corner with 45 % duty, and have the sequencer raise ERR on any evaluation without a latch decision.
     - not built (pending, key modes)
   * - DR36
     - medium
     - Early exit makes DONE's latency reveal each challenge's reliability, which a reliability-based modelling attack can use.
     - Early exit only on an explicit input, with DONE at a fixed latency of 15 periods and the analog parked through skipped periods.
     - not built (pending, key modes)
   * - DR37
     - medium
     - An energy of 0.25 nJ a bit is out of reach, since static current is about 84 of the 88 uW, and the sequencer's own power is not in the power bench.
     - Aim the energy row at about 0.4 nJ analog at tt, with the sequencer's energy added as a labelled estimate.
     - not built (pending, key modes)

Found while the core was drawn
------------------------------

These cases came from the runs of the drawn leaves and the assembled core. Each was seen to fail on a run before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR38
     - high
     - In the first assembled core, the STROBE line above the third stage ran from the axis to the right, so it crossed O3N and not O3P (0.179 against 0.121 fF), and the stage taps, PD, VBN, the latch supply and DEC were drawn on one side only. The StrongARM's trip point rose from 2.7 to 4.1 mV, and the core's systematic offset without mismatch was 0.0501 mV at ff_hot, over its 0.05 mV limit.
     - The core's wiring about the comparator's axis is drawn in mirror: STROBE crosses both outputs, every stage is tapped on both sides, the latch supply runs on both sides and DEC passes both halves of the SR latch. The offset fell to 0.025, 0.035 and 0.033 mV at tt, ss_cold and ff_hot (core layout notes, Systematic offset).
     - sys_offset of signoff/gulcap_core.toml in the clean-clone CI run of 7ff29c8
   * - DR39
     - medium
     - The macro's benches joined the drawn leaves through wire loads estimated at 1 to 5 fF, while the drawn core's routes carry 31 to 53 fF on each clamp line, 43 fF on STROBE, 30 fF on SWAP and 48 fF each on VBN and DEC, so the macro's timing, clamp feedthrough and power were judged on loads ten to twenty-five times too small.
     - The wire loads in the comparator's and the core's SPICE levels now hold the extracted routes less the leaves' own wiring (core layout notes, Route loads in the macro's benches).
     - offset, wake, function, power and the model in the clean-clone CI run of 7ff29c8
   * - DR40
     - medium
     - The model's seeded block runs replaced the whole option line of the corner header with the seed, so they ran without the configuration's shunts and pivot tolerance, and one offset run stopped with "Timestep too small" (seed 15).
     - Only the seed is replaced on that line.
     - tests/test_model_blocks.py, the model in CI
   * - DR41
     - medium
     - With the spare unit of the sysdv bench drawn, its top plate's own 0.45 fF to ground entered the calibration as unit capacitance, which gave C_u 2.19 fF and C_b 3.50 fF at ss_cold.
     - A third calibration step on the bench capacitor with the bottom plate held reads the top plate's own load, which is taken out.
     - tests/test_bench_measures.py, sysdv in CI
   * - DR42
     - medium
     - The model draws bare MIM units (2.168 fF at tt, sigma 0.890 %), while a drawn unit is 2.488 fF, of which the comb finger's piece over the plate carries no mismatch, so the model's signal against the extracted C_P is about 15 % high.
     - The model reads the drawn unit's charge into its plate on the extracted gulcap_unit at each condition (2.28 fF against 1.97 fF for the MIM at ff, bcs), draws the mismatch on the MIM alone and takes C_P as r times the drawn units. On the model at ff_hot_low (`signoff sim signoff/gulcap.toml model --corner ff_hot_low`, 2026-12-24) intra_hd went from 0.460 to 0.573 % and the stable share from 76.3 to 72.8 %.
     - tests/test_model_blocks.py, the model in the clean-clone CI run that the README names
