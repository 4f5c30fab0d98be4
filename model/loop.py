"""Loop logic model"""

import copy
from collections import deque

import numpy as np
from scipy import optimize

from model import measure
from model.plant import WINDOW

TOP_CODE = 1023
ACQUIRE_STEPS = (16, 4, 1)
SHIFT_AT = {1: 4, 3: 1}
LOCK_WINDOWS = 32
LOCK_CHANGES = 8
LOCK_RUN = 8
LOSS_RUN = 40
LOSS_GRACE = 32
LOSS_OVERRUNS = 4
GEAR_RUN = 8
GEAR_TOP = 16
TARGET_WAITS = np.arange(0.0, 4.01, 0.5) * 1e-12

# Band search
REFERENCE = 10e-9
GATE_PERIODS = 1024
SETTLE_PERIODS = 64
TARGET_COUNT = 128
MID_CODE = 512
LOW_CODE = 102
HIGH_CODE = 921
TOP_BAND = 31
RATIOS = range(10, 21)
SEARCH_MEASUREMENTS = 11
SEARCH_TIME = SEARCH_MEASUREMENTS * (GATE_PERIODS + SETTLE_PERIODS) * REFERENCE


class NoLock(RuntimeError):
    """A relock that held no lock within its limit, with the trace it ran."""

    def __init__(self, message, trace):
        super().__init__(message)
        self.trace = trace


def longest_run(decisions):
    longest = run = 0
    last = None
    for decision in decisions:
        run = run + 1 if decision == last else 1
        last = decision
        longest = max(longest, run)
    return longest


def sign_changes(decisions):
    decisions = list(decisions)
    return sum(1 for before, after in zip(decisions, decisions[1:]) if before != after)


class Logic:
    """Accumulator, gears and lock detection, one update a window.

    update() takes the decision of the window that just ended and returns
    the code that the mid-window edge of the next window sets.

    ACQUIRE moves 16 codes a window, 4 from the first sign change and 1 from
    the third, which enters TRACK. Lock is reported once the last 32 TRACK
    decisions hold at least 8 sign changes and no run longer than 8. A run
    of 40 equal decisions, not counted in the first 32 TRACK windows, or 4
    overruns in 32 windows loses lock and re-enters ACQUIRE.

    An overrun is counted late, and so is the window after it, which the
    reloaded counter ends early whatever the ring's speed.

    TRACK moves track_step codes a window, except in two cases. An early
    decision that takes a run of equal decisions past 8 doubles the step
    for each decision past the eighth, up to 16 codes (or track_step, if
    larger), so a one-sided early error drains in about 35 windows rather
    than at one code a window. The gear starts past LOCK_RUN because the
    lock's own early runs, up to 8 long, must not set it off. The first
    late decision after a geared step moves up by that step and the one
    before it, back to the code of two windows before, which read early:
    a decision comes a window and a half after its code, so the loop has
    passed the lock by up to two steps when it first reads late. Late runs
    never gear up, because a late window's lateness carries into the next
    one.
    """

    def __init__(self, code, state="acquire", track_step=1):
        if state not in ("acquire", "track"):
            raise ValueError(f"unknown state {state!r}")
        if not 0 <= code <= TOP_CODE or int(code) != code:
            raise ValueError(f"code {code!r} lies outside 0 to {TOP_CODE}")
        if isinstance(track_step, bool) or not isinstance(track_step, (int, np.integer)) or not 1 <= track_step <= 31:
            raise ValueError(f"track step {track_step!r} is not a whole number from 1 to 31")
        self.code = int(code)
        self.track_step = int(track_step)
        self.locked = False
        self.losses = 0
        self.last = None
        self.overran = False
        self.run = 0
        self.last_step = 0
        self.step_before = 0
        if state == "acquire":
            self.enter_acquire()
        else:
            self.enter_track()

    def enter_acquire(self):
        self.state = "acquire"
        self.step = ACQUIRE_STEPS[0]
        self.changes = 0
        self.last = None
        self.locked = False

    def enter_track(self):
        self.state = "track"
        self.step = self.track_step
        self.track_windows = 0
        self.history = deque(maxlen=LOCK_WINDOWS)
        self.overruns = deque(maxlen=LOCK_WINDOWS)
        self.loss_run = 0

    def update(self, early, overrun=False):
        late = bool(overrun) or self.overran or not early
        self.overran = bool(overrun)
        changed = self.last is not None and late != self.last
        previous = self.last
        self.last = late
        self.run = self.run + 1 if previous is not None and not changed else 1
        tracking = self.state == "track"

        # Shift gears on sign changes
        if self.state == "acquire" and changed:
            self.changes += 1
            if self.changes in SHIFT_AT:
                self.step = SHIFT_AT[self.changes]
            if self.step == 1:
                self.enter_track()
                self.step = self.track_step

        # Gear up on long early runs in TRACK
        step = self.step
        if tracking:
            step = self._track_step(late, changed)

        # Move the accumulator, saturating at both ends
        self.code = int(np.clip(self.code + (step if late else -step), 0, TOP_CODE))
        self.step_before = self.last_step
        self.last_step = step

        if self.state == "track":
            self._watch_lock(late, previous, bool(overrun))
        return self.code

    def _track_step(self, late, changed):
        if not late and self.run > GEAR_RUN:
            doublings = min(self.run - GEAR_RUN, 8)
            return min(self.track_step * 2 ** doublings, max(GEAR_TOP, self.track_step))
        if late and changed and self.last_step > self.track_step:
            return self.last_step + self.step_before
        return self.track_step

    def _watch_lock(self, late, previous, overrun):
        self.track_windows += 1
        self.history.append(late)
        self.overruns.append(overrun)

        # Loss of lock
        if self.track_windows > LOSS_GRACE:
            self.loss_run = self.loss_run + 1 if late == previous else 1
        if self.loss_run >= LOSS_RUN or sum(self.overruns) >= LOSS_OVERRUNS:
            self.losses += 1
            self.enter_acquire()
            self.last = late
            return

        # Lock
        if (not self.locked and len(self.history) == LOCK_WINDOWS and sign_changes(self.history) >= LOCK_CHANGES
                and longest_run(self.history) <= LOCK_RUN):
            self.locked = True


def search_count(frequency, ratio):
    """The count that the search most often reads from a ring at frequency (Hz) running ratio cycles a terminal count.

    count toggles every second terminal count, so it rises once every
    4 ratio ring cycles, and the gate of GATE_PERIODS reference periods
    holds the whole number of rises next to its mean.
    """
    if frequency <= 0:
        raise ValueError(f"a ring at {frequency!r} Hz gives no count")
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio!r} lies outside 10 to 20")
    return int(round(GATE_PERIODS * REFERENCE * frequency / (4 * ratio)))


def holds(counts, measured_ratio, ratio):
    """True when counts (at LOW_CODE and HIGH_CODE, taken at measured_ratio) bracket the target of ratio."""
    low, high = counts
    return low * measured_ratio <= TARGET_COUNT * ratio <= high * measured_ratio


def margin(counts):
    """Counts between the target and the nearer end of the band's span."""
    low, high = counts
    return min(high - TARGET_COUNT, TARGET_COUNT - low)


def room(counts, ratio):
    """How many of the ratios next to ratio, within 10 to 20, the band's counts also hold."""
    return sum(1 for neighbour in (ratio - 1, ratio + 1) if neighbour in RATIOS and holds(counts, ratio, neighbour))


def halve(count):
    """The faster of the two bands that bracket the target at MID_CODE, from count(band) there.

    Every band bit is kept, from band4 down, while the count stays at the
    target or above, because a band with more capacitors runs slower.
    """
    band = 0
    for bit in range(4, -1, -1):
        if count(band | 1 << bit) >= TARGET_COUNT:
            band |= 1 << bit
    return min(band, TOP_BAND - 1)


def choose_band(lower, faster, slower, ratio):
    """The band that the search keeps, lower or lower + 1, or None when neither holds the target.

    faster and slower are the counts of lower and lower + 1 at LOW_CODE and
    HIGH_CODE. Of two bands that hold the target, the one that also holds
    more of the neighbouring ratios is kept, so that a ratio step of one
    relocks in place, and between equals the one with the wider margin.
    """
    candidates = [(band, counts) for band, counts in ((lower, faster), (lower + 1, slower))
                  if holds(counts, ratio, ratio)]
    if not candidates:
        return None
    best = max(candidates, key=lambda item: (room(item[1], ratio), margin(item[1]), -item[0]))
    return best[0]


def band_search(count, ratio):
    """The band search of the logic, from count(band, code), the count at ratio.

    Returns the band kept (None when no band holds the target), the faster
    band of the bracketing pair, and the counts of both at LOW_CODE and
    HIGH_CODE. The outer neighbour, which the logic measures last for
    hops, is not measured here.
    """
    lower = halve(lambda band: count(band, MID_CODE))
    counts = {band: (count(band, LOW_CODE), count(band, HIGH_CODE)) for band in (lower, lower + 1)}
    return {"band": choose_band(lower, counts[lower], counts[lower + 1], ratio), "lower": lower, "counts": counts}


def step_at(plant, band, code, ratio=20):
    """Window-end move of one code step up at code, s (positive: the window ends sooner)."""
    ring = plant.ring
    return ratio * (1 / ring.frequency(band, code) - 1 / ring.frequency(band, code + 1))


def lock_code(plant, band, ratio=20):
    """Code, rounded, at which a window of ratio cycles in band, lengthened as the plant's are, lasts WINDOW."""
    return int(round(plant.ring.code_for(band, ratio / (WINDOW - plant.lengthen))))


def calibrated_code(plant, band, ratio=20, windows=8):
    """Code, not rounded, at which the held windows' length error is zero, as the loop bench calibrates.

    The plant runs at a fixed code, and the length error of window k is
    e[k+1] - max(e[k], 0) averaged over the windows after the first, so it
    holds the gate's delay at the errors the held windows reach, where the
    free-running lock code does not. Reload windows, which follow an
    overrun, are left out.
    """
    if windows < 3:
        raise ValueError("a held run needs 3 windows at least")
    trim = plant.trim_centre

    def length_error(code):
        trial = copy.deepcopy(plant)
        trial.jitter = 0.0
        errors, reloads = [], []
        for _ in range(windows):
            trial.window(code, band, ratio, trim)
            errors.append(trial.error)
            reloads.append(trial.reloaded)

        # Drop the reload windows, which count two cycles fewer from the running ring
        held = [after - max(before, 0.0) for before, after, reloaded in zip(errors[1:-1], errors[2:], reloads[2:])
                if not reloaded]
        if not held:
            # Every window overran, so the ring is slow by more than the threshold
            return max(errors)
        return float(np.mean(held))

    low, high = float(plant.ring.codes[0]), float(plant.ring.codes[-1])
    if not length_error(low) > 0 > length_error(high):
        raise ValueError(f"band {band} holds no code whose held windows last {ratio} cycles")
    return float(optimize.brentq(length_error, low, high, xtol=1e-6))


def run(plant, logic, band, ratio, trim, windows):
    """Step plant and logic; codes[k] is the code in force at the end of window k."""
    codes, errors, overruns = [], [], []
    for _ in range(windows):
        codes.append(logic.code)
        early, overrun = plant.window(logic.code, band, ratio, trim)
        errors.append(plant.error)
        overruns.append(overrun)
        logic.update(early, overrun)
    return {"code": codes, "error": errors, "overrun": overruns}


def relock(plant, band, code, from_ratio=20, to_ratio=19, trim=None, settle=64, hold=LOCK_WINDOWS, limit=1000):
    """Time from a ratio write to a lock that then holds for hold windows, s, and the trace.

    The loop first tracks from_ratio from code for settle windows. The write
    takes effect at the next restart, which is window 0 of the count, and
    enters ACQUIRE.
    """
    trim = plant.trim_centre if trim is None else trim
    logic = Logic(code, state="track")
    run(plant, logic, band, from_ratio, trim, settle)

    logic.enter_acquire()
    trace = {"code": [], "error": [], "locked": []}
    locked_at = None
    for window in range(limit):
        trace["code"].append(logic.code)
        early, overrun = plant.window(logic.code, band, to_ratio, trim)
        logic.update(early, overrun)
        trace["error"].append(plant.error)
        trace["locked"].append(logic.locked)
        if logic.locked and locked_at is None:
            locked_at = window + 1
        elif not logic.locked:
            locked_at = None
        if locked_at is not None and window + 1 - locked_at >= hold:
            return locked_at * WINDOW, trace
    raise NoLock(f"no lock held {hold} windows within {limit} windows of the ratio step", trace)


def updates_to_recover(plant, band, lock_code, offset_ps=60.0, step=1, ratio=20, trim=None, windows=200,
                       preset=None):
    """Updates from a preset offset_ps early (positive) or late (negative) to the first turn.

    The preset is offset_ps over the window-end move per code at lock_code,
    rounded, unless given. The loop runs in TRACK at step codes a window,
    and the count is the loop bench's (measure.updates_to_turn).
    """
    if offset_ps == 0 and preset is None:
        raise ValueError("a recovery needs an offset")
    trim = plant.trim_centre if trim is None else trim
    if preset is None:
        preset = lock_code + int(round(offset_ps * 1e-12 / step_at(plant, band, lock_code, ratio)))
    preset = int(np.clip(preset, 0, TOP_CODE))
    direction = -1 if preset > lock_code else 1
    logic = Logic(preset, state="track", track_step=step)
    trace = run(plant, logic, band, ratio, trim, windows)
    return measure.updates_to_turn(trace["code"], direction), trace


def trim_for(plant, wait):
    """The trim code whose threshold lies nearest a wait of wait at the gate, and that wait."""
    if plant.trim_step == 0:
        raise ValueError("a trim step of zero cannot move the threshold")
    trim = int(np.clip(round(plant.trim_centre + (wait - plant.offset) / plant.trim_step), 0, 31))
    return trim, -plant.threshold(trim)


def choose_wait(plant, band, code, ratio=20, waits=TARGET_WAITS, windows=4000, settle=200):
    """The target wait at the gate, from 0 to 4 ps, that gives the least rms restart error in lock.

    A longer wait makes late windows, and their carry, rarer, at the cost
    of a static error. Each wait is tried on a copy of the plant whose
    threshold sits exactly there, so the trim step does not quantise it.
    Returns the wait and the rms error (s) at each wait tried.
    """
    scores = {}
    for wait in waits:
        trial = copy.deepcopy(plant)
        trial.offset = float(wait)
        trial.trim_step = 0.0
        logic = Logic(code, state="track")
        run(trial, logic, band, ratio, trial.trim_centre, settle)
        errors = np.array(run(trial, logic, band, ratio, trial.trim_centre, windows)["error"])
        scores[float(wait)] = float(np.sqrt(np.mean(errors ** 2)))
    return min(scores, key=scores.get), scores


def agreement_pct(transistor, model):
    """Worse of |n_transistor - n_model| / n_model * 100 over the early and the late start."""
    worst = None
    for start in ("early", "late"):
        if start not in transistor or start not in model:
            raise ValueError(f"no {start} start count")
        counts = []
        for value, name in ((transistor[start], "transistor"), (model[start], "model")):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
                raise ValueError(f"the {name} {start} count is not a positive whole number: {value!r}")
            counts.append(int(value))
        share = abs(counts[0] - counts[1]) / counts[1] * 100
        worst = share if worst is None else max(worst, share)
    return worst
