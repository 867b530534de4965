import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "core_drive.py"
CASES = ROOT / "tests" / "cases" / "sysdv_challenges.txt"
PERIOD = 400e-9
PER_RUN = 4


def run(cases, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(cases), str(output)],
                          capture_output=True, text=True, timeout=60)


def selection(deck, name):
    """The shift and the (time, level) points of one selection source."""
    card = re.search(rf"(?ms)^B{name} {name} 0 V = pwl\((.*?)\)\s*$", deck)[1]
    words = [word.strip() for word in card.replace("\n+", " ").split(",")]
    shift = re.match(r"time \+ \{part\} \* (\S+)", words[0])[1]
    values = [float(word) for word in words[1:]]
    return float(shift), list(zip(values[0::2], values[1::2]))


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    raise AssertionError(f"{time} is outside the table")


def challenges():
    for line in CASES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            g_word, v_word = (int(word, 16) for word in line.split())
            yield ({i for i in range(64) if g_word >> i & 1}, {i for i in range(64) if v_word >> i & 1})


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    output = tmp_path_factory.mktemp("core") / "drive.spice"
    result = run(CASES, output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def test_every_challenge_runs_once_in_its_part(deck):
    assert "challenges=4" in deck
    for k, (g_set, v_set) in enumerate(challenges()):
        part, slot = divmod(k, PER_RUN)
        for twin in range(64):
            for name, wanted in ((f"g{twin}", twin in g_set), (f"v{twin}", twin in v_set)):
                shift, points = selection(deck, name)
                assert shift == pytest.approx(PER_RUN * PERIOD)
                # after the park and before the next period's selection
                level = value_at(points, slot * PERIOD + 50e-9 + part * shift)
                assert level == float(wanted), (k, name)


def test_selection_is_flat_past_the_last_challenge(deck):
    for twin in (0, 31, 63):
        _, points = selection(deck, f"g{twin}")
        assert points[-1][0] >= 4 * PER_RUN * PERIOD + PERIOD
        assert points[-1][1] == points[-2][1]


def test_last_run_adds_the_ratio_period(deck):
    first_g, first_v = next(challenges())
    parts = 32 // PER_RUN
    assert f".csparam ratio_period={{part == {parts - 1}}}" in deck
    assert f".csparam stop={{({PER_RUN + 0.25:g} + (part == {parts - 1})) * 400e-9}}" in deck
    for twin in range(64):
        g_shift, g_points = selection(deck, f"g{twin}")
        v_shift, v_points = selection(deck, f"v{twin}")
        # the fifth period of the last run: G selected for both groups, V for the V group alone
        at = PER_RUN * PERIOD + 50e-9 + (parts - 1) * g_shift
        assert value_at(g_points, at) == float(twin in first_g or twin in first_v), twin
        assert value_at(v_points, at) == float(twin in first_v), twin


def test_drive_is_parked_and_follows_swap(deck):
    assert re.search(r"(?m)^Vactive active 0 pulse\(0 1 20n ", deck)
    assert "v(active) * (v(g5) * v(swap_level) + v(v5) * (1 - v(swap_level)))" in deck
    assert len(re.findall(r"(?m)^Rd_n\d+ ", deck)) == 64


def test_a_count_that_does_not_split_fails(tmp_path):
    lines = [line for line in CASES.read_text().splitlines() if line.strip()]
    cases = tmp_path / "short.txt"
    cases.write_text("\n".join(lines[:30]) + "\n")
    assert run(cases, tmp_path / "drive.spice").returncode != 0
