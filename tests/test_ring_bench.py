"""Ring bench measurement tests"""

import json

import numpy as np
import pytest

from benches import common, plot_ring
from model import tuning

PS = 1e-12


def bank(ratio=1.1, span=1.2, base=1.4e9):
    """Geometric bands, each rising by span from code 0 to the top code."""
    frequencies = {}
    for band in range(tuning.BANDS):
        bottom = base / ratio ** band
        for code in tuning.FIT_CODES:
            frequencies[(band, code)] = bottom * (1 + (span - 1) * code / tuning.TOP_CODE)
    return frequencies


def power_law_fits(exponent, bands=tuning.BANDS):
    """Fits for f proportional to I to the given power."""
    x = np.log([100e-6, 110e-6, 120e-6, 130e-6])
    return {band: np.polynomial.Polynomial.fit(x, exponent * x + band, 3) for band in range(bands)}


def linear_currents(lsb=50e-9, base=100e-6, bad=None):
    """DC table of a linear DAC, with an optional (code, current) error."""
    table = {code: (base + lsb * code, 1.1) for code in range(tuning.TOP_CODE + 1)}
    if bad is not None:
        code, error = bad
        table[code] = (table[code][0] + error, 1.1)
    return table



# fitted frequency and code
def test_frequency_at_and_code_for_invert_each_other():
    # f = I^0.5 with I = 100 uA + 50 nA a code: code 420 gives sqrt(121 uA)
    fit = power_law_fits(0.5)[0]
    currents = linear_currents()
    assert tuning.frequency_at(fit, currents, 420) == pytest.approx(np.sqrt(121e-6), rel=1e-6)
    assert tuning.frequency_at(fit, currents, [0, 420])[0] == pytest.approx(np.sqrt(100e-6), rel=1e-6)
    assert tuning.code_for(fit, currents, np.sqrt(121e-6)) == 420

# window-end move

def test_window_move_known_answer():
    # f ~ I^0.5: a 5e-4 current step moves a 20 ns window end by 5 ps
    fit = power_law_fits(0.5)[0]
    move = tuning.window_move(fit, 100e-6, 100.05e-6)
    assert move == pytest.approx(5 * PS, rel=1e-3)


def test_window_move_keeps_sign():
    fit = power_law_fits(0.5)[0]
    assert tuning.window_move(fit, 100.05e-6, 100e-6) < 0


def test_step_range_picks_worst_carry_either_way():
    fits = power_law_fits(0.5, bands=2)
    even = tuning.step_range(linear_currents(), fits)
    below = 100e-6 + 63 * 50e-9

    # a current high by half an LSB at code 64 widens the 63 to 64 step
    high = tuning.step_range(linear_currents(bad=(64, 25e-9)), fits)
    assert high[1] == pytest.approx(20e-9 * 0.5 * 75e-9 / below, rel=1e-3)
    assert high[0] == pytest.approx(even[0], rel=1e-6)

    # low by half an LSB narrows it
    low = tuning.step_range(linear_currents(bad=(64, -25e-9)), fits)
    assert low[0] == pytest.approx(20e-9 * 0.5 * 25e-9 / below, rel=1e-3)
    assert low[1] == pytest.approx(even[1], rel=1e-6)


def test_step_range_catches_non_monotonic_carry():
    fits = power_law_fits(0.5, bands=1)
    step_min, _ = tuning.step_range(linear_currents(bad=(32, -100e-9)), fits)
    assert step_min < 0


# band overlap

def test_overlap_known_answer():
    # ratio 1.1 and span 1.2: (1.2 - 1.1) / 0.2 of the slower band's width
    assert tuning.overlap(bank()) == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("band", [3, 27])
def test_overlap_finds_narrow_gap(band):
    frequencies = bank()
    for code in tuning.FIT_CODES:
        frequencies[(band + 1, code)] *= 0.95
    assert tuning.overlap(frequencies) < 30


def test_overlap_swapped_bands_go_negative():
    frequencies = bank()
    for code in tuning.FIT_CODES:
        frequencies[(5, code)], frequencies[(6, code)] = frequencies[(6, code)], frequencies[(5, code)]
    assert tuning.overlap(frequencies) < 0


def test_overlap_band_that_does_not_rise_fails():
    frequencies = bank()
    frequencies[(9, tuning.TOP_CODE)] = frequencies[(9, 0)] * 0.99
    with pytest.raises(ValueError):
        tuning.overlap(frequencies)


def test_overlap_over_listed_bands_bridges_a_stopped_band():
    # band 6 stopped: 5 and 7 are two ratios apart, (1.2 - 1.21) / 0.2 of the slower band's width
    frequencies = bank()
    for code in tuning.FIT_CODES:
        frequencies[(6, code)] = 0.0
    live = tuning.live_bands(frequencies)
    assert 6 not in live and len(live) == tuning.BANDS - 1
    assert tuning.overlap(frequencies, live) == pytest.approx(-5, rel=1e-6)


def test_overlap_of_one_band_fails():
    with pytest.raises(ValueError):
        tuning.overlap(bank(), [4])


@pytest.mark.parametrize("code", tuning.FIT_CODES)
def test_live_bands_drop_a_band_stopped_at_any_code(code):
    frequencies = bank()
    frequencies[(9, code)] = 0.0
    assert tuning.live_bands(frequencies) == [band for band in range(tuning.BANDS) if band != 9]


def test_live_bands_missing_point_fails():
    frequencies = bank()
    del frequencies[(3, 341)]
    with pytest.raises(KeyError):
        tuning.live_bands(frequencies)


# band and code for 1 GHz

def test_pick_1ghz_prefers_mid_code_in_either_order():
    currents = {0: (100e-6, 1.1), tuning.TOP_CODE: (150e-6, 1.1)}
    x = np.log([100e-6, 150e-6])

    def fit(bottom):
        # f ~ I from bottom at code 0
        return np.polynomial.Polynomial.fit(x, np.log(bottom) + x - x[0], 1)

    near_top = fit(0.7e9)
    near_mid = fit(0.8e9)
    frequencies = {}
    for band, bottom in ((0, 0.7e9), (1, 0.8e9)):
        frequencies[(band, 0)] = bottom
        frequencies[(band, tuning.TOP_CODE)] = bottom * 1.5
    band, code = tuning.pick_1ghz(frequencies, currents, {0: near_top, 1: near_mid})
    assert band == 1
    assert code == pytest.approx(tuning.TOP_CODE * 0.25 / 0.5, abs=1)

    swapped = {(0 if b else 1, c): f for (b, c), f in frequencies.items()}
    band, _ = tuning.pick_1ghz(swapped, currents, {0: near_mid, 1: near_top})
    assert band == 0


def test_pick_1ghz_without_a_band_fails():
    frequencies = {(0, 0): 1.1e9, (0, tuning.TOP_CODE): 1.3e9}
    currents = {0: (100e-6, 1.1), tuning.TOP_CODE: (150e-6, 1.1)}
    with pytest.raises(ValueError):
        tuning.pick_1ghz(frequencies, currents, power_law_fits(0.5, bands=1))


# simulator output

def write_r(path, t, v):
    lines = [" time v(r)"] + [f" {a:.12e} {b:.12e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def write_wave(path, frequency, stop=40e-9, points=8000):
    t = np.linspace(0, stop, points)
    write_r(path, t, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t))


def test_ring_frequency_known_answer(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 1.0e9)
    assert common.ring_frequency(path, 1.8) == pytest.approx(1.0e9, rel=1e-3)


def test_ring_frequency_too_few_edges_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 0.2e9)
    with pytest.raises(common.BenchError):
        common.ring_frequency(path, 1.8)


def test_ring_frequency_wrong_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(g)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(common.BenchError):
        common.ring_frequency(path, 1.8)


def test_ring_frequency_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        common.ring_frequency(tmp_path / "absent.txt", 1.8)


def write_level(path, level, stop=80e-9, points=4000, ripple=0.0):
    t = np.linspace(0, stop, points)
    write_r(path, t, np.where(t < 3e-9, 1.7, level + ripple * np.sin(2 * np.pi * 0.3e9 * t)))


def test_ring_stopped_reads_the_level(tmp_path):
    path = tmp_path / "wave.txt"
    write_level(path, 0.764)
    assert common.ring_stopped(path, 1.8) == pytest.approx(0.764, abs=1e-3)


def test_ring_stopped_slow_ring_still_runs(tmp_path):
    # 0.1 GHz: too few edges for a frequency, but r still crosses in the second half
    path = tmp_path / "wave.txt"
    write_wave(path, 0.1e9, stop=80e-9)
    with pytest.raises(common.BenchError):
        common.ring_frequency(path, 1.8)
    assert common.ring_stopped(path, 1.8) is None


def test_ring_stopped_swinging_level_still_runs(tmp_path):
    # r wanders by 0.2 V about 0.5 V without crossing mid-supply
    path = tmp_path / "wave.txt"
    write_level(path, 0.5, ripple=0.1)
    assert common.ring_stopped(path, 1.8) is None


def test_ring_stopped_wrong_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(g)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(common.BenchError):
        common.ring_stopped(path, 1.8)


def test_printed_reads_each_key():
    output = ("Circuit: x\nDC 12\ncurrent = -1.5e-04\nvoltage = 1.13\nnoise\n"
              "DC 13\ncurrent = -1.6e-04\nvoltage = 1.12\n")
    rows = common.printed(output, "DC", ["current", "voltage"])
    assert rows == {"12": [-1.5e-4, 1.13], "13": [-1.6e-4, 1.12]}


def test_printed_missing_value_fails():
    with pytest.raises(common.BenchError):
        common.printed("DC 12\ncurrent = -1.5e-04\n", "DC", ["current", "voltage"])


def test_printed_value_twice_fails():
    output = "DC 12\ncurrent = -1.5e-04\nvoltage = 1.1\ncurrent = -1.6e-04\n"
    with pytest.raises(common.BenchError):
        common.printed(output, "DC", ["current", "voltage"])


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_printed_garbled_value_fails(value):
    with pytest.raises(common.BenchError):
        common.printed(f"DC 12\ncurrent = {value}\nvoltage = 1.1\n", "DC", ["current", "voltage"])


def test_environment_missing_variable_fails():
    with pytest.raises(common.BenchError):
        common.environment_from({"SIGNOFF_HEADER": "h.spice"})


# plot input

def test_plot_reads_and_draws(tmp_path):
    curves = {"corner": "tt", "codes": [0, 1023],
              "bands": [{"band": 0, "f_mhz": [1000, 1200]}, {"band": 1, "f_mhz": [900, 1080]}]}
    source = tmp_path / "ring_tuning.json"
    source.write_text(json.dumps(curves))
    output = tmp_path / "ring_tuning.png"
    plot_ring.plot(plot_ring.load(source), output)
    assert output.stat().st_size > 1000


def test_plot_short_band_fails(tmp_path):
    curves = {"corner": "tt", "codes": [0, 1023], "bands": [{"band": 0, "f_mhz": [1000]}]}
    source = tmp_path / "ring_tuning.json"
    source.write_text(json.dumps(curves))
    with pytest.raises(ValueError):
        plot_ring.load(source)


def test_band_step_known_answer():
    assert tuning.band_step(bank(ratio=1.1)) == pytest.approx(1.1)


@pytest.mark.parametrize("band", [0, 30])
def test_band_step_finds_largest_in_either_place(band):
    # one step of 1.2 among steps of 1.1, at the fast end and at the slow end
    frequencies = bank(ratio=1.1)
    for other in range(band + 1, tuning.BANDS):
        for code in tuning.FIT_CODES:
            frequencies[(other, code)] /= 1.2 / 1.1
    assert tuning.band_step(frequencies) == pytest.approx(1.2)


def test_band_step_over_listed_bands_bridges_a_stopped_band():
    frequencies = bank(ratio=1.1)
    for code in tuning.FIT_CODES:
        frequencies[(12, code)] = 0.0
    assert tuning.band_step(frequencies, tuning.live_bands(frequencies)) == pytest.approx(1.21)


def test_band_step_missing_band_fails():
    frequencies = bank()
    del frequencies[(5, 0)]
    with pytest.raises(KeyError):
        tuning.band_step(frequencies)


# code and band bits on their sources

def test_alter_bits_known_answer():
    # code 5 and band 18, most significant bit first
    lines = common.alter_bits(5, 18, 1.8)
    levels = {line.split()[1]: float(line.split()[-1]) for line in lines}
    assert len(lines) == 15 and all(line.startswith("alter ") for line in lines)
    assert [bit for bit in range(10) if levels[f"vdac{bit}src"] > 0] == [0, 2]
    assert [bit for bit in range(5) if levels[f"vband{bit}src"] > 0] == [1, 4]
    assert levels["vdac0src"] == 1.8


def test_alter_bits_name_sources_of_the_deck():
    environment = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.62}
    deck = common.ring_deck(environment, "t", common.alter_bits(1023, 31, 1.62)).splitlines()
    defined = {line.split()[0] for line in deck if line.startswith("v")}
    for line in common.alter_bits(1023, 31, 1.62):
        assert line.split()[1] in defined
        assert line.endswith("= 1.62")


# expected periods

def test_expected_periods_known_answer_in_either_order():
    # a quarter of the mid-code current doubles the period, and more current shortens it
    currents = {0: (0.5e-4, 1.1), 1023: (0.5e-4 + 1.5e-4 * 1023 / tuning.MID_CODE, 1.1)}
    guesses = tuning.expected_periods({2: 1e-9, 5: 3e-9}, currents, [(2, 0), (5, 1023)])
    assert guesses[(2, 0)] == pytest.approx(2e-9, rel=1e-9)
    assert guesses[(5, 1023)] == pytest.approx(3e-9 * (2e-4 / currents[1023][0]) ** 0.5, rel=1e-9)
    assert guesses[(5, 1023)] < 3e-9


def test_expected_periods_missing_band_fails():
    currents = {0: (1e-4, 1.1), 1023: (2e-4, 1.1)}
    with pytest.raises(KeyError):
        tuning.expected_periods({0: 1e-9}, currents, [(1, 0)])


@pytest.mark.parametrize("bad", [0.0, -1e-4, float("nan")])
def test_expected_periods_bad_current_fails(bad):
    currents = {0: (bad, 1.1), 1023: (2e-4, 1.1)}
    with pytest.raises(ValueError):
        tuning.expected_periods({0: 1e-9}, currents, [(0, 0)])


def test_ring_frequency_ignores_edges_after_until(tmp_path):
    # 1 GHz from 0: edges after en at 1, 2, ... ns, the 13th at 13 ns
    path = tmp_path / "wave.txt"
    write_wave(path, 1.0e9)
    assert common.ring_frequency(path, 1.8, until=13.5e-9) == pytest.approx(1.0e9, rel=1e-3)
    with pytest.raises(common.TooFewEdges):
        common.ring_frequency(path, 1.8, until=12.5e-9)


# sweep attempts, with ngspice replaced by written waveforms

class FakeRing:
    """Stands in for common.run, writing r from each run's true period, or settling it after two cycles.

    periods and settled are keyed by the run's point, (band, code) for a
    sweep run and band for an estimate run.
    """

    def __init__(self, periods, settled=()):
        self.periods = periods
        self.settled = set(settled)
        self.decks = []
        self.stops = {}

    def __call__(self, environment, name, text):
        self.decks.append(name)
        print(f"fake ngspice: {name}")
        for line in text.splitlines():
            fields = line.split()
            if fields[:1] == ["tran"]:
                step, stop = float(fields[1]), float(fields[2])
            elif fields[:1] == ["wrdata"]:
                numbers = tuple(int(field) for field in fields[1][:-4].split("_") if field.isdigit())
                point = numbers[0] if len(numbers) == 1 else numbers
                self.stops.setdefault(point, []).append(stop)
                self.write(environment["dir"] / fields[1], point, step, stop)
        return ""

    def write(self, path, point, step, stop):
        t = np.arange(0, stop + step / 2, step)
        phase = np.clip(t - common.EN_RISE, 0, None) / self.periods[point]
        v = 0.9 - 0.9 * np.cos(2 * np.pi * phase)
        if point in self.settled:
            v = np.where(phase < 2, v, 0.764)
        write_r(path, t, v)


def bench_folder(tmp_path):
    return {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8, "dir": tmp_path, "corner": "tt"}


SWEPT = [(0, 0), (0, 1023), (31, 0)]
ESTIMATES = {0: 1e-9, 31: 3e-9}


def sweep_with(monkeypatch, tmp_path, fake, guesses=True):
    monkeypatch.setattr(common, "run", fake)
    environment = bench_folder(tmp_path)
    expected = {point: ESTIMATES[point[0]] for point in SWEPT} if guesses else None
    return common.sweep(environment, SWEPT, ESTIMATES, 0, print, expected)


def test_sweep_short_run_measures_every_point(monkeypatch, tmp_path):
    fake = FakeRing({point: ESTIMATES[point[0]] * 1.05 for point in SWEPT})
    frequencies = sweep_with(monkeypatch, tmp_path, fake)
    assert fake.decks == ["ring_sweep0_short"]
    for point in SWEPT:
        assert frequencies[point] == pytest.approx(1 / fake.periods[point], rel=1e-3)
        assert fake.stops[point][0] == pytest.approx(common.EN_RISE + common.SHORT_RUN_PERIODS * ESTIMATES[point[0]],
                                                     rel=1e-3)


def test_sweep_slow_point_runs_again_in_full(monkeypatch, tmp_path):
    # 30 % slow: too few edges in the short run, enough in the full one
    periods = {point: ESTIMATES[point[0]] for point in SWEPT}
    periods[(31, 0)] *= 1.3
    fake = FakeRing(periods)
    frequencies = sweep_with(monkeypatch, tmp_path, fake)
    assert fake.decks == ["ring_sweep0_short", "ring_sweep0_0"]
    assert frequencies[(31, 0)] == pytest.approx(1 / periods[(31, 0)], rel=1e-3)
    assert fake.stops[(31, 0)][1] == pytest.approx(common.run_stop(ESTIMATES[31]), rel=1e-3)
    assert len(fake.stops[(0, 0)]) == 1


def test_sweep_settled_ring_goes_straight_to_the_long_run(monkeypatch, tmp_path):
    periods = {point: ESTIMATES[point[0]] for point in SWEPT}
    fake = FakeRing(periods, settled=[(0, 1023)])
    frequencies = sweep_with(monkeypatch, tmp_path, fake)
    assert fake.decks == ["ring_sweep0_short", "ring_sweep0_1"]
    assert frequencies[(0, 1023)] == 0.0
    assert frequencies[(0, 0)] == pytest.approx(1e9, rel=1e-3)


def test_sweep_ring_too_slow_everywhere_fails(monkeypatch, tmp_path):
    periods = {point: ESTIMATES[point[0]] for point in SWEPT}
    periods[(0, 0)] *= 5
    fake = FakeRing(periods)
    with pytest.raises(common.BenchError, match="too slow"):
        sweep_with(monkeypatch, tmp_path, fake)
    assert fake.decks == ["ring_sweep0_short", "ring_sweep0_0", "ring_sweep0_1"]


def test_sweep_without_guesses_runs_in_full(monkeypatch, tmp_path):
    fake = FakeRing({point: ESTIMATES[point[0]] for point in SWEPT})
    frequencies = sweep_with(monkeypatch, tmp_path, fake, guesses=False)
    assert fake.decks == ["ring_sweep0_0"]
    assert frequencies[(31, 0)] == pytest.approx(1 / 3e-9, rel=1e-3)


# period estimate

def test_estimate_periods_known_answer(monkeypatch, tmp_path):
    fake = FakeRing({0: 0.6e-9, 31: 2.8e-9})
    monkeypatch.setattr(common, "run", fake)
    periods = common.estimate_periods(bench_folder(tmp_path))
    assert fake.decks == ["ring_estimate"]
    assert fake.stops[0] == [pytest.approx(common.run_stop(1e-9), rel=1e-3)]
    assert periods[0] == pytest.approx(0.6e-9, rel=1e-3)
    assert periods[31] == pytest.approx(2.8e-9, rel=1e-3)
    assert periods[10] == pytest.approx(0.6e-9 + 2.2e-9 * 10 / 31, rel=1e-3)


def test_estimate_periods_slow_band_runs_again_longer(monkeypatch, tmp_path):
    # band 31 at 1.6 times its guess lacks edges at the usual margin
    fake = FakeRing({0: 0.6e-9, 31: 6.4e-9})
    monkeypatch.setattr(common, "run", fake)
    periods = common.estimate_periods(bench_folder(tmp_path))
    assert fake.decks == ["ring_estimate", "ring_estimate"]
    assert fake.stops[31][1] == pytest.approx(common.run_stop(4e-9, margin=2.5), rel=1e-3)
    assert periods[31] == pytest.approx(6.4e-9, rel=1e-3)


def test_estimate_periods_too_slow_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(common, "run", FakeRing({0: 3.5e-9, 31: 2.8e-9}))
    with pytest.raises(common.TooFewEdges):
        common.estimate_periods(bench_folder(tmp_path))
