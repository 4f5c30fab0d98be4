"""Loop plant tests"""

import json

import numpy as np
import pytest

from model.plant import TYPICAL, WINDOW, Plant, Ring, load_figures

PS = 1e-12
RATIO = 20


def ring_at(*length_errors_ps):
    """A one-band ring whose windows of RATIO cycles run long by each given error at codes 0, 1, 2, ...

    A single error gets a second code 1 ps faster.
    """
    if len(length_errors_ps) == 1:
        length_errors_ps += (length_errors_ps[0] - 1,)
    return Ring(range(len(length_errors_ps)), {3: [RATIO / (WINDOW + e * PS) for e in length_errors_ps]})


def linear_ring(step_ps, lock_code=500):
    """A ring whose window end moves step_ps a code, on time at lock_code."""
    codes = np.arange(0, 1024)
    return Ring(codes, {3: RATIO / (WINDOW - (codes - lock_code) * step_ps * PS)})


# Ring

def test_ring_interpolates_ln_f():
    ring = Ring([0, 100], {0: [800e6, 1000e6]})
    assert ring.frequency(0, 0) == pytest.approx(800e6)
    assert ring.frequency(0, 100) == pytest.approx(1000e6)
    assert ring.frequency(0, 50) == pytest.approx(np.sqrt(800e6 * 1000e6), rel=1e-9)
    assert ring.code_for(0, np.sqrt(800e6 * 1000e6)) == pytest.approx(50)


@pytest.mark.parametrize("codes, bands", [
    ([0], {0: [1e9]}),
    ([0, 10, 5], {0: [1e9, 1.1e9, 1.2e9]}),
    ([0, 10], {0: [1e9]}),
    ([0, 10], {0: [1.1e9, 1e9]}),
    ([0, 10], {0: [1e9, float("nan")]}),
    ([0, 10], {0: [-1e9, 1e9]}),
    ([0, "ten"], {0: [1e9, 1.1e9]}),
    ([0, 10], {}),
])
def test_ring_refuses_bad_tables(codes, bands):
    with pytest.raises(ValueError):
        Ring(codes, bands)


def test_ring_refuses_unknown_band_and_code():
    ring = Ring([0, 100], {0: [800e6, 1000e6]})
    with pytest.raises(ValueError):
        ring.frequency(1, 50)
    with pytest.raises(ValueError):
        ring.frequency(0, 101)
    with pytest.raises(ValueError):
        ring.code_for(0, 1100e6)


# Window equation

def test_late_ring_carries_its_error():
    plant = Plant(ring_at(10), overrun=1e-9)
    errors = []
    for _ in range(4):
        plant.window(0, 3, RATIO, 16)
        errors.append(plant.error / PS)
    assert errors == pytest.approx([10, 20, 30, 40], abs=0.01)


def test_early_ring_waits_at_the_gate():
    plant = Plant(ring_at(-10), overrun=1e-9)
    errors = []
    for _ in range(3):
        plant.window(0, 3, RATIO, 16)
        errors.append(plant.error / PS)
    assert errors == pytest.approx([-10, -10, -10], abs=0.01)


def test_late_start_recovers_by_the_carry():
    # 5 ps a code, 12 codes slow: the late start carries 60 ps, then the
    # error grows by less each window as the code rises one a window, half
    # a window after each decision
    plant = Plant(linear_ring(5.0), overrun=1e-9)
    errors = []
    for code in range(488, 501):
        plant.window(code, 3, RATIO, 16)
        errors.append(plant.error / PS)
    assert errors[:4] == pytest.approx([60, 117.5, 170, 217.5], abs=0.01)
    assert errors[-1] == pytest.approx(420, abs=0.01)


def test_code_moves_at_mid_window():
    plant = Plant(linear_ring(5.0), overrun=1e-9)
    plant.window(520, 3, RATIO, 16)
    plant.window(516, 3, RATIO, 16)
    assert plant.error == pytest.approx(-90e-12, abs=0.01 * PS)
    plant.window(516, 3, RATIO, 16)
    assert plant.error == pytest.approx(-80e-12, abs=0.01 * PS)


def test_gate_delay_table():
    # +20 ps near coincidence, -10 ps for a late r: a ring 10 ps slow a
    # window first climbs, then settles where the gate absorbs its lateness
    gate = ([-50 * PS, 0, 50 * PS], [0, 20 * PS, -10 * PS])
    plant = Plant(ring_at(10), overrun=1e-9, gate=gate)
    errors = []
    for _ in range(40):
        plant.window(0, 3, RATIO, 16)
        errors.append(plant.error / PS)
    assert errors[:3] == pytest.approx([10, 34, 43.6], abs=0.01)
    assert errors[-1] == pytest.approx(50, abs=0.01)
    # held at the early end, and extended along the last slope, -0.6, past the late end
    assert plant.gate_delay(-80 * PS) == 0
    assert plant.gate_delay(200 * PS) == pytest.approx(-100 * PS)


def test_gate_delay_held_past_the_overrun_threshold():
    # Extended along the last slope, -0.6, up to the 100 ps threshold, then held: an overrun
    # window does not halt
    gate = ([-50 * PS, 0, 50 * PS], [0, 20 * PS, -10 * PS])
    plant = Plant(ring_at(10), overrun=100 * PS, gate=gate)
    assert plant.gate_delay(80 * PS) == pytest.approx(-28 * PS)
    assert plant.gate_delay(200 * PS) == pytest.approx(-40 * PS)
    assert plant.gate_delay(5e-9) == pytest.approx(-40 * PS)


def test_gate_delay_rising_at_its_end_does_not_grow_past_the_threshold():
    # A last slope of +0.15, as the staircase at tt ended, would make a late ring's error grow
    # 15 % a window past the table; held past the threshold it grows only by the window's length error
    gate = ([-50 * PS, 200 * PS, 240 * PS], [0, -54 * PS, -48 * PS])
    plant = Plant(ring_at(-100), overrun=330 * PS, gate=gate)
    assert plant.gate_delay(330 * PS) == pytest.approx(-34.5 * PS)
    assert plant.gate_delay(20e-9) == pytest.approx(-34.5 * PS)

    # Below the threshold the window carries the lateness and the extended delay, 300 ps less 39 ps
    plant.halted = False
    plant.error = 300 * PS
    plant.window(0, 3, RATIO, 16)
    assert plant.error / PS == pytest.approx(300 - 39 - 100, abs=0.01)


def test_gate_table_refuses_bad_points():
    with pytest.raises(ValueError):
        Plant(ring_at(0), gate=([0, -10 * PS], [0, 1 * PS]))
    with pytest.raises(ValueError):
        Plant(ring_at(0), gate=([0, 10 * PS], [0]))
    with pytest.raises(ValueError):
        Plant(ring_at(0), gate=([0, 10 * PS], [0, float("nan")]))


def test_ratio_sets_the_window_length():
    plant = Plant(ring_at(0), overrun=1e-9)
    plant.window(0, 3, 19, 16)
    assert plant.error == pytest.approx(-1e-9, abs=0.01 * PS)


def test_overrun_past_the_threshold():
    plant = Plant(ring_at(100), overrun=350 * PS)
    decisions = [plant.window(0, 3, RATIO, 16) for _ in range(4)]
    assert [overrun for _, overrun in decisions] == [False, False, False, True]
    assert plant.error == pytest.approx(400 * PS, abs=0.01 * PS)
    assert not plant.reloaded


# Reload after an overrun

def launched_at(periods):
    """A launch range narrow enough to fix the launch delay at periods ring periods."""
    return (periods, periods + 1e-9)


@pytest.mark.parametrize("launch, expected_ps", [(1.0, 100 - 1005), (0.5, 100 - 1.5 * 1005), (1.5, 100 - 0.5 * 1005)])
def test_reload_window_error_for_a_given_launch(launch, expected_ps):
    # Windows 100 ps long have a ring period of 1005 ps. After the overrun the reload window counts
    # two cycles fewer from the ring's running phase and carries none of the 400 ps
    plant = Plant(ring_at(100), overrun=350 * PS, reload_launch=launched_at(launch))
    for _ in range(4):
        plant.window(0, 3, RATIO, 16)
    assert plant.window(0, 3, RATIO, 16) == (True, False)
    assert plant.reloaded
    assert plant.error / PS == pytest.approx(expected_ps, abs=0.01)

    # The next window starts from a halt
    assert plant.window(0, 3, RATIO, 16) == (False, False)
    assert not plant.reloaded
    assert plant.error / PS == pytest.approx(100, abs=0.01)


def test_reload_window_reads_early_whatever_its_error():
    # 1200 ps long windows, period 1060 ps: the reload window ends 140 ps late, below the threshold,
    # yet reads early, and the window after it carries the 140 ps as any late window does
    plant = Plant(ring_at(1200), offset=7.4 * PS, overrun=350 * PS, reload_launch=launched_at(1.0))
    assert plant.window(0, 3, RATIO, 16) == (False, True)
    assert plant.window(0, 3, RATIO, 16) == (True, False)
    assert plant.error / PS == pytest.approx(140, abs=0.01)
    assert plant.window(0, 3, RATIO, 16) == (True, True)
    assert plant.error / PS == pytest.approx(1340, abs=0.01)


def test_reload_window_past_the_threshold_overruns_again():
    # 1500 ps long windows, period 1075 ps: launched 1.4 periods late the reload window ends 855 ps
    # late, so the next one is a reload again
    plant = Plant(ring_at(1500), overrun=350 * PS, reload_launch=launched_at(1.4))
    plant.window(0, 3, RATIO, 16)
    assert plant.window(0, 3, RATIO, 16)[1]
    assert plant.reloaded and plant.error / PS == pytest.approx(855, abs=0.01)
    assert plant.window(0, 3, RATIO, 16)[1]
    assert plant.reloaded and plant.error / PS == pytest.approx(855, abs=0.01)


def test_reload_launch_spreads_over_its_range():
    # Every second window reloads; its launch delay, in periods, is uniform over 0.5 to 1.5
    plant = Plant(ring_at(400), overrun=350 * PS, seed=5)
    period = (WINDOW + 400 * PS) / RATIO
    launches = []
    for _ in range(2000):
        plant.window(0, 3, RATIO, 16)
        if plant.reloaded:
            launches.append((plant.error - 400 * PS) / period + 2)
    assert len(launches) == 1000
    assert 0.5 <= min(launches) < 0.51 and 1.49 < max(launches) <= 1.5
    assert np.mean(launches) == pytest.approx(1.0, abs=0.03)


def test_reload_draws_leave_other_seeds_alone():
    # Windows that never overrun draw only their jitter, so the window noise is as it was
    quiet = Plant(ring_at(-100), jitter=6 * PS, seed=3, reload_launch=(0.1, 0.2))
    plain = Plant(ring_at(-100), jitter=6 * PS, seed=3)
    for _ in range(20):
        quiet.window(0, 3, RATIO, 16)
        plain.window(0, 3, RATIO, 16)
    assert quiet.error == plain.error


def test_cal_decision_ends_a_reload():
    plant = Plant(ring_at(100), overrun=50 * PS)
    assert plant.window(0, 3, RATIO, 16)[1]
    plant.cal_decision(16)
    plant.window(0, 3, RATIO, 16)
    assert not plant.reloaded and plant.error / PS == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("launch", [(1.0,), (1.0, 1.5, 2.0), (1.5, 0.5), (1.0, 1.0), (-0.5, 1.0), (0.5, float("nan")),
                                    ("0.5", "x"), "ab", 1.0])
def test_reload_launch_refuses_garbled_ranges(launch):
    with pytest.raises(ValueError):
        Plant(ring_at(0), reload_launch=launch)


def test_overrun_leaves_the_last_decision():
    # The detector is not clocked, so early holds; the logic must count the window late
    plant = Plant(ring_at(1000, -300), overrun=300 * PS)
    assert plant.window(1, 3, RATIO, 16) == (True, False)
    assert plant.window(0, 3, RATIO, 16) == (True, True)


# Detector

@pytest.mark.parametrize("error_ps, trim, early", [
    (-10.0, 16, True),
    (-5.0, 16, False),
    (-5.0, 14, True),
    (-10.0, 18, False),
    (-15.0, 18, True),
])
def test_detector_sign(error_ps, trim, early):
    plant = Plant(ring_at(error_ps), offset=7.4 * PS, trim_step=3.5 * PS, overrun=1e-9)
    assert plant.window(0, 3, RATIO, trim) == (early, False)
    assert plant.threshold(trim) == pytest.approx(-(7.4 + 3.5 * (trim - 16)) * PS)


@pytest.mark.parametrize("trim, early", [(16, False), (13, True), (18, False), (11, True)])
def test_cal_decision_sign(trim, early):
    plant = Plant(ring_at(0), offset=7.4 * PS, trim_step=3.5 * PS)
    assert all(plant.cal_decision(trim) == early for _ in range(50))


def test_cal_noise_splits_a_balanced_detector():
    plant = Plant(ring_at(0), offset=7.0 * PS, trim_step=3.5 * PS)
    share = np.mean([plant.cal_decision(14) for _ in range(2000)])
    assert 0.4 < share < 0.6


# Jitter

def test_window_jitter_rms_and_seed():
    def errors(plant):
        out = []
        for _ in range(4000):
            plant.window(0, 3, RATIO, 16)
            out.append(plant.error)
        return np.array(out)

    first = errors(Plant(ring_at(-100), jitter=6 * PS, seed=3))
    again = errors(Plant(ring_at(-100), jitter=6 * PS, seed=3))
    other = errors(Plant(ring_at(-100), jitter=6 * PS, seed=4))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first) / PS == pytest.approx(6.0, rel=0.05)
    assert np.mean(first) / PS == pytest.approx(-100, abs=0.5)


def test_cal_decisions_leave_the_window_jitter():
    quiet = Plant(ring_at(-100), jitter=6 * PS, seed=3)
    busy = Plant(ring_at(-100), jitter=6 * PS, seed=3)
    quiet.window(0, 3, RATIO, 16)
    busy.window(0, 3, RATIO, 16)
    busy.cal_decision(16)
    quiet.window(0, 3, RATIO, 16)
    busy.window(0, 3, RATIO, 16)
    assert quiet.error == busy.error


# Freerun count

def test_count_period():
    plant = Plant(ring_at(0))
    assert plant.count_period(0, 3, RATIO) == pytest.approx(2 * WINDOW)
    assert plant.count_period(0, 3, 10) == pytest.approx(WINDOW)


# Typical plant

def test_typical_plant_matches_its_figures():
    plant = Plant.typical()
    ring = plant.ring
    assert ring.frequency(3, 381) == pytest.approx(1e9, rel=1e-4)
    step = RATIO / ring.frequency(3, 381) - RATIO / ring.frequency(3, 382)
    assert step / PS == pytest.approx(3.8, abs=0.05)
    assert ring.frequency(31, 0) == pytest.approx(294.6e6, rel=1e-6)
    assert ring.frequency(0, 1023) / ring.frequency(1, 1023) == pytest.approx(1.10, abs=0.01)
    assert ring.frequency(3, 1023) / ring.frequency(3, 0) == pytest.approx(1.21, abs=0.01)
    assert plant.threshold(16) == pytest.approx(-7.4 * PS)
    # a larger trim code delays the detector's clock, so its threshold comes later
    assert plant.threshold(18) == pytest.approx(-0.46 * PS)
    assert plant.cal_decision(19) and not plant.cal_decision(16)
    assert plant.overrun == pytest.approx(300 * PS)
    assert plant.jitter == pytest.approx(6 * PS)


def test_typical_plant_holds_950_mhz_in_band_3():
    assert 0 < Plant.typical().ring.code_for(3, 950e6) < 381


def write_figures(tmp_path, change):
    figures = json.loads(TYPICAL.read_text())
    change(figures)
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(figures))
    return path


def test_figures_missing_a_key_fail(tmp_path):
    path = write_figures(tmp_path, lambda figures: figures.pop("step_ps"))
    with pytest.raises(ValueError, match="step_ps"):
        Plant.from_figures(load_figures(path))


def test_figures_not_a_number_fail(tmp_path):
    path = write_figures(tmp_path, lambda figures: figures.update(offset_ps="seven"))
    with pytest.raises(ValueError, match="offset_ps"):
        Plant.from_figures(load_figures(path))


def test_figures_garbled_or_missing_file_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"bands": 32, "top_code": ')
    with pytest.raises(ValueError):
        load_figures(garbled)
    with pytest.raises(ValueError):
        load_figures(tmp_path / "absent.json")


def test_plant_refuses_bad_parameters():
    ring = ring_at(0)
    with pytest.raises(ValueError):
        Plant(ring, overrun=0.0)
    with pytest.raises(ValueError):
        Plant(ring, jitter=-1 * PS)
    with pytest.raises(ValueError):
        Plant(ring, offset=float("nan"))
    with pytest.raises(TypeError):
        Plant({3: [1e9, 1.1e9]})
    with pytest.raises(ValueError):
        Plant(ring).window(0, 3, 19.5, 16)


def test_lengthen_moves_every_window_by_the_same_time():
    # a restarted window 90 ps longer than the free-running tuning puts the plant's lock that much later
    plain = Plant(ring_at(-100), overrun=1e-9)
    longer = Plant(ring_at(-100), overrun=1e-9, lengthen=90 * PS)
    plain.window(0, 3, RATIO, 16)
    longer.window(0, 3, RATIO, 16)
    assert plain.error / PS == pytest.approx(-100) and longer.error / PS == pytest.approx(-10)
    with pytest.raises(ValueError):
        Plant(ring_at(0), lengthen=float("inf"))


def test_a_move_across_a_coarse_carry_kicks_its_window():
    # linear ring at 5 ps a code, on time at 500: the move 513 to 511 crosses the carry at 512 and the
    # window runs 48 ps long on top of its 5 ps (the mean of the two periods); the move back runs 16 ps short
    plant = Plant(linear_ring(5.0), overrun=1e-9, kicks=(48 * PS, -16 * PS))
    plant.window(513, 3, RATIO, 16)
    plant.window(511, 3, RATIO, 16)
    assert plant.error / PS == pytest.approx(-60 + 48, abs=0.01)
    plant.window(513, 3, RATIO, 16)
    assert plant.error / PS == pytest.approx(-60 - 16, abs=0.01)

    # moves that stay between carries, and a plant without kicks, run as before
    plant.window(515, 3, RATIO, 16)
    assert plant.error / PS == pytest.approx(-70, abs=0.01)
    plain = Plant(linear_ring(5.0), overrun=1e-9)
    plain.window(513, 3, RATIO, 16)
    plain.window(511, 3, RATIO, 16)
    assert plain.error / PS == pytest.approx(-60, abs=0.01)


def test_kicks_refuse_bad_values():
    with pytest.raises(ValueError):
        Plant(ring_at(0), kicks=(1 * PS,))
    with pytest.raises(ValueError):
        Plant(ring_at(0), kicks=(float("nan"), 0.0))
