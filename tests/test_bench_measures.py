"""Measurements in the benches' control sections, on sources of known waveforms."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from waveforms import figure, pulses, run, steps

ROOT = Path(__file__).resolve().parent.parent


# SYSDV AND SYSDV_ARRAY

def plate_steps(period, at, back, moves, rest=0.6):
    """A plate that moves by moves[k] at offset at in period k and returns to rest at offset back."""
    changes = []
    for k, move in enumerate(moves):
        changes += [(k * period + at, rest + move), (k * period + back, rest)]
    return steps(rest, changes)


def sysdv_run(tmp_path, bench, steps_a, steps_b, stop=480e-9):
    csparams = {"vdd": 1.2, "challenges": 2, "period": 160e-9, "before": 48e-9, "after": 145e-9, "stop": stop}
    # C_u = C_b = 2 fF and 1 fF from the top plate to ground against the 2 fF bench capacitor: unit step
    # 2/5 VDD, held-plate step 0.2 * 2/5 V, series step 0.2 * 2/4 V
    calt = steps(0.6, [(30e-9, 0.6 + 1.2 * 2 / 5), (80e-9, 0.6), (110e-9, 0.6 + 0.2 * 2 / 5),
                       (190e-9, 0.6 + 0.2 * 2 / 5 + 0.2 * 2 / 4)])
    voltages = {"ta": plate_steps(160e-9, 100e-9, 155e-9, steps_a), "tb": plate_steps(160e-9, 100e-9, 155e-9, steps_b), "calt": calt}
    return run(tmp_path, bench, csparams, voltages)


@pytest.mark.parametrize("bench", ["sysdv.sp", "sysdv_array.sp"])
@pytest.mark.parametrize("larger", [0, 1])
def test_sysdv_worst_step_and_ratio(tmp_path, bench, larger):
    # differential steps of 0.8 and -1.2 mV in either order, then a G step of 150 mV (r = 3)
    pairs = [(1.0e-3, 0.2e-3), (-0.5e-3, 0.7e-3)]
    if larger == 0:
        pairs.reverse()
    steps_a = [pairs[0][0], pairs[1][0], 0.15]
    steps_b = [pairs[0][1], pairs[1][1], 0.12]
    text = sysdv_run(tmp_path, bench, steps_a, steps_b)
    assert figure(text, "dv_max_mv") == pytest.approx(1.2, rel=1e-6)
    assert figure(text, "g_step_mv") == pytest.approx(150, rel=1e-6)
    if bench == "sysdv.sp":
        assert figure(text, "r_ratio") == pytest.approx(3, rel=1e-6)
        assert figure(text, "cu_ff") == pytest.approx(2, rel=1e-6)
        assert figure(text, "cb_ff") == pytest.approx(2, rel=1e-5)
        assert figure(text, "ctop_ff") == pytest.approx(1, rel=1e-5)
    else:
        assert figure(text, "g_step_b_mv") == pytest.approx(120, rel=1e-6)


@pytest.mark.parametrize("bench", ["sysdv.sp", "sysdv_array.sp"])
def test_sysdv_fails_when_a_window_is_outside_the_run(tmp_path, bench):
    # the last period's step is read at 465 ns
    text = sysdv_run(tmp_path, bench, [1e-3, 0, 0.15], [0, 0, 0.15], stop=400e-9)
    assert figure(text, "dv_max_mv") is None
    assert "measurements failed" in text


# BACKTOBACK AND DRIFT

def evaluation_run(tmp_path, bench, steps_a, steps_b, stop=None, challenges=None):
    """steps_a[c][k] is the TA step of evaluation k of challenge c, from the release of CL3 to the strobe."""
    samples = len(steps_a[0])
    period, first_edge, challenge_period = 1000e-9, 2500e-9, (samples + 1) * 1000e-9
    csparams = {"challenges": challenges or len(steps_a), "samples": samples, "period": period,
                "first_edge": first_edge, "challenge_period": challenge_period, "cl3_at": 60e-9,
                "strobe_at": 180e-9, "stop": stop or first_edge + len(steps_a) * challenge_period}
    voltages = {}
    for node, table in (("ta", steps_a), ("tb", steps_b)):
        changes = []
        for c, row in enumerate(table):
            for k, move in enumerate(row):
                edge = first_edge + c * challenge_period + k * period
                changes += [(edge + 100e-9, 0.6 + move * 1e-3), (edge + 500e-9, 0.6)]
        voltages[node] = steps(0.6, changes)
    return run(tmp_path, bench, csparams, voltages)


@pytest.mark.parametrize("order", [0, 1])
def test_backtoback_repeat_error(tmp_path, order):
    first_a, first_b = [1.0, 2.0], [0.5, -1.0]
    again_a, again_b = [1.05, 2.0], [0.5, -1.2]          # changes of 0.05 and 0.2 mV
    if order:
        first_a, first_b, again_a, again_b = first_a[::-1], first_b[::-1], again_a[::-1], again_b[::-1]
    text = evaluation_run(tmp_path, "backtoback.sp", [first_a, [3, -3], again_a], [first_b, [0.1, 0.2], again_b])
    assert figure(text, "repeat_err_mv") == pytest.approx(0.2, rel=1e-6)
    assert figure(text, "step_first_mv") == pytest.approx(first_a[0] - first_b[0], rel=1e-6)
    assert figure(text, "step_between_mv") == pytest.approx(2.9, rel=1e-6)


@pytest.mark.parametrize("damage", ["stop", "challenges"])
def test_backtoback_fails_on_missing_input(tmp_path, damage):
    table = [[1.0, 2.0], [3, -3], [1.0, 2.0]]
    if damage == "stop":
        text = evaluation_run(tmp_path, "backtoback.sp", table, table, stop=9000e-9)
    else:
        text = evaluation_run(tmp_path, "backtoback.sp", table[:2], table[:2])
    assert figure(text, "repeat_err_mv") is None


@pytest.mark.parametrize("order", [0, 1])
def test_drift_splits_scale_and_additive_parts(tmp_path, order):
    x_a, x_b = [2.0, 2.2], [0.5, 0.4]          # x = 1.5, 1.8 mV
    y_a, y_b = [-1.0, -1.3], [0.4, 0.3]        # y = -1.4, -1.6 mV
    if order:
        x_a, x_b, y_a, y_b = x_a[::-1], x_b[::-1], y_a[::-1], y_b[::-1]
    text = evaluation_run(tmp_path, "drift.sp", [x_a, y_a], [x_b, y_b])
    first, last = (0, 1) if order == 0 else (1, 0)
    add = [0.05, 0.1]
    scale = [1.45, 1.7]
    common = [0.475, 0.4]
    assert figure(text, "step_first_mv") == pytest.approx([1.5, 1.8][first], rel=1e-6)
    assert figure(text, "step_last_mv") == pytest.approx([1.5, 1.8][last], rel=1e-6)
    assert figure(text, "add_first_mv") == pytest.approx(add[first], rel=1e-6)
    assert figure(text, "add_last_mv") == pytest.approx(add[last], rel=1e-6)
    assert figure(text, "add_worst_mv") == pytest.approx(0.1, rel=1e-6)
    assert figure(text, "add_change_mv") == pytest.approx(add[last] - add[first], rel=1e-6)
    assert figure(text, "scale_first_mv") == pytest.approx(scale[first], rel=1e-6)
    assert figure(text, "scale_last_mv") == pytest.approx(scale[last], rel=1e-6)
    assert figure(text, "common_first_mv") == pytest.approx(common[first], rel=1e-6)
    assert figure(text, "common_last_mv") == pytest.approx(common[last], rel=1e-6)


def test_drift_worst_keeps_its_sign(tmp_path):
    text = evaluation_run(tmp_path, "drift.sp", [[1.0, 1.0], [-1.0, -1.4]], [[0, 0], [0, 0]])
    assert figure(text, "add_worst_mv") == pytest.approx(-0.2, rel=1e-6)


def test_drift_fails_on_a_window_outside_the_run(tmp_path):
    text = evaluation_run(tmp_path, "drift.sp", [[1, 1], [1, 1]], [[0, 0], [0, 0]], stop=6500e-9)
    assert figure(text, "add_worst_mv") is None
    assert "measurements failed" in text


# FUNCTION

PATTERN = [1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 0, 1, 0, 1, 1]      # positive known inputs, as in the deck


def count_bits(count):
    return [count >> bit & 1 for bit in range(4)]


def function_run(tmp_path, steps_mv, decisions, count=None, bit=None, stable=None, swaps=15, done=17.0e-6,
                 pattern=PATTERN):
    """Evaluation n has its clock edge at 2.5 + n us, SWAP 78 ns and STROBE 180 ns after it, and the
    sign of its known input set 250 ns before the edge."""
    ones = sum(decisions)
    count = ones if count is None else count
    bit = int(ones >= 8) if bit is None else bit
    stable = int(ones <= 1 or ones >= 14) if stable is None else stable
    swap, strobe, plate, dec, sign = [], [], [], [], []
    for n, (step, one, positive) in enumerate(zip(steps_mv, decisions, pattern)):
        edge = 2.5e-6 + n * 1e-6
        if n < swaps:
            swap += [(edge + 78e-9, 1.2), (edge + 500e-9, 0)]
        strobe += [(edge + 180e-9, 1.2), (edge + 500e-9, 0)]
        plate += [(edge + 100e-9, 0.6 + step * 1e-3), (edge + 600e-9, 0.6)]
        dec += [(edge + 190e-9, 1.2 * one)]
        sign += [(edge - 250e-9, 1 if positive else -1)]
    voltages = {"ta": steps(0.6, plate), "tb": steps(0.6, []), "swap": steps(0, swap), "sign": steps(1, sign),
                "xmacro.strobe": steps(0, strobe), "dec": steps(0, dec), "done": steps(0, [(done, 1.2), (done + 0.1e-6, 0)])}
    for index, level in enumerate(count_bits(count)):
        voltages[f"count{index}"] = steps(0, [(done - 50e-9, 1.2 * level)])
    voltages["bit"] = steps(0, [(done - 50e-9, 1.2 * bit)])
    voltages["stable"] = steps(0, [(done - 50e-9, 1.2 * stable)])
    return run(tmp_path, "function.sp", {"vdd": 1.2}, voltages)


def enrolment(array_mv=2.8, inject_mv=7.0):
    """Steps of the known input of either sign plus the array's own step, and the decisions they give."""
    steps_mv = [array_mv + (inject_mv if positive else -inject_mv) for positive in PATTERN]
    return steps_mv, [int(step > 0) for step in steps_mv]


@pytest.mark.parametrize("array_mv", [2.8, -2.9])
def test_function_counts_a_clean_enrolment(tmp_path, array_mv):
    steps_mv, decisions = enrolment(array_mv)
    text = function_run(tmp_path, steps_mv, decisions)
    assert figure(text, "errors") == 0
    assert figure(text, "judged") == 15
    assert figure(text, "ones") == 10
    assert figure(text, "count") == 10
    assert figure(text, "bit") == 1
    assert figure(text, "stable") == 0
    assert figure(text, "swap_delay_ns") == pytest.approx(78, abs=0.1)
    assert figure(text, "strobe_delay_ns") == pytest.approx(102, abs=0.1)
    assert figure(text, "array_step_mv") == pytest.approx(array_mv, rel=1e-6)
    assert figure(text, "inject_step_mv") == pytest.approx(7.0, rel=1e-6)
    assert figure(text, "step_least_mv") == pytest.approx(7.0 - abs(array_mv), rel=1e-6)


@pytest.mark.parametrize("evaluation", [1, 3])
def test_function_judges_decisions_of_either_sign(tmp_path, evaluation):
    # evaluation 1 has a positive known input and evaluation 3 a negative one; COUNT stays right
    steps_mv, decisions = enrolment()
    decisions[evaluation - 1] = 1 - decisions[evaluation - 1]
    text = function_run(tmp_path, steps_mv, decisions, count=10, bit=1, stable=0)
    assert figure(text, "judged") == 15
    assert figure(text, "errors") == 1


@pytest.mark.parametrize("wrong", ["count", "bit", "stable"])
def test_function_counts_wrong_results(tmp_path, wrong):
    steps_mv, decisions = enrolment()
    given = {"count": {"count": 9}, "bit": {"bit": 0}, "stable": {"stable": 1}}[wrong]
    text = function_run(tmp_path, steps_mv, decisions, **given)
    assert figure(text, "judged") == 15
    assert figure(text, "errors") == 1


def test_function_counts_against_the_pattern(tmp_path):
    # an array step that outweighs the known input turns evaluation 3 positive; the decision follows
    # the plates, so it is right, while the step is not judged and COUNT is one too many
    steps_mv, decisions = enrolment()
    steps_mv[2], decisions[2] = 1.5, 1
    text = function_run(tmp_path, steps_mv, decisions)
    assert figure(text, "judged") == 14
    assert figure(text, "errors") == 2


def test_function_fails_a_step_under_1_mv(tmp_path):
    steps_mv, decisions = enrolment()
    steps_mv[5] = 0.5
    text = function_run(tmp_path, steps_mv, decisions)
    assert figure(text, "judged") == 14
    assert figure(text, "errors") == 1


def test_function_fails_a_stuck_comparator(tmp_path):
    steps_mv, _ = enrolment()
    text = function_run(tmp_path, steps_mv, [1] * 15)
    assert figure(text, "errors") >= 5


def test_function_needs_the_known_input_pattern(tmp_path):
    # a sign source stuck positive, with plates and decisions that follow it
    steps_mv = [9.8] * 15
    text = function_run(tmp_path, steps_mv, [1] * 15, pattern=[1] * 15)
    assert figure(text, "judged") == 10
    assert figure(text, "errors") >= 5


@pytest.mark.parametrize("missing", ["swap", "done"])
def test_function_counts_missing_evaluations(tmp_path, missing):
    steps_mv, decisions = enrolment()
    if missing == "swap":
        text = function_run(tmp_path, steps_mv, decisions, swaps=14)
    else:
        text = function_run(tmp_path, steps_mv, decisions, done=16.0e-6)
    assert figure(text, "errors") >= 1


# WAKE

def wake_run(tmp_path, wrong, strobes=5):
    """wrong[w] lists the evaluations (1 to 5) of wake-up w whose decision differs from the input's sign."""
    pd = steps(1.2, [(1.5e-6, 0), (7.0e-6, 1.2), (9.5e-6, 0)])
    strobe, sign, dec = [], [], []
    for w in range(2):
        release = 2.5e-6 + 8e-6 * w
        for n in range(1, 6):
            edge = release + (n - 1) * 1e-6
            positive = n % 2
            sign += [(edge + 50e-9, 0.1 if positive else -0.1)]
            if n <= strobes:
                strobe += [(edge + 180e-9, 1.2), (edge + 400e-9, 0)]
            one = positive != (n in wrong[w])
            dec += [(edge + 190e-9, 1.2 * one)]
    voltages = {"pd": pd, "xmacro.strobe": steps(0, strobe), "sign": steps(0, sign), "dec": steps(0, dec)}
    return run(tmp_path, "wake.sp", {"vdd": 1.2}, voltages)


@pytest.mark.parametrize("slow", [0, 1])
def test_wake_takes_the_slower_wake_up(tmp_path, slow):
    # the slow wake-up is good from its second strobe, 3.68 us after its edge at 2.5 us less 1.5 us
    wrong = [[], []]
    wrong[slow] = [1]
    text = wake_run(tmp_path, wrong)
    pd_fall = [1.5e-6, 9.5e-6][slow]
    good = 2.5e-6 + 8e-6 * slow + 1e-6 + 180e-9
    assert figure(text, "wake_us") == pytest.approx((good - pd_fall) * 1e6, abs=2e-3)


def test_wake_needs_every_later_decision_right(tmp_path):
    # a wrong fourth decision moves the end of the wake-up to the fifth strobe
    text = wake_run(tmp_path, [[1, 4], []])
    assert figure(text, "wake_us") == pytest.approx(6.68 - 1.5, abs=2e-3)


@pytest.mark.parametrize("damage", ["last_wrong", "no_strobe"])
def test_wake_fails_without_a_good_last_decision(tmp_path, damage):
    text = wake_run(tmp_path, [[5], []]) if damage == "last_wrong" else wake_run(tmp_path, [[], []], strobes=4)
    assert figure(text, "wake_us") == pytest.approx(1e6)


# POWER AND PDCUR

def power_run(tmp_path, strobes=5, spike=-1e-3):
    times = [3.2e-6 + k * 1e-6 for k in range(strobes)]
    strobe = steps(0, [change for time in times for change in ((time, 1.2), (time + 300e-9, 0))])
    currents = {"VDDA": pulses(-20e-6, times, spike), "VCM": steps(-1e-6, [])}
    return run(tmp_path, "power.sp", {"vdd": 1.2, "vcm": 0.6}, {"xmacro.strobe": strobe}, currents)


def test_power_averages_the_strobe_spikes(tmp_path):
    # 20 uA steady and 0.9 pC at each of five strobes in 5 us, 1 uA from VCM
    text = power_run(tmp_path)
    assert figure(text, "evaluations") == 5
    assert figure(text, "supply_ua") == pytest.approx(20.9, rel=1e-3)
    assert figure(text, "power_uw") == pytest.approx(20.9 * 1.2 + 0.6, rel=1e-3)


def test_power_needs_five_strobes(tmp_path):
    text = power_run(tmp_path, strobes=4)
    assert figure(text, "power_uw") is None


def pdcur_run(tmp_path, peak_a, peak_b, en0=1.2):
    currents = {"VDDA": steps(-50e-9, [(2.5e-6, -60e-9)])}
    voltages = {"en0": steps(1.2, [(2.7e-6, en0)]), "d_n0": steps(1.2, []), "en_n0": steps(0, []),
                "ta": steps(0, [(peak_a, 5e-3), (peak_a + 10e-9, 1e-3)]),
                "tb": steps(0, [(peak_b, 3e-3), (peak_b + 10e-9, 1e-3)])}
    return run(tmp_path, "pdcur.sp", {"vdd": 1.2}, voltages, currents)


@pytest.mark.parametrize("peaks", [(2.2e-6, 2.8e-6), (2.8e-6, 2.2e-6)])
def test_pdcur_reads_current_and_plates(tmp_path, peaks):
    # ngspice's avg is not trapezoidal across a sparse step (here 0.13 % high), hence the tolerance
    text = pdcur_run(tmp_path, *peaks)
    assert figure(text, "ipd_ua") == pytest.approx(0.055, rel=3e-3)
    assert figure(text, "plate_a_mv") == pytest.approx(5, rel=1e-6)
    assert figure(text, "plate_b_mv") == pytest.approx(3, rel=1e-6)


def test_pdcur_needs_the_plates_driven(tmp_path):
    text = pdcur_run(tmp_path, 2.2e-6, 2.8e-6, en0=0)
    assert figure(text, "ipd_ua") is None


# DRIFT TABLE

def drift_log(folder, sample, additive, first=1.0):
    lines = [f"evaluation {n} x_mv {first + n} y_mv 0 add_mv {value} scale_mv 1 common_a_mv 0 common_b_mv 0"
             for n, value in enumerate(additive, 1)]
    figures = {"step_first_mv": first, "add_first_mv": additive[0], "add_last_mv": additive[-1], "add_worst_mv": max(additive),
               "scale_first_mv": 1.5, "scale_last_mv": 1.25, "common_first_mv": 0, "common_last_mv": 0}
    lines += [f"{name} = {value}" for name, value in figures.items()]
    path = folder / "spec" / "drift" / f"ff_hot_sample_{sample}" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def drift_table(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench/drift_table.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("order", [0, 1])
def test_drift_table_sigmas(tmp_path, order):
    # evaluation 7 spreads most (0.2 and -0.2 mV), and the changes over a challenge are 0.1 and 0.3 mV
    runs = [[0.0] * 15, [0.0] * 15]
    runs[0][6], runs[1][6] = 0.2, -0.2
    runs[0][14], runs[1][14] = 0.1, 0.3
    if order:
        runs.reverse()
    for sample, additive in enumerate(runs, 1):
        drift_log(tmp_path, sample, additive)
    done = drift_table(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "samples") == 2
    assert "add_sigma_worst_mv = 0.2828 (evaluation 7)" in done.stdout
    assert figure(done.stdout, "add_sigma_first_mv") == 0
    assert figure(done.stdout, "add_sigma_last_mv") == pytest.approx(0.1414, abs=1e-4)
    assert figure(done.stdout, "add_change_sigma_mv") == pytest.approx(0.1414, abs=1e-4)
    assert figure(done.stdout, "scale_change_sigma_mv") == 0


@pytest.mark.parametrize("damage", ["one_run", "missing_figure", "missing_evaluation", "failed"])
def test_drift_table_fails_on_bad_runs(tmp_path, damage):
    first = drift_log(tmp_path, 1, [0.0] * 15)
    if damage != "one_run":
        second = drift_log(tmp_path, 2, [0.1] * 15)
        text = second.read_text()
        if damage == "missing_figure":
            text = text.replace("add_last_mv = 0.1\n", "")
        elif damage == "missing_evaluation":
            text = text.replace("evaluation 9 ", "evaluation 99 ")
        elif damage == "failed":
            text = "drift: 1 measurements failed\n" + text
        second.write_text(text)
    assert first.exists()
    done = drift_table(tmp_path)
    assert done.returncode != 0
    assert "drift_table:" in done.stderr


# BIAS

def bias_run(tmp_path, peak=25e-6, final=20e-6, ramped=20.2e-6):
    """The tail current rises at 100 ns to peak, settles to final at 300 ns, and ends at ramped after the slow ramp."""
    lines = [".param tpd=100n tstop=1.5u vstart=1.2 tramp=1n pdhigh=1.2",
             ".csparam tpd={tpd}", ".csparam tstop={tstop}",
             "Vtail1 tail 0 0",
             f"Bload 0 tail I = ({{pdhigh}} > 0.6) * pwl(time, 0, 0, 100n, 0, 200n, {peak}, 300n, {final}, 2u, {final})"
             f" + ({{pdhigh}} < 0.6) * pwl(time, 0, 0, 10u, 10u, 20u, {ramped}, 23u, {ramped})"]
    return run(tmp_path, "bias.sp", lines=lines)


def test_bias_start_and_ramp_error(tmp_path):
    text = bias_run(tmp_path)
    # leaves the 2 % band 8 ns before it settles at 300 ns
    assert figure(text, "start_ns") == pytest.approx(192, abs=1.5)
    assert figure(text, "tail_ua") == pytest.approx(20, rel=1e-4)
    assert figure(text, "ramp_err_pct") == pytest.approx(1, rel=1e-3)


def test_bias_ramp_error_either_side(tmp_path):
    assert figure(bias_run(tmp_path, ramped=19.6e-6), "ramp_err_pct") == pytest.approx(2, rel=1e-3)


def test_bias_core_that_never_starts(tmp_path):
    text = bias_run(tmp_path, peak=1e-6, final=1e-6, ramped=1e-6)
    assert figure(text, "start_ns") == pytest.approx(1400, abs=1e-6)
    assert "did not start" in text


# OFFSET

def offset_run(tmp_path, chain_mv, latch_mv, stuck=None):
    """Gains 5, 4 and 3 behind a plate step of 0.8 amp at SWAP, a chain offset of chain_mv at the plates
    and a latch that trips at latch_mv, in the chain and when driven in place."""
    trip = f"{latch_mv * 1e-3}"
    decide = f"(v(xcomp.o3p) - v(xcomp.o3n) > {trip})" if stuck is None else f"{stuck}"
    lines = [".param amp=0 vdd=1.2 tstop=320n", ".csparam first_stop={tstop}", ".csparam vdd={vdd}",
             "Vswap swap 0 pwl(0 0 100n 0 100.1n 1.2)", "Vstrobe strobe 0 pwl(0 0 200n 0 200.1n 1.2)",
             "Bta ta 0 V = 0.6 + 0.8 * {amp} * (time > 101n)", "Vtb tb 0 0.6",
             f"Bo1p xcomp.o1p 0 V = 0.6 + 2.5 * (v(ta) - v(tb) - {chain_mv * 1e-3})",
             f"Bo1n xcomp.o1n 0 V = 0.6 - 2.5 * (v(ta) - v(tb) - {chain_mv * 1e-3})",
             "Bo2p xcomp.o2p 0 V = 0.6 + 2 * (v(xcomp.o1p) - v(xcomp.o1n))",
             "Bo2n xcomp.o2n 0 V = 0.6 - 2 * (v(xcomp.o1p) - v(xcomp.o1n))",
             "Bo3p xcomp.o3p 0 V = 0.6 + 1.5 * (v(xcomp.o2p) - v(xcomp.o2n))",
             "Bo3n xcomp.o3n 0 V = 0.6 - 1.5 * (v(xcomp.o2p) - v(xcomp.o2n))",
             f"Bdec dec 0 V = 1.2 * (time > 205n) * {decide}",
             "Vforce force 0 0", "Vlatch latch 0 0", "Vlatch_cm latch_cm 0 0.6", "Vlatch_ramp latch_ramp 0 50p",
             f"Blp xcomp.lp 0 V = 1.2 * v(force) * (time > 1n) * (v(latch) > {trip})",
             f"Bln xcomp.ln 0 V = 1.2 * v(force) * (time > 1n) * (v(latch) <= {trip})"]
    return run(tmp_path, "offset.sp", lines=lines)


@pytest.mark.parametrize("chain_mv, latch_mv", [(0.1, 6.0), (-0.13, -9.0), (0.02, -3.0)])
def test_offset_adds_the_latch_trip_through_the_chain_gain(tmp_path, chain_mv, latch_mv):
    text = offset_run(tmp_path, chain_mv, latch_mv)
    # 11 halvings of the latch's 100 mV bracket, divided by the chain gain of 60
    assert figure(text, "latch_trip_mv") == pytest.approx(latch_mv, abs=100 / 2 ** 11)
    assert figure(text, "chain_offset_mv") == pytest.approx(chain_mv, abs=1e-6)
    assert figure(text, "offset_mv") == pytest.approx(chain_mv + latch_mv / 60, abs=100 / 2 ** 11 / 60)
    assert figure(text, "chain_gain") == pytest.approx(60, rel=1e-6)
    assert figure(text, "gain1") == pytest.approx(5, rel=1e-6)
    assert figure(text, "gain2") == pytest.approx(4, rel=1e-6)
    assert figure(text, "gain3") == pytest.approx(3, rel=1e-6)
    # the known input lies 0.5 mV past the trip point, away from zero
    offset = chain_mv + latch_mv / 60
    side = -1 if figure(text, "decision_zero") == 1 else 1
    assert figure(text, "decision_zero") == int(offset < 0)
    assert figure(text, "known_step_mv") == pytest.approx(offset + 0.5 * side, abs=2e-3)


@pytest.mark.parametrize("stuck", [0, 1])
def test_offset_fails_a_comparator_that_does_not_resolve(tmp_path, stuck):
    text = offset_run(tmp_path, 0.1, 6.0, stuck=stuck)
    assert figure(text, "offset_mv") is None
    assert "did not change the decision" in text


def test_offset_fails_outside_the_latch_bracket(tmp_path):
    text = offset_run(tmp_path, 0.1, 60.0)
    assert figure(text, "offset_mv") is None
    assert "does not bracket" in text


# NOISE

def noise_run(tmp_path, gain=50):
    """A 1 kOhm resistor into 1 pF, amplified by +-gain on the two outputs, and a tail drop of 0.37 V."""
    lines = [".param vdd=1.2 vcm=0.6", ".csparam vdd={vdd}", ".csparam vcm={vcm}",
             "Vdp xpre1.dp 0 {vdd - 0.37}", "Rdp xpre1.dp 0 1meg noisy=0",
             "Btemp celsius 0 V=temper", "Rtemp celsius 0 1Meg noisy=0",
             "Vin in 0 dc 0 ac 1", "Rs in x 1k", "Cx x 0 1p",
             f"Eop o3p 0 x 0 {gain}", f"Eon o3n 0 x 0 {-gain}"]
    return run(tmp_path, "noise.sp", lines=lines)


@pytest.mark.parametrize("gain", [50, 20])
def test_noise_refers_the_output_to_the_input(tmp_path, gain):
    text = noise_run(tmp_path, gain)
    kelvin = 300.15
    boltzmann = 1.380649e-23
    pole = 1 / (2 * math.pi * 1e3 * 1e-12)
    # white noise of 4kTR shaped by the RC pole, integrated from 1 kHz to 10 GHz
    band = pole * (math.atan(10e9 / pole) - math.atan(1e3 / pole))
    input_rms = math.sqrt(4 * boltzmann * kelvin * 1e3 * band)
    gain_1mhz = 2 * gain / math.hypot(1, 1e6 / pole)
    assert figure(text, "tail_ua") == pytest.approx(20, rel=1e-6)
    assert figure(text, "gain") == pytest.approx(gain_1mhz, rel=1e-4)
    assert figure(text, "output_mv") == pytest.approx(2 * gain * input_rms * 1e3, rel=0.02)
    assert figure(text, "chain_uv") == pytest.approx(math.sqrt(2) * 2 * gain * input_rms / gain_1mhz * 1e6, rel=0.02)
    storage = math.sqrt(2 * boltzmann * kelvin / 152e-15) / gain_1mhz * 1e6
    assert figure(text, "storage_uv") == pytest.approx(storage, rel=1e-4)
    assert figure(text, "reset_cancelled_uv") == pytest.approx(math.sqrt(2 * boltzmann * kelvin / 96e-15) * 1e6, rel=1e-4)
    assert figure(text, "noise_estimate_uv") == pytest.approx(math.hypot(figure(text, "chain_uv"), storage), rel=1e-6)


def test_noise_fails_without_the_input_source(tmp_path):
    assert figure(noise_run(tmp_path), "noise_estimate_uv") is not None
    deck = tmp_path / "noise.sp"
    deck.write_text(deck.read_text().replace("Vin in 0 dc 0 ac 1", "Rin in 0 1"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "Error" in done.stdout + done.stderr
    assert figure(done.stdout, "noise_estimate_uv") is None


# TGRST

def tgrst_run(tmp_path, mid_moves, top_end=0.599, pull_ns=3.0, stop=2.2e-6, with_mid=True):
    """The cell's nodes: MID at VCM with (time, offset) excursions, TOP falling linearly from 0.6 V at
    620 ns to top_end at 1.6 us, PD rising at 1.7 us and TOP crossing 5 % of VDD pull_ns later."""
    csparams = {"vdd": 1.2, "trel": 600e-9, "tend": 1.6e-6, "tpdon": 1.7e-6, "tstop": stop}
    changes = []
    for at, offset in mid_moves:
        changes += [(at, 0.6 + offset), (at + 20e-9, 0.6)]
    half_at = 1.7e-6 + 0.25e-9
    voltages = {
        "vcm": [(0.0, 0.6)],
        "pd": [(0.0, 1.2), (100e-9, 1.2), (100.5e-9, 0.0), (1.7e-6, 0.0), (1.7005e-6, 1.2)],
        # linear between 620 ns and 1.6 us, then from 0.6 V down through 0.06 V at half_at + pull_ns
        "top": [(0.0, 0.0), (620e-9, 0.6), (1.6e-6, top_end), (half_at, top_end),
                (half_at + 2 * pull_ns * 1e-9, top_end - 2 * (top_end - 0.06))],
    }
    if with_mid:
        voltages["xtg.mid"] = steps(0.0, [(100e-9, 0.6)] + changes)
    return run(tmp_path, "tgrst.sp", csparams, voltages)


@pytest.mark.parametrize("order", [0, 1])
def test_tgrst_worst_middle_node_in_the_window(tmp_path, order):
    # 1.5 mV above and 2.5 mV below VCM inside the window, in either order; the 100 mV at 300 ns
    # lies before the plate floats and must not count
    moves = [(900e-9, 1.5e-3), (1.3e-6, -2.5e-3)]
    if order:
        moves = [(900e-9, -2.5e-3), (1.3e-6, 1.5e-3)]
    text = tgrst_run(tmp_path, [(300e-9, 0.1)] + moves)
    assert figure(text, "mid_err_mv") == pytest.approx(2.5, rel=1e-6)
    assert figure(text, "droop_mv_us") == pytest.approx(1 / 0.98, rel=1e-5)
    assert figure(text, "pd_pull_ns") == pytest.approx(3.0, abs=1e-3)


def test_tgrst_droop_keeps_its_sign(tmp_path):
    text = tgrst_run(tmp_path, [], top_end=0.602, pull_ns=5.0)
    assert figure(text, "mid_err_mv") == pytest.approx(0, abs=1e-9)
    assert figure(text, "droop_mv_us") == pytest.approx(-2 / 0.98, rel=1e-5)
    assert figure(text, "pd_pull_ns") == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("damage", ["short_run", "no_mid"])
def test_tgrst_fails_on_a_short_run_or_a_missing_node(tmp_path, damage):
    if damage == "short_run":
        text = tgrst_run(tmp_path, [], stop=1.65e-6)
    else:
        text = tgrst_run(tmp_path, [], with_mid=False)
    assert figure(text, "mid_err_mv") is None
    assert figure(text, "pd_pull_ns") is None


# PHASE ORDER

def phase_waves(moves=None, strobe_late=False, held_strobe=False, no_strobe=False):
    """The cell's outputs over three evaluations and a held period: RST opens 1 ns after each rising
    edge, CL1 to CL3 20 ns apart, SWAP 80 ns and STROBE 180 ns after it. STROBE falls 1 ns after each
    falling edge, RST closes 3 ns after it and the rest 2 ns after it. moves shifts named release edges."""
    moves = moves or {}
    release = {"rst": 1e-9, "cl1": 21e-9, "cl2": 41e-9, "cl3": 61e-9, "swap": 81e-9, "strobe": 181e-9}
    back = {"rst": 3e-9, "cl1": 2e-9, "cl2": 2e-9, "cl3": 2e-9, "swap": 2e-9, "strobe": 4e-9 if strobe_late else 1e-9}
    voltages = {}
    for name in release:
        edges = []
        for evaluation in range(3):
            rise_at = 0.1e-6 + evaluation * 1e-6
            if not (name == "strobe" and no_strobe):
                edges += [(rise_at + release[name] + moves.get(name, 0), 1), (rise_at + 0.5e-6 + back[name], 0)]
        if name == "strobe" and held_strobe:
            edges += [(3.2e-6, 1), (3.3e-6, 0)]
        active_high = name in ("swap", "strobe")
        level = (lambda on: 1.2 * on) if active_high else (lambda on: 1.2 * (1 - on))
        points = steps(level(0), [(time, level(on)) for time, on in edges])
        voltages[name] = points
        if not active_high:
            voltages[name + "b"] = [(time, 1.2 - value) for time, value in points]
    return voltages


def phase_run(tmp_path, **kwargs):
    return run(tmp_path, "phase_order.sp", {"vdd": 1.2}, phase_waves(**kwargs))


def test_phase_order_times_a_clean_release(tmp_path):
    text = phase_run(tmp_path)
    assert figure(text, "order_errors") == 0
    assert figure(text, "swap_strobe_ns") == pytest.approx(100, abs=0.01)
    assert figure(text, "float_ns") == pytest.approx(180, abs=0.01)
    assert figure(text, "clamp_step_ns") == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("moves", [{"cl2": 30e-9}, {"rst": 25e-9}, {"strobe": -110e-9}])
def test_phase_order_counts_each_evaluation_out_of_order(tmp_path, moves):
    # CL2 after CL3, RST after CL1, or STROBE before SWAP, in all three evaluations
    assert figure(phase_run(tmp_path, moves=moves), "order_errors") == 3


def test_phase_order_counts_a_long_float(tmp_path):
    text = phase_run(tmp_path, moves={"strobe": 85e-9})
    assert figure(text, "float_ns") == pytest.approx(265, abs=0.01)
    assert figure(text, "order_errors") == 3


def test_phase_order_counts_a_late_strobe_fall_and_a_held_period(tmp_path):
    assert figure(phase_run(tmp_path, strobe_late=True), "order_errors") == 3
    assert figure(phase_run(tmp_path, held_strobe=True), "order_errors") == 1


def test_phase_order_counts_a_missing_strobe(tmp_path):
    # each evaluation misses its rise and its fall, and counts against SWAP and at the high level
    text = phase_run(tmp_path, no_strobe=True)
    assert figure(text, "order_errors") == 12
    assert figure(text, "swap_strobe_ns") is None


# BIAS ALONE

def bias_cell_run(tmp_path, final=20e-6):
    """The tail current rises at 100 ns to 25 uA and settles to final at 300 ns."""
    lines = [".param tpd=100n tstop=1.5u", ".csparam tpd={tpd}", ".csparam tstop={tstop}",
             "Vtail1 tail 0 0",
             f"Bload 0 tail I = pwl(time, 0, 0, 100n, 0, 200n, 25u, 300n, {final}, 2u, {final})"]
    return run(tmp_path, "bias_cell.sp", lines=lines)


def test_bias_cell_start(tmp_path):
    text = bias_cell_run(tmp_path)
    # leaves the 2 % band 8 ns before it settles at 300 ns
    assert figure(text, "start_ns") == pytest.approx(192, abs=1.5)
    assert figure(text, "tail_ua") == pytest.approx(20, rel=1e-4)


def test_bias_cell_that_never_starts(tmp_path):
    text = bias_cell_run(tmp_path, final=1e-6)
    assert figure(text, "start_ns") == pytest.approx(1400, abs=1e-6)
    assert "did not start" in text


# SR LATCH HOLD

def srlatch_run(tmp_path, high_sag=0.0, low_rise=0.0, lost_set=False):
    """Q is set at 100 ns and reset at 1.4 us, sagging or rising by the given volts in its holds."""
    high = 0.2 if lost_set else 1.2 - high_sag
    q = steps(0, [(100e-9, 1.2), (600e-9, high), (610e-9, 1.2), (1.4e-6, 0), (2e-6, low_rise), (2.01e-6, 0)])
    csparams = {"vdd": 1.2, "tset": "100e-9", "treset": "1.4e-6", "tstop": "2.7e-6"}
    return run(tmp_path, "srlatch_hold.sp", csparams, {"q": q})


@pytest.mark.parametrize("high_sag, low_rise, drop", [(0.030, 0.010, 30), (0.010, 0.045, 45)])
def test_srlatch_worst_drop_in_either_hold(tmp_path, high_sag, low_rise, drop):
    text = srlatch_run(tmp_path, high_sag, low_rise)
    assert figure(text, "drop_mv") == pytest.approx(drop, rel=1e-3)
    assert figure(text, "lost_states") == 0


def test_srlatch_lost_state_counts(tmp_path):
    text = srlatch_run(tmp_path, lost_set=True)
    assert figure(text, "lost_states") == 1
    assert figure(text, "drop_mv") == pytest.approx(1000, rel=1e-3)


# CORE SYSDV

def core_sysdv_run(tmp_path, moves, strobes=None, ratio_steps=None):
    """Four 400 ns periods: SWAP at 175 ns and STROBE at 275 ns of each, TA stepping by moves[k] volts at
    200 ns of period k while TB stays, both back at rest by the next period. With ratio_steps, a fifth
    period steps TA and TB by those volts, as the last run's ratio period does."""
    period = 400e-9
    count = 4 if ratio_steps is None else 5
    strobes = strobes if strobes is not None else range(count)
    swap, strobe = [], []
    for k in range(count):
        swap += [(k * period + 175e-9, 1.2), (k * period + 390e-9, 0)]
        if k in strobes:
            strobe += [(k * period + 275e-9, 1.2), (k * period + 390e-9, 0)]
    csparams = {"vdd": 1.2, "challenges": 4, "period": "400e-9", "stop": f"{count + 0.25}*400e-9", "part": 0,
                "ratio_period": int(ratio_steps is not None)}
    moves_a, moves_b = list(moves), [0.0] * 4
    if ratio_steps is not None:
        moves_a.append(ratio_steps[0])
        moves_b.append(ratio_steps[1])
    voltages = {"ta": plate_steps(period, 200e-9, 380e-9, moves_a), "tb": plate_steps(period, 200e-9, 380e-9, moves_b),
                "swap": steps(0, swap), "xcore.strobe": steps(0, strobe)}
    return run(tmp_path, "core_sysdv.sp", csparams, voltages)


@pytest.mark.parametrize("moves", [[50e-6, -120e-6, 80e-6, 20e-6], [20e-6, 80e-6, -120e-6, 50e-6]])
def test_core_sysdv_takes_the_worst_step(tmp_path, moves):
    text = core_sysdv_run(tmp_path, moves)
    assert figure(text, "dv_max_mv") == pytest.approx(0.12, rel=1e-3)
    # only the last run has the ratio's period
    assert figure(text, "r_ratio") is None


def test_core_sysdv_missing_strobe_fails(tmp_path):
    text = core_sysdv_run(tmp_path, [50e-6, -120e-6, 80e-6, 20e-6], strobes=[0, 1, 3])
    assert figure(text, "dv_max_mv") is None
    assert "not measured" in text


def test_core_sysdv_ratio_from_the_g_units_step(tmp_path):
    # 8 C_u VDD / (16 C_u + C_P) = VDD / (2 (1 + r)): 0.125 V at 1.2 V for r = 3.8, 0.12 V for r = 4
    text = core_sysdv_run(tmp_path, [50e-6, -120e-6, 80e-6, 20e-6], ratio_steps=[0.125, 0.12])
    assert figure(text, "r_ratio_a") == pytest.approx(3.8, rel=1e-4)
    assert figure(text, "r_ratio_b") == pytest.approx(4.0, rel=1e-4)
    assert figure(text, "r_ratio") == pytest.approx(4.0, rel=1e-4)
    # the ratio's large step is no challenge's step
    assert figure(text, "dv_max_mv") == pytest.approx(0.12, rel=1e-3)


def test_core_sysdv_ratio_without_its_strobe_fails(tmp_path):
    text = core_sysdv_run(tmp_path, [50e-6, -120e-6, 80e-6, 20e-6], strobes=[0, 1, 2, 3], ratio_steps=[0.125, 0.12])
    assert figure(text, "r_ratio") is None
    assert figure(text, "dv_max_mv") is None
    assert "ratio's step was not measured" in text


# PREAMPLIFIER STAGE

def pre_stage_run(tmp_path, gain, tau, offset_mv=0.1, amp=1e-3):
    """The output holds offset_mv until the input step of amp at 41 ns, then settles by gain * amp with tau."""
    before = offset_mv * 1e-3
    change = gain * amp
    dout = f"{before} + (time > 41n ? {change} * (1 - exp(-(time - 41n) / {tau})) : 0)"
    lines = [f"Bp outp 0 V = 0.6 + 0.5 * ({dout})", f"Bn outn 0 V = 0.6 - 0.5 * ({dout})",
             "Vtail tail 0 0", "Iload 0 tail 24u"]
    csparams = {"tread": "40e-9", "tstep": "41e-9", "tstop": "71e-9", "amp": amp}
    return run(tmp_path, "pre_stage.sp", csparams, lines=lines)


@pytest.mark.parametrize("tau", [0.8e-9, 1.6e-9])
def test_pre_stage_gain_residual_and_time_constant(tmp_path, tau):
    text = pre_stage_run(tmp_path, gain=5, tau=tau)
    assert figure(text, "gain") == pytest.approx(5, rel=1e-3)
    assert figure(text, "residual_mv") == pytest.approx(0.1 / 5, rel=1e-3)
    assert figure(text, "tau_ns") == pytest.approx(tau * 1e9, abs=0.02)


def test_pre_stage_time_constant_of_an_inverted_stage(tmp_path):
    text = pre_stage_run(tmp_path, gain=-4, tau=1.2e-9)
    assert figure(text, "gain") == pytest.approx(-4, rel=1e-3)
    assert figure(text, "tau_ns") == pytest.approx(1.2, abs=0.02)


def test_pre_stage_fails_an_output_that_does_not_move(tmp_path):
    text = pre_stage_run(tmp_path, gain=0, tau=1e-9)
    assert "pre_stage: a measurement failed" in text
    assert figure(text, "tau_ns") is None
