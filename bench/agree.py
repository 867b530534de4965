#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]
import agree_drive  # noqa: E402
from model.step import challenge_masks, plate_step, top_plate_step  # noqa: E402
from sysdv_drive import TWINS, read_challenges  # noqa: E402

CHALLENGES = ROOT / "tests/cases/agree_challenges.txt"
DECK = ROOT / "bench/agree.sp"

# Input-referred comparator noise, rms in V, from the results of the comparator noise estimate
NOISE = {"tt": 164e-6, "ss_cold": 134e-6, "ff_hot": 201e-6, "ff_hot_low": 220e-6}
MARGIN = 3              # noise sigmas a model step must clear before its sign is judged
RELATIVE = 0.1
FLOOR = 0.2e-3
MISSING = 1e8           # the deck presets every measure to 1e9
PARTS = 2
SAME_DRAW = 1e-4        # largest relative change of a charge between runs


class BenchError(Exception):
    pass


def numbers(fields, count, what):
    if len(fields) != count:
        raise BenchError(f"{what}: expected {count} numbers, got {' '.join(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{what}: not a number in {' '.join(fields)}") from None
    if not all(math.isfinite(value) and abs(value) < MISSING for value in values):
        raise BenchError(f"{what}: a measure failed ({' '.join(fields)})")
    return values


def parse_log(text, twins, challenges):
    """The unit charges, plate charges, plate steps and decisions that the deck's control section echoes."""
    units, steps, plate, park = {}, {}, None, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "unit":
            index, charge_a, charge_b = numbers(fields[1:], 3, "unit")
            units[int(index)] = (charge_a, charge_b)
        elif fields[0] == "park":
            park = numbers(fields[1:], 2, "park")
        elif fields[0] == "plate":
            plate = numbers(fields[1:], 7, "plate")
        elif fields[0] == "challenge":
            index, *levels = numbers(fields[1:], 4, "challenge")
            steps[int(index)] = levels
    if "agree deck done" not in text:
        raise BenchError("the control section did not finish")
    if sorted(units) != list(range(twins)):
        raise BenchError(f"unit charges of {len(units)} twins, expected {twins}")
    if sorted(steps) != list(range(challenges)):
        raise BenchError(f"steps of {len(steps)} challenges, expected {challenges}")
    if plate is None or park is None:
        raise BenchError("no plate or return charges")
    return {"units": [units[i] for i in range(twins)], "plate": plate, "park": park, "steps": [steps[k] for k in range(challenges)]}


def merge(parts):
    """One record from runs that took every len(parts)-th challenge, after checking their charges agree."""
    first = parts[0]
    for other in parts[1:]:
        pairs = [*zip(np.ravel(first["units"]), np.ravel(other["units"])), *zip(first["plate"][3::3], other["plate"][3::3])]
        for mine, theirs in pairs:
            if abs(mine - theirs) > SAME_DRAW * max(abs(mine), abs(theirs)):
                raise BenchError(f"the runs read different charges ({mine:g} and {theirs:g} C), so they drew different mismatch")
    steps = [None] * sum(len(part["steps"]) for part in parts)
    for offset, part in enumerate(parts):
        steps[offset::len(parts)] = part["steps"]
    return {"units": first["units"], "plate": first["plate"], "park": first["park"], "steps": steps}


def capacitances(records, first, vdd):
    """Unit capacitances and C_P of both plates, in F. first is the (G, V) masks of the state of the plate step."""
    charges = np.array(records["units"])
    c_a, c_b = charges[:, 0] / vdd, charges[:, 1] / vdd
    if min(c_a.min(), c_b.min()) <= 0:
        raise BenchError("a unit charge is not positive")
    delta, base_a, base_b, step_aa, step_ba, step_ab, step_bb = records["plate"]
    driven = first[0] | first[1]

    # The plates are loaded as in a differential step (TA up, TB down by delta), built from the two
    # single-plate steps. The coupling between TA and TB, mostly the stage-1 Miller part, then counts
    # twice as it does in V(TA) - V(TB), and the steady charges of the equal windows cancel.
    c_p_a = -(step_aa - step_ab) / delta - c_a[driven].sum()
    c_p_b = -(step_bb - step_ba) / delta - c_b[driven].sum()
    if min(c_p_a, c_p_b) <= 0:
        raise BenchError("a plate's C_P is not positive")
    coupling = ((step_ba - base_b) + (step_ab - base_a)) / (2 * delta)
    return c_a, c_b, c_p_a, c_p_b, coupling


def figures(records, words, vdd, noise):
    """The figures of the bench and one row per challenge."""
    masks = [challenge_masks(g_word, v_word, TWINS) for g_word, v_word in words]
    c_a, c_b, c_p_a, c_p_b, coupling = capacitances(records, masks[0], vdd)
    rows, worst, errors, judged, common = [], 0.0, 0, 0, []
    for (g, v), (step_a, step_b, decision) in zip(masks, records["steps"]):
        model = top_plate_step(g, v, c_a, c_b, c_p_a, c_p_b, vdd)
        transistors = step_a - step_b
        common.append((step_a - plate_step(g, v, c_a, c_p_a, vdd) + step_b - plate_step(g, v, c_b, c_p_b, vdd)) / 2)
        ratio = abs(model - transistors) / max(RELATIVE * abs(transistors), FLOOR)
        worst = max(worst, ratio)
        one = decision > vdd / 2
        sign_judged = abs(model) > MARGIN * noise
        wrong = sign_judged and one != (model > 0)
        judged += sign_judged
        errors += wrong
        rows.append((model, transistors, ratio, int(one), sign_judged, wrong))
    steps = [abs(row[1]) for row in rows]
    result = {
        "dv_err_ratio": worst,
        "sign_errors": errors,
        "sign_judged": judged,
        "step_max_mv": max(steps) * 1e3,
        "dv_err_rms_mv": float(np.sqrt(np.mean([(row[0] - row[1]) ** 2 for row in rows]))) * 1e3,
        "plate_err_rms_mv": float(np.sqrt(np.mean(np.square(common)))) * 1e3,
        "cu_mean_ff": (c_a.mean() + c_b.mean()) / 2 * 1e15,
        "unit_sum_ratio": -(c_a.sum() + c_b.sum()) * vdd / sum(records["park"]),
        "cp_a_ff": c_p_a * 1e15,
        "cp_b_ff": c_p_b * 1e15,
        "c_ab_ff": coupling * 1e15,
        "noise_mv": noise * 1e3,
    }
    return result, rows


def challenge_words(path):
    return [(sum(1 << i for i in g_set), sum(1 << i for i in v_set)) for g_set, v_set in read_challenges(path)]


def deck_text(header, netlist, drive):
    title, body = DECK.read_text().split("\n", 1)
    includes = [f'.include "{path}"' for path in (header, netlist, ROOT / "spice/gulcap_comp.spice", drive)]
    return "\n".join([title, *includes, body])


def spice_errors(text):
    pattern = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"no such vector|undefined parameter|unable to open", re.I)
    return [line.strip() for line in text.splitlines() if pattern.search(line)]


def main():
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"agree: {missing} is not set; run the bench through signoff")
    if corner not in NOISE:
        sys.exit(f"agree: no noise estimate for corner {corner}")

    # The challenges are split over two runs of at most 5 minutes, started together. Each run reads
    # the charges again on the same netlist and seed, and they must agree, which shows that every run
    # drew the same mismatch.
    challenges = read_challenges(CHALLENGES)
    words = challenge_words(CHALLENGES)
    runs = []
    for part in range(PARTS):
        chosen = challenges[part::PARTS]
        drive = folder / f"agree_drive_{part}.spice"
        drive.write_text(agree_drive.drive(chosen, CHALLENGES.relative_to(ROOT), challenges[0]))
        deck = folder / f"agree_{part}.sp"
        deck.write_text(deck_text(header, netlist, drive))
        log = folder / f"agree_{part}.log"
        output = log.open("w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        runs.append((process, output, log, len(chosen)))

    # RESULTS OF BOTH RUNS
    codes = [process.wait() for process, output, log, count in runs]
    parts = []
    for code, (process, output, log, count) in zip(codes, runs):
        output.close()
        text = log.read_text(errors="replace")
        if code != 0 or spice_errors(text):
            sys.exit(f"agree: ngspice failed (exit {code}): {'; '.join(spice_errors(text)[:2])}; see {log}")
        try:
            parts.append(parse_log(text, TWINS, count))
        except BenchError as error:
            sys.exit(f"agree: {error}; see {log}")

    try:
        result, rows = figures(merge(parts), words, vdd, NOISE[corner])
    except BenchError as error:
        sys.exit(f"agree: {error}; see the logs in {folder}")
    print("challenge model_mv transistors_mv error_ratio decision judged wrong")
    for k, (model, transistors, ratio, one, judged, wrong) in enumerate(rows):
        print(f"{k} {model * 1e3:.4f} {transistors * 1e3:.4f} {ratio:.3f} {one} {int(judged)} {int(wrong)}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
