"""The model bench: block runs at the corner, then 1,000 virtual dies on 128 challenges."""
import os
import sys
import time
from pathlib import Path

import numpy as np

from model import blocks, hamming, puf

ENROL_VDD = 1.08
ENROL_TEMP = 27
DIES = 1000
CHALLENGES = 128
EVALUATIONS = hamming.EVALUATIONS

UNITS = 512               # one draw a unit
OFFSET_SEEDS = range(1, 21)
DRIFT_SEEDS = range(1, 7)
PROBE_V = 0.01            # injection step of the known input, as the offset bench's gain runs
CHALLENGE_SEED = 2026
DIE_SEED = 1223
# the function bench's challenge, as the drift record
DRIFT_CHALLENGE = (0x3004000000022C04, 0x01080000E100000A)
LAYOUT = blocks.ROOT / "build" / "layout" / "gulcap_array.gds"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.SimulationError(f"{name} is not set; the model runs as a signoff command bench")
    return value


def sigma_interval(sigma, count, z=1.959964):
    """95 % interval of a sigma from count samples (Wilson-Hilferty chi-square quantiles)."""
    k = count - 1

    def chi2(zz):
        return k * (1 - 2 / (9 * k) + zz * np.sqrt(2 / (9 * k))) ** 3

    return sigma * np.sqrt(k / chi2(z)), sigma * np.sqrt(k / chi2(-z))


def array_area_um2(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def main():
    started = time.time()
    folder = Path(environment("SIGNOFF_DIR")) / "runs"
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    conditions = {
        "enrol": (ENROL_VDD, ENROL_TEMP),
        "corner": (float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))),
    }
    corner = environment("SIGNOFF_CORNER")
    workers = blocks.workers()
    g, v = blocks.masks(DRIFT_CHALLENGE)

    def header(condition, seed=None):
        vdd, temp = conditions[condition]
        return blocks.corner_header(text, seed=seed, vdd=vdd, temp=temp, mismatch=seed is not None)

    # BLOCK RUNS AT BOTH CONDITIONS
    jobs, names = [], []

    def add(name, title, condition, seed, body, needs):
        names.append(name)
        jobs.append((folder, name, blocks.deck(title, header(condition, seed), netlist, body), needs))

    for condition in conditions:
        add(f"units_{condition}", "Gulcap unit capacitance, one mismatch draw a unit", condition, 1,
            blocks.unit_deck(UNITS), ["unit_ff"])
        add(f"drawn_{condition}", "Gulcap drawn unit, its charge into the top plate", condition, None,
            blocks.drawn_unit_deck(), ["drawn_unit_ff"])
        add(f"ratio_{condition}", "Gulcap parasitic ratio of the extracted arrays", condition, None,
            blocks.ratio_deck(g, v), ["ratio_a", "ratio_b"])
        add(f"noise_{condition}", "Gulcap comparator noise, three preamplifiers in their amplify phase",
            condition, None, blocks.noise_deck(), ["noise_estimate_uv"])
        for seed in OFFSET_SEEDS:
            # the first seed's run goes on to the strobe, for the delay from the reading to the strobe
            to_strobe = seed == OFFSET_SEEDS[0]
            add(f"offset_{condition}_{seed}", "Gulcap residual offset from the stage outputs", condition,
                seed, blocks.offset_deck(PROBE_V, to_strobe),
                ["chain_offset_mv", "chain_gain", "phase_cl3_ns"] + (["phase_strobe_ns"] if to_strobe else []))
            add(f"latch_{condition}_{seed}", "Gulcap StrongARM trip point", condition, seed,
                blocks.LATCH_DECK, ["latch_trip_mv"])
    results = dict(zip(names, blocks.run_all(jobs, workers)))

    def one(name, key):
        return results[name][key][-1]

    # DRIFT, WITH THE PHASES OF THE OFFSET RUNS
    phases = {}
    for condition in conditions:
        phases[condition] = {
            phase: float(np.median([one(f"offset_{condition}_{seed}", f"phase_{phase}_ns")
                                    for seed in OFFSET_SEEDS]))
            for phase in ("rst", "cl1", "cl3", "swap", "read")}
        # The strobe follows G5's entry into the guard's fine window by a buffer's delay, which the
        # first seed's run measures; the seeds' own timing spreads by several ns at 1.08 V.
        first = f"offset_{condition}_{OFFSET_SEEDS[0]}"
        phases[condition]["strobe"] = phases[condition]["read"] + one(first, "phase_strobe_ns") \
            - one(first, "phase_read_ns")
        timing = phases[condition]
        if not 0 < timing["rst"] < timing["cl1"] < timing["cl3"] < timing["swap"] < timing["read"] \
                < timing["strobe"] < 450:
            raise blocks.SimulationError(f"phase timing out of order at {condition}: {timing}")
    jobs, names = [], []
    for condition in conditions:
        for seed in DRIFT_SEEDS:
            add(f"drift_{condition}_{seed}", "Gulcap leakage drift over one challenge", condition, seed,
                blocks.drift_deck(g, v, phases[condition]), ["window_x_mv", "window_swapped_mv"])
    results.update(zip(names, blocks.run_all(jobs, workers)))

    # PARAMETERS
    figures = {}
    sources = {}

    def keep(name, value, run):
        figures[name] = value
        sources[name] = run

    model = {}
    for condition, (vdd, temp) in conditions.items():
        mean, sigma = blocks.unit_statistics(results[f"units_{condition}"]["unit_ff"])
        noise_mv = 1e-3 * one(f"noise_{condition}", "noise_estimate_uv")
        model[condition] = puf.Condition(
            vdd=vdd, unit=1e-15 * mean, unit_sigma=sigma,
            unit_drawn=1e-15 * one(f"drawn_{condition}", "drawn_unit_ff"),
            ratio_a=one(f"ratio_{condition}", "ratio_a"), ratio_b=one(f"ratio_{condition}", "ratio_b"),
            noise_mv=noise_mv)
        keep(f"{condition}_unit_ff", mean, f"units_{condition}")
        keep(f"{condition}_unit_sigma_pct", 100 * sigma, f"units_{condition}")
        keep(f"{condition}_drawn_unit_ff", 1e15 * model[condition].unit_drawn, f"drawn_{condition}")
        keep(f"{condition}_ratio_a", model[condition].ratio_a, f"ratio_{condition}")
        keep(f"{condition}_ratio_b", model[condition].ratio_b, f"ratio_{condition}")
        keep(f"{condition}_noise_estimate_mv", noise_mv, f"noise_{condition}")

    offsets = np.array([[one(f"offset_{c}_{s}", "chain_offset_mv")
                         + one(f"latch_{c}_{s}", "latch_trip_mv") / one(f"offset_{c}_{s}", "chain_gain")
                         for c in conditions] for s in OFFSET_SEEDS])
    drifts = np.array([[(one(f"drift_{c}_{s}", "window_x_mv") + one(f"drift_{c}_{s}", "window_swapped_mv")) / 2
                        for c in conditions] for s in DRIFT_SEEDS])
    shift = offsets[:, 1] - offsets[:, 0]
    low, high = sigma_interval(shift.std(ddof=1), len(shift))
    for index, condition in enumerate(conditions):
        keep(f"{condition}_offset_sigma_mv", offsets[:, index].std(ddof=1), f"offset_{condition}_*, latch_{condition}_*")
        keep(f"{condition}_chain_gain", float(np.mean([one(f"offset_{condition}_{s}", "chain_gain")
                                                        for s in OFFSET_SEEDS])), f"offset_{condition}_*")
        keep(f"{condition}_drift_sigma_mv", drifts[:, index].std(ddof=1), f"drift_{condition}_*")
    keep("offset_shift_sigma_mv", shift.std(ddof=1), "offset_*, latch_*")
    keep("offset_shift_sigma_low_mv", low, "95 % interval")
    keep("offset_shift_sigma_high_mv", high, "95 % interval")
    keep("drift_shift_sigma_mv", (drifts[:, 1] - drifts[:, 0]).std(ddof=1), "drift_*")
    keep("area_um2", array_area_um2(LAYOUT), str(LAYOUT.relative_to(blocks.ROOT)))

    # DIES
    challenges = puf.draw_challenges(CHALLENGES, CHALLENGE_SEED)
    dies_started = time.process_time()
    enrolled, authenticated = puf.simulate_dies(model["enrol"], model["corner"], offsets, drifts,
                                                DIES, challenges, DIE_SEED)
    out = Path(environment("SIGNOFF_DIR"))
    hamming.write_counts(out / "enrol_counts.txt", enrolled)
    hamming.write_counts(out / "auth_counts.txt", authenticated)
    enrolled = hamming.read_counts(out / "enrol_counts.txt")
    authenticated = hamming.read_counts(out / "auth_counts.txt")
    keep("inter_hd_pct", hamming.inter_hd_pct(authenticated), "auth_counts.txt")
    keep("enrol_inter_hd_pct", hamming.inter_hd_pct(enrolled), "enrol_counts.txt")
    keep("intra_hd_pct", hamming.intra_hd_pct(enrolled, authenticated), "enrol_counts.txt, auth_counts.txt")
    keep("stable_pct", hamming.stable_pct(enrolled), "enrol_counts.txt")
    keep("dies", DIES, "model")
    keep("challenges", CHALLENGES, "model")
    keep("die_cpu_s", time.process_time() - dies_started, "model")
    children = os.times()
    keep("block_cpu_s", children.children_user + children.children_system, "ngspice runs")
    keep("wall_s", time.time() - started, "model")

    print(f"model at {corner}: enrolment at {ENROL_VDD} V and {ENROL_TEMP} C, authentication at "
          f"{conditions['corner'][0]:g} V and {conditions['corner'][1]:g} C; noise figures are estimates")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, run in sources.items():
        print(f"from {run}: {name}")
    for index, seed in enumerate(OFFSET_SEEDS):
        print(f"seed {seed}: offset_enrol_mv {offsets[index, 0]:.5f} offset_corner_mv {offsets[index, 1]:.5f}")
    for index, seed in enumerate(DRIFT_SEEDS):
        print(f"seed {seed}: drift_enrol_mv {drifts[index, 0]:.5f} drift_corner_mv {drifts[index, 1]:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, hamming.ResponseFileError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
