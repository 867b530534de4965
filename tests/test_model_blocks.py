"""Known answers of the model's block-run helpers."""
import shutil
import subprocess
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


def test_header_keeps_the_options_beside_the_seed():
    header = blocks.corner_header(HEADER.replace(".option seed=1", ".option seed=1 rshunt=1e14 pivtol=1e-20"), seed=15)
    assert ".option seed=15 rshunt=1e14 pivtol=1e-20\n" in header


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


PHASES = dict(rst=1, cl1=20, cl3=60, swap=80, read=187, strobe=190)


def test_drift_deck_exchanges_the_groups_in_its_second_run():
    g, v = puf.challenge_masks(0x3, 0xC, 64)
    text = blocks.drift_deck(g, v, PHASES)
    assert "VDNG d_n_g_w 0 pwl(" in text and "VDNV d_n_v_w 0 pwl(" in text
    assert "VDNG d_n_g 0" not in text and "VDNV d_n_v 0" not in text
    assert "Bdng d_n_g 0 V = v(d_n_g_w) + v(sel) * (v(d_n_v_w) - v(d_n_g_w))" in text
    assert "Bdnv d_n_v 0 V = v(d_n_v_w) + v(sel) * (v(d_n_g_w) - v(d_n_v_w))" in text
    assert "Vsel sel 0 0" in text and "alter vsel dc = 1" in text
    assert text.index('echo "window_x_mv') < text.index('echo "window_swapped_mv')


def test_drift_deck_refuses_a_twin_in_both_groups():
    g, v = puf.challenge_masks(0x3, 0x6, 64)
    with pytest.raises(blocks.SimulationError):
        blocks.drift_deck(g, v, PHASES)


def test_offset_deck_sets_the_known_input_by_a_source():
    text = blocks.offset_deck(0.01)
    assert "Vamp amp 0 0" in text and "Binj inj_s 0 V = v(amp) * v(swap) / {vdd}" in text
    assert blocks.INJECTION not in text
    assert "alter vamp dc = 0.01" in text and "alterparam" not in text and "reset" not in text
    assert "if 0 = 1" in text and "if 1 = 1" not in text
    assert "if 1 = 1" in blocks.offset_deck(0.01, to_strobe=True)


def test_offset_deck_without_the_bench_injection_fails(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    bench = (blocks.ROOT / "bench" / "offset.sp").read_text()
    (tmp_path / "bench" / "offset.sp").write_text(bench.replace(blocks.INJECTION, "Binj inj_s 0 V = 0"))
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(blocks.SimulationError):
        blocks.offset_deck(0.01)


# CONTROL SECTIONS OF THE MODEL'S DECKS, ON SOURCES OF KNOWN WAVEFORMS

def control_run(tmp_path, name, text, lines):
    """Run the control section of a model deck on the given circuit lines; return ngspice's output."""
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join([f"known waveforms for the model's {name} control"] + lines + [control, ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(text, name):
    values = blocks.read_figures(text).get(name)
    return values[-1] if values else None


def edge(name, node, at, rising):
    low, high = (0, 1.2) if rising else (1.2, 0)
    return [f"V{name} {node} 0 pwl(0 {low} {at}n {low} {at + 0.1}n {high})", f"R{name} {node} 0 1meg"]


def offset_lines(offset_mv, g5_at=180):
    """Plates step by 0.5 mV plus the known input at SWAP; the latch input is 100 (TA - TB - 1 mV - offset).

    The latch input jumps by 0.3 V 1 ns after G5 reaches 0.35 VDD, so only a reading at G5's
    crossing gives the offset.
    """
    lines = [".csparam vdd=1.2", ".csparam tstop=320e-9", "Vamp amp 0 0", "Ramp amp 0 1meg"]
    lines += edge("clk", "clk", 20, True) + edge("rst", "rst", 21, False) + edge("cl1", "cl1", 37, False)
    lines += edge("cl3", "cl3", 72, False) + edge("swap", "swap", 90, True)
    lines += edge("g5", "xphase.g5", g5_at, True) + edge("strobe", "strobe", g5_at + 2.8, True)
    lines += ["Bta ta 0 V = 0.601 + (0.0005 + v(amp)) * (v(swap) > 0.6)", "Vtb tb 0 0.6", "Rtb tb 0 1meg",
              f"Bd3 d3 0 V = 100 * (v(ta) - v(tb) - 0.001 - {offset_mv * 1e-3}) + 0.3 * (time > {g5_at + 1.4}n)",
              "Bo3p xcomp.o3p 0 V = 0.6 + v(d3) / 2", "Bo3n xcomp.o3n 0 V = 0.6 - v(d3) / 2"]
    return lines


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("offset_mv", [0.3, -0.45])
@pytest.mark.parametrize("to_strobe", [False, True])
def test_offset_control_reads_at_the_fine_window(tmp_path, offset_mv, to_strobe):
    text = control_run(tmp_path, "offset", blocks.offset_deck(0.01, to_strobe), offset_lines(offset_mv))
    assert figure(text, "chain_offset_mv") == pytest.approx(offset_mv, abs=1e-4)
    assert figure(text, "chain_gain") == pytest.approx(100, rel=1e-4)
    # G5 crosses 0.42 V 0.035 ns into its edge and the clock crosses 0.6 V 0.05 ns into its own
    assert figure(text, "phase_read_ns") == pytest.approx(159.985, abs=0.002)
    assert figure(text, "phase_swap_ns") == pytest.approx(70, abs=0.01)
    assert figure(text, "phase_cl3_ns") == pytest.approx(52, abs=0.01)
    if to_strobe:
        assert figure(text, "phase_strobe_ns") == pytest.approx(162.8, abs=0.01)
    else:
        assert figure(text, "phase_strobe_ns") is None


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_offset_control_fails_when_g5_never_rises(tmp_path):
    text = control_run(tmp_path, "offset", blocks.offset_deck(0.01), offset_lines(0.3, g5_at=400))
    assert figure(text, "chain_offset_mv") is None
    assert "a measurement failed" in text


def drift_lines(stop_ns=200):
    """TA moves by 1 mV and TB by 0.25 mV in the window; with the groups exchanged TA moves by -0.6 mV."""
    lines = [".csparam cl3_at=100e-9", ".csparam strobe_at=180e-9", f".csparam stop={stop_ns}e-9",
             "Vsel sel 0 0", "Rsel sel 0 1meg"]
    lines += ["Bta ta 0 V = 0.6 + (0.001 - 0.0016 * v(sel)) * (time - 50n) / 200n",
              "Btb tb 0 V = 0.6 + 0.00025 * (time - 50n) / 200n"]
    return lines


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_drift_control_reads_both_orders(tmp_path):
    g, v = puf.challenge_masks(0x3, 0xC, 64)
    text = control_run(tmp_path, "drift", blocks.drift_deck(g, v, PHASES), drift_lines())
    # 80 ns of the 200 ns ramps: (1 - 0.25) * 0.4 and (-0.6 - 0.25) * 0.4 mV
    assert figure(text, "window_x_mv") == pytest.approx(0.3, abs=1e-5)
    assert figure(text, "window_swapped_mv") == pytest.approx(-0.34, abs=1e-5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_drift_control_fails_when_the_strobe_is_outside_the_run(tmp_path):
    g, v = puf.challenge_masks(0x3, 0xC, 64)
    text = control_run(tmp_path, "drift", blocks.drift_deck(g, v, PHASES), drift_lines(stop_ns=150))
    assert figure(text, "window_x_mv") is None and figure(text, "window_swapped_mv") is None
    assert "a plate measurement failed" in text


def latch_lines(trip_mv):
    return ["Vp inp 0 0.6", "Vn inn 0 0.6",
            f"Blp lp 0 V = 1.2 * (time > 1n) * ((v(inp) - v(inn)) > {trip_mv * 1e-3})",
            f"Bln ln 0 V = 1.2 * (time > 1n) * ((v(inp) - v(inn)) <= {trip_mv * 1e-3})"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("trip_mv", [3.3, -7.1])
def test_latch_search_finds_the_trip_point(tmp_path, trip_mv):
    text = control_run(tmp_path, "latch", blocks.LATCH_DECK, latch_lines(trip_mv))
    # ten halvings of the 100 mV bracket
    assert figure(text, "latch_trip_mv") == pytest.approx(trip_mv, abs=100 / 2 ** 10)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_latch_search_fails_outside_the_bracket(tmp_path):
    text = control_run(tmp_path, "latch", blocks.LATCH_DECK, latch_lines(60))
    assert figure(text, "latch_trip_mv") is None
    assert "does not bracket" in text


# DRAWN UNIT AND ITS SHARE OF THE SIGNAL

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_drawn_unit_control_takes_out_the_top_plate_load(tmp_path):
    # 2.5 fF unit, 2 fF bench capacitor and 0.45 fF of top plate to ground: a 1.2 V swing moves the
    # plate by 1.2 * 2.5 / 4.95, and the held 0.2 V step by 0.2 * 2 / 4.95
    load = 2.5 + 2 + 0.45
    lines = [".param vdd=1.2", ".csparam vdd=1.2",
             f"Vcalt calt 0 pwl(0 0.6 20n 0.6 20.5n {0.6 + 1.2 * 2.5 / load} 100n {0.6 + 1.2 * 2.5 / load}"
             f" 100.5n {0.6 + 1.2 * 2.5 / load + 0.2 * 2 / load})"]
    text = control_run(tmp_path, "drawn", blocks.drawn_unit_deck(), lines)
    assert figure(text, "drawn_unit_ff") == pytest.approx(2.5, rel=1e-3)


def test_only_the_mim_mismatches_and_r_counts_drawn_units():
    mim = puf.Condition(vdd=1.2, unit=2e-15, unit_sigma=0.01, unit_drawn=2e-15, ratio_a=4, ratio_b=4, noise_mv=0.1)
    drawn = puf.Condition(vdd=1.2, unit=2e-15, unit_sigma=0.01, unit_drawn=2.5e-15, ratio_a=4, ratio_b=4,
                          noise_mv=0.1)
    deviations = np.random.default_rng(3).standard_normal((4, 2, puf.TWINS))
    challenges = puf.draw_challenges(5, 7)
    # the same charge difference over a load that grows with the drawn unit (the load's own mismatch
    # moves it by well under a percent)
    assert puf.steps(drawn, deviations, challenges) == pytest.approx(
        puf.steps(mim, deviations, challenges) * 2 / 2.5, rel=1e-2)
