"""Window reading of whole-deck runs"""

import numpy as np

from model import measure
from model.tuning import crosses_carry

WINDOW = 20e-9
FIRST_RESTART = 30e-9
SAMPLE_AFTER = 8e-9
AFTER_RESET = 2


def restart_edges(data, vdd, tail=WINDOW):
    """Restart edges after the ring has started, and the restart edge that launched it.

    A restart edge is a ref rising edge after which phase goes high. The
    ring waits armed under rst, so the window that the launching restart
    opens has no arriving r edge, and the edges counted are those after r
    first rises. An edge closer than tail to the end of the run is left
    out. The launch is None when r never rises.
    """
    t = data["time"]
    half = vdd / 2
    ref_rise = measure.crossings(t, data["v(ref)"], half, "rise")
    phase = data["v(phase)"]
    restarts = np.array([edge for edge in ref_rise
                         if np.interp(edge + 2e-9, t, phase) > half and np.interp(edge - 0.5e-9, t, phase) < half])

    r_rise = measure.crossings(t, data["v(xpll.r)"], half, "rise")
    if not len(r_rise):
        return np.array([]), None
    running = r_rise[0]
    before = restarts[restarts < running]
    launch = float(before[-1]) if len(before) else None
    counted = restarts[(restarts > max(FIRST_RESTART, running)) & (restarts < t[-1] - tail)]
    return counted, launch


def windows(data, vdd, tail=WINDOW):
    """Restart error, start (en rise) and overrun flag of every window after the ring has started."""
    t = data["time"]
    half = vdd / 2
    restarts, _ = restart_edges(data, vdd, tail)
    if not len(restarts):
        raise ValueError("the run holds no restart edge after the ring started")
    en_rise = measure.crossings(t, data["v(xpll.en)"], half, "rise")
    r_rise = measure.crossings(t, data["v(xpll.r)"], half, "rise")
    g_fall = measure.crossings(t, data["v(xpll.g)"], half, "fall")
    return measure.window_errors(restarts, en_rise, r_rise, g_fall)


def window_codes(data, times, vdd):
    """The DAC code read from the buffered code bits at each time."""
    code = np.zeros(len(times), dtype=int)
    for bit in range(10):
        level = np.interp(times, data["time"], data[f"v(dac{bit})"])
        code += (level > vdd / 2).astype(int) << bit
    return code


def decision_table(data, vdd, tail=WINDOW, sample_after=SAMPLE_AFTER):
    """One row a restart edge, overruns included: time, window, decision, overrun flag and code in force.

    Unlike window_table it runs on past an overrun, as the loop does: the
    logic reads early and overrun sample_after each restart edge, and the
    code is read 1 ns before the edge.
    """
    t = data["time"]
    half = vdd / 2
    restarts, launch = restart_edges(data, vdd, tail)
    if launch is None:
        raise ValueError("the ring never started")
    if not len(restarts):
        raise ValueError("the run holds no restart edge after the ring started")
    sampled = restarts + sample_after
    if sampled[-1] > t[-1]:
        raise ValueError("the run ends before the last decision is read")
    early = np.interp(sampled, t, data["v(early)"]) > half
    overrun = np.interp(sampled, t, data["v(overrun)"]) > half
    codes = window_codes(data, restarts - 1e-9, vdd)
    return [{"restart": float(restart), "window": int(round((restart - launch) / WINDOW)),
             "early": bool(early[index]), "overrun": bool(overrun[index]), "code": int(codes[index])}
            for index, restart in enumerate(restarts)]


def window_table(data, vdd, tail=WINDOW, sample_after=SAMPLE_AFTER):
    """One row a restart edge, for the window that it ends.

    Each row holds the restart edge's time, the window's number counted from
    the launch (1 for the window that the launching restart opens), its
    restart error, the detector's decision and the overrun flag read
    sample_after the restart, the code in force 1 ns before the restart,
    the start delay from en to the g fall that opens the next window, and
    the time en was low before it rose (0 when en never fell). Once a
    window overruns, en stays high and the ring runs on, so no later
    restart can be measured against and the table ends at the first
    overrun.
    """
    t = data["time"]
    half = vdd / 2
    decided = decision_table(data, vdd, tail, sample_after)
    errors, starts, _ = windows(data, vdd, tail)
    g_fall = measure.crossings(t, data["v(xpll.g)"], half, "fall")
    en_fall = measure.crossings(t, data["v(xpll.en)"], half, "fall")
    opening = g_fall[np.searchsorted(g_fall, starts)]
    rows = []
    for index, row in enumerate(decided):
        fell = en_fall[(en_fall > row["restart"] - WINDOW / 2) & (en_fall < starts[index])]
        rows.append({**row, "error": float(errors[index]), "start_delay": float(opening[index] - starts[index]),
                     "en_low": float(starts[index] - fell[-1]) if len(fell) and not row["overrun"] else 0.0})
        if row["overrun"]:
            break
    return rows


def settled(table, dropped=AFTER_RESET):
    """The rows after the first dropped windows from the launch, which run short and then long."""
    return [row for row in table if row["window"] > dropped]


def window_length_error(errors):
    """Window-length error at a fixed code, from the restart errors of successive windows.

    A window starts at en or at the ring's arrival, whichever is later: an
    early ring waits at the gate, a late one carries its lateness on. With
    en edges 20 ns apart, the length error of window k is therefore
    e[k+1] - max(e[k], 0). errors[0] and errors[1] end the first two
    windows after the launch, so their own lengths are left out, and
    errors[1] serves only as the start of the third.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 3:
        raise ValueError("the calibration run holds fewer than 3 windows")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a restart error is not a number")
    following = errors[2:]
    starting = np.maximum(errors[1:-1], 0.0)
    return float(np.mean(following - starting))


# Detector, gate and overrun from the windows

def detector_threshold(table):
    """Restart error at which the detector flips, and the width of its uncertainty, from the clocked windows.

    The threshold is the middle of the range of cuts between sorted errors
    that miscalls the fewest windows. The width is that range, or the span
    of the miscalled windows when that is wider, since a decision depends a
    little on the windows before it.
    """
    clocked = sorted((row["error"], row["early"]) for row in table if not row["overrun"])
    early = [error for error, called in clocked if called]
    late = [error for error, called in clocked if not called]
    if not early or not late:
        raise ValueError(f"the detector never flipped ({len(early)} early and {len(late)} late windows)")
    errors = [error for error, _ in clocked]
    cuts = [(a + b) / 2 for a, b in zip(errors, errors[1:]) if b > a]
    miscalls = [sum(1 for error, called in clocked if called != (error < cut)) for cut in cuts]
    best = [cut for cut, count in zip(cuts, miscalls) if count == min(miscalls)]
    threshold = (min(best) + max(best)) / 2
    wrong = [error for error, called in clocked if called != (error < threshold)]
    if len(wrong) > 2:
        raise ValueError(f"the detector miscalled {len(wrong)} windows about {threshold * 1e12:.1f} ps")
    low = max(error for error in early if error < threshold) if any(e < threshold for e in early) else min(best)
    high = min(error for error in late if error > threshold) if any(e > threshold for e in late) else max(best)
    width = max(high - low, (max(wrong) - min(wrong)) if wrong else 0.0)
    return threshold, width


def gate_table(table, far_early=-70e-12):
    """c(x): the start delay of each window less that of a ring that waited long, and less max(0, x).

    Returns the errors and delays in increasing order of error, from the
    latest far-early window on, and the start delay from en alone.
    """
    far = [row["start_delay"] for row in table if row["error"] < far_early]
    if not far:
        raise ValueError(f"no window came more than {-far_early * 1e12:.0f} ps early")
    waited = float(np.median(far))
    points = {}
    for row in table:
        if row["error"] >= far_early:
            key = round(row["error"] * 1e13)
            points.setdefault(key, []).append((row["error"], row["start_delay"] - waited - max(0.0, row["error"])))
    if not points:
        raise ValueError(f"no window came later than {far_early * 1e12:.0f} ps")
    merged = sorted((np.mean([e for e, _ in group]), np.mean([c for _, c in group])) for group in points.values())
    errors = [max(row["error"] for row in table if row["error"] < far_early)] + [e for e, _ in merged]
    delays = [0.0] + [c for _, c in merged]
    return (errors, delays), waited


def overrun_threshold(table):
    """Restart error past which a window overruns: the midpoint of the closest clean and overrun windows."""
    clean = [row["error"] for row in table if not row["overrun"]]
    overrun = [row["error"] for row in table if row["overrun"]]
    if not overrun:
        raise ValueError(f"no window overran; the latest reached {max(clean) * 1e12:.0f} ps")
    if not clean:
        raise ValueError("every window overran")
    if max(clean) >= min(overrun):
        raise ValueError(f"a window {max(clean) * 1e12:.0f} ps late ran clean and one "
                         f"{min(overrun) * 1e12:.0f} ps late overran")
    return (max(clean) + min(overrun)) / 2, min(overrun) - max(clean)


def overrun_onset(table):
    """Restart error at which the overrun flag sets, its resolution, and whether it lies beyond the table.

    When no window overran, the onset lies beyond the latest clean window,
    whose error is returned as a lower bound with no resolution (None) and
    True.
    """
    if not table:
        raise ValueError("no window to read the overrun flag from")
    if any(row["overrun"] for row in table):
        return (*overrun_threshold(table), False)
    return max(row["error"] for row in table), None, True


def carry_table(table, length_at, far_early=-70e-12, largest_step=2):
    """c(x) from successive held windows: x(k+1) - max(0, x(k)) - length_at(code(k+1)), less its far-early value.

    length_at(code) is the free-running ring's window-length error at a
    code (s). Read end to end, c holds everything by which a window's end
    follows the error of the window before it beyond the carry of the
    plant: the gate's delay, the memory of the halt before an early window
    (a halt of -x) and the shorter window after a late one. A ring that
    waited long is the reference, so c is zero at the far-early windows,
    and their mean offset from the free-running tuning is returned with
    the table. Rows must be consecutive windows after the dropped ones; a
    window that overran gives no error and ends the pairs. A window whose
    code moved more than largest_step codes from the window before runs
    through the DAC's settling after the move, so it starts no pair. Nor
    does a window whose code crossed a coarse carry of the DAC: there every
    fine switch turns at once, and their gate charge kicks ictl for a few
    cycles, which the loop meets only where it crosses that carry.
    """
    pairs = []
    for before, row in zip(table, table[1:]):
        if row["window"] != before["window"] + 1 or before["overrun"] or row["overrun"]:
            continue
        if abs(row["code"] - before["code"]) > largest_step or crosses_carry(before["code"], row["code"]):
            continue
        raw = row["error"] - max(0.0, before["error"]) - length_at(row["code"])
        if not np.isfinite(raw):
            raise ValueError(f"window {row['window']} gives no carry")
        pairs.append((before["error"], raw))
    far = [raw for error, raw in pairs if error < far_early]
    if not far:
        raise ValueError(f"no window followed one more than {-far_early * 1e12:.0f} ps early")
    offset = float(np.mean(far))
    points = {}
    for error, raw in pairs:
        if error >= far_early:
            points.setdefault(round(error * 1e13), []).append((error, raw - offset))
    if not points:
        raise ValueError(f"no window followed one later than {far_early * 1e12:.0f} ps")
    merged = sorted((np.mean([e for e, _ in group]), np.mean([c for _, c in group])) for group in points.values())
    errors = [max(error for error, _ in pairs if error < far_early)] + [e for e, _ in merged]
    carries = [0.0] + [c for _, c in merged]
    return (errors, carries), offset


def carry_kicks(table, length_at, far_early=-70e-12):
    """How much longer a window runs after a move across a coarse carry, down and up (s).

    Each kick is the error of the window that the move opens less that of
    the window before it, held at the code before the move, and less the
    free-running tuning's move between the two codes (length_at, as in
    carry_table). The window before and the one ahead of it must come far
    early at the same code, so the ring waits and both windows start alike.
    Moves down and up are averaged apart, because the fine switches' gate
    charge kicks ictl one way when they turn on and the other way when
    they turn off.
    """
    kicks = {"down": [], "up": []}
    for earlier, before, row in zip(table, table[1:], table[2:]):
        if not (earlier["window"] + 1 == before["window"] and before["window"] + 1 == row["window"]):
            continue
        if earlier["code"] != before["code"] or not crosses_carry(before["code"], row["code"]):
            continue
        if max(earlier["error"], before["error"]) >= far_early:
            raise ValueError(f"the move across the carry at window {row['window']} does not come far early")
        kick = row["error"] - before["error"] - (length_at(row["code"]) - length_at(before["code"]))
        if not np.isfinite(kick):
            raise ValueError(f"window {row['window']} gives no kick")
        kicks["down" if row["code"] < before["code"] else "up"].append(kick)
    missing = [way for way, found in kicks.items() if not found]
    if missing:
        raise ValueError(f"no held move {' or '.join(missing)} across a coarse carry")
    return float(np.mean(kicks["down"])), float(np.mean(kicks["up"]))


def disturbance_recovery(rows, at, locked, hold=32):
    """Windows from a disturbance at time at until the ring halts again and until lock is held again.

    rows are decision_table rows and locked the logic's lock flag after
    each row's decision. halted counts the windows after at up to the
    first window that did not overrun, once one has; it is 0 when no
    window after at overran. lock counts the windows after at up to the
    first from which locked holds to the end of the run, for hold windows
    at least, and regained the same without the hold, so that a lock
    regained near the end of the run still shows. Each is None when the
    run ends first, and then beyond gives the windows that the run holds
    after at, a lower bound.
    """
    if len(rows) != len(locked):
        raise ValueError(f"{len(rows)} windows against {len(locked)} lock flags")
    after = [index for index, row in enumerate(rows) if row["restart"] > at]
    if not after:
        raise ValueError("no window ends after the disturbance")
    if not any(locked[index] for index in range(after[0])):
        raise ValueError("the loop held no lock before the disturbance")
    first = after[0]
    overran = [index for index in after if rows[index]["overrun"]]
    halted = 0
    if overran:
        back = [index for index in after if index > overran[0] and not rows[index]["overrun"]]
        halted = back[0] - first + 1 if back else None
    lock = regained = None
    unlocked = [index for index in after if not locked[index]]
    since = unlocked[-1] + 1 if unlocked else first
    if since < len(rows):
        regained = since - first + (1 if unlocked else 0)
        if len(rows) - since >= hold:
            lock = regained
    return {"halted": halted, "lock": lock, "regained": regained, "beyond": len(after), "overruns": len(overran),
            "lock_lost": bool(unlocked)}
