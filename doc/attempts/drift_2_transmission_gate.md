# Drift attempt 2: the unit driver as an inverter and a transmission gate

## Change

The four devices of gulcap_unit keep their sizes. M1 and M4 now form an inverter on D_N that drives the node DRV, and M2 (gate EN_N) and M3 (gate EN) form a transmission gate from DRV to the bottom plate. PULLUP and PULLDN are merged into DRV. While the unit floats, D_N is high and M4 holds DRV at VSS, so neither transmission-gate device has a drain-source voltage. The plate's only upward leakage is the M2 drain junction and its gate-induced drain leakage, about 9 pA at ff, 1.08 V, 105 C, against the M3 subthreshold current that holds the plate at DRV.

## Runs

- The same one-unit deck as attempt 1: the plate settled at 0.7 mV and stayed there from 2 us to 16 us.
- `signoff sim bench/drift.toml drift --corner ff_hot_low --samples 12 -j 3` and the same at ff_hot, schematic, 2026-12-23, against the same runs of the old unit.
- `make drift` (20 samples at each corner), schematic, 2026-12-23: 0.067 mV at ff_hot and 0.023 mV at ff_hot_low, again at the first evaluation.

## Figure

Sigma over 12 fixed-seed samples of the additive part of TA - TB, at the worst of the 15 evaluations (the first in every run):

| Corner | Old unit | Inverter and transmission gate |
|---|---|---|
| ff_hot | 1.40 mV | 0.062 mV |
| ff_hot_low | 1.61 mV | 0.021 mV |

From the second evaluation on, the sigma is 0.012 to 0.021 mV at both corners. The common-mode move of each top plate in the first evaluation fell from 15 to 18 mV to -0.1 to +0.4 mV. The wake row (1.219 us at ss_cold), sys_dv and r at ff_hot (1.888) are unchanged, and the power-down current at ff_hot rose from 1.428 to 1.478 uA, because the inverter now pulls DRV to VSS directly where PULLUP used to sit at about 0.2 V behind the on PMOS.

## Outcome

Taken. The remaining first-evaluation part comes from the launch edge (Leakage drift of the floating plates, section Launch edge).
