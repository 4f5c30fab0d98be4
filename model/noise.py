"""Random jitter of a restarted ring

The ring is relaunched by a clean reference edge every window of length T,
so its output edge-time error x(t) holds only what its own noise has
accumulated since the last restart, less the window-length correction that
the bang-bang loop has applied. Every noise source is written as a
stationary timing rate y(t), the edge shift per second that it causes, so
that with no restart and no loop the edge-time error would be z(t) = ∫ y dt.

Conventions: every power spectral density is one-sided and per hertz.
Charges are in coulombs, times in seconds, currents in amperes. S_y is
dimensionless per hertz, S_x (the edge-time error) is s²/Hz.

Ring noise, through the impulse sensitivity function h_X(φ) of node X, the
shift of every later edge per charge injected at phase φ of the cycle (s/C):

    white current noise S_i(φ):          S_y    = ⟨h² S_i⟩
    flicker current noise S_i(φ, f):     S_y(f) = ⟨h √S_i(φ, f)⟩²

where ⟨⟩ is the mean over one cycle. Flicker is slow against the cycle, so
it adds coherently over the cycle and keeps the sign of h.

Slow current noise into a bias node, through the window-end move per current:

    S_y(f) = (∂t_end/∂I / t_end)² S_I(f)

Restart and loop, in window w that starts at t_w = wT, with τ = t − t_w:

    x(t)  = z(t) − z(t_w) − c_w(τ)
    c_w(τ) = s a_{w−2} ρ(τ) + s b_{w−1} ρ½(τ),   ρ(τ) = τ/T,   ρ½(τ) = max(0, τ − T/2)/T

b_k = sign(v_k) is the decision on window k, a_k = a_{k−1} + b_k the code
after it, s the window-end move of one code, and the logic moves the code
half a window after the restart that ends window k. The window-end error
that the detector sees is v_w = u_w − s a_{w−2} − s b_{w−1}/2 + d_w, with
u_w = z(t_{w+1}) − z(t_w) and d_w the detector's own noise.

The decision is linearised as b = κ v + q with κ = √(2/π)/σ_v (Bussgang,
Gaussian v) and q white with variance 1 − 2/π, the loop's dither. With
g = s κ and M(z) = z⁻²/(1 − z⁻¹) + z⁻¹/2 the window-end correction per
decision:

    V(z) = [U + D − s M Q] / (1 + g M)

A window-periodic linear operator on a stationary input has the
time-averaged output spectrum (harmonic transfer functions)

    S_x(f) = T⁻² Σ_n S_y(|f − n/T|) |K(f, f − n/T)|²
    K(f, ν) = K₀(f, ν) − E(ν) W(f)
    K₀(f, ν) = ∫₀ᵀ e^{−j2πfτ} ∫₀^τ e^{j2πνσ} dσ dτ       restarted integrator
    E(ν) = ∫₀ᵀ e^{j2πνσ} dσ                              window increment u_w
    W(f) = g [z⁻² R(f) + z⁻¹(1 − z⁻¹) R½(f)] / Δ(z)       loop correction
    Δ(z) = (1 − z⁻¹)(1 + g z⁻¹/2) + g z⁻²                 characteristic
    R(f) = ∫₀ᵀ ρ(τ) e^{−j2πfτ} dτ, R½ likewise, z = e^{j2πfT}

and a white per-window sequence ξ of variance σ² that enters the code
(ξ = q with gain s, ξ = d with gain g) gives

    S_x(f) = (2/T) σ² |gain [z⁻² R(f) + z⁻¹(1 − z⁻¹) R½(f)] / Δ(z)|²

The window-end jitter that the loop model takes as its input is what is
new in each window, var(u_w − u_{w−1})/2: all of a white jitter and little
of a slow wander, which the loop tracks.

With no loop (g = 0) and white y this reduces to the restarted random walk
S_x = 2 S_y/(2πf)² (1 − sinc(2fT)), whose time-averaged variance is S_y T/4.
"""

import math

import numpy as np

QUANTISATION_VARIANCE = 1 - 2 / math.pi
ALIASES = 256


# Input checks

def _array(values, name, positive=False, allow_zero=True):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if positive and (np.any(array < 0) or (not allow_zero and np.any(array == 0))):
        raise ValueError(f"{name} holds a negative{'' if allow_zero else ' or zero'} value")
    return array


def _number(value, name, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number, not {value!r}")
    return number


# Spectra of the timing rate

class Spectrum:
    """A one-sided PSD given at points, interpolated and extended as power laws in log-log."""

    def __init__(self, frequencies, density):
        f = _array(frequencies, "frequencies", positive=True, allow_zero=False)
        s = _array(density, "density", positive=True)
        if len(f) != len(s):
            raise ValueError(f"frequencies and density differ in length ({len(f)} and {len(s)})")
        if len(f) < 2:
            raise ValueError("a spectrum needs at least two frequencies")
        if np.any(np.diff(f) <= 0):
            raise ValueError("frequencies must rise")
        self.frequencies = f
        self.density = s
        floor = max(np.max(s) * 1e-30, 1e-300)
        self._log_f = np.log(f)
        self._log_s = np.log(np.maximum(s, floor))

    def __call__(self, f):
        log_f = np.log(np.asarray(f, dtype=float))
        x, y = self._log_f, self._log_s
        inside = np.interp(log_f, x, y)
        low = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (log_f - x[0])
        high = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (log_f - x[-1])
        return np.exp(np.where(log_f < x[0], low, np.where(log_f > x[-1], high, inside)))


class White:
    """A flat one-sided PSD."""

    def __init__(self, density):
        self.density = _number(density, "density", positive=False)
        if self.density < 0:
            raise ValueError("density is negative")

    def __call__(self, f):
        return np.full(np.shape(f), self.density)


# Impulse sensitivity function

def isf(phase, shift, charge):
    """ISF h(φ) (s/C) from charge kicks: the settled edge shift of each kick over its charge.

    phase is where in the cycle (0 to 1) each kick landed. Returns phases
    sorted into [0, 1) and h at each.
    """
    phase = _array(phase, "phase")
    shift = _array(shift, "shift")
    charge = _array(charge, "charge") if np.ndim(charge) else np.full(len(phase), _number(charge, "charge"))
    if not len(phase) == len(shift) == len(charge):
        raise ValueError("phase, shift and charge differ in length")
    if np.any(charge == 0):
        raise ValueError("a kick has no charge")
    if len(phase) < 8:
        raise ValueError(f"{len(phase)} kicks are too few for an ISF")
    phase = np.mod(phase, 1.0)
    order = np.argsort(phase)
    return phase[order], (shift / charge)[order]


def periodic(phase, values, grid):
    """Values at phases (0 to 1) interpolated linearly onto grid, wrapping round the cycle."""
    phase = _array(phase, "phase")
    values = _array(values, "values")
    if len(phase) != len(values):
        raise ValueError("phase and values differ in length")
    if len(phase) < 2:
        raise ValueError("a periodic function needs at least two points")
    phase = np.mod(phase, 1.0)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("two points share a phase")
    extended = np.concatenate(([phase[-1] - 1], phase, [phase[0] + 1]))
    wrapped = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(np.mod(grid, 1.0), extended, wrapped)


def phase_grid(points=512):
    """Evenly spaced phases for the cycle means, each the middle of its bin."""
    return (np.arange(points) + 0.5) / points


def cycle_mean(values):
    """⟨v⟩, the mean over one cycle of values on phase_grid."""
    values = np.asarray(values, dtype=float)
    return values.mean(axis=-1)


def white_rate(h, density):
    """S_y = ⟨h² S_i⟩ for white current noise of density S_i(φ) (A²/Hz) into a node with ISF h(φ)."""
    h = _array(h, "h")
    density = _array(density, "density", positive=True)
    if len(h) != len(density):
        raise ValueError("h and density differ in length")
    return float(cycle_mean(h ** 2 * density))


def flicker_rate(h, density):
    """S_y(f) = ⟨h √S_i(φ, f)⟩² for one device's flicker noise.

    density has one row a frequency and one column a phase (A²/Hz); h is
    on the same phases. The device's noise current reaches the node with
    one sign over the whole cycle, so h keeps its sign in the mean.
    """
    h = _array(h, "h")
    density = np.asarray(density, dtype=float)
    if density.ndim != 2 or density.shape[1] != len(h):
        raise ValueError("density must have one column for each phase of h")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density holds a negative or non-finite value")
    return cycle_mean(h * np.sqrt(density)) ** 2


def current_rate(move_per_current, window_end):
    """Factor (∂t_end/∂I / t_end)² that turns a bias current PSD (A²/Hz) into S_y."""
    _number(abs(move_per_current), "move_per_current")
    window_end = _number(window_end, "window_end")
    return (move_per_current / window_end) ** 2


# Window kernels

def _g0(a, length):
    """∫₀^L e^{−jav} dv."""
    return length * np.exp(-0.5j * a * length) * np.sinc(a * length / (2 * np.pi))


def _g1(a, length):
    """∫₀^L v e^{−jav} dv, by series where aL is small."""
    a = np.asarray(a, dtype=float)
    x = a * length
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, a)
    exact = (_g0(safe, length) - length * np.exp(-1j * safe * length)) / (1j * safe)
    series = sum((-1j * x) ** k / (math.factorial(k) * (k + 2)) for k in range(8)) * length ** 2
    return np.where(small, series, exact)


def restarted_kernel(f, nu, window):
    """K₀(f, ν) = ∫₀ᵀ e^{−j2πfτ} ∫₀^τ e^{j2πνσ} dσ dτ."""
    a = 2 * np.pi * np.asarray(f, dtype=float)
    c = 2 * np.pi * np.asarray(nu, dtype=float)
    small = np.abs(c * window) < 1e-7
    safe = np.where(small, 1.0, c)
    exact = (_g0(a - safe, window) - _g0(a, window)) / (1j * safe)
    return np.where(small, _g1(a, window), exact)


def increment_kernel(nu, window):
    """E(ν) = ∫₀ᵀ e^{j2πνσ} dσ, the window increment's response."""
    return _g0(-2 * np.pi * np.asarray(nu, dtype=float), window)


def ramp_kernels(f, window):
    """R(f) and R½(f), the spectra of the whole-window ramp and of the ramp from mid-window."""
    a = 2 * np.pi * np.asarray(f, dtype=float)
    whole = _g1(a, window) / window
    half = np.exp(-0.5j * a * window) * _g1(a, window / 2) / window
    return whole, half


def _z(f, window):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) * window)


def characteristic(z, gain):
    """Δ(z) = (1 − z⁻¹)(1 + g z⁻¹/2) + g z⁻², the loop's characteristic over (1 − z⁻¹)."""
    zi = 1 / z
    return (1 - zi) * (1 + gain * zi / 2) + gain * zi ** 2


def correction_shape(f, window):
    """z⁻² R(f) + z⁻¹(1 − z⁻¹) R½(f), the output ramp of one decision times (1 − z⁻¹)."""
    whole, half = ramp_kernels(f, window)
    zi = 1 / _z(f, window)
    return zi ** 2 * whole + zi * (1 - zi) * half


def stable(gain):
    """True when the linearised loop with gain g = sκ is stable (0 ≤ g < 2)."""
    return 0 <= gain < 2


# Spectra of the output

def restarted_spectrum(f, rate, window, gain=0.0, aliases=ALIASES):
    """S_x(f) (s²/Hz) of the output for a timing-rate source of one-sided PSD rate(f).

    gain is the loop's linearised gain g = sκ; 0 leaves out the loop.
    """
    f = _array(f, "f", positive=True, allow_zero=False)
    window = _number(window, "window")
    gain = _number(gain, "gain", positive=False)
    if not stable(gain):
        raise ValueError(f"loop gain {gain:.3g} is outside the stable range 0 to 2")
    n = np.arange(-aliases, aliases + 1)[:, None]
    nu = f[None, :] - n / window
    floor = 1e-6 / window
    density = rate(np.maximum(np.abs(nu), floor))
    z = _z(f, window)
    loop = gain * correction_shape(f, window) / characteristic(z, gain)
    kernel = restarted_kernel(f[None, :], nu, window) - increment_kernel(nu, window) * loop[None, :]
    return np.sum(density * np.abs(kernel) ** 2, axis=0) / window ** 2


def sequence_spectrum(f, variance, input_gain, window, gain):
    """S_x(f) of a white per-window sequence of the given variance entering the code with input_gain.

    input_gain is s for the loop's dither q and g for the detector's noise d.
    """
    f = _array(f, "f", positive=True, allow_zero=False)
    variance = _number(variance, "variance", positive=False)
    window = _number(window, "window")
    if not stable(gain):
        raise ValueError(f"loop gain {gain:.3g} is outside the stable range 0 to 2")
    z = _z(f, window)
    response = input_gain * correction_shape(f, window) / characteristic(z, gain)
    return 2 / window * variance * np.abs(response) ** 2


def increment_spectrum(f, rate, window, aliases=ALIASES):
    """P_U(f), the per-window PSD of the window increments u_w, two-sided, so var = 2T ∫₀^{1/2T} P_U df."""
    f = np.asarray(f, dtype=float)
    n = np.arange(-aliases, aliases + 1)[:, None]
    nu = f[None, :] - n / window
    density = rate(np.maximum(np.abs(nu), 1e-6 / window))
    return np.sum(density * np.abs(increment_kernel(nu, window)) ** 2, axis=0) / (2 * window)


def _nyquist_grid(window, low=1.0, points=1200):
    return np.geomspace(low, 0.5 / window, points)


def window_variance(rate, window, low=1.0):
    """Variance of the window increment u_w, with content below low left out."""
    f = _nyquist_grid(window, low)
    return float(2 * window * np.trapezoid(increment_spectrum(f, rate, window), f))


def window_change_variance(rate, window, low=1.0):
    """var(u_w − u_{w−1})/2, the part of the window increment that is new in each window.

    For white jitter it is the whole variance; slow wander, which the loop
    tracks, falls out with the difference: |1 − z⁻¹|²/2 = 2 sin²(πfT).
    """
    f = _nyquist_grid(window, low)
    weight = 2 * np.sin(np.pi * f * window) ** 2
    return float(2 * window * np.trapezoid(increment_spectrum(f, rate, window) * weight, f))


def decision_variance(rates, window, gain, step, detector_variance=0.0, increments=None):
    """σ_v², the variance of the window-end error at the detector, for the loop gain given.

    V = [(1 − z⁻¹)(U + D) − s (z⁻² + z⁻¹(1 − z⁻¹)/2) Q] / Δ(z)

    increments, the summed P_U of the rates on the Nyquist grid, saves
    recomputing them when the gain alone changes.
    """
    f = _nyquist_grid(window)
    if increments is None:
        increments = sum(increment_spectrum(f, rate, window) for rate in rates)
    z = _z(f, window)
    zi = 1 / z
    total = (increments + detector_variance) * np.abs(1 - zi) ** 2
    total = total + step ** 2 * QUANTISATION_VARIANCE * np.abs(zi ** 2 + zi * (1 - zi) / 2) ** 2
    return float(2 * window * np.trapezoid(total / np.abs(characteristic(z, gain)) ** 2, f))


def loop_gain(rates, window, step, detector_variance=0.0):
    """Self-consistent linearised gain g = s √(2/π)/σ_v and σ_v of the bang-bang loop.

    The decision's gain falls as the error it sees grows, and the error
    depends on the gain, so the two are solved together.
    """
    step = _number(step, "step")
    window = _number(window, "window")
    detector_variance = _number(detector_variance, "detector_variance", positive=False)
    increments = sum(increment_spectrum(_nyquist_grid(window), rate, window) for rate in rates)

    def mismatch(log_sigma):
        sigma = math.exp(log_sigma)
        gain = step * math.sqrt(2 / math.pi) / sigma
        variance = decision_variance(rates, window, gain, step, detector_variance, increments)
        return math.log(math.sqrt(variance) / sigma)

    # from the smallest σ_v that leaves the loop stable to one far above any error
    low = math.log(step * math.sqrt(2 / math.pi) / 1.999)
    high = math.log(step * 1e4)
    if mismatch(low) < 0:
        raise ValueError("the loop is not noise-dominated; its linearisation does not hold (limit cycle)")
    if mismatch(high) > 0:
        raise ValueError("the window-end error is too large for the loop to hold")
    for _ in range(50):
        middle = (low + high) / 2
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    sigma = math.exp((low + high) / 2)
    return step * math.sqrt(2 / math.pi) / sigma, sigma


# Results

def phase_noise_dbc(timing_psd, carrier):
    """L(f) in dBc/Hz from the edge-time PSD S_x (s²/Hz): L = S_φ/2, S_φ = (2πf₀)² S_x."""
    timing_psd = np.asarray(timing_psd, dtype=float)
    return 10 * np.log10(0.5 * (2 * np.pi * carrier) ** 2 * np.maximum(timing_psd, 1e-300))


def band_mask(f, low, high, tones=(), width=0.02):
    """True where f lies in [low, high] and farther than width·f_tone from every tone."""
    f = np.asarray(f, dtype=float)
    keep = (f >= low) & (f <= high)
    for tone in tones:
        keep &= np.abs(f - tone) > width * tone
    return keep


def integrate(f, timing_psd, low, high, tones=(), width=0.02):
    """rms edge-time error (s) of S_x over [low, high], leaving out the tones' bins.

    The spectrum is integrated by the trapezoid rule over the grid points
    kept, and each tone's excluded bin contributes nothing.
    """
    f = _array(f, "f", positive=True, allow_zero=False)
    timing_psd = _array(timing_psd, "timing_psd", positive=True)
    if len(f) != len(timing_psd):
        raise ValueError("f and timing_psd differ in length")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must rise")
    low = _number(low, "low")
    high = _number(high, "high")
    if not low < high:
        raise ValueError("low must lie below high")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low:.3g} to {high:.3g} Hz reaches outside the spectrum's "
                         f"{f[0]:.3g} to {f[-1]:.3g} Hz")
    keep = band_mask(f, low, high, tones, width)
    pieces = keep[1:] & keep[:-1]
    areas = 0.5 * (timing_psd[1:] + timing_psd[:-1]) * np.diff(f)
    return float(math.sqrt(np.sum(areas[pieces])))


def offset_grid(low, high, points=2000):
    """Offsets for the output spectrum, log-spaced, band edges included."""
    return np.geomspace(_number(low, "low"), _number(high, "high"), points)


def bang_bang_tones(window, orders=range(2, 9)):
    """Frequencies at which a bang-bang loop's limit cycles put tones: the update rate over 2 to 8."""
    return [1 / (window * order) for order in orders]


def restarted_walk(f, density, window):
    """Closed form of restarted_spectrum for white y with no loop: 2 S_y/(2πf)² (1 − sinc(2fT))."""
    f = np.asarray(f, dtype=float)
    return 2 * density / (2 * np.pi * f) ** 2 * (1 - np.sinc(2 * f * window))
