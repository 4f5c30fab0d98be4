"""Loop logic model tests"""

import numpy as np
import pytest

from model import loop
from model.plant import WINDOW, Plant, Ring

PS = 1e-12


def linear_plant(step_ps=5.0, lock_code=500, overrun=1e-9, jitter=0.0, offset=0.0):
    codes = np.arange(0, 1024)
    ring = Ring(codes, {3: 20 / (WINDOW - (codes - lock_code) * step_ps * PS)})
    return Plant(ring, offset=offset, overrun=overrun, jitter=jitter)


def feed(logic, decisions):
    for late in decisions:
        logic.update(early=not late)


# Accumulator and gears

def test_early_moves_down_late_moves_up():
    logic = loop.Logic(500, state="track")
    assert logic.update(early=True) == 499
    assert logic.update(early=False) == 500
    assert logic.update(early=True, overrun=True) == 501


def test_accumulator_saturates():
    low = loop.Logic(10)
    assert low.update(early=True) == 0
    high = loop.Logic(1020)
    assert high.update(early=False) == 1023
    assert high.update(early=False) == 1023


def test_gears_shift_at_first_and_third_sign_change():
    logic = loop.Logic(500)
    codes = [logic.update(early=e) for e in (True, True, False, False, True, False, False)]
    # 16 down twice, change 1 shifts to 4, change 2 stays at 4, change 3 enters TRACK at 1
    assert codes == [484, 468, 472, 476, 472, 473, 474]
    assert logic.state == "track"


def test_lock_after_32_track_windows():
    logic = loop.Logic(500, state="track")
    feed(logic, [True, False] * 15 + [True])
    assert not logic.locked
    feed(logic, [False])
    assert logic.locked


def test_no_lock_with_a_run_of_9():
    logic = loop.Logic(500, state="track")
    feed(logic, ([True] * 9 + [False, True] * 4 + [False] * 6) * 4)
    assert not logic.locked


def test_no_lock_with_7_sign_changes():
    logic = loop.Logic(500, state="track")
    feed(logic, ([True] * 4 + [False] * 4) * 4)
    assert loop.sign_changes([True] * 4 + [False] * 4) == 1
    assert not logic.locked


def test_loss_run_waits_for_the_first_32_track_windows():
    logic = loop.Logic(500, state="track")
    feed(logic, [True] * 71)
    assert logic.state == "track"
    feed(logic, [True])
    assert logic.state == "acquire" and logic.losses == 1


def test_four_overruns_in_32_windows_lose_lock():
    logic = loop.Logic(500, state="track")
    for window in range(40):
        logic.update(early=window % 2 == 0, overrun=window in (0, 10, 20))
    assert logic.state == "track"
    logic.update(early=True, overrun=True)
    assert logic.state == "track"
    logic = loop.Logic(500, state="track")
    for window in range(31):
        logic.update(early=window % 2 == 0, overrun=window in (0, 10, 20, 30))
    assert logic.state == "acquire"


def test_logic_refuses_bad_codes():
    with pytest.raises(ValueError):
        loop.Logic(1024)
    with pytest.raises(ValueError):
        loop.Logic(12.5)
    with pytest.raises(ValueError):
        loop.Logic(500, state="hold")


# Recovery from a preset

def test_early_start_needs_13_updates():
    # 60 ps early at 5 ps a code is 12 codes; the 13th update comes from
    # the window that ran half at the lock code and still ended 2.5 ps early
    count, trace = loop.updates_to_recover(linear_plant(), 3, 500, 60)
    assert trace["code"][0] == 512
    assert count == 13
    assert trace["error"][12] == pytest.approx(-2.5 * PS, abs=0.01 * PS)


def test_step_at_known_ring():
    assert loop.step_at(linear_plant(5.0), 3, 500) == pytest.approx(5 * PS, rel=1e-6)
    assert loop.step_at(linear_plant(2.5), 3, 500) == pytest.approx(2.5 * PS, rel=1e-6)


def test_late_start_carries_its_error():
    # R1: the late ring relaunches itself, so the error climbs to 420 ps and
    # the code must pass the lock code by as much again before it turns
    count, trace = loop.updates_to_recover(linear_plant(), 3, 500, -60)
    assert trace["code"][0] == 488
    assert max(trace["error"]) == pytest.approx(420 * PS, abs=0.01 * PS)
    assert count == 25
    assert count > 2 * 12


def test_late_start_with_overruns_reenters_acquire():
    plant = linear_plant(overrun=300 * PS)
    count, trace = loop.updates_to_recover(plant, 3, 500, -60)
    assert trace["overrun"][:8] == [False] * 6 + [True] * 2
    # the fourth overrun loses lock and the code moves 16 a window
    assert trace["code"][11] - trace["code"][10] == 16
    assert count == 14


def test_offset_moves_the_turn():
    # A detector that flips at -10 ps turns two codes sooner
    count, _ = loop.updates_to_recover(linear_plant(offset=10 * PS), 3, 500, 60)
    assert count == 11


def test_recovery_refuses_no_offset():
    with pytest.raises(ValueError):
        loop.updates_to_recover(linear_plant(), 3, 500, 0)


# Relock

def test_relock_known_ring():
    plant = linear_plant()
    time, trace = loop.relock(plant, 3, 500)
    # 1000 ps early at ratio 19 is 200 codes, 13 windows at 16, then 32 TRACK windows
    assert (13 + 32) * WINDOW < time < 100 * WINDOW
    assert time == pytest.approx(77 * WINDOW)
    assert trace["locked"][76] and not trace["locked"][75]
    assert trace["code"][1] == 484


def test_relock_without_lock_fails():
    # 950 MHz lies below this band
    codes = np.arange(0, 1024)
    ring = Ring(codes, {3: 1e9 * (1 + 1e-5 * codes)})
    with pytest.raises(RuntimeError, match="no lock"):
        loop.relock(Plant(ring), 3, 0, limit=200)


def test_typical_relock_within_the_budget():
    time, _ = loop.relock(Plant.typical(), 3, 381)
    assert 0.9e-6 < time < 2e-6


# Trim target

def test_trim_for_wait():
    plant = Plant(linear_plant().ring, offset=7.4 * PS, trim_step=3.47 * PS)
    trim, wait = loop.trim_for(plant, 2 * PS)
    assert trim == 14
    assert wait == pytest.approx(0.46 * PS, abs=0.001 * PS)


def test_choose_wait_lies_in_range():
    wait, scores = loop.choose_wait(Plant.typical(), 3, 381, windows=1000)
    assert 0 <= wait <= 4 * PS
    assert scores[wait] == min(scores.values())
    assert len(scores) == 9


# Agreement

def test_agreement_known():
    assert loop.agreement_pct({"early": 27, "late": 17}, {"early": 16, "late": 17}) == pytest.approx(68.75)


def test_agreement_takes_the_worse_start_in_both_orders():
    assert loop.agreement_pct({"early": 18, "late": 12}, {"early": 20, "late": 10}) == pytest.approx(20)
    assert loop.agreement_pct({"early": 12, "late": 18}, {"early": 10, "late": 20}) == pytest.approx(20)


def test_agreement_factor_of_two():
    assert loop.agreement_pct({"early": 32, "late": 10}, {"early": 16, "late": 10}) == pytest.approx(100)
    assert loop.agreement_pct({"early": 8, "late": 10}, {"early": 16, "late": 10}) == pytest.approx(50)


@pytest.mark.parametrize("transistor, model", [
    ({"early": 16}, {"early": 16, "late": 10}),
    ({"early": 16, "late": 10}, {"late": 10}),
    ({"early": 16, "late": None}, {"early": 16, "late": 10}),
    ({"early": 16, "late": 10}, {"early": 0, "late": 10}),
    ({"early": 16.5, "late": 10}, {"early": 16, "late": 10}),
    ({"early": "16", "late": 10}, {"early": 16, "late": 10}),
])
def test_agreement_missing_or_garbled_fails(transistor, model):
    with pytest.raises(ValueError):
        loop.agreement_pct(transistor, model)


# Calibrated code

def test_calibrated_code_without_gate_is_the_lock_code():
    assert loop.calibrated_code(linear_plant(), 3) == pytest.approx(500, abs=0.01)


@pytest.mark.parametrize("delay_ps, expected", [(10.0, 502.0), (-10.0, 498.0)])
def test_calibrated_code_holds_the_gate_delay(delay_ps, expected):
    # a gate that adds its delay to every window asks for a faster ring, 5 ps a code
    plant = linear_plant()
    plant.gate = (np.array([-1e-9, 1e-9]), np.array([delay_ps, delay_ps]) * PS)
    assert loop.calibrated_code(plant, 3) == pytest.approx(expected, abs=0.01)


def test_calibrated_code_refuses_an_unreachable_ratio():
    with pytest.raises(ValueError):
        loop.calibrated_code(linear_plant(), 3, ratio=40)
    with pytest.raises(ValueError):
        loop.calibrated_code(linear_plant(), 3, windows=2)
    with pytest.raises(ValueError):
        loop.calibrated_code(linear_plant(), 5)


def test_lock_code_holds_the_lengthened_window():
    # windows 20 ps longer than the free-running tuning lock 4 codes higher at 5 ps a code
    plant = linear_plant(step_ps=5.0)
    assert loop.lock_code(plant, 3) == 500
    plant.lengthen = 20 * PS
    assert loop.lock_code(plant, 3) == 504
    plant.lengthen = -20 * PS
    assert loop.lock_code(plant, 3) == 496
