"""Known answers of the top-plate step equation (model/step.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.step import challenge_masks, plate_step, top_plate_step  # noqa: E402


def test_masks_follow_bit_order():
    g, v = challenge_masks(0b101, 1 << 63)
    assert list(np.flatnonzero(g)) == [0, 2]
    assert list(np.flatnonzero(v)) == [63]


def test_equal_arrays_give_no_step():
    g, v = challenge_masks(0xFF, 0xFF00)
    c = np.full(64, 2e-15)
    assert top_plate_step(g, v, c, c, 100e-15, 100e-15, 1.2) == 0.0


def test_one_plate_known_answer():
    g, v = challenge_masks(0xFF, 0xFF00)
    c = np.full(64, 2e-15)
    c[0] = 3e-15
    # one extra fF in G over 33 fF of selected units and 100 fF of C_P
    assert plate_step(g, v, c, 100e-15, 1.2) == pytest.approx(1.2 * 1e-15 / 133e-15)


def test_sign_follows_group_and_array():
    g, v = challenge_masks(0xFF, 0xFF00)
    c_a = np.full(64, 2e-15)
    c_b = c_a.copy()
    c_a[0] += 0.1e-15   # A larger in G: TA rises more
    up = top_plate_step(g, v, c_a, c_b, 100e-15, 100e-15, 1.2)
    down = top_plate_step(g, v, c_b, c_a, 100e-15, 100e-15, 1.2)
    assert up > 0 and down == pytest.approx(-up)
    c_a = np.full(64, 2e-15)
    c_a[8] += 0.1e-15   # A larger in V: TA falls more
    assert top_plate_step(g, v, c_a, c_b, 100e-15, 100e-15, 1.2) < 0


def test_parasitic_scales_step():
    g, v = challenge_masks(0xFF, 0xFF00)
    c_a = np.full(64, 2e-15)
    c_a[0] += 0.1e-15
    c_b = np.full(64, 2e-15)
    small = top_plate_step(g, v, c_a, c_b, 32e-15, 32e-15, 1.2)
    large = top_plate_step(g, v, c_a, c_b, 96e-15, 96e-15, 1.2)
    assert small / large == pytest.approx(2.0, rel=0.02)
