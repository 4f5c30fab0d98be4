"""Window-by-window loop plant"""

import json
import math
from pathlib import Path

import numpy as np

from model.tuning import crosses_carry

WINDOW = 20e-9
TYPICAL = Path(__file__).resolve().parents[1] / "tests" / "cases" / "plant_typical.json"


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


class Ring:
    """Ring frequency against DAC code for each band, ln f interpolated in code.

    codes are the DAC codes at which the frequencies were measured, in
    increasing order, and bands maps each band to its frequencies (Hz) at
    those codes. A higher code starves the ring less, so every band must
    rise with code. Codes outside the measured span are refused rather than
    extrapolated.
    """

    def __init__(self, codes, bands):
        codes = np.asarray([_finite(code, "code") for code in codes], dtype=float)
        if len(codes) < 2:
            raise ValueError("a ring needs frequencies at 2 codes at least")
        if np.any(np.diff(codes) <= 0):
            raise ValueError("codes must increase")
        if not bands:
            raise ValueError("a ring needs one band at least")
        self.codes = codes
        self.bands = {}
        for band, frequencies in bands.items():
            values = np.asarray([_finite(f, f"band {band} frequency") for f in frequencies], dtype=float)
            if len(values) != len(codes):
                raise ValueError(f"band {band} has {len(values)} frequencies for {len(codes)} codes")
            if np.any(values <= 0):
                raise ValueError(f"band {band} holds a frequency that is not positive")
            if np.any(np.diff(values) <= 0):
                raise ValueError(f"band {band} does not rise with code")
            self.bands[int(band)] = np.log(values)

    def frequency(self, band, code):
        if band not in self.bands:
            raise ValueError(f"band {band} was not measured")
        code = _finite(code, "code")
        if not self.codes[0] <= code <= self.codes[-1]:
            raise ValueError(f"code {code:g} lies outside {self.codes[0]:g} to {self.codes[-1]:g}")
        return float(np.exp(np.interp(code, self.codes, self.bands[band])))

    def code_for(self, band, frequency):
        """The code, not rounded, at which band runs at frequency."""
        if band not in self.bands:
            raise ValueError(f"band {band} was not measured")
        target = math.log(_finite(frequency, "frequency"))
        curve = self.bands[band]
        if not curve[0] <= target <= curve[-1]:
            raise ValueError(f"band {band} does not reach {frequency / 1e6:.1f} MHz")
        return float(np.interp(target, curve, self.codes))


class Plant:
    """The ring, restart gate and detector seen once a window.

    error is the restart error x of the last window: the time at which
    the ring's return r reached the gate less the time at which the
    restart edge raised en, in seconds, positive when the ring was late.

    A ring that is early waits at the gate, and one that is late starts
    the next window on its own edge, so

        x(k+1) = max(0, x(k)) + c(x(k)) + ratio / f(band, dac) - WINDOW + j(k)

    with j a seeded normal of rms jitter. c is how much later a window
    ends after one that ended at error x than after one that waited long:
    the gate is slower when r and en arrive close together, a window that
    follows a halt runs longer, and one that follows a late window runs
    shorter, about a third of the lateness. gate gives c as a table
    (errors, delays), held at its early end and extended along its last
    slope past its late end, since c keeps falling with lateness, up to the
    overrun threshold, beyond which a window does not halt and c is held; without
    it c is zero, which is the plant of the design review. A restarted
    window that waited long runs lengthen longer than ratio free-running
    periods, from the gate's start delay and the first cycle, so the
    plant's codes are the deck's own. The logic moves dac and band on
    the mid-window reference edge, so window() takes the codes in force at
    the window's end, and the first half of the window runs at those of the
    previous call: 1 / f is the mean of the two periods. A move across a
    coarse carry of the DAC turns every fine switch and at least one unit
    group at once, and what their gates and cascode drains leave on ictl
    moves the ring for a few cycles, so such a window runs kicks[0] longer
    after a move down and kicks[1] after a move up. A window whose error passes
    overrun (the restart edge finds en still high) is an overrun: the
    detector is not clocked, so early keeps its last value, and the logic
    counts the window as late.

    The restart edge of an overrun reloads the counter, and the next window
    is a reload window. It counts two cycles fewer than ratio and is
    launched from the running ring, on its first edge after the restart
    edge, so it carries nothing of the overrun:

        x(k+1) = L - 2 T + u T + j(k)

    with L the length error of a window that starts on time, T the window's
    mean ring period and u drawn uniformly from reload_launch. A reload
    window that still passes overrun is an overrun again. One that halts
    ends early by about a period, so the detector reads early whatever it
    would have said, and the next window starts from a halt as usual.
    reloaded tells whether the last window was a reload window.

    The detector reports early when

        x + offset + trim_step * (trim - trim_centre) < 0

    so a positive offset asks for a ring that arrives before en (the
    detector's threshold is -offset at the centre trim code), and a larger
    trim code moves the threshold earlier by trim_step a code. The
    detector's trim loads its own clock, which a larger code delays, so its
    trim_step is negative.
    """

    def __init__(self, ring, offset=0.0, trim_step=3.5e-12, trim_centre=16, overrun=0.3e-9, jitter=0.0, seed=1,
                 cal_noise=0.5e-12, gate=None, lengthen=0.0, kicks=(0.0, 0.0), reload_launch=(0.5, 1.5)):
        if not isinstance(ring, Ring):
            raise TypeError("ring must be a Ring")
        self.ring = ring
        self.offset = _finite(offset, "offset")
        self.trim_step = _finite(trim_step, "trim_step")
        self.trim_centre = int(trim_centre)
        self.overrun = _finite(overrun, "overrun")
        self.jitter = _finite(jitter, "jitter")
        self.cal_noise = _finite(cal_noise, "cal_noise")
        self.lengthen = _finite(lengthen, "lengthen")
        if len(kicks) != 2:
            raise ValueError("kicks holds the kick of a move down and of a move up")
        self.kicks = (_finite(kicks[0], "kick down"), _finite(kicks[1], "kick up"))
        try:
            least, greatest = reload_launch
        except (TypeError, ValueError):
            raise ValueError("reload_launch holds the least and the greatest launch delay, in ring periods") from None
        self.reload_launch = (_finite(least, "least launch delay"), _finite(greatest, "greatest launch delay"))
        if not 0 <= self.reload_launch[0] < self.reload_launch[1]:
            raise ValueError(f"reload_launch must be two increasing numbers, not negative: {reload_launch!r}")
        if self.overrun <= 0:
            raise ValueError("overrun threshold must be positive")
        if self.jitter < 0 or self.cal_noise < 0:
            raise ValueError("jitter and cal_noise must not be negative")
        self.gate = None
        if gate is not None:
            errors = np.asarray([_finite(x, "gate error") for x in gate[0]], dtype=float)
            delays = np.asarray([_finite(c, "gate delay") for c in gate[1]], dtype=float)
            if len(errors) != len(delays) or len(errors) < 2 or np.any(np.diff(errors) <= 0):
                raise ValueError("the gate table needs 2 or more points in increasing order of error")
            self.gate = (errors, delays)

        # Separate streams, so cal decisions leave the window jitter unchanged
        window_seed, cal_seed = np.random.SeedSequence(seed).spawn(2)
        self._window_noise = np.random.default_rng(window_seed)
        self._cal_noise = np.random.default_rng(cal_seed)
        self.error = 0.0
        self.early = False
        self.previous = None
        self.halted = True
        self.reloaded = False

    def window_length_error(self, dac, band, ratio, previous=None):
        """Window length less WINDOW for a ring that starts on time, s.

        previous is the (dac, band) of the window's first half, when it differs.
        """
        if int(ratio) != ratio or ratio < 1:
            raise ValueError(f"ratio must be a positive whole number: {ratio!r}")
        period = self.window_period(dac, band, previous)
        kick = 0.0
        if previous is not None and crosses_carry(previous[0], dac):
            kick = self.kicks[0] if dac < previous[0] else self.kicks[1]
        return ratio * period - WINDOW + self.lengthen + kick

    def window_period(self, dac, band, previous=None):
        """Mean ring period over a window whose first half ran at previous, s."""
        period = 1 / self.ring.frequency(band, dac)
        if previous is not None:
            period = (period + 1 / self.ring.frequency(previous[1], previous[0])) / 2
        return period

    def gate_delay(self, error):
        """c(x): the gate's extra delay at restart error x, s.

        Held at the table's early end, extended along its last slope past its
        late end up to the overrun threshold, and held there beyond: an
        overrun window does not halt, so the gate plays no part in how much
        of its lateness the next window carries.
        """
        if self.gate is None:
            return 0.0
        errors, delays = self.gate
        if error > errors[-1]:
            slope = (delays[-1] - delays[-2]) / (errors[-1] - errors[-2])
            return float(delays[-1] + slope * (max(min(error, self.overrun), errors[-1]) - errors[-1]))
        return float(np.interp(error, errors, delays))

    def threshold(self, trim):
        """Restart error at which the detector flips, s."""
        return -(self.offset + self.trim_step * (trim - self.trim_centre))

    def window(self, dac, band, ratio, trim):
        """(early, overrun) of the next window in normal mode; error is updated."""
        jitter = self.jitter * self._window_noise.standard_normal()
        length_error = self.window_length_error(dac, band, ratio, self.previous)

        # Judge the last window by its error, so that an error set by hand after an overrun reloads too
        self.reloaded = not self.halted and self.error > self.overrun
        if self.reloaded:
            launch = self._window_noise.uniform(*self.reload_launch)
            carry = (launch - 2) * self.window_period(dac, band, self.previous)
        else:
            # A ring that was halted before this window waited at the gate
            carry = 0.0 if self.halted else max(0.0, self.error) + self.gate_delay(self.error)
        self.previous = (dac, band)
        self.halted = False
        self.error = carry + length_error + jitter
        if self.error > self.overrun:
            return self.early, True

        # A reload window ends about a period early, so its decision tells nothing
        self.early = True if self.reloaded else self.error < self.threshold(trim)
        return self.early, False

    def cal_decision(self, trim):
        """early in cal mode, where both detector inputs come from en."""
        noise = self.cal_noise * self._cal_noise.standard_normal()

        # en halts the ring mid-window, so the next normal window starts on time
        self.error = 0.0
        self.previous = None
        self.halted = True
        self.reloaded = False
        self.early = self.offset + self.trim_step * (trim - self.trim_centre) + noise < 0
        return self.early

    def count_period(self, dac, band, ratio):
        """Time between toggles of count in freerun, s: count toggles every second terminal count."""
        if int(ratio) != ratio or ratio < 1:
            raise ValueError(f"ratio must be a positive whole number: {ratio!r}")
        return 2 * ratio / self.ring.frequency(band, dac)

    @classmethod
    def from_figures(cls, figures, seed=1):
        """A plant from a dict of ring and detector figures (the plant_typical.json keys)."""
        return cls(typical_ring(figures), offset=_figure(figures, "offset_ps") * 1e-12,
                   trim_step=_figure(figures, "trim_step_ps") * 1e-12,
                   trim_centre=int(_figure(figures, "trim_centre")),
                   overrun=_figure(figures, "overrun_ps") * 1e-12,
                   jitter=_figure(figures, "jitter_ps") * 1e-12, seed=seed)

    @classmethod
    def typical(cls, seed=1):
        """The tt-like plant typed into tests/cases/plant_typical.json."""
        return cls.from_figures(load_figures(TYPICAL), seed=seed)


def _figure(figures, name):
    if name not in figures:
        raise ValueError(f"the plant figures lack {name}")
    return _finite(figures[name], name)


def load_figures(path):
    try:
        figures = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(figures, dict):
        raise ValueError(f"{path} holds no table of figures")
    return figures


def typical_ring(figures):
    """A ring of starved stages, f = (1 + a * code) / (T0 + band * c), fitted to four figures.

    a gives step_ps at the target point, T0 and c put the target at
    target_hz in target_band at target_code and the slowest band at
    f_low_hz at code 0.
    """
    bands = int(_figure(figures, "bands"))
    top = int(_figure(figures, "top_code"))
    step = _figure(figures, "step_ps") * 1e-12
    target_hz = _figure(figures, "target_hz")
    target_band = int(_figure(figures, "target_band"))
    target_code = int(_figure(figures, "target_code"))
    f_low = _figure(figures, "f_low_hz")
    if bands < 2 or not 0 <= target_band < bands - 1 or not 0 < target_code < top:
        raise ValueError("the target point lies outside the bank")

    # Window-end step is WINDOW * a / (1 + a * code)
    slope = step / WINDOW
    a = slope / (1 - slope * target_code)
    target_period = (1 + a * target_code) / target_hz
    slowest_period = 1 / f_low
    band_period = (slowest_period - target_period) / (bands - 1 - target_band)
    base = target_period - target_band * band_period
    if a <= 0 or band_period <= 0 or base <= 0:
        raise ValueError("the figures give no ring that speeds up with code and slows down with band")

    codes = np.linspace(0, top, 33)
    return Ring(codes, {band: (1 + a * codes) / (base + band * band_period) for band in range(bands)})
