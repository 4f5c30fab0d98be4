"""Measurement code tests"""

import math
import subprocess

import numpy as np
import pytest

from model.measure import (average_power, held_frequency, crossings, cycles_per_window, dithers, frequency, read_raw,
                           read_wrdata, restart_errors, settled_index, spur_dbc, updates_to_turn, window_drift)

NS = 1e-9
PS = 1e-12


# binary raw files

def write_raw(path, names, rows, flags="real", count=None, points=None, binary=True):
    header = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = "\n".join(header).encode() + b"\n"
    if binary:
        data += b"Binary:\n" + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(data)
    return path


def test_read_raw_known(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], [[1e3, 2e-12], [1e4, 1e-12]])
    vectors = read_raw(path)
    assert vectors["frequency"].tolist() == [1e3, 1e4]
    assert vectors["onoise_spectrum"].tolist() == [2e-12, 1e-12]


@pytest.mark.parametrize("case", ["no binary", "short", "count", "complex", "nan"])
def test_read_raw_garbled(tmp_path, case):
    names, rows = ["frequency", "onoise_spectrum"], [[1e3, 2e-12], [1e4, 1e-12]]
    arguments = {"no binary": {"binary": False}, "short": {"points": 3}, "count": {"count": 3},
                 "complex": {"flags": "complex"}, "nan": {}}[case]
    if case == "nan":
        rows = [[1e3, float("nan")], [1e4, 1e-12]]
    path = write_raw(tmp_path / "a.raw", names, rows, **arguments)
    with pytest.raises(ValueError):
        read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(ValueError):
        read_raw(tmp_path / "none.raw")


def test_read_raw_garbled_variable_line(tmp_path):
    path = tmp_path / "a.raw"
    header = "Flags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1 v(a)\nBinary:\n"
    path.write_bytes(header.encode() + np.zeros(4).tobytes())
    with pytest.raises(ValueError, match="garbled"):
        read_raw(path)


def test_read_raw_reads_ngspice_own_file(tmp_path):
    # a 1 V step into 1 kOhm and 1 pF through a subcircuit: out ends near 1 - exp(-5), mid above it
    deck = """* raw reader check
.subckt rc in out
r1 in mid 500
r2 mid out 500
c1 out 0 1p
.ends rc
vin in 0 pwl(0 0 10p 1)
xpll in out rc
.control
save all
tran 10p 5n
set filetype=binary
write check.raw
quit
.endc
.end
"""
    (tmp_path / "check.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "check.cir"], cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(tmp_path / "check.raw")
    assert vectors["v(out)"][-1] == pytest.approx(1 - np.exp(-5), abs=0.01)
    assert vectors["v(xpll.mid)"][-1] > vectors["v(out)"][-1]
    assert vectors["v(in)"].max() == pytest.approx(1.0)
    assert "i(vin)" in vectors


def bessel(order, x, terms=20):
    return sum((-1) ** k * (x / 2) ** (2 * k + order)
               / (math.factorial(k) * math.factorial(k + order)) for k in range(terms))


def sample_times(stop, mean_step, seed=1):
    # jitter the steps as an adaptive-step simulator does
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.5, 1.5, int(stop / mean_step * 1.2))
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= stop]


# read_wrdata

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_known(tmp_path):
    path = write(tmp_path / "wave.txt",
                 " time            v(g)            v(r)           \n"
                 " 0.00000000e+00  1.80000000e+00  0.00000000e+00 \n"
                 " 1.00000000e-09  2.50000000e-01  1.75000000e+00 \n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(g)", "v(r)"]
    assert data["time"].tolist() == [0.0, 1e-9]
    assert data["v(g)"].tolist() == [1.8, 0.25]
    assert data["v(r)"].tolist() == [0.0, 1.75]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.8\n 1.0e-9 0.0\n",
    " time v(g)\n",
    " time v(g)\n 0.0 1.8\n 1.0e-9 0.0 0.5\n",
    " time v(g)\n 0.0 1.8\n 1.0e-9 low\n",
    " time v(g)\n 0.0 1.8\n 1.0e-9 nan\n",
    " time v(g) v(g)\n 0.0 1.8 1.8\n",
], ids=["empty", "no header", "no data", "ragged", "text field", "not finite", "repeated name"])
def test_read_wrdata_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path / "wave.txt", text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_asymmetric_ramp():
    # rises over 1 ns and falls over 3 ns, twice
    t = np.array([0, 1, 4, 5, 8]) * NS
    v = np.array([0, 1.8, 0, 1.8, 0])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([0.5 * NS, 4.5 * NS], abs=1e-18)
    assert crossings(t, v, 0.9, "fall") == pytest.approx([2.5 * NS, 6.5 * NS], abs=1e-18)
    assert crossings(t, v, 0.45, "rise") == pytest.approx([0.25 * NS, 4.25 * NS], abs=1e-18)
    assert crossings(t, v, 0.45, "fall") == pytest.approx([3.25 * NS, 7.25 * NS], abs=1e-18)


def test_crossings_sample_on_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.9, 1.8, 0.9])
    assert crossings(t, v, 0.9, "rise").tolist() == [1.0]
    assert crossings(t, v, 0.9, "fall").tolist() == []


def test_crossings_bad_input():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "up")
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")


# frequency

def test_frequency_known():
    assert frequency(np.arange(10) * NS) == pytest.approx(1e9, rel=1e-12)
    assert frequency([0, 2 * NS, 4 * NS]) == pytest.approx(5e8, rel=1e-12)


def test_frequency_bad_input():
    with pytest.raises(ValueError):
        frequency([1 * NS])
    with pytest.raises(ValueError):
        frequency([2 * NS, 1 * NS])


# restart_errors

def windows(arrivals, period=1 * NS, cycles=10):
    # end each window's r edges at its arrival at the gate
    steps = np.arange(cycles - 1, -1, -1) * period
    return np.concatenate([arrival - steps for arrival in arrivals])


def test_restart_errors_known():
    en = np.array([20, 40, 60]) * NS
    errors = np.array([-30, 12, -5]) * PS
    r_rise = windows(en + errors)
    assert restart_errors(r_rise, en) == pytest.approx(errors, abs=1e-16)
    assert restart_errors(r_rise, en, period=1 * NS) == pytest.approx(errors, abs=1e-16)


def test_restart_errors_half_period():
    r_rise = np.arange(10) * NS
    assert restart_errors(r_rise, [5.6 * NS]) == pytest.approx([0.4 * NS], abs=1e-16)
    with pytest.raises(ValueError):
        restart_errors(r_rise, [5.6 * NS], period=0.6 * NS)
    with pytest.raises(ValueError):
        restart_errors(r_rise, [20 * NS])


def test_restart_errors_bad_input():
    with pytest.raises(ValueError):
        restart_errors([], [1 * NS])
    with pytest.raises(ValueError):
        restart_errors([1 * NS], [1 * NS])
    with pytest.raises(ValueError):
        restart_errors([2 * NS, 1 * NS], [1 * NS])


# cycles_per_window

def test_cycles_per_window_known():
    en = np.array([0, 20, 40]) * NS
    g_fall = np.concatenate([
        [-1 * NS],
        0.05 * NS + np.arange(10) * NS,
        20.05 * NS + np.arange(11) * 0.95 * NS,
        40.05 * NS + np.arange(5) * NS,
    ])
    assert cycles_per_window(g_fall, en).tolist() == [10, 11]


def test_cycles_per_window_edge_on_restart():
    g_fall = np.array([0, 5, 10, 12]) * NS
    assert cycles_per_window(g_fall, np.array([0, 10, 20]) * NS).tolist() == [2, 2]


def test_cycles_per_window_bad_input():
    with pytest.raises(ValueError):
        cycles_per_window([1 * NS, 2 * NS], [0])
    with pytest.raises(ValueError):
        cycles_per_window([1 * NS, 2 * NS], [10 * NS, 0])


# spur_dbc

def three_tones(t, lower, upper):
    carrier = 2 * np.pi * 1e9 * t
    offset = 2 * np.pi * 50e6 * t
    return (np.cos(carrier + 0.3) + lower * np.cos(carrier - offset + 1.1)
            + upper * np.cos(carrier + offset - 0.7))


@pytest.mark.parametrize("lower, upper", [(0.1, 0.03), (0.03, 0.1)])
def test_spur_larger_sideband_either_side(lower, upper):
    t = 3.3 * NS + sample_times(210 * NS, 20 * PS)
    assert spur_dbc(t, three_tones(t, lower, upper), 1e9, 50e6) == pytest.approx(-20.0, abs=0.05)


def test_spur_phase_modulated_square_wave():
    # a phase deviation beta gives sidebands J1(beta) / J0(beta) on the fundamental
    beta = 0.1
    t = sample_times(400 * NS, 20 * PS, seed=2)
    phase = 2 * np.pi * 1e9 * t + beta * np.sin(2 * np.pi * 50e6 * t)
    v = 0.9 * (1 + np.tanh(np.sin(phase) / 0.15))
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    assert expected == pytest.approx(-26.0, abs=0.05)
    assert spur_dbc(t, v, 1e9, 50e6) == pytest.approx(expected, abs=0.2)


def test_spur_bad_input():
    t = sample_times(70 * NS, 20 * PS)
    with pytest.raises(ValueError):
        spur_dbc(t, three_tones(t, 0.1, 0.1), 1e9, 50e6)
    t = sample_times(200 * NS, 20 * PS)
    with pytest.raises(ValueError):
        spur_dbc(t, three_tones(t, 0.1, 0.1), 50e6, 1e9)
    with pytest.raises(ValueError):
        spur_dbc(t, three_tones(t, 0.1, 0.1)[:-1], 1e9, 50e6)


# average_power

def test_average_power_trapezoid():
    # a plain mean of the samples would give 1.8 mW
    t = np.array([0, 1, 2, 4]) * NS
    i = np.array([0, 0, 2, 2]) * 1e-3
    assert average_power(t, i, 1.8) == pytest.approx(2.25e-3, rel=1e-12)


def test_average_power_sine():
    t = sample_times(100 * NS, 20 * PS)
    t = t * (100 * NS / t[-1])
    i = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert average_power(t, i, 1.8) == pytest.approx(1.8e-3, rel=1e-3)


def test_average_power_bad_input():
    with pytest.raises(ValueError):
        average_power([0, 1 * NS], [-1e-3, -1e-3], 1.8)
    with pytest.raises(ValueError):
        average_power([0, 1 * NS], [1e-3], 1.8)
    with pytest.raises(ValueError):
        average_power([0], [1e-3], 1.8)


# updates_to_turn

def test_updates_to_turn_known():
    assert updates_to_turn([223, 222, 221, 220, 221], -1) == 3
    assert updates_to_turn([10, 11, 12, 13, 14, 13], +1) == 4
    assert updates_to_turn([100, 100, 99, 98, 99], -1) == 3


def test_updates_to_turn_start_up():
    # Two start-up moves the wrong way count, then three along, then the turn
    assert updates_to_turn([46, 47, 48, 47, 46, 45, 46], -1) == 5


def test_updates_to_turn_sign():
    # An early preset read as a late one sees no turn
    with pytest.raises(ValueError):
        updates_to_turn([223, 222, 221, 222], +1)
    assert updates_to_turn([223, 222, 221, 222], -1) == 2


def test_updates_to_turn_fail():
    with pytest.raises(ValueError):
        updates_to_turn([48, 47, 46, 45], -1)
    with pytest.raises(ValueError):
        updates_to_turn([48, 49, 50], -1)
    with pytest.raises(ValueError):
        updates_to_turn([48, 47, 48], 0)
    with pytest.raises(ValueError):
        updates_to_turn([48], -1)
    with pytest.raises(ValueError):
        updates_to_turn([48, float("nan"), 47, 48], -1)


# dithers

def test_dithers():
    assert dithers([5, 4, 5])
    assert dithers([5, 6, 5])
    assert not dithers([5, 4, 3])
    assert not dithers([3, 4, 5])
    assert not dithers([5, 5, 5])


def test_dithers_garbled():
    with pytest.raises(ValueError):
        dithers([5, float("nan"), 5])
    with pytest.raises(ValueError):
        dithers([[5, 4], [4, 5]])


# settled_index

def test_settled_index_known():
    errors = [50, 20, -8, 3, -12, 4, -2, 1]
    assert settled_index(errors, 5) == 5
    assert settled_index(errors, 15) == 2
    assert settled_index(errors, 60) == 0
    assert settled_index([-50, 3], 5) == 1


def test_settled_index_never():
    with pytest.raises(ValueError):
        settled_index([1, 2, 30], 5)
    with pytest.raises(ValueError):
        settled_index([1, 2, -30], 5)
    with pytest.raises(ValueError):
        settled_index([], 5)
    with pytest.raises(ValueError):
        settled_index([1, 2], -1)


# window_drift

def test_window_drift_known():
    # period 1 ns rising by 0.01 ps an edge: a 20-cycle window grows by 4 ps a window
    periods = 1 * NS + 0.01 * PS * np.arange(400)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    drift, lengths = window_drift(edges, 20, 0.0, edges[-1])
    assert len(lengths) == 20
    assert drift == pytest.approx(19 * 4 * PS, rel=1e-6)
    assert lengths[0] == pytest.approx(20 * NS + 1.9 * PS, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_drift_either_way(sign):
    # one long window in the middle, longer or shorter: the drift is its size either way
    periods = np.full(200, 1 * NS)
    periods[105] += sign * 3 * PS
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    drift, _ = window_drift(edges, 10, 0.0, edges[-1])
    assert drift == pytest.approx(3 * PS, rel=1e-6)


def test_window_drift_counts_only_inside():
    # a slow start before start is not counted
    periods = np.full(300, 1 * NS)
    periods[:50] = 1.1 * NS
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    drift, _ = window_drift(edges, 20, edges[60], edges[-1])
    assert drift == pytest.approx(0.0, abs=1e-6 * PS)
    drift, _ = window_drift(edges, 20, 0.0, edges[-1])
    assert drift == pytest.approx(2 * NS, rel=1e-6)


@pytest.mark.parametrize("edges, cycles, start, stop", [
    ([0.0, 1.0], 1, 0.0, 2.0),
    (np.arange(100.0), 20, 0.0, 30.0),
    ([0.0, 2.0, 1.0, 3.0, 4.0], 1, 0.0, 4.0),
    ([0.0, 1.0, float("nan"), 3.0], 1, 0.0, 3.0),
    (np.arange(100.0), 0, 0.0, 99.0),
    (np.arange(100.0), 5, 50.0, 10.0),
])
def test_window_drift_bad_input(edges, cycles, start, stop):
    with pytest.raises(ValueError):
        window_drift(edges, cycles, start, stop)


# frequency over held windows

def window_edges(cycles=20, windows=17, period=1e-9, delay=0.15e-9):
    """Output edges of restarted windows 20 ns apart."""
    return np.concatenate([index * 20e-9 + delay + period * np.arange(cycles) for index in range(windows)])


def test_held_frequency_known_answer():
    assert held_frequency(window_edges(), (20e-9, 320e-9), 20e-9) == pytest.approx(1e9, rel=1e-4)


def test_held_frequency_edge_on_the_window_start():
    # the last edge before the span comes 5 ps after its first start, where a count between starts gains it
    edges = window_edges()
    edges[19] = 20e-9 + 5e-12
    naive = np.count_nonzero((edges >= 20e-9) & (edges < 320e-9)) / 300e-9
    assert naive == pytest.approx(1e9 * 301 / 300, rel=1e-4)
    assert held_frequency(edges, (20e-9, 320e-9), 20e-9) == pytest.approx(1e9, rel=1e-4)


def test_held_frequency_half_rate():
    edges = window_edges(cycles=10, period=2e-9)
    assert held_frequency(edges, (20e-9, 320e-9), 20e-9) == pytest.approx(0.5e9, rel=1e-4)


def test_held_frequency_counts_an_extra_cycle():
    edges = np.sort(np.append(window_edges(), 150e-9 + 19.6e-9))
    assert held_frequency(edges, (20e-9, 320e-9), 20e-9) == pytest.approx(1e9 * 301 / 300, rel=1e-3)


def test_held_frequency_span_past_the_edges_fails():
    with pytest.raises(ValueError):
        held_frequency(window_edges(windows=5), (20e-9, 100e-9), 20e-9)


def test_held_frequency_empty_span_fails():
    with pytest.raises(ValueError):
        held_frequency(window_edges(), (100e-9, 100e-9), 20e-9)
