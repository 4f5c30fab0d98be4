"""Detector bench measurement tests"""


import numpy as np
import pytest

PS = 1e-12
VDD = 1.8


from benches import detector  # noqa: E402


def rows(tag, early, late):
    return ([{"tag": tag, "offset": value * PS, "early": True} for value in early]
            + [{"tag": tag, "offset": value * PS, "early": False} for value in late])


def ring_edges(period=1e-9, launch=0.6e-9, stop=9e-9, step=2e-12):
    """r held high before the launch, then a square wave with 100 ps ramps."""
    time = np.arange(0, stop, step)
    phase = np.clip(time - launch - 0.2e-9, 0, None) % period
    low = np.interp(phase, [0, 0.1e-9, period / 2, period / 2 + 0.1e-9, period], [1, 0, 0, 1, 1])
    voltage = np.where(time < launch + 0.2e-9, VDD, VDD * low)
    return time, voltage


# threshold
def test_threshold_is_midway_between_closest_early_and_late():
    data = rows("code3", [-20.0, -8.0, -7.6], [-7.2, 0.0, 20.0])
    assert detector.threshold(data, "code3") == pytest.approx(-7.4 * PS, abs=0.01 * PS)


def test_threshold_ignores_row_order_and_other_searches():
    data = rows("code3", [-7.6, -20.0], [20.0, -7.2]) + rows("code4", [-3.0], [-2.8])
    data.reverse()
    assert detector.threshold(data, "code3") == pytest.approx(-7.4 * PS, abs=0.01 * PS)
    assert detector.threshold(data, "code4") == pytest.approx(-2.9 * PS, abs=0.01 * PS)


def test_threshold_fails_when_decisions_cross():
    with pytest.raises(detector.BenchError, match="early at"):
        detector.threshold(rows("code3", [-7.0], [-8.0]), "code3")


def test_threshold_fails_without_one_side():
    with pytest.raises(detector.BenchError, match="no late run"):
        detector.threshold(rows("code3", [-7.0, -6.0], []), "code3")
    with pytest.raises(detector.BenchError, match="no early run"):
        detector.threshold(rows("code3", [], [-7.0]), "code3")


def test_threshold_fails_on_a_wide_bracket():
    with pytest.raises(detector.BenchError, match="wide"):
        detector.threshold(rows("code3", [-9.0], [-7.0]), "code3")


# parse_runs
def test_runs_give_r_minus_en_and_the_decision():
    output = "run code3 4.000e-09 4.010e-09 1.79\nrun code3 4.000e-09 3.990e-09 0.01\nnoise line\n"
    parsed = detector.parse_runs(output, VDD)
    assert [row["offset"] / PS for row in parsed] == pytest.approx([-10.0, 10.0])
    assert [row["early"] for row in parsed] == [True, False]


@pytest.mark.parametrize("line", ["run code3 4e-09 abc 1.8", "run code3 4e-09 1.8", "run code3 4e-09 4e-09 1.8 2"])
def test_garbled_run_lines_fail(line):
    with pytest.raises(detector.BenchError, match="garbled"):
        detector.parse_runs(line, VDD)


# cal_code
def cal_rows(pattern):
    return [[code, VDD if mark == "E" else 0.0] for code, mark in enumerate(pattern)]


def test_cal_code_is_the_first_early_code():
    assert detector.cal_code(cal_rows("L" * 17 + "E" * 15), VDD) == 17
    assert detector.cal_code(cal_rows("L" * 3 + "E" * 29), VDD) == 3


@pytest.mark.parametrize("pattern", ["L" * 32, "E" * 32, "E" * 10 + "L" * 22, "L" * 10 + "E" * 5 + "L" + "E" * 16])
def test_cal_scan_without_one_flip_fails(pattern):
    with pytest.raises(detector.BenchError, match="flip"):
        detector.cal_code(cal_rows(pattern), VDD)


def test_incomplete_or_unresolved_cal_scan_fails():
    with pytest.raises(detector.BenchError, match="incomplete"):
        detector.cal_code(cal_rows("L" * 16 + "E" * 15), VDD)
    unresolved = cal_rows("L" * 16 + "E" * 16)
    unresolved[16][1] = VDD / 2
    with pytest.raises(detector.BenchError, match="logic level"):
        detector.cal_code(unresolved, VDD)


# trim_figures
def test_trim_figures_of_an_even_bank():
    thresholds = {code: (-55.0 + 3.0 * code) * PS for code in range(32)}
    figures = detector.trim_figures(thresholds)
    assert figures["trim_step_max_ps"] == pytest.approx(3.0)
    assert figures["trim_step_min_ps"] == pytest.approx(3.0)
    assert figures["trim_range_ps"] == pytest.approx(93.0)
    assert figures["target_code"] == 17


@pytest.mark.parametrize("long_step", [1, 30])
def test_trim_figures_find_the_worst_step_anywhere(long_step):
    values = [0.0]
    for code in range(1, 32):
        values.append(values[-1] + (5.0 if code == long_step else 3.0))
    figures = detector.trim_figures({code: value * PS for code, value in enumerate(values)})
    assert figures["trim_step_max_ps"] == pytest.approx(5.0)
    assert figures["trim_step_min_ps"] == pytest.approx(3.0)


def test_a_falling_step_shows_as_negative():
    values = [3.0 * code for code in range(32)]
    values[20] = values[19] - 1.0
    figures = detector.trim_figures({code: value * PS for code, value in enumerate(values)})
    assert figures["trim_step_min_ps"] == pytest.approx(-1.0)


# decision_delay
def test_decision_delay_from_en_to_early():
    assert detector.decision_delay([[4e-9, 4.4e-9, 1.79, 1.8]], VDD, True) == pytest.approx(400 * PS, abs=0.01 * PS)
    assert detector.decision_delay([[4e-9, 4.5e-9, 0.0, 0.01]], VDD, False) == pytest.approx(500 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("row, want_early", [
    ([4e-9, 3.9e-9, 1.79, 1.8], True),
    ([4e-9, 6.5e-9, 1.79, 1.8], True),
    ([4e-9, 4.4e-9, 0.5, 1.8], True),
    ([4e-9, 4.4e-9, 0.0, 1.0], False),
])
def test_late_backward_or_unheld_decisions_fail(row, want_early):
    with pytest.raises(detector.BenchError):
        detector.decision_delay([row], VDD, want_early)


def test_missing_decision_run_fails():
    with pytest.raises(detector.BenchError, match="missing"):
        detector.decision_delay([], VDD, True)


# simplify and plan
def test_simplify_keeps_only_the_corners_of_a_ramp():
    time = np.linspace(0, 1e-9, 501)
    voltage = np.interp(time, [0, 0.4e-9, 0.6e-9, 1e-9], [0, 0, VDD, VDD])
    keep = detector.simplify(time, voltage, 1e-3)
    assert len(keep) <= 6
    assert np.max(np.abs(np.interp(time, time[keep], voltage[keep]) - voltage)) <= 1e-3


def test_simplify_follows_a_curve_within_tolerance():
    time = np.linspace(0, 1e-9, 2001)
    voltage = VDD / 2 * (1 + np.sin(2 * np.pi * time / 0.5e-9))
    keep = detector.simplify(time, voltage, 2e-3)
    assert len(keep) < 200
    assert np.max(np.abs(np.interp(time, time[keep], voltage[keep]) - voltage)) <= 2e-3 + 1e-12


def test_plan_puts_the_preconditions_on_levels_and_the_test_on_a_rise():
    time, voltage = ring_edges()
    plan = detector.plan(time, voltage, VDD)
    assert plan["early"] == detector.EARLY_PRE
    assert np.interp(plan["late"], time, voltage) < 0.1 * VDD
    assert plan["test"] - detector.OFFSET_REACH > plan["release"] + detector.LOW_MIN
    assert np.interp(plan["test"], time, voltage) == pytest.approx(VDD / 2, abs=0.05)


def test_plan_fails_when_r_is_low_before_the_relaunch():
    time, voltage = ring_edges()
    with pytest.raises(detector.BenchError, match="not high"):
        detector.plan(time, VDD - voltage, VDD)


def test_plan_fails_without_enough_edges():
    time, voltage = ring_edges(period=20e-9)
    with pytest.raises(detector.BenchError):
        detector.plan(time, voltage, VDD)


def test_missing_environment_fails():
    with pytest.raises(detector.BenchError, match="SIGNOFF_NETLIST"):
        detector.environment_from({"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d", "SIGNOFF_VDD": "1.8",
                                   "SIGNOFF_CORNER": "tt"})
