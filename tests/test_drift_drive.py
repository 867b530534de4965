import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "drift_drive.py"

X = "3004000000022c04:01080000e100000a"
Y = "8002101004001081:0210210200108040"

spec = importlib.util.spec_from_file_location("drift_drive", SCRIPT)
drive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drive)


def run(output, *challenges):
    return subprocess.run([sys.executable, str(SCRIPT), str(output), *challenges],
                          capture_output=True, text=True, timeout=60)


def twins(word):
    value = int(word, 16)
    return {i for i in range(64) if value >> i & 1}


def to_ns(word, corner):
    """A PWL time in ns, with the phase delays of one corner (0: ff_hot_low, 1: ff_hot)."""
    word = word.strip("{}")
    total = 0.0
    for term in word.split("+"):
        if term.startswith("p_"):
            total += drive.PHASES[term[2:]][corner]
        else:
            total += float(term.rstrip("n"))
    return total


def levels(deck, name, corner=0):
    body = re.search(rf"(?ms)^V{name} \S+ 0 pwl\((.*?)\)", deck)[1]
    words = body.replace("+ ", " ").split()
    return [(to_ns(time, corner), level == "{vdd}") for time, level in zip(words[0::2], words[1::2])]


def level_at(events, time):
    level = events[0][1]
    for when, value in events:
        if when <= time:
            level = value
    return level


def edges(events):
    """Times at which a source starts to change."""
    return [events[i][0] for i in range(1, len(events)) if events[i][1] != events[i - 1][1]]


def test_plates_parked_between_challenges(tmp_path):
    output = tmp_path / "drive.spice"
    result = run(output, X, Y, X)
    assert result.returncode == 0, result.stderr
    deck = output.read_text()
    parked = [1000, 17500, 33500, 49300]   # before the first launch, between challenges, after the last
    for i in range(64):
        enable = levels(deck, f"EN{i}")
        data_n = levels(deck, f"D_N{i}")
        for time in parked:
            assert level_at(enable, time), f"twin {i} not driven at {time} ns"
            assert level_at(data_n, time), f"twin {i} not at VSS at {time} ns"


def test_floating_units_stay_low(tmp_path):
    output = tmp_path / "drive.spice"
    assert run(output, X, Y).returncode == 0
    deck = output.read_text()
    g_set, v_set = (twins(word) for word in X.split(":"))
    idle = set(range(64)) - g_set - v_set
    for i in idle:
        enable = levels(deck, f"EN{i}")
        data_n = levels(deck, f"D_N{i}")
        for time in range(2010, 17000, 250):
            assert not level_at(enable, time)
            assert level_at(data_n, time)


def test_selected_units_follow_swap(tmp_path):
    output = tmp_path / "drive.spice"
    assert run(output, X).returncode == 0
    deck = output.read_text()
    g_set, v_set = (twins(word) for word in X.split(":"))
    for corner in (0, 1):
        swap = drive.PHASES["swap"][corner]
        strobe = drive.PHASES["strobe"][corner]
        for k in range(15):
            rise = 2500 + 1000 * k
            for twin, starts_high in ((min(g_set), False), (min(v_set), True)):
                data = [(time, not level) for time, level in levels(deck, f"D_N{twin}", corner)]
                assert level_at(data, rise - 10) == starts_high
                assert level_at(data, rise + swap + 5) != starts_high
                assert level_at(data, rise + strobe) != starts_high


def test_no_edge_moves_enable_and_data_together(tmp_path):
    output = tmp_path / "drive.spice"
    assert run(output, X, Y, X).returncode == 0
    deck = output.read_text()
    for i in range(64):
        enable = set(edges(levels(deck, f"EN{i}")))
        data = set(edges(levels(deck, f"D_N{i}")))
        assert not enable & data, f"twin {i}"


def test_reset_released_before_clamp(tmp_path):
    output = tmp_path / "drive.spice"
    assert run(output, X).returncode == 0
    deck = output.read_text()
    reset = levels(deck, "RST")
    clamp = levels(deck, "CL1")
    first = 2500
    assert level_at(reset, first - 1) and level_at(clamp, first - 1)
    assert not level_at(reset, first + drive.PHASES["rst"][0] + 1)
    assert level_at(clamp, first + drive.PHASES["rst"][0] + 1)
    assert not level_at(clamp, first + drive.PHASES["cl1"][0] + 1)


def test_rejects_a_bad_challenge(tmp_path):
    seven = "3004000000022c00:01080000e100000a"
    result = run(tmp_path / "drive.spice", seven)
    assert result.returncode != 0
    assert "exactly 8" in result.stderr
