#!/usr/bin/env python3
import random
import sys
from pathlib import Path

from sysdv_drive import GROUP, TWINS, fail, level_text, pwl, read_challenges

SOURCE_OHMS = "1k"
EDGE = 0.5
VCM = 0.6
DELTA = 2e-3            # plate step of the C_P measurement, in V

# CALIBRATION TIMING
# in ns. TA and TB are held by ideal switches while every charge is read.
RELEASE_HELD = 5
UNIT_FIRST = 20
UNIT_SPACING = 8
PLATE_PARK = 534
PLATE_STATE = 540       # first challenge's units driven, the others float
PLATE_CLAMPS = (560, 565, 570)
PLATE_BASE = 580
PLATE_WINDOW = 40
PLATE_BACK = 705
CAL_CLAMP = 750
CAL_RESET = 751
CAL_FREE = 760
FIRST = 800

# CHALLENGE TIMING
# in ns from the start of each period
PARK = 0
SET = 10
RELEASE = 30
CLAMPS = (50, 60, 70)   # CL1, CL2 and CL3 open in the order of the phase generator
BEFORE = 88
SWAP = 90
AFTER = 184
STROBE = 185            # about the SWAP to STROBE delay at tt
DECIDE = 200
STROBE_LOW = 210
CLAMP_BACK = 212
RESET_BACK = 213
PERIOD = 230


def plate_starts():
    return PLATE_BASE + PLATE_WINDOW, PLATE_BASE + 2 * PLATE_WINDOW


def analog_pwl(name, node, events):
    points = ["0", f"{events[0][1]:g}"]
    level = events[0][1]
    for time, new in events[1:]:
        points += [f"{time:g}n", f"{level:g}", f"{time + EDGE:g}n", f"{new:g}"]
        level = new
    lines = [f"V{name} {node} 0 pwl("]
    for i in range(0, len(points), 12):
        lines.append("+ " + " ".join(points[i:i + 12]))
    lines[-1] += ")"
    return lines


def draw(seed, count=32):
    generator = random.Random(seed)
    lines = [f"# Written by bench/agree_drive.py --draw {seed}, G then V in hex."]
    for _ in range(count):
        twins = generator.sample(range(TWINS), 2 * GROUP)
        g_word = sum(1 << i for i in twins[:GROUP])
        v_word = sum(1 << i for i in twins[GROUP:])
        lines.append(f"{g_word:016x} {v_word:016x}")
    return "\n".join(lines) + "\n"


def drive(challenges, source, plate_state=None):
    first_g, first_v = plate_state or challenges[0]
    enable = {i: [(0, 1)] for i in range(TWINS)}
    drive = {i: [(0, 0)] for i in range(TWINS)}

    # UNIT CHARGES
    for i in range(TWINS):
        drive[i] += [(UNIT_FIRST + i * UNIT_SPACING, 1), (PLATE_PARK, 0)]
        enable[i].append((PLATE_STATE, int(i in first_g or i in first_v)))
        drive[i].append((PLATE_STATE, int(i in first_v)))

    # PLATE CHARGES
    reset = [(0, 1), (RELEASE_HELD, 0), (CAL_RESET, 1)]
    clamps = [[(0, 1), (opens, 0), (CAL_CLAMP, 1)] for opens in PLATE_CLAMPS]
    hold = [(0, 1), (CAL_FREE, 0)]
    step_a, step_b = plate_starts()
    hold_a = [(0, VCM), (step_a, VCM + DELTA), (PLATE_BACK, VCM)]
    hold_b = [(0, VCM), (step_b, VCM + DELTA), (PLATE_BACK, VCM)]
    strobe = [(0, 0)]

    # CHALLENGES
    for k, (g_set, v_set) in enumerate(challenges):
        start = FIRST + k * PERIOD
        for i in range(TWINS):
            enable[i] += [(start + PARK, 1), (start + SET, int(i in g_set or i in v_set))]
            drive[i] += [(start + PARK, 0), (start + SET, int(i in v_set)), (start + SWAP, int(i in g_set))]
        reset += [(start + RELEASE, 0), (start + RESET_BACK, 1)]
        for clamp, opens in zip(clamps, CLAMPS):
            clamp += [(start + opens, 0), (start + CLAMP_BACK, 1)]
        strobe += [(start + STROBE, 1), (start + STROBE_LOW, 0)]

    out = [f"* Written by bench/agree_drive.py from {source}.",
           f".csparam challenges={len(challenges)}",
           f".csparam twins={TWINS}",
           f".csparam unit_first={UNIT_FIRST}e-9",
           f".csparam unit_spacing={UNIT_SPACING}e-9",
           f".csparam park_from={PLATE_PARK - 1}e-9",
           f".csparam park_to={PLATE_STATE - 1}e-9",
           f".csparam plate_base={PLATE_BASE}e-9",
           f".csparam plate_window={PLATE_WINDOW}e-9",
           f".csparam delta={DELTA:g}",
           f".csparam first={FIRST}e-9",
           f".csparam period={PERIOD}e-9",
           f".csparam before={BEFORE}e-9",
           f".csparam after={AFTER}e-9",
           f".csparam decide={DECIDE}e-9",
           f".csparam stop={FIRST + len(challenges) * PERIOD}e-9",
           "", "* PLATE HOLD"]
    out += pwl("HOLD", "hold", hold)
    out += analog_pwl("HOLDA", "hold_a", hold_a)
    out += analog_pwl("HOLDB", "hold_b", hold_b)
    out += ["", "* TOP-PLATE RESET"]
    out += pwl("RST", "rst", reset)
    out += pwl("RSTB", "rstb", [(time, 1 - level) for time, level in reset])
    out += ["", "* CLAMPS AND STROBE"]
    for n, clamp in enumerate(clamps, 1):
        out += pwl(f"CL{n}", f"cl{n}", clamp)
        out += pwl(f"CL{n}B", f"cl{n}b", [(time, 1 - level) for time, level in clamp])
    out += pwl("STROBE", "strobe", strobe)
    out += ["", "* TWIN DRIVE"]
    for i in range(TWINS):
        out += pwl(f"EN{i}", f"en{i}", enable[i])
        out += pwl(f"EN_N{i}", f"en_n{i}", [(time, 1 - level) for time, level in enable[i]])
        out += pwl(f"D_N{i}", f"d_n{i}", [(time, 1 - level) for time, level in drive[i]])
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--draw":
        sys.stdout.write(draw(int(sys.argv[2])))
        return
    if len(sys.argv) != 3:
        fail("usage: agree_drive.py CHALLENGES OUTPUT, or agree_drive.py --draw SEED")
    text = drive(read_challenges(sys.argv[1]), sys.argv[1])
    output = Path(sys.argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
