#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "layout/twin_placement.txt"

TWINS = 64
GROUP = 8
CHALLENGES = 32
SOURCE_OHMS = "1k"
EDGE = 0.5

# CHALLENGE TIMING
# in ns from the start of each period
PARK = 0                # every bottom plate to VSS, as after power-down
SET = 10                # start state: G bottoms at VSS, V bottoms at VDDA
RELEASE = 30
CLAMP = 40              # stage-1 clamp opens after the reset, as the phase generator orders them
BEFORE = 48
SWAP = 50
AFTER = 145             # about the SWAP to STROBE delay at tt, since a floating plate relaxes at 105 C
RESET = 148
PERIOD = 160


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).stem}: {message}")


def read_challenges(path):
    challenges = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            fail(f"{path}:{number}: expected two hex words, G then V")
        try:
            g_word, v_word = (int(field, 16) for field in fields)
        except ValueError:
            fail(f"{path}:{number}: not hex: {line.strip()}")
        if max(g_word, v_word) >> TWINS:
            fail(f"{path}:{number}: wider than {TWINS} bits")
        g_set = {i for i in range(TWINS) if g_word >> i & 1}
        v_set = {i for i in range(TWINS) if v_word >> i & 1}
        if len(g_set) != GROUP or len(v_set) != GROUP or g_set & v_set:
            fail(f"{path}:{number}: needs exactly {GROUP} G and {GROUP} V units and none in both")
        challenges.append((g_set, v_set))
    if len(challenges) != CHALLENGES:
        fail(f"{path}: {len(challenges)} challenges, expected {CHALLENGES}")
    return challenges


def read_neighbours(path):
    place = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            twin, row, column = (int(field) for field in fields)
            place[(row, column)] = twin
    pairs = set()
    for (row, column), twin in place.items():
        for other in ((row, column + 1), (row + 1, column)):
            if other in place:
                pairs.add((twin, place[other]))
    return pairs


def check_coverage(challenges, pairs):
    for group, index in (("G", 0), ("V", 1)):
        missing = set(range(TWINS)) - set().union(*(c[index] for c in challenges))
        if missing:
            fail(f"twins never in {group}: {sorted(missing)}")
    seen = set()
    for g_set, v_set in challenges:
        selected = g_set | v_set
        for a, b in pairs:
            if (a in selected) != (b in selected):
                seen.add((a, b) if a in selected else (b, a))
    missing = {(a, b) for x, y in pairs for a, b in ((x, y), (y, x))} - seen
    if missing:
        fail(f"neighbour boundaries missing in one orientation: {sorted(missing)[:8]}")


def pwl(name, node, events):
    points = ["0", level_text(events[0][1])]
    level = events[0][1]
    for time, new in events[1:]:
        if new != level:
            points += [f"{time:g}n", level_text(level), f"{time + EDGE:g}n", level_text(new)]
            level = new
    lines = [f"V{name} {node}_src 0 pwl("]
    for i in range(0, len(points), 12):
        lines.append("+ " + " ".join(points[i:i + 12]))
    lines[-1] += ")"
    lines.append(f"R{name} {node}_src {node} {SOURCE_OHMS}")
    return lines


def level_text(level):
    return "{vdd}" if level else "0"


def main():
    if len(sys.argv) != 3:
        fail("usage: sysdv_drive.py CHALLENGES OUTPUT")
    challenges = read_challenges(sys.argv[1])
    check_coverage(challenges, read_neighbours(PLACEMENT))

    # The last period swings only the G units of the first challenge. Its step gives the parasitic ratio.
    periods = challenges + [challenges[0]]
    enable = {i: [(0, 1)] for i in range(TWINS)}
    drive = {i: [(0, 0)] for i in range(TWINS)}
    reset = [(0, 1)]
    clamp = [(0, 1)]
    for k, (g_set, v_set) in enumerate(periods):
        start = k * PERIOD
        last = k == len(challenges)
        for i in range(TWINS):
            enable[i] += [(start + PARK, 1), (start + SET, int(i in g_set or i in v_set))]
            drive[i] += [(start + PARK, 0), (start + SET, int(i in v_set))]
            swapped = i in g_set or (last and i in v_set)
            drive[i].append((start + SWAP, int(swapped)))
        reset += [(start + RELEASE, 0), (start + RESET, 1)]
        clamp += [(start + CLAMP, 0), (start + RESET, 1)]

    out = [f"* Written by bench/sysdv_drive.py from {sys.argv[1]}.",
           f".csparam challenges={len(challenges)}",
           f".csparam period={PERIOD}e-9",
           f".csparam before={BEFORE}e-9",
           f".csparam after={AFTER}e-9",
           f".csparam stop={len(periods) * PERIOD}e-9",
           "", "* TOP-PLATE RESET"]
    out += pwl("RST", "rst", reset)
    out += pwl("RSTB", "rstb", [(time, 1 - level) for time, level in reset])
    out += ["", "* STAGE-1 CLAMP"]
    out += pwl("CL1", "cl1", clamp)
    out += pwl("CL1B", "cl1b", [(time, 1 - level) for time, level in clamp])
    out += ["", "* TWIN DRIVE"]
    for i in range(TWINS):
        out += pwl(f"EN{i}", f"en{i}", enable[i])
        out += pwl(f"EN_N{i}", f"en_n{i}", [(time, 1 - level) for time, level in enable[i]])
        out += pwl(f"D_N{i}", f"d_n{i}", [(time, 1 - level) for time, level in drive[i]])
    output = Path(sys.argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
