"""Virtual dies: enrolment at 1.08 V and 27 C, authentication at the corner."""
from dataclasses import dataclass

import numpy as np

from model.hamming import EVALUATIONS
from model.step import challenge_masks, top_plate_step

TWINS = 64
GROUP = 8
SELECTED = 2 * GROUP


@dataclass
class Condition:
    """Block-run figures at one supply and temperature (volts, farads, millivolts)."""
    vdd: float
    unit: float             # mean unit capacitance, the MIM alone
    unit_sigma: float       # relative, of the MIM
    unit_drawn: float       # mean drawn unit, with the comb finger's piece over its plate
    ratio_a: float          # C_P / (C_G + C_V) on TA
    ratio_b: float
    noise_mv: float         # per evaluation, input-referred


def valid_challenge(g_word, v_word):
    g, v = challenge_masks(g_word, v_word, TWINS)
    return g.sum() == GROUP and v.sum() == GROUP and not (g & v).any()


def draw_challenges(count, seed):
    """Random challenges of exactly 8 G and 8 V units, none in both."""
    rng = np.random.default_rng(seed)
    challenges = []
    while len(challenges) < count:
        picked = rng.choice(TWINS, SELECTED, replace=False)
        g_word = sum(1 << int(i) for i in picked[:GROUP])
        v_word = sum(1 << int(i) for i in picked[GROUP:])
        if valid_challenge(g_word, v_word):
            challenges.append((g_word, v_word))
    return challenges


def draw_pairs(pairs, count, rng):
    """Draws from the normal law fitted to (enrolment, corner) pairs of fixed-seed runs."""
    pairs = np.asarray(pairs, dtype=float)
    return rng.multivariate_normal(pairs.mean(axis=0), np.cov(pairs.T), size=count)


def steps(condition, deviations, challenges):
    """Top-plate step TA - TB in mV of every die and challenge, from the same unit draws."""
    dies = deviations.shape[0]
    # Only the MIM mismatches. The finger's piece adds the same charge to every drawn unit, and r is
    # read on the drawn arrays, so it is a ratio to drawn units.
    c_a = condition.unit_drawn + condition.unit * condition.unit_sigma * deviations[:, 0]
    c_b = condition.unit_drawn + condition.unit * condition.unit_sigma * deviations[:, 1]
    c_p_a = condition.ratio_a * SELECTED * condition.unit_drawn
    c_p_b = condition.ratio_b * SELECTED * condition.unit_drawn
    masks = [challenge_masks(g_word, v_word, TWINS) for g_word, v_word in challenges]
    out = np.empty((dies, len(challenges)))
    for die in range(dies):
        for k, (g, v) in enumerate(masks):
            out[die, k] = 1e3 * top_plate_step(g, v, c_a[die], c_b[die], c_p_a, c_p_b, condition.vdd)
    return out


def counts(step_mv, offset_mv, drift_mv, noise_mv, rng):
    """Ones out of 15 evaluations: the latch reads a one where step, drift and noise pass the offset."""
    noise = noise_mv * rng.standard_normal(step_mv.shape + (EVALUATIONS,))
    signal = step_mv + drift_mv - offset_mv[:, None]
    return (signal[..., None] + noise > 0).sum(axis=-1)


def simulate_dies(enrolment, corner, offset_pairs, drift_pairs, dies, challenges, seed):
    """Counts at enrolment and at the corner for every die and challenge."""
    rng = np.random.default_rng(seed)
    deviations = rng.standard_normal((dies, 2, TWINS))
    offsets = draw_pairs(offset_pairs, dies, rng)
    drifts = draw_pairs(drift_pairs, dies * len(challenges), rng).reshape(dies, len(challenges), 2)
    enrolled = counts(steps(enrolment, deviations, challenges), offsets[:, 0], drifts[..., 0],
                      enrolment.noise_mv, rng)
    authenticated = counts(steps(corner, deviations, challenges), offsets[:, 1], drifts[..., 1],
                           corner.noise_mv, rng)
    return enrolled, authenticated
