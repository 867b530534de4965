# Drift attempt 4: grounded Metal5 fences between the plates of a row

## Change

layout/gulcap_array.tcl draws a 0.3 um grounded Metal5 fence in the middle of each 1 um gap between neighbouring plates of a row, from the guard to the channel shield, so that each fence joins both grounded layers. The circuit, the sequencer and the placement were not changed.

## Cause it removes

In the extraction without fences each bottom plate coupled 0.16 fF to each row neighbour. A selected neighbour that swings by VDD at SWAP kicks a floating plate by tens of millivolts, which the off transmission gate drains again at 105 C before the strobe, and the mismatch of that leakage appears as additive drift. The same kick, at any temperature, is the per-plate step error that the agreement bench found to grow with the number of selected-floating neighbours.

## Runs

All on the extracted array, 2026-12-23, fixed seeds:

- `signoff sim bench/drift.toml drift --corner ff_hot_low --samples 2 -j 2`: the worst additive part of the two samples went from -0.127 and -0.100 mV to -0.006 and 0.022 mV.
- `signoff sim signoff/gulcap.toml model --corner ff_hot_low`: the model's corner drift sigma (6 seeds) went from 0.170 to 0.015 mV, and intra_hd from 2.50 % to 0.37 %.
- `signoff run signoff/gulcap_array.toml -j 2`: DRC and LVS clean, sys_dv 0.075, 0.073 and 0.064 mV at tt, ss_cold and ff_hot, and the guard fault still fails (0.38 to 0.46 mV).
- `signoff sim signoff/gulcap.toml function --corner tt --samples 2`: no errors, with steps of +2.69 and -2.74 mV (+2.85 and -2.94 mV before), so the function challenge still holds.

- `signoff sim bench/drift.toml drift` at ff_hot and ff_hot_low with 20 samples each: additive sigma 0.015 and 0.030 mV in the worst evaluation, against 0.223 and 0.181 mV before (drift notes).

## Outcome

Taken. The fences add bottom-plate capacitance to ground, so r rises (the model's enrolment ratio at ff_hot_low went from 3.49 to 4.07) and the signal falls by about a tenth.
