#!/usr/bin/env python3
import re
import statistics
import sys
from pathlib import Path

FIGURES = ["step_first_mv", "add_first_mv", "add_last_mv", "add_worst_mv",
           "scale_first_mv", "scale_last_mv", "common_first_mv", "common_last_mv"]
COLUMNS = ["step_first_mv", "step_last_mv", "add_first_mv", "add_last_mv", "add_worst_mv",
           "scale_first_mv", "scale_last_mv", "common_first_mv", "common_last_mv"]
HEADINGS = ["Sample", "x_1", "x_15", "a_1", "a_15", "worst a_k", "s_1", "s_15", "CM 1", "CM 15"]
EVALUATIONS = 15


def fail(message):
    sys.exit(f"drift_table: {message}")


def read_run(log):
    text = log.read_text(errors="replace")
    if "measurements failed" in text:
        fail(f"{log}: measurements failed")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if not found:
            fail(f"{log}: no {name}")
        figures[name] = float(found[-1])
    steps, additive = {}, {}
    for number, step, value in re.findall(r"(?m)^evaluation (\d+) x_mv (\S+) .* add_mv (\S+) ", text):
        steps[int(number)] = float(step)
        additive[int(number)] = float(value)
    if sorted(additive) != list(range(1, EVALUATIONS + 1)):
        fail(f"{log}: additive part missing for some evaluations")
    figures["step_last_mv"] = steps[EVALUATIONS]
    return figures, additive


def sample_number(folder):
    found = re.search(r"sample_(\d+)$", folder.name)
    return int(found[1]) if found else 0


def main():
    if len(sys.argv) != 2:
        fail("usage: drift_table.py RUN_FOLDER")
    logs = sorted(Path(sys.argv[1]).glob("spec/drift/*/run.log"), key=lambda log: sample_number(log.parent))
    if len(logs) < 2:
        fail(f"fewer than two sample runs under {sys.argv[1]}")
    runs = [(sample_number(log.parent), *read_run(log)) for log in logs]

    print("| " + " | ".join(HEADINGS) + " |")
    print("|" + "---|" * len(HEADINGS))
    for number, figures, _ in runs:
        print(f"| {number} | " + " | ".join(f"{figures[name]:.3f}" for name in COLUMNS) + " |")

    sigmas = {n: statistics.stdev(additive[n] for _, _, additive in runs) for n in range(1, EVALUATIONS + 1)}
    worst = max(sigmas, key=sigmas.get)
    changes = [figures["add_last_mv"] - figures["add_first_mv"] for _, figures, _ in runs]
    scale_changes = [figures["scale_first_mv"] - figures["scale_last_mv"] for _, figures, _ in runs]
    print()
    print(f"samples = {len(runs)}")
    print(f"add_sigma_worst_mv = {sigmas[worst]:.4f} (evaluation {worst})")
    print(f"add_sigma_first_mv = {sigmas[1]:.4f}")
    print(f"add_sigma_last_mv = {sigmas[EVALUATIONS]:.4f}")
    print(f"add_change_sigma_mv = {statistics.stdev(changes):.4f}")
    print(f"scale_change_sigma_mv = {statistics.stdev(scale_changes):.4f}")


if __name__ == "__main__":
    main()
