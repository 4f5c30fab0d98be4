"""TRACK gear study tests"""

import numpy as np
import pytest

from model import loop
from model.plant import WINDOW, Plant, Ring
from studies import track_gear

PS = 1e-12


def linear_plant(step_ps=5.0, lock_code=500):
    codes = np.arange(0, 1024)
    ring = Ring(codes, {3: 20 / (WINDOW - (codes - lock_code) * step_ps * PS)})
    return Plant(ring, offset=0.0, overrun=1e-9, jitter=0.0)


def test_variant_swaps_the_rule_and_puts_it_back():
    built, first = loop.Logic, loop.GEAR_RUN
    with track_gear.variant("half", 4):
        assert loop.Logic is track_gear.HalfStepBack and loop.GEAR_RUN == 4
    assert loop.Logic is built and loop.GEAR_RUN == first
    with pytest.raises(ValueError):
        with track_gear.variant("third"):
            pass
    with pytest.raises(ValueError):
        with track_gear.variant("sum", 0):
            pass


def test_half_step_back_takes_back_half_the_top_gear():
    # 16 + 16 as built, 8 with the half step
    for rule, back in (("sum", 462), ("half", 438)):
        logic = track_gear.RULES[rule](500, state="track")
        codes = [logic.update(early=True) for _ in range(14)]
        assert codes[-1] == 430
        assert logic.update(early=False) == back


def test_first_within_and_settled_from():
    errors = np.array([-50, -40, -20, 35, 10, -5, 0]) * PS
    assert track_gear.first_within(errors) == 2
    assert track_gear.settled_from(errors) == 4
    assert track_gear.settled_from(errors[:4]) is None
    assert track_gear.settled_from(errors[4:]) == 0
    assert track_gear.first_within(errors[:2]) is None


def test_start_from_150_ps_early_on_the_linear_plant():
    # 30 codes early. The step back returns the code 16 codes early and the late error stays at 10 ps,
    # where the half step leaves it late by 20 ps and then settles at once
    for rule, settled, late in (("sum", 28, 10.0), ("half", 12, 20.0)):
        with track_gear.variant(rule):
            figures = track_gear.start(linear_plant(), 150.0)
        assert figures["preset"] == 530
        assert figures["first_within"] == 12
        assert figures["settled_from"] == settled
        assert figures["largest_late_ps"] == pytest.approx(late, abs=0.01)
        assert figures["overruns"] == 0 and figures["losses"] == 0


def test_lock_on_the_linear_plant_cycles_without_the_gear():
    figures = track_gear.at_lock(linear_plant(), windows=400, skip=100)
    assert figures["worst_ps"] == pytest.approx(7.5, abs=0.01)
    assert figures["geared"] == 0
    assert figures["longest_early_run"] == 3


def test_plant_at_sets_the_threshold_exactly():
    plant = track_gear.plant_at(1, -2.0)
    assert plant.threshold(plant.trim_centre + 5) == pytest.approx(-2.0 * PS)
    assert track_gear.plant_at(1).threshold(16) == pytest.approx(-7.4 * PS)


def test_spread():
    assert track_gear.spread([9.52, 11.04], "ps", 1) == "9.5 to 11.0 ps"
    assert track_gear.spread([17, 17]) == "17"


def test_study_prints_every_section(capsys):
    track_gear.main(["--seeds", "1", "--many", "2"])
    out = capsys.readouterr().out
    assert out.startswith("rule sum, gear from run 9")
    for line in ("+400 ps (centre trim code, preset 486", "relock 19 to 20 (threshold -2.0 ps)", "lock at -7.4 ps",
                 "400 ps early, settled from, seeds 1 to 2: [34, 37]"):
        assert line in out
