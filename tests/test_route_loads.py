import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "gulcap_core.spice"
HARNESS = ROOT / "bench" / "plate_harness.spice"


def route_loads(path):
    """The top-plate route loads of a netlist, in fF, by plate."""
    loads = {}
    for name, value in re.findall(r"(?mi)^xwire(T[AB]) \S+ \S+ cparasitic c=([0-9.]+)f\s*$", path.read_text()):
        loads[name.upper()] = float(value)
    return loads


def test_plate_harness_carries_the_core_level_routes():
    core = route_loads(CORE)
    assert sorted(core) == ["TA", "TB"]
    assert route_loads(HARNESS) == core

