"""Ring tuning figures"""

import numpy as np

BANDS = 32
TOP_CODE = 1023
MID_CODE = 512
FIT_CODES = [0, 341, 682, 1023]
# The DAC's fine bits split one coarse unit 32 ways
FINE_CODES = 32
CARRIES = [(FINE_CODES * k - 1, FINE_CODES * k) for k in range(1, (TOP_CODE + 1) // FINE_CODES)]
END_STEPS = [(0, 1), (1022, 1023)]
WINDOW = 20e-9
TARGET = 1000e6


def crosses_carry(code, following):
    """True when a move between two codes changes the DAC's coarse bits, so every fine switch turns."""
    return int(code) // FINE_CODES != int(following) // FINE_CODES


def gain_fits(currents, frequencies, bands=range(BANDS)):
    """Fit of ln f against ln I for each band through the fit codes, as numpy polynomials.

    One code moves the frequency by about 2e-4, too little to simulate code
    by code. The current at every code that matters comes from .op instead,
    which resolves it to better than 1e-6 of itself, and the ring's gain
    from this cubic through four transient frequencies per band, 6% apart.
    Its slope is good to a few tenths of a percent, which is 0.02 ps on a
    4 ps step, and window_check holds it to a direct window-end run.
    """
    fits = {}
    x = np.log([currents[code][0] for code in FIT_CODES])
    for band in bands:
        y = np.log([frequencies[(band, code)] for code in FIT_CODES])
        fits[band] = np.polynomial.Polynomial.fit(x, y, len(FIT_CODES) - 1)
    return fits


def window_move(fit, current_from, current_to):
    """Window-end move (s) for a current step, from the fitted gain at the start.

    The sign is kept, so a code step that slows the ring shows as a
    negative move and fails the smallest-step row.
    """
    slope = fit.deriv()(np.log(current_from))
    return WINDOW * slope * (current_to - current_from) / current_from


def step_range(currents, fits):
    moves = []
    for band, fit in fits.items():
        for low, high in END_STEPS + CARRIES:
            moves.append(window_move(fit, currents[low][0], currents[high][0]))
    return min(moves), max(moves)


def live_bands(frequencies):
    """Swept bands whose ring oscillates at every fit code, a stopped ring being swept as 0 Hz."""
    swept = sorted({band for band, _ in frequencies})
    return [band for band in swept if all(frequencies[(band, code)] > 0 for code in FIT_CODES)]


def overlap(frequencies, bands=range(BANDS)):
    """Smallest overlap of bands next to each other in bands, in percent of the narrower band's width."""
    bands = list(bands)
    worst = None
    for band, next_band in zip(bands, bands[1:]):
        faster = (frequencies[(band, 0)], frequencies[(band, TOP_CODE)])
        slower = (frequencies[(next_band, 0)], frequencies[(next_band, TOP_CODE)])
        width = min(faster[1] - faster[0], slower[1] - slower[0])
        if width <= 0:
            raise ValueError(f"band {band} or {next_band} does not rise with code")
        share = 100 * (slower[1] - faster[0]) / width
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise ValueError(f"overlap needs two bands, not {bands}")
    return worst


def band_step(frequencies, bands=range(BANDS)):
    """Largest frequency ratio of bands next to each other in bands, at the same code."""
    bands = list(bands)
    return max(frequencies[(band, code)] / frequencies[(next_band, code)]
               for band, next_band in zip(bands, bands[1:]) for code in FIT_CODES)


def frequency_at(fit, currents, codes):
    """Fitted frequency of a band at codes, taking I linear in code between the ends."""
    low, high = currents[0][0], currents[TOP_CODE][0]
    return np.exp(fit(np.log(low + (high - low) * np.asarray(codes) / TOP_CODE)))


def code_for(fit, currents, frequency):
    """Code whose current gives frequency in a band, taking I linear in code between the ends."""
    predicted = frequency_at(fit, currents, np.arange(TOP_CODE + 1))
    return int(np.argmin(np.abs(predicted - frequency)))


def pick_1ghz(frequencies, currents, fits, target=TARGET):
    """The band holding the target (1 GHz) nearest its mid code, and that code."""
    best = None
    for band, fit in fits.items():
        if not frequencies[(band, 0)] <= target <= frequencies[(band, TOP_CODE)]:
            continue
        code = code_for(fit, currents, target)
        if best is None or abs(code - TOP_CODE / 2) < abs(best[1] - TOP_CODE / 2):
            best = (band, code)
    if best is None:
        raise ValueError(f"no band holds {target / 1e6:.0f} MHz")
    return best


def code_gain(fit, currents, code):
    """Window-end move of one code step and the ictl voltage at a code that may lie between DC codes."""
    codes = sorted(currents)
    current = np.interp(code, codes, [currents[c][0] for c in codes])
    step = (currents[TOP_CODE][0] - currents[0][0]) / TOP_CODE
    voltage = np.interp(code, codes, [currents[c][1] for c in codes])
    return window_move(fit, current, current + step), float(voltage)


def expected_periods(periods, currents, points, exponent=0.5):
    """Period expected at each (band, code) point, from the band's period at MID_CODE and the DC currents.

    The ring's frequency is taken to go as its supply current to the power
    exponent, and the current at MID_CODE is interpolated between DC codes.
    """
    codes = sorted(currents)
    supply = np.array([currents[code][0] for code in codes])
    if not np.all(np.isfinite(supply)) or np.any(supply <= 0):
        raise ValueError("the DC currents must be positive")
    middle = np.interp(MID_CODE, codes, supply)
    return {(band, code): periods[band] * (middle / currents[code][0]) ** exponent for band, code in points}
