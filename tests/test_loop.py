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


def test_window_after_an_overrun_counts_late():
    # The reload window reads early, yet moves the code up; the next early window moves it down
    logic = loop.Logic(500, state="track")
    assert logic.update(early=True, overrun=True) == 501
    assert logic.update(early=True) == 502
    assert logic.update(early=True) == 501


def test_overrun_then_overrun_again_then_reload():
    logic = loop.Logic(500, state="track")
    codes = [logic.update(early=e, overrun=o) for e, o in ((False, True), (True, True), (True, False), (True, False))]
    assert codes == [501, 502, 503, 502]


def test_previous_overrun_holds_across_a_new_acquisition():
    logic = loop.Logic(500, state="track")
    logic.update(early=True, overrun=True)
    logic.enter_acquire()
    assert logic.update(early=True) == 517


# TRACK gear

def test_early_run_gears_up_and_late_steps_back_by_the_last_two():
    # runs 1 to 8 step 1, then 2, 4, 8 and 16 from run 12 on. The first late decision takes back
    # the last two steps of the top gear, 16 + 16, to the code of two decisions before
    logic = loop.Logic(500, state="track")
    codes = [logic.update(early=True) for _ in range(14)]
    assert codes == [499, 498, 497, 496, 495, 494, 493, 492, 490, 486, 478, 462, 446, 430]
    late = [logic.update(early=False) for _ in range(3)]
    assert late == [462, 463, 464]
    assert late[0] == codes[-3]


def test_run_of_8_keeps_the_track_step():
    # the lock allows runs of 8, so they never gear up and the late decision after them steps 1
    assert loop.GEAR_RUN == loop.LOCK_RUN
    logic = loop.Logic(500, state="track")
    feed(logic, ([False] * 8 + [True]) * 3)
    assert logic.code == 500 - 3 * 7
    assert logic.last_step == 1


@pytest.mark.parametrize("run, last, back", [(9, 490, 3), (10, 486, 6), (11, 478, 12), (12, 462, 24), (13, 446, 32)])
def test_step_back_is_the_sum_of_the_last_two_steps(run, last, back):
    # 2 + 1, 4 + 2, 8 + 4, 16 + 8 below the top gear, and 16 + 16 at it
    logic = loop.Logic(500, state="track")
    codes = [logic.update(early=True) for _ in range(run)]
    assert codes[-1] == last
    assert logic.update(early=False) == last + back == codes[-3]
    assert logic.last_step == back
    assert logic.update(early=False) == last + back + 1


def test_late_runs_never_gear_up():
    logic = loop.Logic(500, state="track")
    assert [logic.update(early=False) for _ in range(12)] == list(range(501, 513))
    assert logic.update(early=True) == 511


def test_gear_tops_out_at_16_from_a_larger_track_step():
    # from a track step of 4 the gear gives 8 and then 16, so the step back is 16 + 16
    four = loop.Logic(500, state="track", track_step=4)
    assert [four.update(early=True) for _ in range(11)] == [496, 492, 488, 484, 480, 476, 472, 468, 460, 444, 428]
    assert four.update(early=False) == 460
    assert four.update(early=False) == 464

    # A track step of 20 is never geared above itself, so the late decision takes no step back
    twenty = loop.Logic(500, state="track", track_step=20)
    feed(twenty, [False] * 11)
    assert twenty.code == 280
    assert twenty.update(early=False) == 300


def test_reload_window_ends_an_early_run_with_the_step_back():
    # the overrun comes on the twelfth window, after steps of 4 and 8, so it steps 12 back
    logic = loop.Logic(500, state="track")
    feed(logic, [False] * 11)
    assert logic.code == 478
    assert logic.update(early=True, overrun=True) == 490
    assert logic.update(early=True) == 491
    assert logic.update(early=True) == 490


def test_acquire_keeps_its_gears():
    logic = loop.Logic(500)
    assert [logic.update(early=True) for _ in range(8)] == list(range(484, 371, -16))
    # the handover decision is taken in ACQUIRE and steps 1, whatever ACQUIRE stepped before
    feed(logic, [True, False, True])
    assert logic.state == "track"
    assert logic.code == 372 + 4 - 4 + 1


def test_logic_refuses_bad_codes():
    with pytest.raises(ValueError):
        loop.Logic(1024)
    with pytest.raises(ValueError):
        loop.Logic(12.5)
    with pytest.raises(ValueError):
        loop.Logic(500, state="hold")


@pytest.mark.parametrize("track_step", [0, -1, 32, 2.5, "1", None, True])
def test_logic_refuses_garbled_track_steps(track_step):
    # the slow gain register holds whole codes up to 31
    with pytest.raises(ValueError):
        loop.Logic(500, state="track", track_step=track_step)


# Recovery from a preset

def test_early_start_gears_down_and_steps_back():
    # 60 ps early at 5 ps a code is 12 codes. Eight steps of 1 leave 4, the step of 4 passes the lock
    # code by 2, and the first late window takes back 4 + 2 to code 504, which then drains one a window
    count, trace = loop.updates_to_recover(linear_plant(), 3, 500, 60)
    assert trace["code"][:18] == [512, 511, 510, 509, 508, 507, 506, 505, 504, 502, 498, 504, 503, 502, 501, 500,
                                  499, 500]
    assert count == 10
    assert trace["error"][9] == pytest.approx(-15 * PS, abs=0.01 * PS)
    assert trace["error"][10] == pytest.approx(0, abs=0.01 * PS)
    assert trace["error"][11] == pytest.approx(-5 * PS, abs=0.01 * PS)
    assert trace["error"][12] == pytest.approx(-17.5 * PS, abs=0.01 * PS)


def test_large_early_start_reaches_the_top_gear():
    # 150 ps early is 30 codes. Eight steps of 1, then 2, 4, 8 and 16 pass the lock code by 8, and
    # 16 + 8 back leaves the code 16 early. Its next run gears up again, to 8 and then 8 + 4 back
    count, trace = loop.updates_to_recover(linear_plant(), 3, 500, 150)
    assert trace["code"][:13] == [530, 529, 528, 527, 526, 525, 524, 523, 522, 520, 516, 508, 492]
    assert trace["code"][13:27] == [516, 515, 514, 513, 512, 511, 510, 509, 508, 506, 502, 494, 506, 507]
    assert count == 12
    assert trace["error"][11] == pytest.approx(-60 * PS, abs=0.01 * PS)
    assert trace["error"][14] == pytest.approx(-77.5 * PS, abs=0.01 * PS)
    assert max(trace["error"]) == pytest.approx(10 * PS, abs=0.01 * PS)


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


def test_late_start_overrun_reloads_and_counts_late():
    # The seventh window overruns, and the reload window after it, launched one period late, ends
    # 974 ps early and carries nothing. It reads early, and the logic still counts it late
    plant = linear_plant(overrun=300 * PS)
    plant.reload_launch = (1.0, 1.0 + 1e-9)
    count, trace = loop.updates_to_recover(plant, 3, 500, -60)
    assert trace["overrun"][:9] == [False] * 6 + [True] + [False] * 2
    assert trace["error"][7] == pytest.approx(-973.875 * PS, abs=0.01 * PS)
    assert trace["error"][8] == pytest.approx(22.5 * PS, abs=0.01 * PS)
    assert trace["code"][6:10] == [494, 495, 496, 497]
    assert not any(trace["overrun"][7:])
    assert count == 18


def test_offset_moves_the_turn():
    # 15 ps early stays below the gear. A detector that flips at -10 ps turns two codes sooner
    count, _ = loop.updates_to_recover(linear_plant(), 3, 500, 15)
    assert count == 4
    count, _ = loop.updates_to_recover(linear_plant(offset=10 * PS), 3, 500, 15)
    assert count == 2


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


# Band search

def test_search_count_known():
    # 1 GHz at M = 20 toggles count every 40 ns, so 10.24 us holds 128 rises
    assert loop.search_count(1e9, 20) == 128
    assert loop.search_count(1e9, 10) == 256
    assert loop.search_count(0.95e9, 20) == 122
    assert loop.search_count(1.05e9, 20) == 134


@pytest.mark.parametrize("frequency, ratio", [(0.0, 20), (-1e9, 20), (1e9, 9), (1e9, 21)])
def test_search_count_refuses_garbled_inputs(frequency, ratio):
    with pytest.raises(ValueError):
        loop.search_count(frequency, ratio)


@pytest.mark.parametrize("counts, ratio, expected", [
    ((122, 144), 19, False), ((121, 144), 19, True), ((112, 132), 19, True), ((112, 132), 20, True),
    ((129, 144), 20, False), ((112, 127), 20, False), ((112, 134), 21, False), ((112, 135), 21, True)])
def test_holds_against_the_target_of_a_ratio(counts, ratio, expected):
    assert loop.holds(counts, 20, ratio) == expected


def test_room_counts_the_neighbouring_ratios_within_range():
    assert loop.room((112, 132), 20) == 1
    assert loop.room((122, 144), 20) == 0
    assert loop.room((110, 140), 15) == 2
    # at M = 10 only 11 is a neighbour, whose target is 140.8 counts
    assert loop.room((100, 140), 10) == 0
    assert loop.room((100, 141), 10) == 1


def test_halve_keeps_the_band_bits_while_the_ring_is_fast_enough():
    assert loop.halve(lambda band: 200 - 8 * band) == 9
    assert loop.halve(lambda band: 128 if band <= 13 else 127) == 13
    assert loop.halve(lambda band: 100) == 0
    # the last band has no slower neighbour, so the pair is 30 and 31
    assert loop.halve(lambda band: 300) == 30


def test_choose_band_keeps_room_for_a_ratio_step_in_both_orders():
    # The typical corner's pair: band 7 holds 1000 MHz with the wider margin, band 8 holds 950 MHz too
    assert loop.choose_band(7, (122, 144), (112, 132), 20) == 8
    assert loop.choose_band(7, (112, 132), (122, 144), 20) == 7


def test_choose_band_between_equals_takes_the_wider_margin_in_both_orders():
    assert loop.choose_band(4, (118, 140), (110, 131), 20) == 4
    assert loop.choose_band(4, (110, 131), (118, 140), 20) == 5
    assert loop.choose_band(4, (123, 140), (124, 131), 20) == 4


def test_choose_band_takes_the_one_that_holds_the_target():
    assert loop.choose_band(4, (129, 150), (112, 132), 20) == 5
    assert loop.choose_band(4, (118, 140), (100, 127), 20) == 4
    assert loop.choose_band(4, (129, 150), (100, 127), 20) is None


def test_band_search_on_a_ring_of_known_counts():
    offsets = {102: -8, 512: 0, 921: 10}
    counts = {(band, code): 170 - 8 * band + offsets[code] for band in range(32) for code in offsets}
    search = loop.band_search(lambda band, code: counts[(band, code)], 20)
    # at mid code band 5 counts 130 and band 6 counts 122; band 5 spans 122 to 140, which misses 950 MHz,
    # and band 6 114 to 132
    assert search["lower"] == 5
    assert search["counts"] == {5: (122, 140), 6: (114, 132)}
    assert search["band"] == 6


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
