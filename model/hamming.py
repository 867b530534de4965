"""Soft-response files and the Hamming distances of the PUF rows."""
from pathlib import Path

import numpy as np

EVALUATIONS = 15
BIT_MIN = 8          # a count of 8 or more reads a one
STABLE_LOW = 1       # a count of 1 or less, or 14 or more, is stable at enrolment
STABLE_HIGH = 14
TITLE = "gulcap soft responses"


class ResponseFileError(ValueError):
    pass


# FILES
# One line a die, one hex digit a challenge: the count of ones out of 15 evaluations.

def write_counts(path, counts):
    counts = np.asarray(counts)
    if counts.ndim != 2 or counts.min() < 0 or counts.max() > EVALUATIONS:
        raise ValueError("counts must be a dies x challenges array of 0 to 15")
    dies, challenges = counts.shape
    lines = [f"{TITLE} dies={dies} challenges={challenges}"]
    lines += ["".join(f"{count:x}" for count in die) for die in counts]
    Path(path).write_text("\n".join(lines) + "\n")


def read_counts(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith(TITLE):
        raise ResponseFileError(f"{path}: not a soft-response file")
    try:
        fields = dict(word.split("=") for word in lines[0][len(TITLE):].split())
        dies, challenges = int(fields["dies"]), int(fields["challenges"])
    except (ValueError, KeyError):
        raise ResponseFileError(f"{path}: unreadable title line") from None
    rows = lines[1:]
    if len(rows) != dies:
        raise ResponseFileError(f"{path}: {len(rows)} dies where the title says {dies}")
    counts = np.zeros((dies, challenges), dtype=int)
    for die, row in enumerate(rows):
        if len(row) != challenges:
            raise ResponseFileError(f"{path}: die {die} has {len(row)} counts, not {challenges}")
        try:
            counts[die] = [int(digit, 16) for digit in row]
        except ValueError:
            raise ResponseFileError(f"{path}: die {die} holds a character that is not a count") from None
    return counts


# FIGURES

def response_bits(counts):
    return np.asarray(counts) >= BIT_MIN


def stable_bits(counts):
    counts = np.asarray(counts)
    return (counts <= STABLE_LOW) | (counts >= STABLE_HIGH)


def inter_hd_pct(counts):
    """Mean Hamming distance between the responses of every pair of dies, in percent of the bits."""
    bits = response_bits(counts)
    dies, challenges = bits.shape
    if dies < 2:
        raise ValueError("inter-chip distance needs two dies or more")
    ones = bits.sum(axis=0)
    differing_pairs = (ones * (dies - ones)).sum()
    pairs = dies * (dies - 1) / 2
    return 100.0 * differing_pairs / (pairs * challenges)


def intra_hd_pct(enrolled, authenticated):
    """Mean over dies of the share of enrolled-stable bits whose authenticated response differs."""
    enrolled = np.asarray(enrolled)
    authenticated = np.asarray(authenticated)
    if enrolled.shape != authenticated.shape:
        raise ValueError("enrolment and authentication hold different dies or challenges")
    stable = stable_bits(enrolled)
    if not stable.any(axis=1).all():
        raise ValueError("a die has no stable bit")
    flipped = (response_bits(enrolled) != response_bits(authenticated)) & stable
    return 100.0 * (flipped.sum(axis=1) / stable.sum(axis=1)).mean()


def stable_pct(enrolled):
    return 100.0 * stable_bits(enrolled).mean()
