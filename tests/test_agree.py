"""The agree bench: its control section on known waveforms, its figures on known charges, its drive."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]
import agree  # noqa: E402
import agree_drive  # noqa: E402
from model.step import challenge_masks, top_plate_step  # noqa: E402

CASE = ROOT / "tests/cases/agree_control.sp"
UNITS = ROOT / "tests/cases/agree_charge_read.sp"
CHALLENGES = ROOT / "tests/cases/agree_challenges.txt"


def control_deck(tmp_path, case=CASE, read=True, **changes):
    """The case's sources with the bench's own charge read and control section, csparams changed as given."""
    bench = (ROOT / "bench/agree.sp").read_text()
    control = bench[bench.index("* CHARGE READ" if read else ".control"):bench.index(".endc") + len(".endc")]
    case = case.read_text()
    for name, value in changes.items():
        case = re.sub(rf"(?m)^\.csparam {name}=.*$", f".csparam {name}={value}", case)
    deck = tmp_path / "agree_control.sp"
    deck.write_text(case + "\n" + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


# CONTROL SECTION

def test_control_section_reads_known_charges_and_levels(tmp_path):
    records = agree.parse_log(control_deck(tmp_path), 3, 2)
    charges = np.array(records["units"])
    assert charges[:, 0] == pytest.approx([2.6e-15, 2.5e-15, 2.7e-15], rel=1e-4)
    assert charges[:, 1] == pytest.approx([2.5e-15, 2.6e-15, 2.4e-15], rel=1e-4)
    assert records["park"] == pytest.approx([-7.8e-15, -7.5e-15], rel=1e-4)
    delta, base_a, base_b, step_aa, step_ba, step_ab, step_bb = records["plate"]
    assert delta == 0.002
    assert base_a == pytest.approx(4e-21, rel=1e-3)
    assert base_b == pytest.approx(0, abs=1e-24)
    assert step_aa - base_a == pytest.approx(-1.9e-16, rel=1e-4)
    assert step_ba == pytest.approx(4e-18, rel=1e-3)
    assert step_ab - base_a == pytest.approx(5e-18, rel=1e-3)
    assert step_bb == pytest.approx(-2e-16, rel=1e-4)
    first, second = records["steps"]
    assert first == pytest.approx([1.3e-3, 0.3e-3, 1.2], rel=1e-6)
    assert second == pytest.approx([-0.5e-3, 1.5e-3, 0], rel=1e-6, abs=1e-12)


def test_control_section_fails_on_a_window_outside_the_run(tmp_path):
    # the last decision is read at 630 ns
    text = control_deck(tmp_path, stop="620e-9")
    with pytest.raises(agree.BenchError, match="challenge"):
        agree.parse_log(text, 3, 2)


def test_charge_read_is_exact_on_stored_charge(tmp_path):
    # gear at the bench's tolerances, where a trapezoidal integral of the hold currents read 3.5 % low
    records = agree.parse_log(control_deck(tmp_path, UNITS), 3, 2)
    charges = np.array(records["units"])
    assert charges[:, 0] == pytest.approx([3.12e-15, 3.0e-15, 3.24e-15], rel=2e-5)
    assert charges[:, 1] == pytest.approx([3.0e-15, 3.12e-15, 2.88e-15], rel=2e-5)
    assert records["park"] == pytest.approx([-9.36e-15, -9.0e-15], rel=2e-5)
    delta, base_a, base_b, step_aa, step_ba, step_ab, step_bb = records["plate"]
    assert step_aa == pytest.approx(-117.8e-15 * delta, rel=2e-5)
    assert step_bb == pytest.approx(-117.5e-15 * delta, rel=2e-5)
    assert step_ba == pytest.approx(10e-15 * delta, rel=2e-4)
    assert step_ab == pytest.approx(10e-15 * delta, rel=2e-4)
    assert abs(base_a) < 1e-22 and abs(base_b) < 1e-22


def test_control_section_fails_without_the_charge_read(tmp_path):
    text = control_deck(tmp_path, UNITS, read=False)
    with pytest.raises(agree.BenchError):
        agree.parse_log(text, 3, 2)


# PARSING

def good_log():
    lines = [f"unit {i} 2.6e-15 2.5e-15" for i in range(3)]
    lines += ["park -7.8e-15 -7.5e-15", "plate 0.002 0 0 -2e-16 0 0 -2e-16", "challenge 0 0.001 0 1.2",
              "challenge 1 0 0.001 0", "agree deck done"]
    return "\n".join(lines)


def test_parse_accepts_a_whole_log():
    records = agree.parse_log(good_log(), 3, 2)
    assert len(records["units"]) == 3
    assert records["steps"][1][1] == 0.001


@pytest.mark.parametrize("damage", ["garbled", "sentinel", "short", "missing_unit", "unfinished", "no_plate", "no_park"])
def test_parse_rejects_damaged_logs(damage):
    text = good_log()
    if damage == "garbled":
        text = text.replace("unit 1 2.6e-15", "unit 1 2.6e-1S")
    elif damage == "sentinel":
        text = text.replace("challenge 1 0 0.001", "challenge 1 1e9 0.001")
    elif damage == "short":
        text = text.replace("challenge 0 0.001 0 1.2", "challenge 0 0.001 0")
    elif damage == "missing_unit":
        text = text.replace("unit 2 2.6e-15 2.5e-15\n", "")
    elif damage == "unfinished":
        text = text.replace("agree deck done", "")
    elif damage == "no_park":
        text = text.replace("park -7.8e-15 -7.5e-15\n", "")
    elif damage == "no_plate":
        text = text.replace("plate 0.002 0 0 -2e-16 0 0 -2e-16\n", "")
    with pytest.raises(agree.BenchError):
        agree.parse_log(text, 3, 2)


# FIGURES

def records_for(c_a, c_b, c_p_a, c_p_b, vdd, words, steps, decisions, delta=0.002):
    """Charges and plate levels that a deck would echo for these capacitances and transistor steps."""
    first_g, first_v = challenge_masks(*words[0])
    driven = first_g | first_v
    load_a = c_a[driven].sum() + c_p_a
    load_b = c_b[driven].sum() + c_p_b
    plate = [delta, 0.0, 0.0, -load_a * delta, 0.0, 0.0, -load_b * delta]
    park = [-c_a.sum() * vdd, -c_b.sum() * vdd]
    levels = [[step, 0.0, vdd * one] for step, one in zip(steps, decisions)]
    return {"units": [(a * vdd, b * vdd) for a, b in zip(c_a, c_b)], "plate": plate, "park": park, "steps": levels}


def arrays():
    c_a = np.full(64, 2e-15)
    c_b = np.full(64, 2e-15)
    c_a[0] = 2.2e-15            # twin 0 in G of both challenges below
    c_b[9] = 2.1e-15            # twin 9 in V of the first
    return c_a, c_b


WORDS = [(0x00FF, 0xFF00), (0x000F000F, 0x00F000F0)]


def model_steps(c_a, c_b, vdd=1.2, c_p=100e-15):
    return [top_plate_step(*challenge_masks(g, v), c_a, c_b, c_p, c_p, vdd) for g, v in WORDS]


def test_figures_known_answer():
    c_a, c_b = arrays()
    model = model_steps(c_a, c_b)
    # 5 % above the model in the first challenge, and 0.1 mV off a small second step
    steps = [model[0] * 1.05, model[1] + 1e-4]
    records = records_for(c_a, c_b, 100e-15, 100e-15, 1.2, WORDS, steps, [1, 1])
    result, rows = agree.figures(records, WORDS, 1.2, 164e-6)
    assert result["cp_a_ff"] == pytest.approx(100, rel=1e-9)
    assert result["unit_sum_ratio"] == pytest.approx(1, rel=1e-12)
    assert result["cu_mean_ff"] == pytest.approx((2 + 0.2 / 64 + 2 + 0.1 / 64) / 2, rel=1e-9)
    first = abs(model[0] - steps[0]) / (0.1 * abs(steps[0]))
    second = 1e-4 / max(0.1 * abs(steps[1]), 0.2e-3)
    assert rows[0][2] == pytest.approx(first)
    assert rows[1][2] == pytest.approx(second)
    assert result["dv_err_ratio"] == pytest.approx(max(first, second))
    assert result["step_max_mv"] == pytest.approx(max(map(abs, steps)) * 1e3)


def test_figures_worst_in_either_order():
    c_a, c_b = arrays()
    model = model_steps(c_a, c_b)
    for steps in ([model[0] * 1.3, model[1]], [model[0], model[1] + 2e-3]):
        records = records_for(c_a, c_b, 100e-15, 100e-15, 1.2, WORDS, steps, [1, 1])
        result, rows = agree.figures(records, WORDS, 1.2, 164e-6)
        assert result["dv_err_ratio"] == pytest.approx(max(row[2] for row in rows))
        assert result["dv_err_ratio"] > 1


def test_sign_errors_only_where_the_margin_is_clear():
    c_a, c_b = arrays()
    model = model_steps(c_a, c_b)
    assert abs(model[0]) > 3 * 164e-6
    up = int(model[0] > 0)
    # a wrong decision on the first challenge counts, the same on an unjudged challenge does not
    records = records_for(c_a, c_b, 100e-15, 100e-15, 1.2, WORDS, model, [1 - up, 1])
    result, _ = agree.figures(records, WORDS, 1.2, 164e-6)
    assert result["sign_errors"] == 1
    records = records_for(c_a, c_b, 100e-15, 100e-15, 1.2, WORDS, model, [up, int(model[1] > 0)])
    result, _ = agree.figures(records, WORDS, 1.2, 164e-6)
    assert result["sign_errors"] == 0
    result, _ = agree.figures(records, WORDS, 1.2, abs(model[0]))
    assert result["sign_judged"] == 0


def test_unequal_plates_in_both_orders():
    c_a, c_b = arrays()
    for c_p_a, c_p_b in ((90e-15, 110e-15), (110e-15, 90e-15)):
        model = [top_plate_step(*challenge_masks(g, v), c_a, c_b, c_p_a, c_p_b, 1.2) for g, v in WORDS]
        records = records_for(c_a, c_b, c_p_a, c_p_b, 1.2, WORDS, model, [1, 1])
        result, _ = agree.figures(records, WORDS, 1.2, 164e-6)
        assert result["cp_a_ff"] == pytest.approx(c_p_a * 1e15)
        assert result["cp_b_ff"] == pytest.approx(c_p_b * 1e15)
        assert result["dv_err_ratio"] == pytest.approx(0, abs=1e-9)


def test_figures_reject_a_negative_charge():
    c_a, c_b = arrays()
    c_a[5] = -1e-15
    records = records_for(c_a, c_b, 100e-15, 100e-15, 1.2, WORDS, [0, 0], [1, 1])
    with pytest.raises(agree.BenchError):
        agree.figures(records, WORDS, 1.2, 164e-6)


# DRIVE AND CHALLENGES

def test_challenge_file_is_valid_and_drawn():
    words = agree.challenge_words(CHALLENGES)
    assert len(words) == 32
    assert CHALLENGES.read_text() == agree_drive.draw(2027)
    ours = {line for line in CHALLENGES.read_text().splitlines() if not line.startswith("#")}
    assert not ours & set((ROOT / "tests/cases/sysdv_challenges.txt").read_text().splitlines())


def test_drive_holds_the_plates_only_while_calibrating():
    deck = agree_drive.drive(agree_drive.read_challenges(CHALLENGES), "cases")
    hold = re.search(r"(?ms)^VHOLD hold_src 0 pwl\((.*?)\)", deck)[1].replace("+", " ").split()
    assert hold[:4] == ["0", "{vdd}", f"{agree_drive.CAL_FREE}n", "{vdd}"]
    assert hold[-1] == "0"
    assert agree_drive.CAL_FREE < agree_drive.FIRST
    assert agree_drive.UNIT_FIRST + 64 * agree_drive.UNIT_SPACING < agree_drive.PLATE_PARK
    assert agree_drive.PLATE_BASE + 3 * agree_drive.PLATE_WINDOW < agree_drive.PLATE_BACK
    assert max(agree_drive.CLAMPS) < agree_drive.BEFORE < agree_drive.SWAP < agree_drive.AFTER < agree_drive.STROBE


def test_bad_challenge_file_fails(tmp_path):
    lines = CHALLENGES.read_text().splitlines()
    lines[4] = lines[4][:-1] + "g"
    cases = tmp_path / "cases.txt"
    cases.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "bench/agree_drive.py"), str(cases), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "agree_drive:" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_plate_load_counts_the_coupling_of_a_differential_step():
    c_a, c_b = arrays()
    records = records_for(c_a, c_b, 100e-15, 100e-15, 1.2, WORDS, [0, 0], [1, 1])
    # 10 fF from TA to TB: each plate's single step draws 10 fF of charge on the other plate
    delta = records["plate"][0]
    records["plate"][4] = records["plate"][5] = 10e-15 * delta
    records["plate"][3] -= 10e-15 * delta
    records["plate"][6] -= 10e-15 * delta
    result, _ = agree.figures(records, WORDS, 1.2, 164e-6)
    assert result["c_ab_ff"] == pytest.approx(10)
    assert result["cp_a_ff"] == pytest.approx(100 + 20)
    assert result["cp_b_ff"] == pytest.approx(100 + 20)


# COMMAND

def run_bench(**environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | environment
    return subprocess.run([sys.executable, str(ROOT / "bench/agree.py")], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=120)


def test_bench_needs_signoff_environment():
    done = run_bench()
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr


def test_bench_fails_when_ngspice_fails(tmp_path):
    # no cells: ngspice stops on the unknown subcircuits
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    done = run_bench(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                     SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert " = " not in done.stdout
