"""Jitter equations tests"""

import math

import numpy as np
import pytest

from model import noise

T = 20e-9
PS = 1e-12


# Known answers

def test_white_noise_through_known_isf_gives_known_window_jitter():
    # h(φ) = h0 (1 + sin 2πφ) has ⟨h²⟩ = 1.5 h0², so S_y = 1.5 h0² S_i
    grid = noise.phase_grid(400)
    h0 = 1e4
    h = h0 * (1 + np.sin(2 * np.pi * grid))
    density = 4e-24
    rate = noise.white_rate(h, np.full(len(grid), density))
    assert rate == pytest.approx(1.5 * h0 ** 2 * density, rel=1e-9)
    # the window increment of a white rate has variance S_y T/2
    jitter = math.sqrt(noise.window_variance(noise.White(rate), T))
    assert jitter == pytest.approx(math.sqrt(rate * T / 2), rel=1e-3)
    assert jitter / PS == pytest.approx(2.449, abs=0.01)


def test_doubled_density_gives_root_two():
    grid = noise.phase_grid(64)
    h = np.full(len(grid), 2e4)
    f = noise.offset_grid(1e4, 5e7)
    results = []
    for density in (1e-24, 2e-24):
        rate = noise.White(noise.white_rate(h, np.full(len(grid), density)))
        window = math.sqrt(noise.window_variance(rate, T))
        output = noise.integrate(f, noise.restarted_spectrum(f, rate, T, gain=0.5), 1e4, 5e7)
        results.append((window, output))
    assert results[1][0] / results[0][0] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert results[1][1] / results[0][1] == pytest.approx(math.sqrt(2), rel=1e-9)


def test_restarted_spectrum_matches_the_closed_form():
    f = np.geomspace(1e3, 5e8, 60)
    computed = noise.restarted_spectrum(f, noise.White(1e-15), T)
    assert np.allclose(computed, noise.restarted_walk(f, 1e-15, T), rtol=2e-3)


def test_restart_bounds_the_walk():
    # no loop: time-averaged variance S_y T/4, a flat spectrum S_y T²/3 at low offsets
    density = 1e-15
    f = np.geomspace(1e2, 1e11, 4000)
    spectrum = noise.restarted_walk(f, density, T)
    tail = 2 * density / (2 * np.pi * f[-1]) ** 2 * f[-1]
    assert np.trapezoid(spectrum, f) + tail == pytest.approx(density * T / 4, rel=2e-3)
    assert spectrum[0] == pytest.approx(density * T ** 2 / 3, rel=1e-3)


def test_flicker_keeps_the_sign_of_the_isf():
    grid = noise.phase_grid(200)
    density = np.ones((3, len(grid))) * np.array([[1e-20], [1e-21], [1e-22]])
    odd = noise.flicker_rate(1e4 * np.sin(2 * np.pi * grid), density)
    assert np.allclose(odd, 0, atol=1e-30)
    even = noise.flicker_rate(np.full(len(grid), 1e4), density)
    assert np.allclose(even, 1e8 * density[:, 0])


def test_current_rate():
    # 5 ps of window end per µA over a 20 ns window
    assert noise.current_rate(-5e-6, 20e-9) == pytest.approx((5e-6 / 20e-9) ** 2)


def test_isf_from_kicks():
    phase, h = noise.isf([0.5, 1.25] + [k / 10 for k in range(2, 8)], [1e-12, -2e-12] + [0.0] * 6, 0.25e-15)
    assert phase[0] == pytest.approx(0.2)
    assert phase[-1] == pytest.approx(0.7)
    assert h[list(phase).index(0.25)] == pytest.approx(-8e3)


def test_periodic_interpolation_wraps():
    values = noise.periodic([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.3, 0.95])
    assert np.allclose(values, [1.5, 2.0, 1.75])


# Loop

def test_linear_loop_matches_a_window_by_window_simulation():
    # white rate, detector noise and dither through the linearised loop, stepped window by window
    density, step, gain, detector = 1e-15, 4e-12, 0.7, 2e-12
    kappa = gain / step
    steps, windows = 100, 6000
    generator = np.random.default_rng(3)
    tau = (np.arange(steps) + 0.5) / steps
    ramp, half = tau, np.maximum(0, tau - 0.5)
    code, previous_code, decision = 0.0, 0.0, 0.0
    squares, ends = [], []
    for window in range(windows):
        increments = generator.normal(0, math.sqrt(density / 2 * T / steps), steps)
        walk = np.cumsum(increments)
        # the walk near each sample's midpoint, and its end
        x = walk - increments / 2 - step * previous_code * ramp - step * decision * half
        v = walk[-1] - step * previous_code - step * decision / 2 + generator.normal(0, detector)
        decision = kappa * v + generator.normal(0, math.sqrt(noise.QUANTISATION_VARIANCE))
        previous_code, code = code, code + decision
        if window > 200:
            squares.append(np.mean(x ** 2))
            ends.append(v)
    f = np.geomspace(1e2, 5e10, 3000)
    spectrum = (noise.restarted_spectrum(f, noise.White(density), T, gain)
                + noise.sequence_spectrum(f, detector ** 2, gain, T, gain)
                + noise.sequence_spectrum(f, noise.QUANTISATION_VARIANCE, step, T, gain))
    tail = 2 * density / (4 * math.pi ** 2 * f[-1])
    assert np.mean(squares) == pytest.approx(np.trapezoid(spectrum, f) + tail, rel=0.05)
    assert np.var(ends) == pytest.approx(noise.decision_variance([noise.White(density)], T, gain, step,
                                                                 detector ** 2), rel=0.05)


def test_loop_removes_slow_frequency_noise():
    # a rate that wanders slowly (1/f²) grows without bound unless the loop holds it
    rate = noise.Spectrum([1e3, 1e9], [1e-7, 1e-19])
    f = noise.offset_grid(1e4, 5e7)
    free = noise.integrate(f, noise.restarted_spectrum(f, rate, T, 0.0), 1e4, 5e7)
    held = noise.integrate(f, noise.restarted_spectrum(f, rate, T, 0.5), 1e4, 5e7)
    assert held < 0.2 * free


def test_loop_gain_is_self_consistent():
    step = 4e-12
    gain, sigma = noise.loop_gain([noise.White(1e-15)], T, step)
    assert gain == pytest.approx(step * math.sqrt(2 / math.pi) / sigma)
    assert math.sqrt(noise.decision_variance([noise.White(1e-15)], T, gain, step)) == pytest.approx(sigma, rel=1e-6)
    assert 0 < gain < 2


def test_quiet_ring_left_with_the_dither_alone():
    # the linearised decision keeps its own dither, so the error stays of the order of a step
    step = 4e-12
    gain, sigma = noise.loop_gain([noise.White(1e-22)], T, step)
    assert 0 < gain < 2
    assert 0.3 * step < sigma < 3 * step


# Integration

def test_band_edges():
    f = np.linspace(1e3, 1e8, 100001)
    flat = np.ones_like(f)
    assert noise.integrate(f, flat, 1e4, 5e7) == pytest.approx(math.sqrt(5e7 - 1e4), rel=1e-4)
    assert noise.integrate(f, flat, 1e4, 2e7) == pytest.approx(math.sqrt(2e7 - 1e4), rel=1e-4)
    # a point just outside the band adds nothing
    spike = flat.copy()
    spike[f > 5.0001e7] = 1e6
    spike[f < 0.9999e4] = 1e6
    assert noise.integrate(f, spike, 1e4, 5e7) == pytest.approx(math.sqrt(5e7 - 1e4), rel=1e-4)


def test_tones_are_left_out():
    f = np.linspace(1e3, 1e8, 100001)
    flat = np.ones_like(f)
    tone = 25e6
    without = noise.integrate(f, flat, 1e4, 5e7, tones=[tone], width=0.02)
    assert without ** 2 == pytest.approx(5e7 - 1e4 - 2 * 0.02 * tone, rel=1e-3)
    assert noise.bang_bang_tones(T)[0] == pytest.approx(25e6)


def test_phase_noise_of_a_known_timing_psd():
    # 1e-30 s²/Hz at 1 GHz: L = 10 log10(0.5 (2π 1e9)² 1e-30) = -107.05 dBc/Hz
    assert noise.phase_noise_dbc(np.array([1e-30]), 1e9)[0] == pytest.approx(-107.05, abs=0.01)


# Garbled and missing input

@pytest.mark.parametrize("frequencies, density", [
    ([1e3, 1e6], [1e-20]),
    ([1e3, 1e6], [1e-20, float("nan")]),
    ([1e3, 1e6], [1e-20, -1e-22]),
    ([1e6, 1e3], [1e-20, 1e-22]),
    ([0.0, 1e3], [1e-20, 1e-22]),
    ([1e3], [1e-20]),
    ([], []),
], ids=["ragged", "not finite", "negative", "falling", "zero frequency", "one point", "empty"])
def test_spectrum_garbled(frequencies, density):
    with pytest.raises(ValueError):
        noise.Spectrum(frequencies, density)


def test_isf_garbled():
    with pytest.raises(ValueError):
        noise.isf([0.1, 0.2], [1e-12, 1e-12], 1e-15)
    with pytest.raises(ValueError):
        noise.isf(np.linspace(0, 0.9, 10), np.zeros(9), 1e-15)
    with pytest.raises(ValueError):
        noise.isf(np.linspace(0, 0.9, 10), np.zeros(10), 0.0)
    with pytest.raises(ValueError):
        noise.isf(np.linspace(0, 0.9, 10), [float("nan")] + [0.0] * 9, 1e-15)


def test_integrate_garbled():
    f = np.geomspace(1e3, 1e8, 50)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones(49), 1e4, 5e7)
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones(50), 1e4, 5e7)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones(50), 5e7, 1e4)
    with pytest.raises(ValueError, match="outside"):
        noise.integrate(f, np.ones(50), 1e2, 5e7)
    with pytest.raises(ValueError):
        noise.integrate(f, np.full(50, np.nan), 1e4, 5e7)


def test_unstable_loop_refused():
    f = noise.offset_grid(1e4, 5e7, 10)
    with pytest.raises(ValueError, match="stable"):
        noise.restarted_spectrum(f, noise.White(1e-15), T, gain=2.5)
    with pytest.raises(ValueError):
        noise.current_rate(1e-6, 0.0)
    with pytest.raises(ValueError):
        noise.white_rate(np.ones(4), np.ones(5))


def test_window_change_keeps_white_and_drops_wander():
    white = noise.White(1e-15)
    assert noise.window_change_variance(white, T) == pytest.approx(noise.window_variance(white, T), rel=2e-3)
    wander = noise.Spectrum([1e3, 1e5, 1e9], [1e-10, 1e-14, 1e-30])
    assert noise.window_change_variance(wander, T) < 0.05 * noise.window_variance(wander, T, low=1e3)
