#!/usr/bin/env python3
import sys
from pathlib import Path

TWINS = 64
GROUP = 8
SAMPLES = 15
SOURCE_OHMS = "1k"
EDGE = 0.5

# SEQUENCER TIMING
# in ns. CLK falls at every whole microsecond, where the sequencer launches and parks.
PERIOD = 1000
HIGH = 500              # rising edge after the falling one
FIRST = 2000            # first launch, after the plates have been parked since power-up
LOGIC = 1               # sequencer output after its clock edge, or D after SWAP
CHALLENGE = (SAMPLES + 1) * PERIOD   # 15 evaluations, then one period parked before the next launch

# PHASE TIMING
# ns after the rising (release) and falling (return) clock edge, read from the phase outputs of the
# function bench in its first evaluation at ff_hot_low and ff_hot (schematic). The ff_hot set is taken
# above 1.25 V, the ff_hot_low set otherwise.
PHASES = {
    "rst": (0.67, 0.56),
    "cl1": (19.65, 15.95),
    "cl3": (58.49, 47.82),
    "swap": (78.36, 64.03),
    "strobe": (187.81, 155.38),
    "swap_back": (1.41, 1.09),
    "cl1_back": (1.00, 0.79),
    "rst_back": (1.87, 1.42),
}


def fail(message):
    sys.exit(f"drift_drive: {message}")


def parse_challenge(text):
    fields = text.split(":")
    if len(fields) != 2:
        fail(f"expected G:V in hex, got {text}")
    try:
        g_word, v_word = (int(field, 16) for field in fields)
    except ValueError:
        fail(f"not hex: {text}")
    if max(g_word, v_word) >> TWINS:
        fail(f"wider than {TWINS} bits: {text}")
    g_set = {i for i in range(TWINS) if g_word >> i & 1}
    v_set = {i for i in range(TWINS) if v_word >> i & 1}
    if len(g_set) != GROUP or len(v_set) != GROUP or g_set & v_set:
        fail(f"needs exactly {GROUP} G and {GROUP} V units and none in both: {text}")
    return g_set, v_set


def at(base, phase=None):
    """A PWL time: base in ns, plus a phase delay that the deck's supply selects."""
    return f"{{{base:g}n+p_{phase}}}" if phase else f"{base:g}n"


def shifted(time, delay):
    return time[:-1] + f"+{delay:g}n}}" if time.startswith("{") else f"{float(time[:-1]) + delay:g}n"


def pwl(name, node, start, events):
    points = ["0", level_text(start)]
    level = start
    for time, new in events:
        if new != level:
            points += [time, level_text(level), shifted(time, EDGE), level_text(new)]
            level = new
    lines = [f"V{name} {node}_src 0 pwl("]
    for i in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[i:i + 8]))
    lines[-1] += ")"
    lines.append(f"R{name} {node}_src {node} {SOURCE_OHMS}")
    return lines


def level_text(level):
    return "{vdd}" if level else "0"


def main():
    if len(sys.argv) < 3:
        fail("usage: drift_drive.py OUTPUT G:V [G:V ...]")
    challenges = [parse_challenge(text) for text in sys.argv[2:]]

    # Every unit is parked at VSS (EN high, D low) until its challenge is launched, and again from the
    # falling edge that ends the fifteenth evaluation until the next launch.
    enable = {i: [] for i in range(TWINS)}
    drive = {i: [] for i in range(TWINS)}
    reset, clamp = [], []
    launches = []
    for c, (g_set, v_set) in enumerate(challenges):
        launch = FIRST + c * CHALLENGE
        launches.append(launch)
        for i in range(TWINS):
            enable[i].append((at(launch + LOGIC), int(i in g_set or i in v_set)))
            drive[i].append((at(launch + LOGIC), int(i in v_set)))
        for k in range(SAMPLES):
            rise = launch + HIGH + k * PERIOD
            fall = rise + HIGH
            reset += [(at(rise, "rst"), 0), (at(fall, "rst_back"), 1)]
            clamp += [(at(rise, "cl1"), 0), (at(fall, "cl1_back"), 1)]
            for i in g_set | v_set:
                drive[i].append((shifted(at(rise, "swap"), LOGIC), int(i in g_set)))
                if k < SAMPLES - 1:
                    drive[i].append((shifted(at(fall, "swap_back"), LOGIC), int(i in v_set)))
        park = launch + SAMPLES * PERIOD + LOGIC
        for i in range(TWINS):
            enable[i].append((at(park), 1))
            drive[i].append((at(park), 0))

    hot = "vdd > 1.25"
    out = [f"* Written by bench/drift_drive.py for {' '.join(sys.argv[2:])}.",
           "", "* PHASE TIMING",
           f".param p_hot = {{{hot} ? 1 : 0}}"]
    for phase, (low, high) in PHASES.items():
        out.append(f".param p_{phase} = {{p_hot ? {high:g}n : {low:g}n}}")
    out += [f".csparam challenges={len(challenges)}",
            f".csparam samples={SAMPLES}",
            f".csparam period={PERIOD}e-9",
            f".csparam first_edge={(FIRST + HIGH)}e-9",
            f".csparam challenge_period={CHALLENGE}e-9",
            f".csparam cl3_at={{p_cl3}}",
            f".csparam strobe_at={{p_strobe}}",
            f".csparam stop={(launches[-1] + SAMPLES * PERIOD + 200)}e-9",
            "", "* TOP-PLATE RESET"]
    out += pwl("RST", "rst", 1, reset)
    out += pwl("RSTB", "rstb", 0, [(time, 1 - level) for time, level in reset])
    out += ["", "* STAGE-1 CLAMP"]
    out += pwl("CL1", "cl1", 1, clamp)
    out += pwl("CL1B", "cl1b", 0, [(time, 1 - level) for time, level in clamp])
    out += ["", "* TWIN DRIVE"]
    for i in range(TWINS):
        out += pwl(f"EN{i}", f"en{i}", 1, enable[i])
        out += pwl(f"EN_N{i}", f"en_n{i}", 0, [(time, 1 - level) for time, level in enable[i]])
        out += pwl(f"D_N{i}", f"d_n{i}", 1, [(time, 1 - level) for time, level in drive[i]])
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
