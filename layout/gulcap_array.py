#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "layout/twin_placement.txt"
OUTPUT = ROOT / "spice/gulcap_array.spice"
UNIT_NETLIST = ROOT / "build/netlist/gulcap_unit.spice"
LVS_OUTPUT = ROOT / "build/layout/gulcap_array_lvs.spice"

TWINS = 64
UNIT_SIDE = "1.15e-6"

# enable, its complement and the complement of the data, for each array
PORTS = ("ENA", "ENA_N", "DA_N", "ENB", "ENB_N", "DB_N")


def read_placement(path):
    places = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            sys.exit(f"{path}:{number}: expected twin, row and column")
        twin, row, column = (int(field) for field in fields)
        if twin in places or not 0 <= twin < TWINS:
            sys.exit(f"{path}:{number}: bad or repeated twin {twin}")
        places[twin] = (row, column)
    if len(places) != TWINS or len(set(places.values())) != TWINS:
        sys.exit(f"{path}: every twin needs its own place")
    return places


def continued(names, per_line=16):
    return ["+ " + " ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]


def array_lines(places):
    rows = 1 + max(row for row, _ in places.values())
    columns = 1 + max(column for _, column in places.values())
    twins = range(TWINS)

    out = [".subckt gulcap_array TA TB"]
    for prefix in PORTS:
        out += continued([f"{prefix}{i}" for i in twins])
    out += ["+ VDDA VSS", ""]

    out.append("* TWINS")
    out.append("* A_i and B_i are mirror images about the line between them, A on top in even twin rows")
    for row in range(rows):
        upper, lower = ("A", "B") if row % 2 == 0 else ("B", "A")
        out.append(f"* twin row {row}, {upper} over {lower}")
        for column in range(columns):
            twin = next(t for t, place in places.items() if place == (row, column))
            out.append(f"XA{twin} TA ENA{twin} ENA_N{twin} DA_N{twin} VDDA VSS gulcap_unit")
            out.append(f"XB{twin} TB ENB{twin} ENB_N{twin} DB_N{twin} VDDA VSS gulcap_unit")
    out.append("")

    out.append("* DUMMY RING")
    unit_rows = 2 * rows + 2
    unit_columns = columns + 2
    ring = 2 * unit_columns + 2 * (unit_rows - 2)
    for index in range(ring):
        out.append(f"XD{index} VSS VSS cap_cmim w={UNIT_SIDE} l={UNIT_SIDE}")
    out.append(".ends gulcap_array")
    return out


def unit_lines(path):
    """The unit's subcircuit from xschem's netlist."""
    if not path.exists():
        sys.exit(f"{path} is missing: build the netlists first")
    text = path.read_text()
    body = re.search(r"(?ms)^\*\*\.subckt (gulcap_unit .*?)$(.*?)^\*\*\.ends", text)
    if not body:
        sys.exit(f"{path}: no gulcap_unit subcircuit")
    out = [f".subckt {body[1].strip()}"]
    for line in body[2].splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        out.append(line)
    out.append(".ends gulcap_unit")
    return out


def main():
    places = read_placement(PLACEMENT)
    source = PLACEMENT.relative_to(ROOT)
    header = f"* Written by layout/gulcap_array.py from {source}. Edit those, not this file."
    OUTPUT.write_text("\n".join([header] + array_lines(places)) + "\n")

    # The schematic for LVS carries its own unit
    LVS_OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Written by layout/gulcap_array.py from {source} and {UNIT_NETLIST.relative_to(ROOT)}."
    LVS_OUTPUT.write_text("\n".join([header] + unit_lines(UNIT_NETLIST) + [""] + array_lines(places)) + "\n")


if __name__ == "__main__":
    main()
