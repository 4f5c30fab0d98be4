"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _record(t, v, names=("t", "v")):
    t = _vector(t, names[0])
    v = _vector(v, names[1])
    if len(t) != len(v):
        raise ValueError(f"{names[0]} and {names[1]} differ in length ({len(t)} and {len(v)})")
    if len(t) < 2:
        raise ValueError(f"{names[0]} holds fewer than 2 points")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{names[0]} is not in increasing order")
    return t, v


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name, as written in the header, to a numpy array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # check the header
    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path} has no header line of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a vector name in its header")

    # read the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(
                f"{path} line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} holds a field that is not a number") from None
    if not rows:
        raise ValueError(f"{path} has a header but no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ValueError(f"{path.name} is not a binary raw file")
    header = data[:at].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise ValueError(f"{path.name} has a garbled variable line '{line.strip()}'")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path.name} lacks its variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path.name} holds complex data")
    if len(names) != count:
        raise ValueError(f"{path.name} lists {len(names)} variables, its header says {count}")
    values = np.frombuffer(data[at + len(marker):], dtype="<f8")
    if values.size != count * points:
        raise ValueError(f"{path.name} holds {values.size} values, {count * points} expected")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def crossings(t, v, level, edge):
    """Times at which v crosses level in the direction edge ('rise' or 'fall').

    A sample exactly at the level counts as above it, so a waveform that
    touches the level and turns back gives no crossing.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _record(t, v)

    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # interpolate between the samples either side
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(times):
    """Mean frequency from same-direction crossing times."""
    times = _vector(times, "times")
    if len(times) < 2:
        raise ValueError("frequency needs at least 2 crossing times")
    span = times[-1] - times[0]
    if span <= 0:
        raise ValueError("crossing times are not in increasing order")
    return (len(times) - 1) / span


def restart_errors(r_rise, en_rise, period=None):
    """Restart error t_r - t_en of every en rising edge, in seconds.

    t_r is the r rising edge nearest to the en edge. A negative error means
    the ring arrived early and waited at the gate. Without a period, the
    ring period is the median interval between r rising edges.
    """
    r_rise = _vector(r_rise, "r_rise")
    en_rise = _vector(en_rise, "en_rise")
    if len(r_rise) == 0 or len(en_rise) == 0:
        raise ValueError("restart_errors needs r and en edges")
    if np.any(np.diff(r_rise) <= 0):
        raise ValueError("r_rise is not in increasing order")

    if period is None:
        if len(r_rise) < 2:
            raise ValueError("one r edge gives no period")
        period = float(np.median(np.diff(r_rise)))
    if period <= 0:
        raise ValueError("period must be positive")

    # take the nearer r edge on either side of each en edge
    padded = np.concatenate(([-np.inf], r_rise, [np.inf]))
    after = np.searchsorted(r_rise, en_rise) + 1
    before_error = padded[after - 1] - en_rise
    after_error = padded[after] - en_rise
    errors = np.where(np.abs(before_error) <= np.abs(after_error), before_error, after_error)

    missed = np.nonzero(np.abs(errors) > period / 2)[0]
    if len(missed):
        raise ValueError(
            f"en edge at {en_rise[missed[0]]:.4e} s has no r edge within half a period")
    return errors


def cycles_per_window(g_fall, en_rise):
    """Output cycles in each window between consecutive en rising edges.

    Window k counts the g falling edges at or after en edge k and before en
    edge k + 1. An overrun window, which has no en rising edge of its own,
    shows as one window holding both counts.
    """
    g_fall = _vector(g_fall, "g_fall")
    en_rise = _vector(en_rise, "en_rise")
    if len(en_rise) < 2:
        raise ValueError("a whole window needs 2 en edges")
    if np.any(np.diff(en_rise) <= 0):
        raise ValueError("en_rise is not in increasing order")
    if np.any(np.diff(g_fall) < 0):
        raise ValueError("g_fall is not in increasing order")

    bounds = np.searchsorted(g_fall, en_rise, side="left")
    return np.diff(bounds)


def spur_dbc(t, v, f0, offset, points_per_period=None):
    """Larger restart sideband at f0 - offset or f0 + offset, in dBc.

    The last whole number of offset periods in the record is resampled
    uniformly, so the carrier and both sidebands fall on bins when f0 is a
    multiple of offset. The resampling step follows the record's own median
    step (at least 8 and at most 200 points a carrier period) because a
    coarser grid aliases the edge harmonics, whose phase modulation grows
    with the harmonic number, onto the sidebands.
    """
    t, v = _record(t, v)
    if f0 <= 0 or offset <= 0 or offset >= f0:
        raise ValueError("spur_dbc needs 0 < offset < f0")
    span = t[-1] - t[0]
    if span < 4 / offset:
        raise ValueError(f"record of {span:.3e} s is shorter than 4 / offset ({4 / offset:.3e} s)")

    # pick the grid
    if points_per_period is None:
        step = float(np.median(np.diff(t)))
        points_per_period = 1 / (f0 * step) if step > 0 else 200
    points_per_period = int(min(max(round(points_per_period), 8), 200))
    periods = math.floor(span * offset * (1 + 1e-9))
    length = periods / offset
    count = int(math.ceil(length * f0 * points_per_period))
    grid = t[-1] - length + np.arange(count) * (length / count)

    # resample, window and transform
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(samples * window))
    resolution = 1 / length

    def peak(frequency_hz):
        centre = int(round(frequency_hz / resolution))
        if centre + 1 >= len(spectrum):
            raise ValueError(f"{frequency_hz:.4e} Hz is above the resampled band")
        return spectrum[centre - 1:centre + 2].max()

    carrier = peak(f0)
    if carrier <= 0:
        raise ValueError("no carrier at f0")
    sideband = max(peak(f0 - offset), peak(f0 + offset))
    if sideband <= 0:
        return -math.inf
    return 20 * math.log10(sideband / carrier)


def average_power(t, i, vdd):
    """Mean supply power vdd * i over the record by the trapezoid rule.

    i is the current drawn from the supply, positive. ngspice reports the
    current of a voltage source into its positive node, so the caller
    negates i(vdd). A negative mean is taken as a sign error and raises.
    """
    t, i = _record(t, i, ("t", "i"))
    span = t[-1] - t[0]
    if span <= 0:
        raise ValueError("record spans no time")
    power = vdd * np.sum((i[1:] + i[:-1]) * np.diff(t)) / (2 * span)
    if power < 0:
        raise ValueError("mean supply current is negative, check its sign")
    return float(power)


def updates_to_turn(codes, direction):
    """Updates from a preset before the loop turns.

    codes[k] is the DAC code in window k, and direction is the move the
    preset calls for (-1 from an early start, +1 from a late one). Start-up
    windows that move the other way are counted but do not end the count.
    The result is the number of updates up to the first move against
    direction that follows a move along it. It raises when the code never
    turns.
    """
    codes = _vector(codes, "codes")
    if direction not in (-1, 1):
        raise ValueError("direction must be -1 or +1")
    if len(codes) < 2:
        raise ValueError("a turn needs at least 2 windows")
    steps = np.sign(np.diff(codes))
    along = np.nonzero(steps == direction)[0]
    if not len(along):
        raise ValueError("the code never moves the way the preset calls for")
    against = np.nonzero(steps[along[0]:] == -direction)[0]
    if not len(against):
        raise ValueError("the code never turns")
    return int(along[0] + against[0])


def dithers(codes):
    """True when the codes move both up and down, as a settled bang-bang loop does."""
    steps = np.diff(_vector(codes, "codes"))
    return bool(np.any(steps > 0) and np.any(steps < 0))


def settled_index(errors, band):
    """Index of the first window from which every later error lies within +-band."""
    errors = _vector(errors, "errors")
    if len(errors) == 0:
        raise ValueError("no windows")
    if band < 0:
        raise ValueError("band must not be negative")
    outside = np.nonzero(np.abs(errors) > band)[0]
    if not len(outside):
        return 0
    if outside[-1] == len(errors) - 1:
        raise ValueError("the last window lies outside the band, so the error never settles")
    return int(outside[-1] + 1)


def window_errors(restarts, en_rise, r_rise, g_fall, reach=3e-9):
    """Restart error of the window that each restart reference edge opens.

    The window starts at the first g fall after en rises. Its error is
    t_r - t_en, with t_r the last r rising edge before that g fall, so a
    ring that waited at the gate gives a negative error and a late one a
    positive error. A restart edge with no en rising edge within reach is an
    overrun (en never fell); its t_en is the restart edge plus the median
    delay from restart to en of the other windows.

    Returns the errors, the t_en of each window and the overrun flags.
    """
    restarts = _vector(restarts, "restarts")
    en_rise = _vector(en_rise, "en_rise")
    r_rise = _vector(r_rise, "r_rise")
    g_fall = _vector(g_fall, "g_fall")
    for name, edges in (("restarts", restarts), ("en_rise", en_rise), ("r_rise", r_rise), ("g_fall", g_fall)):
        if len(edges) == 0:
            raise ValueError(f"window_errors needs {name}")
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} is not in increasing order")

    # pair each restart with its en edge
    after = np.searchsorted(en_rise, restarts)
    found = after < len(en_rise)
    found[found] = en_rise[after[found]] - restarts[found] <= reach
    if not found.any():
        raise ValueError("no restart edge raised en within reach")
    delay = float(np.median(en_rise[after[found]] - restarts[found]))
    starts = np.where(found, en_rise[np.minimum(after, len(en_rise) - 1)], restarts + delay)

    # the arriving r edge is the last one before the window's first g fall
    errors = np.empty(len(starts))
    for index, start in enumerate(starts):
        fall = np.searchsorted(g_fall, start)
        if fall == len(g_fall):
            raise ValueError(f"the window at {start:.4e} s has no g fall")
        arrival = np.searchsorted(r_rise, g_fall[fall]) - 1
        if arrival < 0:
            raise ValueError(f"the window at {start:.4e} s has no r edge before g falls")
        errors[index] = r_rise[arrival] - start
    return errors, starts, ~found


def retime_margin(en_fall, r_rise, span):
    """Least time from en falling to the next r rising edge, for en falls inside span (start, stop)."""
    en_fall = _vector(en_fall, "en_fall")
    r_rise = _vector(r_rise, "r_rise")
    inside = en_fall[(en_fall >= span[0]) & (en_fall < span[1])]
    if len(inside) == 0:
        raise ValueError("no en fall inside the span")
    following = np.searchsorted(r_rise, inside, side="right")
    if following[-1] >= len(r_rise):
        raise ValueError("the last en fall has no r edge after it")
    return float(np.min(r_rise[following] - inside))


def held_frequency(edges, span, window):
    """Mean frequency of edges over the whole windows from span[0] to span[1], the window starts.

    At lock a window's last edge comes at the next window's start, so a
    count between window starts can gain or lose that edge. Each end is
    moved half a window on, to the middle between the two edges there, and
    the edges between the two ends are counted over the time between them.
    """
    edges = _vector(edges, "edges")
    if not span[1] > span[0]:
        raise ValueError(f"span {span} is empty")

    def middle(time):
        after = np.searchsorted(edges, time)
        if after == 0 or after >= len(edges):
            raise ValueError(f"no edges on both sides of {time:.4g} s")
        return (edges[after - 1] + edges[after]) / 2

    start, stop = middle(span[0] + window / 2), middle(span[1] + window / 2)
    count = np.count_nonzero((edges > start) & (edges < stop))
    return float(count / (stop - start))


def window_drift(edges, cycles, start, stop):
    """Largest less smallest length of back-to-back windows of cycles edges inside start to stop.

    edges are one direction's crossing times of a free-running ring. Each
    window runs from one edge to the edge cycles later, the next window
    starts where the last ended, and only windows lying whole between start
    and stop count. Returns the drift and the window lengths, in seconds.
    """
    edges = _vector(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not in increasing order")
    if cycles < 1 or stop <= start:
        raise ValueError("window_drift needs cycles of at least 1 and stop after start")
    inside = edges[(edges >= start) & (edges <= stop)]
    ends = inside[::cycles]
    if len(ends) < 3:
        raise ValueError(f"only {max(len(ends) - 1, 0)} windows of {cycles} cycles lie between "
                         f"{start:.3g} and {stop:.3g} s, 2 needed")
    lengths = np.diff(ends)
    return float(lengths.max() - lengths.min()), lengths
