"""Known answers of the model's soft-response files and Hamming distances."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import hamming, puf  # noqa: E402


def test_counts_survive_the_file(tmp_path):
    counts = np.arange(4 * 16).reshape(4, 16) % 16
    hamming.write_counts(tmp_path / "c.txt", counts)
    assert (hamming.read_counts(tmp_path / "c.txt") == counts).all()


def test_truncated_file_fails(tmp_path):
    counts = np.full((3, 8), 15)
    path = tmp_path / "c.txt"
    hamming.write_counts(path, counts)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(hamming.ResponseFileError):
        hamming.read_counts(path)
    path.write_text("\n".join(lines[:-1] + [lines[-1][:-1]]) + "\n")
    with pytest.raises(hamming.ResponseFileError):
        hamming.read_counts(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "c.txt"
    hamming.write_counts(path, np.zeros((2, 8), dtype=int))
    path.write_text(path.read_text().replace("00000000\n", "0000g000\n", 1))
    with pytest.raises(hamming.ResponseFileError):
        hamming.read_counts(path)
    path.write_text("some other file\n")
    with pytest.raises(hamming.ResponseFileError):
        hamming.read_counts(path)


def test_counts_out_of_range_are_refused(tmp_path):
    with pytest.raises(ValueError):
        hamming.write_counts(tmp_path / "c.txt", np.array([[16, 0]]))


def test_bit_and_stable_thresholds():
    counts = np.array([[0, 1, 2, 7, 8, 13, 14, 15]])
    assert hamming.response_bits(counts).tolist() == [[False] * 4 + [True] * 4]
    assert hamming.stable_bits(counts).tolist() == [[True, True, False, False, False, False, True, True]]


def test_inter_distance_of_two_dies_in_both_orders():
    # 2 of 8 bits differ
    first = np.array([15, 15, 0, 0, 15, 0, 15, 0])
    second = np.array([15, 0, 0, 15, 15, 0, 15, 0])
    assert hamming.inter_hd_pct(np.array([first, second])) == pytest.approx(25.0)
    assert hamming.inter_hd_pct(np.array([second, first])) == pytest.approx(25.0)


def test_inter_distance_over_three_dies():
    # pairs differ in 1, 2 and 3 of 4 bits
    dies = np.array([[0, 0, 0, 0], [15, 0, 0, 0], [0, 15, 15, 15]])
    assert hamming.inter_hd_pct(dies) == pytest.approx(100 * (1 + 3 + 4) / (3 * 4))


def test_intra_distance_counts_only_stable_bits():
    # enrolment: 4 stable bits (0, 1, 14, 15) and 2 unstable ones; one stable bit flips
    enrolled = np.array([[0, 1, 14, 15, 7, 8]])
    authenticated = np.array([[0, 9, 14, 15, 8, 7]])
    assert hamming.intra_hd_pct(enrolled, authenticated) == pytest.approx(25.0)


def test_intra_distance_in_both_orders():
    # The distance is taken over the first argument's stable bits, so the order counts. Each die
    # flips one of its four stable bits, and in the other order the flipped bits are the unstable ones.
    enrolled = np.array([[0, 15, 15, 15], [0, 0, 0, 0]])
    authenticated = np.array([[0, 15, 15, 6], [8, 0, 0, 0]])
    assert hamming.intra_hd_pct(enrolled, authenticated) == pytest.approx(25.0)
    assert hamming.intra_hd_pct(authenticated, enrolled) == pytest.approx(0.0)
    authenticated = np.array([[0, 15, 15, 0], [15, 15, 0, 0]])
    assert hamming.intra_hd_pct(enrolled, authenticated) == pytest.approx((25.0 + 50.0) / 2)
    assert hamming.intra_hd_pct(authenticated, enrolled) == pytest.approx((25.0 + 50.0) / 2)


def test_intra_distance_refuses_unequal_shapes():
    with pytest.raises(ValueError):
        hamming.intra_hd_pct(np.zeros((2, 4), dtype=int), np.zeros((2, 5), dtype=int))


def test_stable_share():
    assert hamming.stable_pct(np.array([[0, 15, 7, 8]])) == pytest.approx(50.0)


def test_challenges_are_valid():
    for g_word, v_word in puf.draw_challenges(20, 1):
        g, v = puf.challenge_masks(g_word, v_word, 64)
        assert g.sum() == 8 and v.sum() == 8 and not (g & v).any()
    assert not puf.valid_challenge(0xFF, 0x1FE)
    assert not puf.valid_challenge(0x7F, 0xFF00)


def test_counts_follow_the_sign_of_step_and_offset():
    rng = np.random.default_rng(1)
    step = np.array([[1.0, -1.0, 0.2]])
    offset = np.array([0.5])
    drift = np.zeros((1, 3))
    counts = puf.counts(step, offset, drift, 1e-6, rng)
    assert counts.tolist() == [[15, 0, 0]]
    counts = puf.counts(step, -offset, drift, 1e-6, rng)
    assert counts.tolist() == [[15, 0, 15]]
    counts = puf.counts(step, np.array([0.0]), np.array([[0.0, 2.0, 0.0]]), 1e-6, rng)
    assert counts.tolist() == [[15, 15, 15]]


def test_noise_at_the_threshold_gives_half_the_ones():
    rng = np.random.default_rng(2)
    counts = puf.counts(np.zeros((1, 4000)), np.array([0.0]), np.zeros((1, 4000)), 0.3, rng)
    assert counts.mean() == pytest.approx(7.5, abs=0.15)
