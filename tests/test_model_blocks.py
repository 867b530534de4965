"""Known answers of the model's block-run helpers."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, puf  # noqa: E402
from model.run import sigma_interval  # noqa: E402

HEADER = """* ff_hot_low
.lib /kit/cornerMOSlv.lib mos_ff
.lib /kit/cornerCAP.lib cap_bcs
.lib /kit/cornerDIO.lib dio_ff
.option seed=1
.temp 105
.param vdd=1.08"""


def test_header_takes_mismatch_seed_and_conditions():
    header = blocks.corner_header(HEADER, seed=7, vdd=1.2, temp=27, mismatch=True)
    assert ".lib /kit/cornerMOSlv.lib mos_ff_mismatch" in header
    assert ".lib /kit/cornerCAP.lib cap_bcs_mismatch" in header
    assert ".lib /kit/cornerDIO.lib dio_ff\n" in header
    assert ".option seed=7" in header and ".temp 27" in header and ".param vdd=1.2" in header
    plain = blocks.corner_header(HEADER)
    assert plain == HEADER


def test_header_without_a_seed_fails():
    with pytest.raises(blocks.SimulationError):
        blocks.corner_header(HEADER.replace(".option seed=1\n", ""), seed=3, mismatch=True)


def test_figures_are_read_by_name():
    figures = blocks.read_figures("unit_ff = 2.1\nnoise\nunit_ff = 2.3\ngain = 5e1\nbad = x1\n")
    assert figures == {"unit_ff": [2.1, 2.3], "gain": [50.0]}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missing_figure_fails(tmp_path):
    deck = 'missing figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho "found = 1"\n.endc\n.end\n'
    assert blocks.simulate(tmp_path, "ok", deck, ["found"])["found"] == [1.0]
    with pytest.raises(blocks.SimulationError):
        blocks.simulate(tmp_path, "short", deck, ["found", "absent"])


def test_unit_statistics():
    mean, sigma = blocks.unit_statistics([1.9, 2.0, 2.1])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(0.05)


def test_sigma_interval_brackets_the_estimate():
    low, high = sigma_interval(1.0, 20)
    # chi-square quantiles of 19 degrees of freedom: 8.907 and 32.852
    assert low == pytest.approx(np.sqrt(19 / 32.852), rel=0.01)
    assert high == pytest.approx(np.sqrt(19 / 8.907), rel=0.01)


def test_pairs_keep_their_correlation():
    rng = np.random.default_rng(3)
    first = rng.standard_normal(40)
    pairs = np.column_stack([first, first + 0.1 * rng.standard_normal(40)])
    drawn = puf.draw_pairs(pairs, 20000, np.random.default_rng(4))
    assert np.corrcoef(drawn.T)[0, 1] == pytest.approx(np.corrcoef(pairs.T)[0, 1], abs=0.01)
    assert drawn[:, 1].std() == pytest.approx(pairs[:, 1].std(ddof=1), rel=0.03)


def test_drive_follows_the_challenge():
    g, v = puf.challenge_masks(0x3, 0xC, 64)
    lines = blocks.array_drive(g, v, dict(rst=1, cl1=20, cl3=60, swap=80, strobe=190), 193)
    assert "Rd_n0 d_n_g d_n0 1k" in lines and "Rd_n2 d_n_v d_n2 1k" in lines
    assert "Rd_n4 on d_n4 1k" in lines and "Ren4 en_off en4 1k" in lines
    assert "Ren0 on en0 1k" in lines and "Ren_n3 off en_n3 1k" in lines
    # every line has its own resistor straight from its group's source
    assert not any(line.startswith(("RENOFF", "RENNOFF", "RDNG", "RDNV")) for line in lines)
    assert any(line.startswith("VDNG d_n_g 0 pwl(") for line in lines)


def test_long_a_card_is_refused():
    body = "a1 " + " ".join(f"n{i}" for i in range(260)) + " gate"
    with pytest.raises(blocks.SimulationError):
        blocks.deck("title", "", "cells.spice", body)
    assert "a1 n0 n1 gate" in blocks.deck("title", "", "cells.spice", "a1 n0 n1 gate")
