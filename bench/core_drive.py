#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sysdv_drive import TWINS, fail, read_challenges  # noqa: E402

PER_RUN = 4
SOURCE_OHMS = "1k"

# CHALLENGE TIMING
# in ns from the falling clock edge that starts each period
PERIOD = 400            # CLK low for 100 ns, then high for 300 ns, which takes in the strobe at ss_cold
HIGH = 100
PARK = 20               # every bottom plate to VSS, as between challenges
SELECT = 5              # the next challenge's selection changes while the plates are parked
EDGE = 0.5
END = 1.0               # past every shifted time a run can reach


def selection(name, events):
    """A 0/1 selection over the shifted time, flat beyond its last point."""
    points = ["0", str(events[0][1])]
    level = events[0][1]
    for time, new in events[1:]:
        if new != level:
            points += [f"{time:g}e-9", str(level), f"{time + EDGE:g}e-9", str(new)]
            level = new
    points += [f"{END:g}", str(level)]
    lines = [f"B{name} {name} 0 V = pwl(time + {{part}} * {PER_RUN * PERIOD}e-9,"]
    for i in range(0, len(points), 12):
        lines.append("+ " + ", ".join(points[i:i + 12]) + ("," if i + 12 < len(points) else ")"))
    return lines


def main():
    if len(sys.argv) != 3:
        fail("usage: core_drive.py CHALLENGES OUTPUT")
    challenges = read_challenges(sys.argv[1])
    if len(challenges) % PER_RUN:
        fail(f"{len(challenges)} challenges do not split into runs of {PER_RUN}")

    # The last run adds a period for the parasitic ratio, in which the first challenge's 8 G units swing
    # and its 8 V units stay high: G and V both selected as G, and V as V, so that D = V before SWAP
    # and D = G or V after it.
    first_g, first_v = challenges[0]
    periods = challenges + [(first_g | first_v, first_v)]
    last = len(challenges) // PER_RUN - 1
    g_select = {i: [(0, int(i in challenges[0][0]))] for i in range(TWINS)}
    v_select = {i: [(0, int(i in challenges[0][1]))] for i in range(TWINS)}
    for k, (g_set, v_set) in enumerate(periods[1:], 1):
        start = k * PERIOD + SELECT
        for i in range(TWINS):
            g_select[i].append((start, int(i in g_set)))
            v_select[i].append((start, int(i in v_set)))

    out = [f"* Written by bench/core_drive.py from {sys.argv[1]}.",
           f".csparam challenges={PER_RUN}",
           f".csparam period={PERIOD}e-9",
           f"* the last run, part {last}, has the ratio's period after its challenges",
           f".csparam ratio_period={{part == {last}}}",
           f".csparam stop={{({PER_RUN + 0.25:g} + (part == {last})) * {PERIOD}e-9}}",
           "",
           "* CLOCK",
           f"Vclk clk_s 0 pulse(0 {{vdd}} {HIGH}n {EDGE}n {EDGE}n {PERIOD - HIGH - EDGE}n {PERIOD}n)",
           "Rclk clk_s clk 1k",
           "",
           "* PARK",
           "* 0 while every plate is parked at VSS after the falling edge, 1 while the challenge drives them",
           f"Vactive active 0 pulse(0 1 {PARK}n {EDGE}n {EDGE}n {PERIOD - PARK - 2 * EDGE}n {PERIOD}n)",
           "* SWAP as the sequencer's input sees it, from 0 to 1",
           "Bswap_level swap_level 0 V = min(max(v(swap) / {vdd}, 0), 1)",
           "",
           "* TWIN DRIVE",
           "* EN = park or G or V, D = G and SWAP or V and not SWAP, both held low in D while parked"]
    for i in range(TWINS):
        out += selection(f"g{i}", g_select[i])
        out += selection(f"v{i}", v_select[i])
        enable = f"(1 - v(active) + v(active) * min(v(g{i}) + v(v{i}), 1))"
        drive = f"v(active) * (v(g{i}) * v(swap_level) + v(v{i}) * (1 - v(swap_level)))"
        out += [f"Ben{i} en_s{i} 0 V = {{vdd}} * {enable}",
                f"Ren{i} en_s{i} en{i} {SOURCE_OHMS}",
                f"Ben_n{i} en_n_s{i} 0 V = {{vdd}} * (1 - {enable})",
                f"Ren_n{i} en_n_s{i} en_n{i} {SOURCE_OHMS}",
                f"Bd_n{i} d_n_s{i} 0 V = {{vdd}} * (1 - {drive})",
                f"Rd_n{i} d_n_s{i} d_n{i} {SOURCE_OHMS}"]
    output = Path(sys.argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
