import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "sysdv_drive.py"
CASES = ROOT / "tests" / "cases" / "sysdv_challenges.txt"


def run(cases, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(cases), str(output)],
                          capture_output=True, text=True, timeout=60)


def levels(deck, name):
    """The (time in ns, level) pairs of one PWL source, read back from the deck."""
    body = re.search(rf"(?ms)^V{name} \S+ 0 pwl\((.*?)\)", deck)[1]
    words = body.replace("+", " ").split()
    pairs = list(zip(words[0::2], words[1::2]))
    return [(float(time.rstrip("n")), level == "{vdd}") for time, level in pairs]


def level_at(events, time):
    level = events[0][1]
    for when, value in events:
        if when <= time:
            level = value
    return level


def challenge(line):
    g_word, v_word = (int(word, 16) for word in line.split())
    return ({i for i in range(64) if g_word >> i & 1}, {i for i in range(64) if v_word >> i & 1})


def test_drive_follows_the_first_challenge(tmp_path):
    output = tmp_path / "drive.spice"
    result = run(CASES, output)
    assert result.returncode == 0, result.stderr
    deck = output.read_text()
    assert len(re.findall(r"(?m)^VEN\d+ ", deck)) == 64
    assert len(re.findall(r"(?m)^VEN_N\d+ ", deck)) == 64
    assert len(re.findall(r"(?m)^VD_N\d+ ", deck)) == 64

    g_set, v_set = challenge(CASES.read_text().splitlines()[0])
    g_twin, v_twin = min(g_set), min(v_set)
    idle = min(set(range(64)) - g_set - v_set)

    def data(twin, time):
        return not level_at(levels(deck, f"D_N{twin}"), time)

    # before and after the swap of the first period (at 50 ns)
    assert not data(g_twin, 45)
    assert data(g_twin, 60)
    assert data(v_twin, 45)
    assert not data(v_twin, 60)
    assert level_at(levels(deck, f"EN{g_twin}"), 60)
    assert not level_at(levels(deck, f"EN_N{g_twin}"), 60)
    assert not level_at(levels(deck, f"EN{idle}"), 60)
    assert level_at(levels(deck, f"EN_N{idle}"), 60)
    assert not data(idle, 60)

    # the last period swings the G units alone
    last = 32 * 160
    assert data(v_twin, last + 60)
    assert data(g_twin, last + 60)


def test_reset_opens_before_the_swap(tmp_path):
    output = tmp_path / "drive.spice"
    assert run(CASES, output).returncode == 0
    deck = output.read_text()
    assert level_at(levels(deck, "RST"), 20)
    assert not level_at(levels(deck, "RST"), 45)
    assert level_at(levels(deck, "RSTB"), 45)


@pytest.mark.parametrize("damage", ["truncated", "garbled", "overlap", "nine"])
def test_bad_challenge_files_fail(tmp_path, damage):
    lines = CASES.read_text().splitlines()
    if damage == "truncated":
        lines = lines[:-1]
    elif damage == "garbled":
        lines[3] = lines[3].replace(lines[3][2], "z", 1)
    elif damage == "overlap":
        g_word, v_word = (int(word, 16) for word in lines[0].split())
        lowest_g = g_word & -g_word
        lines[0] = f"{g_word:016x} {(v_word & (v_word - 1)) | lowest_g:016x}"
    elif damage == "nine":
        g_word, v_word = (int(word, 16) for word in lines[0].split())
        spare = next(1 << i for i in range(64) if not (g_word | v_word) >> i & 1)
        lines[0] = f"{g_word | spare:016x} {v_word:016x}"
    cases = tmp_path / "cases.txt"
    cases.write_text("\n".join(lines) + "\n")
    output = tmp_path / "drive.spice"
    result = run(cases, output)
    assert result.returncode != 0
    assert "sysdv_drive:" in result.stderr
    assert not output.exists()


def test_missing_boundary_fails(tmp_path):
    lines = CASES.read_text().splitlines()
    # the same challenge 32 times selects too few twins and boundaries
    cases = tmp_path / "cases.txt"
    cases.write_text("\n".join([lines[0]] * 32) + "\n")
    result = run(cases, tmp_path / "drive.spice")
    assert result.returncode != 0
    assert "never in" in result.stderr or "boundaries" in result.stderr
