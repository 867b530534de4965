"""Test decks that feed a bench's own control section from sources of known waveforms."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EDGE = 0.1e-9


def control_section(bench):
    """The bench's control section, or the shared one that it includes, with the deck's probe copies."""
    text = (ROOT / "bench" / bench).read_text()
    shared = re.search(r"(?m)^\.include (\S+\.inc)$", text)
    if shared:
        control = (ROOT / "bench" / shared.group(1)).read_text()
        probes = re.findall(r"(?m)^E\S+ .*$", text)
        return "\n".join(probes + [control[control.index(".control"):control.index(".endc") + len(".endc")]])
    return text[text.index("\n.control") + 1:text.index("\n.endc") + len("\n.endc")]


def steps(start, changes):
    """PWL points of a level that starts at start and moves to each (time, level) in 0.1 ns."""
    points = [(0.0, start)]
    level = start
    for time, new in sorted(changes):
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def pulses(base, times, height, width=1e-9):
    """A steady level with trapezoidal pulses of the given height, each carrying height * (width - EDGE) s."""
    points = [(0.0, base)]
    for time in sorted(times):
        points += [(time, base), (time + EDGE, base + height), (time + width - EDGE, base + height), (time + width, base)]
    return points


def source(kind, name, node, points):
    words = " ".join(f"{time:.12g} {value:.12g}" for time, value in points)
    plus, minus = ("0", node) if kind == "I" else (node, "0")
    lines = [f"{kind}{name} {plus} {minus} pwl({words})"]
    if kind == "V":
        lines.append(f"R{name} {node} 0 1meg")
    return lines


def run(tmp_path, bench, csparams=None, voltages=None, currents=None, lines=(), title="known waveforms"):
    """Run the control section of bench/BENCH on the given sources and return ngspice's output."""
    deck = [f"{title} for the control section of {bench}"]
    deck += [f".csparam {name}={value}" for name, value in (csparams or {}).items()]
    for node, points in (voltages or {}).items():
        deck += source("V", re.sub(r"\W", "_", node), node, points)
    for name, points in (currents or {}).items():
        # i(NAME) reads the given points
        deck += [f"{name} {name.lower()}_node 0 0"]
        deck += source("I", f"{name}_load", f"{name.lower()}_node", points)
    deck += list(lines)
    deck += [control_section(bench), ".end"]
    path = tmp_path / bench
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(text, name):
    """The last value printed as 'name = number', or None."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    return float(found[-1]) if found else None
