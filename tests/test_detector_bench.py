"""Detector bench measurement tests"""


import numpy as np
import pytest

PS = 1e-12
VDD = 1.8


from benches import detector  # noqa: E402
from benches.common import BenchError  # noqa: E402
from model import measure  # noqa: E402


def rows(tag, early, late):
    return ([{"tag": tag, "offset": value * PS, "early": True} for value in early]
            + [{"tag": tag, "offset": value * PS, "early": False} for value in late])


def ring_edges(period=1e-9, launch=detector.RING_START, stop=9e-9, step=2e-12):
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


# trial_period
def test_trial_period_runs_from_the_second_to_the_third_rise():
    time, voltage = ring_edges(period=0.8e-9)
    assert detector.trial_period(time, voltage, VDD) == pytest.approx(0.8e-9, abs=0.01 * PS)


def test_trial_period_needs_three_rises_after_the_relaunch():
    time, voltage = ring_edges(period=0.8e-9, stop=2.5e-9)
    assert detector.trial_period(time, voltage, VDD) is None
    early = np.where(time < detector.RING_START, VDD * (np.sin(time * 2e10) > 0), voltage)
    assert len(measure.crossings(time, early, VDD / 2, "rise")) >= 3
    assert detector.trial_period(time, early, VDD) is None


# replay_source and late_only
def test_replay_from_a_corner_starts_there_at_time_zero():
    times = np.array([0.0, 0.7e-9, 0.9e-9, 1.2e-9])
    levels = np.array([1.8, 1.801, 1.2, 0.0])
    whole = detector.replay_source(times, levels).splitlines()
    assert whole[1:5] == ["+ 0.000000e+00 1.800000", "+ 7.000000e-10 1.801000", "+ 9.000000e-10 1.200000",
                          "+ 1.200000e-09 0.000000"]
    late = detector.replay_source(times, levels, times[1]).splitlines()
    assert late[0] == "vr r 0 pwl(" and late[-1] == "+ )"
    assert late[1:4] == ["+ 0.000000e+00 1.801000", "+ 2.000000e-10 1.200000", "+ 5.000000e-10 0.000000"]


TIMELINE = {"early": 0.5e-9, "late": 1.5e-9, "release": 2.3e-9, "test": 3.2e-9, "replay": "replay.spice"}


def test_late_only_timeline_moves_every_time_by_the_start():
    moved = detector.late_only(TIMELINE, 1.0e-9, 0.2e-9)
    assert moved["early"] is None
    assert moved["late"] == pytest.approx(0.5e-9)
    assert moved["release"] == pytest.approx(1.3e-9)
    assert moved["test"] == pytest.approx(2.2e-9)
    assert moved["replay"] != TIMELINE["replay"]


def test_late_only_fails_when_r_moves_after_the_late_precondition():
    with pytest.raises(detector.BenchError, match="halted level"):
        detector.late_only(TIMELINE, 1.48e-9, 0.0)


def test_late_only_allows_for_the_en_driver_lead():
    # refb's ramp starts 0.05 ns before its midpoint, which leads en by lead
    detector.late_only(TIMELINE, 1.0e-9, 0.44e-9)
    with pytest.raises(detector.BenchError, match="en driver"):
        detector.late_only(TIMELINE, 1.0e-9, 0.46e-9)


# middle_guess
def test_middle_guess_reads_the_printed_result():
    output = "run from_late 1e-09 1e-09 0\nguess code16\nmiddle = -1.003125000000e-11\n"
    assert detector.middle_guess(output) == pytest.approx(-10.03125 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("output", ["", "guess code15\nmiddle = -1e-11\n", "guess code16\nmiddle = abc\n",
                                    "guess code16\n"])
def test_a_missing_or_garbled_middle_result_fails(output):
    with pytest.raises(detector.BenchError):
        detector.middle_guess(output)


# bisection and grid_walk, run in ngspice with a decision that flips at vector limit
def stand_in_run(tag, variable):
    return [f'echo "run {tag} $&{variable}"', "set dec = 0", f"if {variable} < limit", "set dec = 1", "end"]


def both_ends_first(low, high, limit):
    """The bracket search that checks both ends, widening past either, before it bisects."""
    lo, hi = low, high
    while lo >= limit:
        lo, hi = lo - detector.WIDEN, lo
    while hi < limit:
        lo, hi = hi, hi + detector.WIDEN
    while hi - lo > detector.RESOLUTION:
        middle = (lo + hi) / 2
        lo, hi = (middle, hi) if middle < limit else (lo, middle)
    return (lo + hi) / 2


def run_searches(tmp_path, searches):
    """Run each (search lines, limit) in one ngspice deck; give each search's result and run count."""
    body = ["option numdgt=12"]
    for number, (lines, limit) in enumerate(searches):
        body += [f"let limit = {limit!r}"] + lines + [f'echo "guess s{number}"', "print guess"]
    deck = "* Search check\nr1 a 0 1k\nv1 a 0 1\n.control\n" + "\n".join(body) + "\nquit\n.endc\n.end\n"
    output = detector.run({"dir": tmp_path, "corner": "test"}, "search", deck)
    found = detector.printed(output, "guess", ["guess"])
    runs = [line.split()[1] for line in output.splitlines() if line.startswith("run ")]
    return [(found[f"s{number}"][0], runs.count(f"s{number}")) for number in range(len(searches))]


LOW, HIGH = -31e-12, 17e-12
LIMITS = [-30.9e-12, -10.1e-12, -9.95e-12, 3.3e-12, 16.9e-12, -44.0e-12, -80.0e-12, 29.0e-12]


def test_bisection_ends_where_checking_both_ends_first_does(tmp_path):
    searches = [(detector.bisection(stand_in_run, f"s{number}", f"{LOW:.4e}", f"{HIGH:.4e}"), limit)
                for number, limit in enumerate(LIMITS)]
    results = run_searches(tmp_path, searches)
    for limit, (guess, runs) in zip(LIMITS, results):
        print(f"limit {limit / PS:6.2f} ps: {guess / PS:8.4f} ps after {runs} runs")
        assert guess == pytest.approx(both_ends_first(LOW, HIGH, limit), abs=1e-6 * PS)
    # Inside the bracket the ends are not run
    assert [runs for _, runs in results[1:4]] == [7, 7, 7]


@pytest.mark.parametrize("miss", [-7e-12, 0.0, 5e-12])
def test_grid_walk_ends_where_bisection_does(tmp_path, miss):
    searches = [([f"let aim = {limit + miss!r}"] + detector.grid_walk(stand_in_run, f"s{number}", f"{LOW:.4e}",
                                                                       f"{HIGH:.4e}", "aim"), limit)
                for number, limit in enumerate(LIMITS)]
    results = run_searches(tmp_path, searches)
    for limit, (guess, runs) in zip(LIMITS, results):
        print(f"limit {limit / PS:6.2f} ps, aim {miss / PS:+.0f} ps: {guess / PS:8.4f} ps after {runs} runs")
        assert guess == pytest.approx(both_ends_first(LOW, HIGH, limit), abs=1e-6 * PS)
    if miss == 0:
        assert [runs for _, runs in results[1:4]] == [2, 2, 2]


def test_grid_walk_of_a_walk_bracket_uses_its_eight_cells(tmp_path):
    guess = -10.03125e-12
    low, high = f"{guess!r} + {detector.WALK_NEAR:.4e}", f"{guess!r} + {detector.WALK_FAR:.4e}"
    limits = [guess + 1.6e-12, guess + 3.0e-12, guess + 4.9e-12]
    searches = [(detector.grid_walk(stand_in_run, f"s{number}", low, high, f"{limit!r}"), limit)
                for number, limit in enumerate(limits)]
    for limit, (found, runs) in zip(limits, run_searches(tmp_path, searches)):
        expected = both_ends_first(guess + detector.WALK_NEAR, guess + detector.WALK_FAR, limit)
        assert found == pytest.approx(expected, abs=1e-6 * PS)
        assert abs(found - limit) < detector.WALK_FAR - detector.WALK_NEAR
        assert runs == 2


# driver_sources
def pwl_corners(line, values):
    """Times and levels of a PWL source line, its expressions evaluated with values."""
    fields = line[line.index("pwl(") + 4:-1].split()
    times = [eval(field.strip("{}"), {}, dict(values)) for field in fields[0::2]]
    return np.array(times), np.array([float(field) for field in fields[1::2]])


@pytest.mark.parametrize("lead", [0.0, 0.21e-9])
def test_driver_sources_raise_en_at_each_pulse_and_drop_it_at_its_end(lead):
    refb_line, tcq_line = detector.driver_sources(VDD, [("(pre)", 0.7e-9, 0.2e-9), ("(test-offset)", 2.6e-9, 1e-9)])
    values = {"pre": 1.2e-9, "test": 3.2e-9, "offset": -7e-12, "lead": lead}
    refb_times, refb_levels = pwl_corners(refb_line, values)
    tcq_times, tcq_levels = pwl_corners(tcq_line, values)
    assert np.all(np.diff(refb_times) > 0) and np.all(np.diff(tcq_times) > 0)

    # en = NAND(tcq, holdb) and holdb follows refb through two inversions
    time = np.arange(0, 7e-9, 1e-12)
    refb = np.interp(time, refb_times, refb_levels) > VDD / 2
    tcq = np.interp(time, tcq_times, tcq_levels) > VDD / 2
    en = ~(refb & tcq)
    rises = time[1:][en[1:] & ~en[:-1]]
    falls = time[1:][~en[1:] & en[:-1]]
    assert rises == pytest.approx([1.2e-9 - lead, 3.207e-9 - lead], abs=1.5e-12)
    assert falls == pytest.approx([1.9e-9, 5.807e-9], abs=1.5e-12)

    # each rise comes from refb with tcq still high, each fall from tcq with refb high
    for rise in rises:
        assert np.interp(rise, tcq_times, tcq_levels) == VDD
    for fall in falls:
        assert np.interp(fall, refb_times, refb_levels) == VDD
    assert np.interp([1.4e-9, 4.207e-9], refb_times, refb_levels) == pytest.approx([VDD / 2, VDD / 2])



def test_driver_sources_drop_en_a_set_time_before_the_test_edge():
    width = f"((test-offset)-{detector.EN_LOW:.4e}-lag-(pre))"
    refb_line, tcq_line = detector.driver_sources(VDD, [("(pre)", width, 0.2e-9), ("(test-offset)", 2.6e-9, 1e-9)])
    values = {"pre": 1.2e-9, "test": 3.2e-9, "offset": 9e-12, "lead": 0.2e-9, "lag": 0.06e-9}
    refb_times, refb_levels = pwl_corners(refb_line, values)
    tcq_times, tcq_levels = pwl_corners(tcq_line, values)
    time = np.arange(0, 7e-9, 1e-12)
    en = ~((np.interp(time, refb_times, refb_levels) > VDD / 2) & (np.interp(time, tcq_times, tcq_levels) > VDD / 2))
    rises = time[1:][en[1:] & ~en[:-1]]
    falls = time[1:][~en[1:] & en[:-1]]

    # en stays high from the precondition until EN_LOW and the fall delay before the test edge
    assert rises[1] - falls[0] == pytest.approx(detector.EN_LOW + 0.06e-9 - 0.2e-9, abs=1.5e-12)
    assert falls[0] == pytest.approx(3.131e-9 - detector.EN_LOW, abs=1.5e-12)

# en_driver
DRIVER_ROWS = [[3.000e-9, 3.210e-9, 3.180e-9, 3.245e-9, 1.79, 2.700e-9, 2.640e-9],
               [2.790e-9, 3.006e-9, 2.978e-9, 3.044e-9, 1.79, 2.652e-9, 2.593e-9],
               [2.790e-9, 3.002e-9, 2.975e-9, 3.040e-9, 1.79, 2.652e-9, 2.590e-9]]
FIRST = DRIVER_ROWS[:-1]


def test_en_driver_reads_the_last_run():
    driver = detector.en_driver(DRIVER_ROWS, 3.0e-9, VDD)
    assert driver["lead"] == pytest.approx(212 * PS, abs=0.01 * PS)
    assert driver["rise"] == pytest.approx(65 * PS, abs=0.01 * PS)
    assert driver["miss"] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert driver["hold"] == pytest.approx(1.79)
    assert driver["low"] == pytest.approx(350 * PS, abs=0.01 * PS)
    assert driver["lag"] == pytest.approx(62 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("rows, match", [
    (FIRST, "2 runs"),
    (DRIVER_ROWS + DRIVER_ROWS[2:], "4 runs"),
    (FIRST + [[2.790e-9, 3.002e-9, 3.040e-9, 2.975e-9, 1.79, 2.652e-9, 2.590e-9]], "out of order"),
    (FIRST + [[3.010e-9, 3.002e-9, 2.975e-9, 3.040e-9, 1.79, 2.652e-9, 2.590e-9]], "after refb"),
    ([[2.700e-9, 3.210e-9, 3.180e-9, 3.245e-9, 1.79, 2.700e-9, 2.640e-9]] + DRIVER_ROWS[1:], "after refb"),
    (FIRST + [[2.800e-9, 3.012e-9, 2.985e-9, 3.050e-9, 1.79, 2.662e-9, 2.600e-9]], "from its place"),
    (FIRST + [[2.790e-9, 3.002e-9, 2.800e-9, 3.040e-9, 1.79, 2.652e-9, 2.590e-9]], "10 to 90"),
    (FIRST + [[2.790e-9, 3.002e-9, 2.975e-9, 3.040e-9, 1.4, 2.652e-9, 2.590e-9]], "holdb"),
    (FIRST + [[2.790e-9, 3.002e-9, 2.975e-9, 3.040e-9, 1.79, 2.600e-9, 2.540e-9]], "low for"),
    (FIRST + [[2.790e-9, 3.002e-9, 2.975e-9, 3.040e-9, 1.79, 2.700e-9, 2.640e-9]], "low for"),
    (FIRST + [[2.790e-9, 3.002e-9, 2.975e-9, 3.040e-9, 1.79, 2.652e-9, 2.660e-9]], "after tcq"),
])
def test_a_missing_or_wrong_driver_run_fails(rows, match):
    with pytest.raises(detector.BenchError, match=match):
        detector.en_driver(rows, 3.0e-9, VDD)


# control_level
def test_control_level_reads_the_mean_and_not_the_operating_point():
    output = "ictl                                   1.12943\nictl_mean 1.12848\n"
    assert detector.control_level(output, VDD) == pytest.approx(1.12848)


@pytest.mark.parametrize("output", ["ictl 1.12943\n", "ictl_mean 1.1\nictl_mean 1.2\n", "ictl_mean abc\n",
                                    "ictl_mean 1.1 1.2\n", "ictl_mean 2.5\n", "ictl_mean -0.1\n"])
def test_a_missing_or_garbled_control_level_fails(output):
    with pytest.raises(detector.BenchError):
        detector.control_level(output, VDD)


def test_capture_near_the_loop_period_passes():
    assert detector.check_capture(0.957e-9, 4, 107) == 0.957e-9
    assert detector.check_capture(1.04e-9, 4, 107) == 1.04e-9


@pytest.mark.parametrize("period", [0.527e-9, 0.94e-9, 1.06e-9, 2.0e-9])
def test_capture_away_from_the_loop_period_fails(period):
    with pytest.raises(BenchError, match="band 4 at code 107"):
        detector.check_capture(period, 4, 107)


def test_capture_without_three_rises_fails():
    with pytest.raises(BenchError, match="three"):
        detector.check_capture(None, 4, 107)


# aimed_code
def square_root_ring(at_code=512):
    """A fit of ln f on ln I for f = K sqrt(I), 1 GHz at at_code, with currents 100 to 300 uA over the codes."""
    currents = {0: (100e-6, 1.1), 1023: (300e-6, 1.0)}
    current = 100e-6 + 200e-6 * at_code / 1023
    fit = np.polynomial.Polynomial([np.log(1e9) - 0.5 * np.log(current), 0.5])
    return fit, currents


def code_of(current):
    return (current - 100e-6) / 200e-6 * 1023


def test_a_fast_ring_here_is_aimed_at_a_lower_code():
    fit, currents = square_root_ring()
    current = (100e-6 + 200e-6 * 512 / 1023) * 0.967 ** 2
    assert detector.aimed_code(fit, currents, 512, 0.967e-9) == pytest.approx(code_of(current), abs=1)
    assert detector.aimed_code(fit, currents, 512, 0.967e-9) < 450


def test_a_slow_ring_here_is_aimed_at_a_higher_code():
    fit, currents = square_root_ring()
    current = (100e-6 + 200e-6 * 512 / 1023) * 1.03 ** 2
    assert detector.aimed_code(fit, currents, 512, 1.03e-9) == pytest.approx(code_of(current), abs=1)


def test_a_ring_at_its_period_keeps_its_code():
    fit, currents = square_root_ring(300)
    assert detector.aimed_code(fit, currents, 300, 1e-9) == 300
