#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/gulcap_core_lvs.spice"
ARRAY = ROOT / "build/layout/gulcap_array_lvs.spice"
LEAVES = ("gulcap_tgrst", "gulcap_pre", "gulcap_strongarm", "gulcap_srlatch", "gulcap_bias", "gulcap_phase")
LEVELS = ("spice/gulcap_comp.spice", "spice/gulcap_core.spice")


def joined(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def wrapped(line, per_line=16):
    fields = line.split()
    if line.startswith("+") or len(fields) <= per_line:
        return [line]
    return [" ".join(fields[:per_line])] + ["+ " + " ".join(fields[i:i + per_line])
                                            for i in range(per_line, len(fields), per_line)]


def leaf(name):
    """An xschem netlist as a subcircuit: its commented .subckt and .ends become live."""
    path = ROOT / f"build/netlist/{name}.spice"
    out = []
    for line in joined(path.read_text()):
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            out.append(line[2:])
        elif line and not line.startswith("*") and not line.startswith("."):
            out.append(line)
    if not out or not out[0].startswith(f".subckt {name} ") or out[-1] != ".ends":
        sys.exit(f"{path}: no subcircuit {name}")
    return out


def level(path):
    """A hand-written level without its estimated wire loads, which the drawing replaces."""
    out = []
    for line in joined((ROOT / path).read_text()):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[-1].startswith("cparasitic") or (len(fields) > 3 and fields[3] == "cparasitic"):
            continue
        out.append(line)
    if any("cparasitic" in line for line in out):
        sys.exit(f"{path}: a wire load is left")
    return out


def main():
    out = [f"* Written by layout/gulcap_core_lvs.py from {', '.join(LEVELS)}, "
           f"build/layout/gulcap_array_lvs.spice and the leaves' netlists in build/netlist/.",
           "* The estimated wire loads of gulcap_comp and gulcap_core are left out."]
    out += [line for line in joined(ARRAY.read_text()) if line and not line.startswith("*")] + [""]
    for name in LEAVES:
        out += leaf(name) + [""]
    for path in LEVELS:
        out += level(path) + [""]
    text = "\n".join(part for line in out for part in wrapped(line))
    if re.search(r"^x.*\bgulcap_\w+\s.*\bm=", text, re.IGNORECASE | re.MULTILINE):
        sys.exit("m= on one of our own subcircuits, which ngspice can drop")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(text + "\n")


if __name__ == "__main__":
    main()
