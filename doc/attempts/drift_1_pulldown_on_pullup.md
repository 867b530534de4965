# Drift attempt 1: a fifth device that grounds the pull-up node of a floating unit

## Change

An NMOS of 0.15/0.13 um from the node between the two PMOS of the tri-state driver (PULLUP) to VSS, gated by EN_N, was added to the four-device unit. While the unit floats, it holds PULLUP at VSS, so the PMOS next to the bottom plate has no drain-source voltage.

## Run

One unit at ff, 1.08 V, 105 C, bcs capacitors, its top plate held at 0.6 V by a source, EN and EN_N switched through 1 kOhm at 1 us after the plate had been driven to VSS (a one-off ngspice deck beside the old unit, not committed), 2026-12-23.

## Figure

| Time after EN falls | Old unit, plate | With the fifth device, plate |
|---|---|---|
| 0.5 us | 61 mV | 0.69 mV |
| 1 us | 124 mV | 0.70 mV |
| 4 us | 356 mV | 0.70 mV |
| 15 us | 554 mV | 0.70 mV |

The plate stayed within 0.05 mV of its level from 0.1 us after EN fell. The old unit's PULLUP charged to 1.04 V through the top PMOS within about 1 us, after which the PMOS next to the plate leaked about 1 nA into it against 0.2 to 0.8 nA through the off NMOS.

## Outcome

Not taken. It adds a device to every unit, and attempt 2 reaches the same with the four existing devices rewired.
