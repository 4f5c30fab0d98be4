"""Model bench tests"""


import numpy as np
import pytest

from model.plant import Ring

PS = 1e-12
NS = 1e-9


from benches import common  # noqa: E402
from benches import model as bench  # noqa: E402


def row(error_ps, early=True, overrun=False, code=500):
    return {"error": error_ps * PS, "early": early, "overrun": overrun, "code": code}


# Detector threshold

def test_threshold_between_the_last_early_and_first_late():
    table = [row(-20), row(-16), row(-12), row(-8, early=False), row(-4, early=False), row(30, early=False)]
    threshold, resolution = bench.detector_threshold(table)
    assert threshold == pytest.approx(-10 * PS)
    assert resolution == pytest.approx(4 * PS)


def test_threshold_on_the_late_side():
    table = [row(-8), row(-2), row(3), row(7, early=False), row(15, early=False)]
    assert bench.detector_threshold(table)[0] == pytest.approx(5 * PS)


def test_threshold_ignores_overrun_windows():
    # an overrun leaves the last decision on the pin
    table = [row(-12), row(-8, early=False), row(400, early=True, overrun=True)]
    assert bench.detector_threshold(table)[0] == pytest.approx(-10 * PS)


def test_threshold_fails_when_the_detector_never_flips():
    with pytest.raises(ValueError, match="never flipped"):
        bench.detector_threshold([row(-20), row(-10)])
    with pytest.raises(ValueError, match="never flipped"):
        bench.detector_threshold([row(-20, early=False)])


def test_threshold_between_two_runs_that_overlap():
    # one run calls 10.8 ps early, the other 7.3 ps late: the cut lies near them
    coarse = [row(-6.5), row(10.8), row(23.9, early=False)]
    fine = [row(-0.4), row(7.3, early=False), row(17.1, early=False)]
    threshold, width = bench.detector_threshold(coarse + fine)
    assert threshold == pytest.approx(8.7 * PS)
    assert width == pytest.approx(17.5 * PS)
    assert bench.detector_threshold(fine + coarse)[0] == pytest.approx(8.7 * PS)


def test_threshold_fails_on_crossed_decisions():
    with pytest.raises(ValueError):
        bench.detector_threshold([row(-20, early=False), row(-15, early=False), row(-10, early=False),
                                  row(-5), row(0), row(5)])


# Gate delays

def delay_row(error_ps, start_delay_ps):
    return {"error": error_ps * PS, "early": error_ps < -7, "overrun": False, "start_delay": start_delay_ps * PS}


def test_gate_table_known():
    table = [delay_row(-90, 155), delay_row(-80, 155.2), delay_row(-45, 159.5), delay_row(6, 180.5),
             delay_row(52.7, 212.7), delay_row(108.8, 258.6)]
    (errors, delays), waited = bench.gate_table(table)
    assert waited == pytest.approx(155.1 * PS)
    assert np.array(errors) / PS == pytest.approx([-80, -45, 6, 52.7, 108.8])
    assert np.array(delays) / PS == pytest.approx([0, 4.4, 19.4, 4.9, -5.3], abs=1e-6)


def test_gate_table_needs_far_early_and_later_windows():
    with pytest.raises(ValueError, match="early"):
        bench.gate_table([delay_row(-45, 159.5), delay_row(6, 180.5)])
    with pytest.raises(ValueError, match="later"):
        bench.gate_table([delay_row(-90, 155), delay_row(-80, 155)])


# Overrun threshold

def test_overrun_threshold_known():
    table = [row(60, early=False), row(120, early=False), row(180, early=False),
             row(240, early=False, overrun=True), row(300, early=False, overrun=True)]
    threshold, resolution = bench.overrun_threshold(table)
    assert threshold == pytest.approx(210 * PS)
    assert resolution == pytest.approx(60 * PS)


def test_overrun_threshold_takes_the_closest_pair_of_both_runs():
    first = [row(75), row(150), row(225, overrun=True)]
    second = [row(64), row(128), row(192), row(256, overrun=True)]
    assert bench.overrun_threshold(second + first)[0] == pytest.approx(208.5 * PS)
    assert bench.overrun_threshold(first + second)[0] == pytest.approx(208.5 * PS)


def test_overrun_threshold_fails_without_an_overrun_or_out_of_order():
    with pytest.raises(ValueError, match="no window overran"):
        bench.overrun_threshold([row(60), row(120)])
    with pytest.raises(ValueError):
        bench.overrun_threshold([row(60, overrun=True), row(120)])
    with pytest.raises(ValueError):
        bench.overrun_threshold([row(60, overrun=True)])


# Schedules and decks

def test_schedule_changes_codes_7_ns_after_a_reference_edge():
    schedule, stop = bench.schedule_of([212, 210, 208])
    assert schedule == [(0.0, 212), (pytest.approx(27 * NS), 210), (pytest.approx(47 * NS), 208)]
    assert stop == pytest.approx(87 * NS)


def test_stair_codes():
    codes = bench.stair_codes(200, 10, 3, 40)
    assert codes[:5] == [240, 240, 240, 210, 207]
    assert len(codes) == 22
    assert codes[-1] == 156
    assert bench.stair_codes(1000, 2, 2, 40)[:4] == [1023, 1023, 1023, 1002]
    assert bench.stair_codes(20, 2, 2, 40)[-1] == 0


def test_stair_plan_in_codes():
    # 4.4 ps a code gives the staircases the typical corner was designed with
    plan, far = bench.stair_plan(bench.STAIRS, bench.FAR_EARLY, 4.4e-12)
    assert plan == {"coarse": (10, 3), "fine": (2, 2)} and far == 40
    # a third of the step asks for three times the codes
    plan, far = bench.stair_plan(bench.STAIRS, bench.FAR_EARLY, 4.4e-12 / 3)
    assert plan == {"coarse": (30, 9), "fine": (6, 6)} and far == 120
    # a step larger than a stair still moves a code a window
    plan, _ = bench.stair_plan(bench.STAIRS, bench.FAR_EARLY, 20e-12)
    assert plan["fine"][1] == 1


@pytest.mark.parametrize("step", [0.0, -4e-12, float("nan")])
def test_stair_plan_bad_step(step):
    with pytest.raises(ValueError):
        bench.stair_plan(bench.STAIRS, bench.FAR_EARLY, step)


def test_whole_deck_code_bits(tmp_path):
    environment = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "dir": tmp_path}
    deck = common.whole_deck(environment, "test", 3, 16, [(0, 513), (47 * NS, 2)], 100 * NS)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vdac")}
    assert "pwl(0 1.8 4.7e-08 1.8 4.705e-08 0.0)" in lines["vdac9src"]
    assert "pwl(0 1.8 4.7e-08 1.8 4.705e-08 0.0)" in lines["vdac0src"]
    assert "pwl(0 0.0 4.7e-08 0.0 4.705e-08 1.8)" in lines["vdac1src"]
    assert "vband0src band0src 0 1.8" in deck and "vband2src band2src 0 0.0" in deck
    assert "vtrim4src trim4src 0 1.8" in deck and "vtrim0src trim0src 0 0.0" in deck
    assert "vratio4src ratio4src 0 1.8" in deck and "vratio2src ratio2src 0 1.8" in deck
    assert "vfreerunsrc freerunsrc 0 0" in deck


# Relock band

def test_relock_band_needs_both_frequencies():
    codes = np.arange(1024)
    ring = Ring(codes, {3: 0.98e9 * np.exp(1.9e-4 * codes), 4: 0.89e9 * np.exp(1.9e-4 * codes)})
    assert bench.relock_band(ring, [3, 4]) == 4
    with pytest.raises(bench.BenchError):
        bench.relock_band(ring, [3])


def test_jitter_stand_in_and_missing_estimate(monkeypatch):
    assert bench.window_jitter({}, 3, 381, 6.0) == (pytest.approx(6 * PS), None)
    monkeypatch.setattr(bench, "noise", None)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.window_jitter({}, 3, 381, None)
