"""Halt memory tests"""

import numpy as np
import pytest

from model import halt

NS = 1e-9
PS = 1e-12


def trace(ens, cycles=3, period=1 * NS, gate=150 * PS, rise=800 * PS, first=None):
    """g falls and r rises of windows opened at ens; first, if given, is each window's first period."""
    g_fall, r_rise = [], []
    for en in ens:
        time = en + gate
        for cycle in range(cycles):
            g_fall.append(time)
            r_rise.append(time + rise)
            time += first if (cycle == 0 and first is not None) else period
    return np.array(g_fall), np.array(r_rise)


# Windows

def test_windows_known_answer():
    print("windows: two early windows and a closing edge")
    ens = np.array([10, 13, 16]) * NS
    g_fall, r_rise = trace(ens)
    found = halt.windows(ens, g_fall, r_rise, 3)
    assert np.isnan(found["halt"][0])
    assert found["halt"][1] == pytest.approx(50 * PS)
    assert found["length"] == pytest.approx([2800 * PS] * 2)
    assert found["start_delay"] == pytest.approx([150 * PS] * 2)
    assert found["total"] == pytest.approx([2950 * PS] * 2)
    assert found["periods"] == pytest.approx(np.full((2, 3), 1 * NS))


def test_windows_late_ring_gives_a_negative_halt():
    print("windows: a ring arriving 40 ps after en")
    ens = np.array([10, 12.91, 16]) * NS
    g_fall, r_rise = trace(ens)
    found = halt.windows(ens, g_fall, r_rise, 3)
    assert found["halt"][1] == pytest.approx(-40 * PS)


def test_windows_first_period_and_last_from_r():
    print("windows: a short first cycle, the last read from r")
    ens = np.array([10, 14]) * NS
    g_fall, r_rise = trace(ens, first=0.9 * NS)
    found = halt.windows(ens, g_fall, r_rise, 3)
    assert found["periods"][0] == pytest.approx([0.9 * NS, 1 * NS, 1 * NS])
    assert found["length"][0] == pytest.approx(2700 * PS)


def test_windows_last_period_not_from_the_halt():
    print("windows: a slow last cycle shows in the last period alone")
    ens = np.array([10, 14]) * NS
    g_fall, r_rise = trace(ens)
    r_rise[2] += 30 * PS
    found = halt.windows(ens, g_fall, r_rise, 3)
    assert found["periods"][0] == pytest.approx([1 * NS, 1 * NS, 1.03 * NS])


def test_windows_count_error_fails():
    print("windows: a window of 4 cycles read as 3")
    ens = np.array([10, 14, 18]) * NS
    g_fall, r_rise = trace(ens, cycles=4)
    with pytest.raises(ValueError, match="holds 4 cycles"):
        halt.windows(ens, g_fall, r_rise, 3)


def test_windows_overrun_fails():
    print("windows: an en rise with no g fall after it")
    ens = np.array([10, 13, 16]) * NS
    g_fall, r_rise = trace(ens[:2])
    with pytest.raises(ValueError, match="opens no window"):
        halt.windows(ens, g_fall, r_rise, 3)


def test_windows_missing_r_fails():
    print("windows: an r rise missing from a cycle")
    ens = np.array([10, 13, 16]) * NS
    g_fall, r_rise = trace(ens)
    with pytest.raises(ValueError, match="misses an r rise"):
        halt.windows(ens, g_fall, np.delete(r_rise, 1), 3)
    with pytest.raises(ValueError, match="no r rise"):
        halt.windows(ens, g_fall, r_rise[:2], 3)


@pytest.mark.parametrize("broken", ["en", "g", "r"])
def test_windows_garbled_edges_fail(broken):
    print(f"windows: {broken} edges out of order or not finite")
    ens = np.array([10, 13, 16]) * NS
    g_fall, r_rise = trace(ens)
    edges = {"en": ens, "g": g_fall, "r": r_rise}
    swapped = edges[broken].copy()
    swapped[[0, 1]] = swapped[[1, 0]]
    with pytest.raises(ValueError, match="increasing"):
        halt.windows(*[swapped if key == broken else edges[key] for key in ("en", "g", "r")], 3)
    blank = edges[broken].copy()
    blank[1] = np.nan
    with pytest.raises(ValueError, match="finite"):
        halt.windows(*[blank if key == broken else edges[key] for key in ("en", "g", "r")], 3)


def test_windows_needs_two_en_edges_and_whole_cycles():
    g_fall, r_rise = trace([10 * NS])
    with pytest.raises(ValueError):
        halt.windows([10 * NS], g_fall, r_rise, 3)
    with pytest.raises(ValueError):
        halt.windows([10 * NS, 13 * NS], g_fall, r_rise, 2.5)


# Neighbours

def test_against_reference_known_answer():
    print("reference: a window 30 ps long and the next 5 ps long, against two normal windows")
    lengths = np.array([100, 90, 131, 106, 102, 100]) * PS
    rows = halt.against_reference(lengths, [2], [0, 4])
    assert rows[0][0] == 2
    assert rows[0][1] == pytest.approx(30 * PS)
    assert rows[0][2] == pytest.approx(5 * PS)


def test_against_reference_sign_kept_in_both_orders():
    lengths = np.array([100, 70, 100, 100, 130, 100]) * PS
    assert halt.against_reference(lengths, [1], [0, 2])[0][1] == pytest.approx(-30 * PS)
    assert halt.against_reference(lengths, [4, 1], [5, 3])[0][1] == pytest.approx(30 * PS)
    assert halt.against_reference(lengths, [4, 1], [5, 3])[1][1] == pytest.approx(-30 * PS)


def test_against_reference_refuses_bad_windows():
    with pytest.raises(ValueError, match="no reference"):
        halt.against_reference([1.0, 2.0, 3.0], [1], [])
    with pytest.raises(ValueError, match="outside"):
        halt.against_reference([1.0, 2.0, 3.0], [1], [3])
    with pytest.raises(ValueError, match="also a reference"):
        halt.against_reference([1.0, 2.0, 3.0], [1], [0, 1])
    with pytest.raises(ValueError, match="no next"):
        halt.against_reference([1.0, 2.0, 3.0], [2], [0])
    with pytest.raises(ValueError, match="finite"):
        halt.against_reference([1.0, float("nan"), 3.0], [1], [0])


# Fits

def test_linear_fit_known_answer():
    print("fits: 4 ps a ns of halt")
    halts = np.array([0.01, 0.3, 1.0, 2.0]) * NS
    values = 20 * NS + 4e-3 * halts
    base, slope, rms = halt.linear_fit(halts, values)
    assert base == pytest.approx(20 * NS, abs=0.01 * PS)
    assert slope == pytest.approx(4e-3)
    assert rms < 0.01 * PS


def test_saturating_fit_known_answer_in_both_orders():
    print("fits: 25 ps at a time constant of 400 ps, points in either order")
    halts = np.array([0.005, 0.05, 0.1, 0.2, 0.3, 0.6, 1.0, 1.5, 2.0]) * NS
    values = 19.98 * NS + 25 * PS * (1 - np.exp(-halts / (400 * PS)))
    for order in (slice(None), slice(None, None, -1)):
        fit = halt.saturating_fit(halts[order], values[order])
        assert fit["amplitude"] == pytest.approx(25 * PS, rel=0.01)
        assert fit["tau"] == pytest.approx(400 * PS, rel=0.01)
        assert fit["base"] == pytest.approx(19.98 * NS, abs=0.05 * PS)
        assert fit["resolved"]


def test_saturating_fit_sign_kept():
    halts = np.array([0.005, 0.1, 0.3, 1.0, 2.0]) * NS
    values = 20 * NS - 12 * PS * (1 - np.exp(-halts / (150 * PS)))
    fit = halt.saturating_fit(halts, values)
    assert fit["amplitude"] == pytest.approx(-12 * PS, rel=0.01)


def test_saturating_fit_flags_an_unbounded_tau():
    print("fits: a straight line leaves tau at the end of its range")
    halts = np.array([0.005, 0.3, 1.0, 2.0]) * NS
    fit = halt.saturating_fit(halts, 20 * NS + 3e-3 * halts)
    assert not fit["resolved"]


def test_rise_and_fall_fit_known_answer_in_both_orders():
    print("fits: +35 ps at 90 ps and -20 ps at 900 ps, points in either order")
    halts = np.array([0.003, 0.017, 0.045, 0.07, 0.12, 0.2, 0.26, 0.54, 0.94, 1.44, 1.94]) * NS
    values = 19.98 * NS + 35 * PS * (1 - np.exp(-halts / (90 * PS))) - 20 * PS * (1 - np.exp(-halts / (900 * PS)))
    for order in (slice(None), slice(None, None, -1)):
        fit = halt.rise_and_fall_fit(halts[order], values[order])
        assert fit["rise"] == pytest.approx(35 * PS, rel=0.03)
        assert fit["fast"] == pytest.approx(90 * PS, rel=0.03)
        assert fit["fall"] == pytest.approx(20 * PS, rel=0.05)
        assert fit["slow"] == pytest.approx(900 * PS, rel=0.05)
        assert fit["rms"] < 0.05 * PS
        assert fit["resolved"]


def test_rise_and_fall_fit_sign_kept():
    halts = np.array([0.003, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0]) * NS
    values = 20 * NS - 10 * PS * (1 - np.exp(-halts / (50 * PS))) + 6 * PS * (1 - np.exp(-halts / (800 * PS)))
    fit = halt.rise_and_fall_fit(halts, values)
    assert fit["rise"] == pytest.approx(-10 * PS, rel=0.05)
    assert fit["fall"] == pytest.approx(-6 * PS, rel=0.1)


def test_rise_and_fall_fit_needs_five_halts():
    with pytest.raises(ValueError, match="5 distinct"):
        halt.rise_and_fall_fit([0.0, 0.1 * NS, 0.2 * NS, 0.3 * NS], [1.0, 2.0, 3.0, 4.0])


@pytest.mark.parametrize("fit", [halt.linear_fit, halt.saturating_fit, halt.rise_and_fall_fit])
def test_fits_refuse_bad_points(fit):
    with pytest.raises(ValueError, match="distinct"):
        fit([0.1 * NS, 0.1 * NS, 0.2 * NS], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="late"):
        fit([-10 * PS, 0.1 * NS, 0.2 * NS], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="finite"):
        fit([0.0, 0.1 * NS, float("nan")], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="one length"):
        fit([0.0, 0.1 * NS, 0.2 * NS], [1.0, 2.0])


# Stage delays

def stages(starts, parts, cycles=3):
    """g and r edges of windows at starts, each cycle split into parts (s)."""
    edges = {"g_fall": [], "r_fall": [], "g_rise": [], "r_rise": []}
    for start in starts:
        time = start
        for _ in range(cycles):
            for name, part in zip(("g_fall", "r_fall", "g_rise", "r_rise"), (0.0, *parts[:3])):
                time += part
                edges[name].append(time)
            time += parts[3]
    return {name: np.array(values) for name, values in edges.items()}


def test_stage_delays_known_answer():
    print("stages: 320, 290, 310 and 80 ps in every cycle")
    parts = np.array([320, 290, 310, 80]) * PS
    edges = stages([10 * NS, 20 * NS], parts)
    for cycle in (1, 2):
        found = halt.stage_delays([10 * NS, 20 * NS], edges["g_fall"], edges["r_fall"], edges["g_rise"],
                                  edges["r_rise"], cycle)
        assert found == pytest.approx(np.tile(parts, (2, 1)))


def test_stage_delays_do_not_swap_edges():
    parts = np.array([360, 290, 310, 80]) * PS
    edges = stages([10 * NS], parts)
    found = halt.stage_delays([10 * NS], edges["g_fall"], edges["r_fall"], edges["g_rise"], edges["r_rise"], 1)
    assert found[0][0] == pytest.approx(360 * PS)
    assert found[0][2] == pytest.approx(310 * PS)


def test_stage_delays_refuse_bad_input():
    parts = np.array([320, 290, 310, 80]) * PS
    edges = stages([10 * NS], parts)
    arguments = [edges["g_fall"], edges["r_fall"], edges["g_rise"], edges["r_rise"]]
    with pytest.raises(ValueError, match="no g fall at its start"):
        halt.stage_delays([10.1 * NS], *arguments, 1)
    with pytest.raises(ValueError, match="too few"):
        halt.stage_delays([10 * NS], *arguments, 3)
    with pytest.raises(ValueError, match="increasing"):
        halt.stage_delays([10 * NS], edges["g_fall"][::-1], *arguments[1:], 1)
    with pytest.raises(ValueError, match="whole number"):
        halt.stage_delays([10 * NS], *arguments, 0)


# Cycle profile

def test_cycle_profile_known_answer():
    periods = np.array([[0.98, 1.0, 1.0], [0.96, 1.0, 1.02]]) * NS
    mean, spread = halt.cycle_profile(periods)
    assert mean == pytest.approx([0.97 * NS, 1.0 * NS, 1.01 * NS])
    assert spread == pytest.approx([0.01 * NS, 0.0, 0.01 * NS], abs=1e-6 * PS)


def test_cycle_profile_refuses_garbled_rows():
    with pytest.raises(ValueError):
        halt.cycle_profile(np.zeros((0, 3)))
    with pytest.raises(ValueError):
        halt.cycle_profile([[1.0, -1.0]])
    with pytest.raises(ValueError):
        halt.cycle_profile([1.0, 2.0])


# Bench deck helpers

from benches import halt as bench  # noqa: E402


def rises(wave):
    """Rising-edge start times of a PWL reference written by the bench."""
    values = wave[len("pwl("):-1].split()
    points = [(float(values[i]), values[i + 1]) for i in range(0, len(values), 2)]
    return np.array([time for (time, level), (_, following) in zip(points, points[1:])
                     if level == "0" and following == "{vdd}"])


def test_reference_moves_the_delayed_edge_and_those_after():
    print("bench: a 1 ns delay of restart 2 moves edges from 72 ns on")
    plain = rises(bench.reference_wave({}, 100 * NS))
    moved = rises(bench.reference_wave({2: 1 * NS}, 100 * NS))
    assert plain[:8] == pytest.approx(np.arange(8) * 10 * NS + 2 * NS)
    assert moved[:7] == pytest.approx(plain[:7])
    assert moved[7:9] == pytest.approx(plain[7:9] + 1 * NS)
    assert bench.restart_times({2: 1 * NS}, 4) == pytest.approx(np.array([32, 52, 73, 93]) * NS)


def test_delays_add_up():
    times = bench.restart_times({1: 0.3 * NS, 3: 0.6 * NS}, 4)
    assert np.diff(times) == pytest.approx(np.array([20.3, 20, 20.6]) * NS)


def test_plan_leaves_three_normal_windows_after_each_delay():
    marked, count = bench.plan([0.3 * NS, 0.6 * NS])
    assert marked == {5: 0.3 * NS, 9: 0.6 * NS}
    assert count == 13


def test_kinds_of_windows():
    print("bench: windows after, before and between delayed edges")
    found = bench.kinds(13, {5: 0.3 * NS, 9: 0.6 * NS})
    assert [found[index] for index in range(2, 13)] == ["clean", "clean", "before", "delayed", "after", "clean",
                                                        "before", "delayed", "after", "clean", "clean"]
