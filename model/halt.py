"""Halt memory of the restarted ring"""

import math

import numpy as np

from model import measure


def _edges(values, name):
    array = measure._vector(values, name)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not in increasing order")
    return array


def windows(en_rise, g_fall, r_rise, cycles, reach=2e-9):
    """Every window between two en rising edges, as a dict of arrays with one entry a window.

    A window opens at the first g fall after its en rise (start) and ends at
    its arrival, the r rise of its last cycle. halt is the window's en rise
    less the previous window's arrival: the time the ring waited armed, or
    minus the lateness of a ring that had not arrived. The first window
    has no halt (nan). length runs from start to arrival, start_delay from
    en to start and total from en to arrival. periods holds each cycle's
    period: successive g falls for all but the last, and for the last the
    interval between the window's last two r rises. The last en rise only
    closes the window before it.
    """
    en_rise = _edges(en_rise, "en_rise")
    g_fall = _edges(g_fall, "g_fall")
    r_rise = _edges(r_rise, "r_rise")
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    cycles = int(cycles)
    if len(en_rise) < 2:
        raise ValueError("a whole window needs 2 en rising edges")

    # Find each window's opening g fall
    opening = np.searchsorted(g_fall, en_rise)
    for edge, fall in zip(en_rise, opening):
        if fall == len(g_fall) or g_fall[fall] - edge > reach:
            raise ValueError(f"en rise at {edge:.4e} s opens no window: g does not fall within "
                             f"{reach * 1e9:.1f} ns")

    # Read the cycles of each window
    count = len(en_rise) - 1
    starts = g_fall[opening[:-1]]
    arrivals = np.empty(count)
    periods = np.empty((count, cycles))
    for index in range(count):
        falls = g_fall[opening[index]:opening[index + 1]]
        if len(falls) != cycles:
            raise ValueError(f"window at {starts[index]:.4e} s holds {len(falls)} cycles, not {cycles}")
        closing = g_fall[opening[index + 1]]
        following = np.searchsorted(r_rise, falls, side="right")
        if following[-1] == len(r_rise):
            raise ValueError(f"window at {starts[index]:.4e} s has no r rise after its last g fall")
        rises = r_rise[following]
        bounds = np.append(falls[1:], closing)
        if np.any(rises >= bounds):
            raise ValueError(f"window at {starts[index]:.4e} s misses an r rise inside a cycle")
        arrivals[index] = rises[-1]
        periods[index, :-1] = np.diff(falls)
        periods[index, -1] = rises[-1] - rises[-2]

    halts = np.concatenate(([math.nan], en_rise[1:count] - arrivals[:-1]))
    return {"en": en_rise[:-1], "start": starts, "arrival": arrivals, "halt": halts, "length": arrivals - starts,
            "start_delay": starts - en_rise[:-1], "total": arrivals - en_rise[:-1], "periods": periods}


def against_reference(values, marked, reference):
    """Each marked window and the one after it, less the mean of the reference windows.

    values holds one figure a window, marked the indices of the windows
    after a long halt and reference those of normal windows of the same run.
    Returns a list of (k, change of k, change of k + 1).
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a one-dimensional array of finite numbers")
    reference = [int(index) for index in reference]
    if not reference:
        raise ValueError("no reference window")
    if min(reference) < 0 or max(reference) >= len(values):
        raise ValueError("a reference window lies outside the run")
    if set(reference) & set(marked):
        raise ValueError("a marked window is also a reference window")
    level = float(np.mean(values[reference]))
    rows = []
    for index in marked:
        if int(index) != index or index < 0 or index + 1 >= len(values):
            raise ValueError(f"window {index} has no next window in the run")
        index = int(index)
        rows.append((index, float(values[index] - level), float(values[index + 1] - level)))
    return rows


def _points(halts, values):
    halts = np.asarray(halts, dtype=float)
    values = np.asarray(values, dtype=float)
    if halts.ndim != 1 or values.ndim != 1 or len(halts) != len(values):
        raise ValueError("halts and values must be one-dimensional and of one length")
    if not (np.all(np.isfinite(halts)) and np.all(np.isfinite(values))):
        raise ValueError("a halt or a value is not finite")
    if np.any(halts < 0):
        raise ValueError("a fit takes halts of 0 or more, so a late window must be left out")
    if len(np.unique(halts)) < 3:
        raise ValueError("a fit needs 3 distinct halts at least")
    return halts, values


def linear_fit(halts, values):
    """Least-squares value = base + slope * halt, as (base, slope, rms residual)."""
    halts, values = _points(halts, values)
    slope, base = np.polyfit(halts, values, 1)
    residual = values - (base + slope * halts)
    return float(base), float(slope), float(np.sqrt(np.mean(residual ** 2)))


def saturating_fit(halts, values, shortest=5e-12, longest=20e-9):
    """Least-squares value = base + amplitude * (1 - exp(-halt / tau)).

    tau is searched on a log grid from shortest to longest, with base and
    amplitude solved exactly at each point, then refined about the best.
    Returns a dict with base, amplitude, tau, rms and resolved, which is
    False when the best tau lies at an end of the grid, so that the data
    do not bound it.
    """
    halts, values = _points(halts, values)
    if not 0 < shortest < longest:
        raise ValueError("the tau range must be positive and increasing")

    def solve(tau):
        basis = np.column_stack((np.ones_like(halts), 1 - np.exp(-halts / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = values - basis @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients

    grid = np.geomspace(shortest, longest, 241)
    scores = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(scores))
    resolved = 0 < best < len(grid) - 1

    # Refine between the grid neighbours
    if resolved:
        fine = np.geomspace(grid[best - 1], grid[best + 1], 201)
        tau = float(fine[int(np.argmin([solve(value)[0] for value in fine]))])
    else:
        tau = float(grid[best])
    rms, (base, amplitude) = solve(tau)
    return {"base": float(base), "amplitude": float(amplitude), "tau": tau, "rms": rms, "resolved": resolved}


def rise_and_fall_fit(halts, values, shortest=5e-12, longest=20e-9, apart=4):
    """Least-squares value = base + rise * (1 - exp(-halt / fast)) - fall * (1 - exp(-halt / slow)).

    Both time constants are searched on a log grid from shortest to
    longest, with base, rise and fall solved exactly at each pair. slow is
    held at least apart times fast, because two terms of nearly one time
    constant trade large rises against large falls with no better fit.
    Returns a dict with base, rise, fast, fall, slow, rms and resolved,
    which is False when either time constant lies at an end of the grid.
    """
    halts, values = _points(halts, values)
    if len(np.unique(halts)) < 5:
        raise ValueError("a fit of two time constants needs 5 distinct halts at least")
    if not 0 < shortest < longest / apart:
        raise ValueError("the time constant range must be positive and wider than apart")

    def solve(fast, slow):
        basis = np.column_stack((np.ones_like(halts), 1 - np.exp(-halts / fast), -(1 - np.exp(-halts / slow))))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = values - basis @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients

    def search(fasts, slows):
        best = None
        for fast in fasts:
            for slow in slows[slows >= fast * apart]:
                rms = solve(fast, slow)[0]
                if best is None or rms < best[0]:
                    best = (rms, fast, slow)
        return best

    grid = np.geomspace(shortest, longest, 97)
    _, fast, slow = search(grid, grid)
    resolved = grid[0] < fast and slow < grid[-1]

    # Refine within a grid step either side
    ratio = grid[1] / grid[0]
    _, fast, slow = search(np.geomspace(fast / ratio, fast * ratio, 21), np.geomspace(slow / ratio, slow * ratio, 21))
    rms, (base, rise, fall) = solve(fast, slow)
    return {"base": float(base), "rise": float(rise), "fast": float(fast), "fall": float(fall), "slow": float(slow),
            "rms": rms, "resolved": bool(resolved)}


def stage_delays(starts, g_fall, r_fall, g_rise, r_rise, cycle):
    """The four parts of cycle (1 for the first) of each window opened at starts, one row a window.

    The columns are g fall to r fall (stages 2 and 3), r fall to g rise
    (the restart gate), g rise to r rise (stages 2 and 3) and r rise to the
    next g fall (the restart gate).
    """
    starts = _edges(starts, "starts")
    edges = {name: _edges(values, name) for name, values in
             (("g_fall", g_fall), ("r_fall", r_fall), ("g_rise", g_rise), ("r_rise", r_rise))}
    if int(cycle) != cycle or cycle < 1:
        raise ValueError(f"cycle must be a whole number of at least 1, not {cycle!r}")
    rows = []
    for start in starts:
        index = np.searchsorted(edges["g_fall"], start)
        if index + int(cycle) >= len(edges["g_fall"]) or abs(edges["g_fall"][index] - start) > 1e-15:
            raise ValueError(f"the window at {start:.4e} s has no g fall at its start or too few after it")
        time = edges["g_fall"][index + int(cycle) - 1]
        marks = [time]
        for name in ("r_fall", "g_rise", "r_rise", "g_fall"):
            following = np.searchsorted(edges[name], marks[-1], side="right")
            if following == len(edges[name]):
                raise ValueError(f"the window at {start:.4e} s has no {name.replace('_', ' ')} in cycle {cycle}")
            marks.append(edges[name][following])
        rows.append(np.diff(marks))
    return np.array(rows)


def cycle_profile(periods):
    """Mean and standard deviation of each cycle's period over the windows given, one row a window."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 2 or periods.shape[0] < 1 or periods.shape[1] < 2:
        raise ValueError("periods must hold one row of 2 or more cycles for each window")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("a period is not a positive number")
    return periods.mean(axis=0), periods.std(axis=0)
