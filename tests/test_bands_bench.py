"""Band order bench tests"""

import numpy as np
import pytest

from benches import bands, common
from model import tuning

VDD = 1.8


def bank(ratio=1.05, top=1.6e9):
    """Bands that each run slower than the one below by ratio."""
    return {band: top / ratio ** band for band in range(tuning.BANDS)}


# smallest ratio

def test_ratio_known_answer():
    ratio, _ = bands.band_ratio_min(bank())
    assert ratio == pytest.approx(1.05, rel=1e-9)


def test_ratio_catches_a_halved_band():
    frequencies = bank()
    frequencies[20] /= 2
    ratio, band = bands.band_ratio_min(frequencies)
    assert ratio == pytest.approx(0.525, rel=1e-9)
    assert band == 20


@pytest.mark.parametrize("low", [15, 3, 30])
def test_ratio_swapped_bands_fall_below_one(low):
    frequencies = bank()
    frequencies[low], frequencies[low + 1] = frequencies[low + 1], frequencies[low]
    ratio, band = bands.band_ratio_min(frequencies)
    assert ratio == pytest.approx(1 / 1.05, rel=1e-9)
    assert band == low


@pytest.mark.parametrize("first, second", [(1.01, 1.02), (1.02, 1.01)])
def test_ratio_picks_the_smaller_of_two_dips(first, second):
    # bands 3 and 27 sit closer to the band above them than the rest
    frequencies = {}
    value = 1.6e9
    for band in range(tuning.BANDS):
        frequencies[band] = value
        value /= first if band == 3 else second if band == 27 else 1.05
    ratio, band = bands.band_ratio_min(frequencies)
    assert ratio == pytest.approx(min(first, second), rel=1e-9)
    assert band == (3 if first < second else 27)


@pytest.mark.parametrize("stopped", [0, 14, tuning.BANDS - 1])
def test_ratio_stopped_band_reads_zero(stopped):
    frequencies = bank()
    frequencies[stopped] = 0.0
    assert bands.band_ratio_min(frequencies) == (0.0, stopped)


def test_ratio_missing_band_fails():
    frequencies = bank()
    del frequencies[17]
    with pytest.raises(ValueError):
        bands.band_ratio_min(frequencies)


def test_ratio_unknown_band_fails():
    frequencies = bank()
    frequencies[tuning.BANDS] = 3e8
    with pytest.raises(ValueError):
        bands.band_ratio_min(frequencies)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1e9, "1.2e9", None, True])
def test_ratio_garbled_frequency_fails(value):
    frequencies = bank()
    frequencies[9] = value
    with pytest.raises(ValueError):
        bands.band_ratio_min(frequencies)


# printed runs

def run_lines(count=tuning.BANDS, step="1.2e-11", stop="1.1e-08"):
    return "".join(f"BAND {band}\nrun_step = {step}\nrun_stop = {stop}\n" for band in range(count))


def test_runs_read_every_band():
    runs = bands.band_runs("Circuit: x\n" + run_lines())
    assert sorted(runs) == list(range(tuning.BANDS))
    assert runs[31] == (1.2e-11, 1.1e-8)


def test_runs_missing_band_fails():
    with pytest.raises(common.BenchError):
        bands.band_runs(run_lines(count=tuning.BANDS - 1))


@pytest.mark.parametrize("step, stop", [("fast", "1.1e-08"), ("1.2e-11", "nan"), ("0", "1.1e-08"),
                                        ("1.2e-11", "4e-10")])
def test_runs_garbled_value_fails(step, stop):
    with pytest.raises(common.BenchError):
        bands.band_runs(run_lines(step=step, stop=stop))


def test_runs_empty_output_fails():
    with pytest.raises(common.BenchError):
        bands.band_runs("ngspice-45 done\n")


# expected meas failures

def test_missed_edge_is_not_a_failure():
    log = ("Error: measure  edge_last  when(WHEN) : out of interval\n"
           " meas tran edge_last when v(r)=0.9 rise=13 td=5e-10 failed!\n")
    assert common.failure(log, bands.MISSED_EDGE) is None


@pytest.mark.parametrize("line", ["Error: measure  other  when(WHEN) : out of interval",
                                  "Error: no such vector edge_last",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_other_errors_still_fail(line):
    assert common.failure(line + "\n", bands.MISSED_EDGE) is not None


# one band's run

def write_r(path, t, v):
    lines = [" time v(r)"] + [f" {a:.12e} {b:.12e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_band_frequency_known_answer(tmp_path):
    path = tmp_path / "bands_4.txt"
    t = np.arange(0, 20e-9, 10e-12)
    write_r(path, t, 0.9 + 0.9 * np.sin(2 * np.pi * 1.0e9 * t))
    assert bands.band_frequency(path, VDD, 10e-12, t[-1]) == pytest.approx(1.0e9, rel=1e-3)


def test_band_frequency_stopped_ring_reads_zero(tmp_path):
    path = tmp_path / "bands_9.txt"
    t = np.arange(0, 40e-9, 20e-12)
    write_r(path, t, np.where(t < 3e-9, 1.7, 0.765))
    assert bands.band_frequency(path, VDD, 20e-12, t[-1]) == 0.0


def test_band_frequency_slow_ring_fails(tmp_path):
    # still swinging, with too few edges
    path = tmp_path / "bands_30.txt"
    t = np.arange(0, 40e-9, 20e-12)
    write_r(path, t, 0.9 + 0.9 * np.sin(2 * np.pi * 0.2e9 * t))
    with pytest.raises(common.BenchError):
        bands.band_frequency(path, VDD, 20e-12, t[-1])


def test_band_frequency_ignores_edges_in_the_last_steps(tmp_path):
    # the 13th edge after en comes at 13.24 ns, inside the last three steps of a run to 13.25 ns
    path = tmp_path / "bands_2.txt"

    def wave(t):
        return 0.9 + 0.9 * np.sin(2 * np.pi * 1.0e9 * (t - 1.24e-9))

    t = np.arange(0, 13.255e-9, 10e-12)
    write_r(path, t, wave(t))
    with pytest.raises(common.BenchError):
        bands.band_frequency(path, VDD, 10e-12, t[-1])

    # 50 ps longer, it is read
    t = np.arange(0, 13.305e-9, 10e-12)
    write_r(path, t, wave(t))
    assert bands.band_frequency(path, VDD, 10e-12, t[-1]) == pytest.approx(1.0e9, rel=1e-3)


def test_band_frequency_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        bands.band_frequency(tmp_path / "bands_0.txt", VDD, 10e-12, 20e-9)


# deck lines

def test_band_lines_set_the_band_at_mid_code():
    lines = bands.band_lines(6, VDD)
    alters = [line for line in lines if line.startswith("alter ")]
    assert alters == common.alter_bits(tuning.MID_CODE, 6, VDD)
    assert lines[-2:] == ['echo "BAND 6"', "print run_step run_stop"]
    assert sum(line.startswith("wrdata bands_6.txt v(r)") for line in lines) == 2
