#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "tests/cases/twin_placement.txt"
OUTPUT = ROOT / "spice/gulcap_array.spice"

TWINS = 64
UNIT_SIDE = "1.15e-6"
DRIVE_WIRE = "1f"       # Metal1 to Metal3 under the own twin
TOP_WIRE = "4f"         # TopMetal1 comb
TOP_COUPLING = "1.5f"   # TA to TB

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


def main():
    places = read_placement(PLACEMENT)
    rows = 1 + max(row for row, _ in places.values())
    columns = 1 + max(column for _, column in places.values())
    twins = range(TWINS)

    out = [f"* Written by bench/gulcap_array.py from {PLACEMENT.relative_to(ROOT)}. Edit those, not this file.",
           ".subckt gulcap_array TA TB"]
    for prefix in PORTS:
        out += continued([f"{prefix}{i}" for i in twins])
    out += ["+ VDDA VSS", ""]

    out.append("* TWINS")
    out.append("* A_i sits directly above B_i in mirror image, and a grounded Metal5 guard separates twin rows")
    for row in range(rows):
        out.append(f"* twin row {row}, unit rows {2 * row + 1} (A) and {2 * row + 2} (B)")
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
    out.append("")

    out.append("* WIRE LOADS")
    for prefix in PORTS:
        for i in twins:
            out.append(f"XW{prefix}{i} {prefix}{i} VSS cparasitic C={DRIVE_WIRE}")
    out.append(f"XWTA TA VSS cparasitic C={TOP_WIRE}")
    out.append(f"XWTB TB VSS cparasitic C={TOP_WIRE}")
    out.append(f"XWTATB TA TB cparasitic C={TOP_COUPLING}")
    out.append(".ends gulcap_array")
    OUTPUT.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
