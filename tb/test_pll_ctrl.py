"""Logic bench around the loop plant"""

import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop as logic_model  # noqa: E402
from model.plant import WINDOW, Plant, Ring  # noqa: E402

PERIOD_NS = 10
CLOCK_TO_Q_PS = 200

# Register map
CONTROL, RATIO, CODE, TRIM, GAINS, LOCK = 0, 1, 2, 3, 4, 5
STATUS, OUTPUTS, SETTINGS, MEASURED, BELOW, BASE, ABOVE, COUNT = 8, 9, 10, 11, 12, 13, 14, 15
WRITABLE = [CONTROL, RATIO, CODE, TRIM, GAINS, LOCK]
ENABLE = 1
HOLD_MODE = 1 << 2
TRACK_MODE = 2 << 2

STATES = ["RESET", "START", "BAND", "TRIM", "ACQUIRE", "TRACK", "FAIL", "HOLD"]
WINDOWED = {"TRIM", "ACQUIRE", "TRACK", "HOLD"}
NO_BAND, NO_TRIM, NO_LOCK = 1, 2, 3

# Counts of every test, summed by the last one. A listed case's failed checks count apart
totals = {"checks": 0, "failures": 0, "listed": 0, "started": 0, "finished": 0}

# Cases that fail on the present logic and stay in, each with its row in signoff/pending. Their failed
# checks are counted as listed misses, not as failures, and the case still fails in cocotb's results
LISTED_MISSES = ("drift_hop", "loss_and_relock", "loss_at_rail_and_relock", "loss_blanking", "track_gear")


class ScaledRing(Ring):
    """The typical ring with every band running at scale times its frequency."""

    def __init__(self, ring, scale=1.0):
        self.codes = ring.codes
        self.bands = ring.bands
        self.scale = scale

    def frequency(self, band, code):
        return super().frequency(band, code) * self.scale


def plant_like_typical(scale=1.0, offset=None, seed=1):
    typical = Plant.typical(seed=seed)
    ring = ScaledRing(typical.ring, scale)
    return Plant(ring, offset=typical.offset if offset is None else offset, trim_step=typical.trim_step,
                 trim_centre=typical.trim_centre, overrun=typical.overrun, jitter=typical.jitter, seed=seed)


def contains(plant, band, ratio):
    target = ratio / WINDOW
    return plant.ring.frequency(band, 102) <= target <= plant.ring.frequency(band, 921)


class Bench:
    """Drives pll_ctrl as the restart block, detector and counter do, from a plant."""

    def __init__(self, dut, plant, name, listed=False):
        self.dut = dut
        self.plant = plant
        self.name = name
        self.listed = listed
        self.checks = 0
        self.failures = 0
        self.state = "RESET"
        self.visited = []
        self.windows = []
        self.hooks = []
        self.count_carry = 0.0
        self.previous_outputs = None
        self.previous_state = None
        self.moved_at_restart = 0
        self.cal_overrun = 0
        totals["started"] += 1

    def check(self, what, ok, detail=""):
        self.checks += 1
        if not ok:
            self.failures += 1
            self.dut._log.error(f"FAIL {self.name}: {what} {detail}")

    def finish(self):
        self.check("no code moved on a restart edge", self.moved_at_restart == 0, f"({self.moved_at_restart} moved)")

        # A late, overrun or reload window never lowers the code and an early one never raises it
        pairs = [(a, b) for a, b in zip(self.windows, self.windows[1:])
                 if a["state"] in ("ACQUIRE", "TRACK") and b["state"] in ("ACQUIRE", "TRACK") and a["band"] == b["band"]]
        fell = [(a["time"], a["dac"], b["dac"]) for a, b in pairs
                if (a["overrun"] or a["reloaded"]) and b["dac"] < a["dac"]]
        self.check("no code fell after an overrun or a reload window", not fell, f"({fell[:3]})")
        wrong = [(a["time"], a["dac"], b["dac"]) for a, b in pairs
                 if (b["dac"] < a["dac"] and not a["early"])
                 or (b["dac"] > a["dac"] and a["early"] and not a["overrun"] and not a["reloaded"])]
        self.check("every step follows its decision", not wrong, f"({wrong[:3]})")
        totals["checks"] += self.checks
        totals["listed" if self.listed else "failures"] += self.failures
        totals["finished"] += 1
        self.dut._log.info(f"{self.name}: {self.checks} checks, {self.failures} failed")
        assert self.failures == 0, f"{self.name}: {self.failures} checks failed"

    def value(self, name):
        return int(getattr(self.dut, name).value)

    def outputs(self):
        return tuple(self.value(name) for name in ("dac", "band", "trim", "ratio", "cal", "freerun"))

    # Start the clock and the plant, and take the logic out of reset
    async def begin(self):
        dut = self.dut
        for name in ("rst_n", "early", "overrun", "phase", "count", "addr", "wdata", "we"):
            getattr(dut, name).value = 0
        Clock(dut.ref_clk, PERIOD_NS, unit="ns").start()
        await Timer(1, unit="ns")
        cocotb.start_soon(self.restart())
        cocotb.start_soon(self.counter())
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1

    # Restart phase, decisions and overruns once a window
    async def restart(self):
        dut = self.dut
        phase = 0
        while True:
            await RisingEdge(dut.ref_clk)
            await Timer(CLOCK_TO_Q_PS, unit="ps")
            state = STATES[self.value("sequencer.state")]
            if state != self.state:
                self.visited.append((cocotb.utils.get_sim_time("ns"), state))
                self.state = state
                for hook in list(self.hooks):
                    hook(self, state)
            outputs = self.outputs()
            if self.value("rst"):
                phase = 0
                dut.phase.value = 0
                self.plant.error = 0.0
                self.plant.previous = None
                self.previous_outputs = outputs
                self.previous_state = state
                continue
            restart_edge = phase == 0
            if restart_edge and self.previous_state in WINDOWED and outputs != self.previous_outputs:
                self.moved_at_restart += 1
                dut._log.error(f"{self.name}: outputs moved on a restart edge in {self.previous_state}: "
                               f"{self.previous_outputs} to {outputs}")
            self.previous_outputs = outputs
            self.previous_state = state
            phase ^= 1
            dut.phase.value = phase
            if not restart_edge:
                continue
            dac, band, trim, ratio, cal, freerun = outputs
            if freerun:
                self.plant.error = 0.0
                self.plant.previous = None
            elif cal:
                dut.early.value = int(self.plant.cal_decision(trim))
                dut.overrun.value = self.cal_overrun
            else:
                early, overrun = self.plant.window(dac, band, ratio, trim)
                dut.early.value = int(early)
                dut.overrun.value = int(overrun)
                self.windows.append({"time": cocotb.utils.get_sim_time("ns"), "dac": dac, "band": band,
                                     "ratio": ratio, "trim": trim, "error": self.plant.error,
                                     "early": early, "overrun": overrun, "reloaded": self.plant.reloaded,
                                     "state": state})

    # count toggles every count_period in freerun
    async def counter(self):
        dut = self.dut
        while True:
            if not self.value("freerun"):
                await dut.freerun.value_change
                continue
            dac, band, _, ratio, _, _ = self.outputs()
            self.count_carry += self.plant.count_period(dac, band, ratio) * 1e12
            wait = int(self.count_carry)
            self.count_carry -= wait
            await Timer(wait, unit="ps")
            if self.value("freerun"):
                dut.count.value = 1 - self.value("count")

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        await Timer(1, unit="ns")
        return int(dut.rdata.value)

    async def status(self):
        word = await self.read(STATUS)
        return {"state": STATES[word & 7], "lock": (word >> 3) & 1, "cause": (word >> 4) & 3,
                "refused": (word >> 6) & 1, "trim_done": (word >> 7) & 1, "exits": (word >> 8) & 1}

    async def wait_for(self, condition, limit_us, what):
        """Wait window by window until condition holds; a check fails if it never does."""
        start = cocotb.utils.get_sim_time("ns")
        while not condition():
            if cocotb.utils.get_sim_time("ns") - start > limit_us * 1e3:
                self.check(what, False, f"(not within {limit_us} us, state {self.state})")
                return False
            await Timer(2 * PERIOD_NS, unit="ns")
        self.check(what, True)
        return True

    def locked(self):
        return self.value("accumulator.lock") == 1

    async def start(self, ratio, settle=1, control=ENABLE):
        await self.write(RATIO, ratio)
        await self.write(CONTROL, control | (settle << 8))

    async def cold_start(self, ratio, settle=1, limit_us=400):
        await self.start(ratio, settle)
        return await self.wait_for(self.locked, limit_us, f"cold start to lock at M = {ratio}")

    def states_since(self, time_ns):
        return [state for when, state in self.visited if when >= time_ns]

    async def check_lock(self, ratio, label, windows=64, skipped=32):
        """Frequency and restart error over the windows after lock, once the first have passed."""
        first = len(self.windows) + skipped
        while len(self.windows) < first + windows:
            await Timer(2 * PERIOD_NS, unit="ns")
        held = self.windows[first:first + windows]
        target = ratio / WINDOW
        frequency = sum(self.plant.ring.frequency(w["band"], w["dac"]) for w in held) / len(held)
        errors = [w["error"] * 1e12 for w in held]
        worst = max(abs(e) for e in errors)
        mean = sum(errors) / len(errors)
        rms = (sum(e * e for e in errors) / len(errors)) ** 0.5
        self.dut._log.info(f"{self.name} {label}: {frequency / 1e6:.3f} MHz, mean error {mean:.1f} ps, "
                           f"rms {rms:.1f} ps, worst {worst:.1f} ps, band {held[-1]['band']}, trim {held[-1]['trim']}")
        self.check(f"{label}: frequency within 1 MHz of {target / 1e6:.0f} MHz", abs(frequency - target) < 1e6,
                   f"({frequency / 1e6:.3f} MHz)")
        self.check(f"{label}: mean restart error within 10 ps", abs(mean) < 10, f"({mean:.1f} ps)")
        self.check(f"{label}: rms restart error within 15 ps", rms < 15, f"({rms:.1f} ps)")
        self.check(f"{label}: no restart error beyond 50 ps", worst < 50, f"({worst:.1f} ps)")
        self.check(f"{label}: no overrun once locked", not any(w["overrun"] for w in held))
        self.check(f"{label}: lock held", self.locked())
        self.check(f"{label}: chosen band holds the target", contains(self.plant, held[-1]["band"], ratio),
                   f"(band {held[-1]['band']})")


async def cold_start_case(dut, ratio, name, cal_overrun=0):
    bench = Bench(dut, plant_like_typical(), name)
    bench.cal_overrun = cal_overrun
    await bench.begin()
    began = cocotb.utils.get_sim_time("ns")
    await bench.cold_start(ratio, settle=32)
    order = [state for state in bench.states_since(began) if state != "RESET"]
    bench.check("sequence START, BAND, TRIM, ACQUIRE, TRACK", order == ["START", "BAND", "TRIM", "ACQUIRE", "TRACK"],
                f"({order})")
    start_time = next((when for when, state in bench.visited if state == "START"), None)
    band_time = next((when for when, state in bench.visited if state == "BAND"), None)
    if start_time is not None and band_time is not None:
        bench.check("START holds the default 512 periods", abs((band_time - start_time) - 5130) <= 20,
                    f"({band_time - start_time:.0f} ns)")

    # The chosen band brackets the target with its neighbour
    band = bench.value("band")
    target = ratio / WINDOW
    plant = bench.plant
    bench.check("chosen band holds the target between codes 102 and 921", contains(plant, band, ratio), f"(band {band})")
    fast = [b for b in range(32) if plant.ring.frequency(b, 512) >= target]
    lower = min(max(fast) if fast else 0, 30)
    bench.check("chosen band brackets the target at mid code", band in (lower, lower + 1), f"({band}, {lower})")

    # Trim leaves the detector's threshold within one step before the reference
    trim = bench.value("trim")
    threshold = plant.threshold(trim)
    bench.check("trim threshold within one step on the waiting side", -abs(plant.trim_step) <= threshold <= 0,
                f"(trim {trim}, {threshold * 1e12:.2f} ps)")

    # Registers report what was found
    status = await bench.status()
    bench.check("status reads TRACK, locked, no cause", (status["state"], status["lock"], status["cause"]) == ("TRACK", 1, 0),
                f"({status})")
    bench.check("status reads trim done", status["trim_done"] == 1)
    measured = await bench.read(MEASURED)
    bench.check("measured base band is the band in use", measured & 31 == band, f"({measured & 31})")
    bench.check("both neighbours measured", (measured >> 5) & 7 == 7 or band in (0, 31), f"({(measured >> 5) & 7:03b})")
    counts = await bench.read(BASE)
    expected_low = 128 * plant.ring.frequency(band, 102) / target
    expected_high = 128 * plant.ring.frequency(band, 921) / target
    bench.check("count at code 102 within one of the ring's", abs((counts & 255) - expected_low) <= 1.5,
                f"({counts & 255} against {expected_low:.1f})")
    bench.check("count at code 921 within one of the ring's", abs((counts >> 8) - expected_high) <= 1.5,
                f"({counts >> 8} against {expected_high:.1f})")
    await bench.check_lock(ratio, f"lock at M = {ratio}")
    return bench


@cocotb.test()
async def cold_start_20(dut):
    bench = await cold_start_case(dut, 20, "cold start M = 20")
    bench.finish()


@cocotb.test()
async def cold_start_10(dut):
    # overrun stays high through trim, as from a slow ring, and cal mode must ignore it
    bench = await cold_start_case(dut, 10, "cold start M = 10", cal_overrun=1)
    bench.finish()


async def bank_end_case(dut, scale, ratio, end, away):
    bench = Bench(dut, plant_like_typical(scale=scale, seed=12), f"band {end} at M = {ratio}")
    await bench.begin()
    await bench.cold_start(ratio)
    band = bench.value("band")
    bench.check(f"band {end} chosen", band == end, f"({band})")
    measured = await bench.read(MEASURED)
    bench.check("only the inner neighbour measured", (measured >> 5) & 7 == (0b110 if end == 0 else 0b011),
                f"({(measured >> 5) & 7:03b})")
    await bench.check_lock(ratio, f"lock in band {end}")

    # A target beyond this band's span searches the bands again
    written = cocotb.utils.get_sim_time("ns")
    new_ratio = ratio - 2 if end == 0 else ratio + 2
    await bench.write(RATIO, new_ratio)
    await bench.wait_for(lambda: bench.states_since(written), 1, "the step leaves TRACK")
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 300, "lock after the step")
    states = bench.states_since(written)
    bench.check("band search for a target beyond the end band", "BAND" in states, f"({states})")
    bench.check("band moved inward", (bench.value("band") - end) * (away - end) > 0, f"({bench.value('band')})")
    await bench.check_lock(new_ratio, f"lock after leaving band {end}")
    bench.finish()


@cocotb.test()
async def fastest_band(dut):
    # At 0.76 of the typical speed band 0 alone holds 1 GHz (at 0.78 band 1 holds 1000 and 950 MHz)
    await bank_end_case(dut, 0.76, 20, 0, 1)


@cocotb.test()
async def slowest_band(dut):
    # At 1.6 times the typical speed 500 MHz falls in band 31
    await bank_end_case(dut, 1.6, 10, 31, 30)


async def step_within_band(bench, ratio, band, limit_us):
    """Write ratio and check that the loop relocks within 2 us in band, without a band search."""
    written = cocotb.utils.get_sim_time("ns")
    await bench.write(RATIO, ratio)
    await bench.wait_for(lambda: "ACQUIRE" in bench.states_since(written), 1, "step enters ACQUIRE")
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), limit_us, "lock after the step")
    relock = cocotb.utils.get_sim_time("ns") - written
    bench.dut._log.info(f"{bench.name}: relocked {relock:.0f} ns after the write")
    bench.check("relock within 2 us of the write", relock <= 2000, f"({relock:.0f} ns)")
    states = bench.states_since(written)
    bench.check("no band search for a target in the band's measured span", "BAND" not in states, f"({states})")
    bench.check("band kept", bench.value("band") == band)


@cocotb.test()
async def ratio_step_within_band(dut):
    # At 0.97 of the typical speed, band 3 holds 1000 MHz near mid code and 950 MHz inside its span
    bench = Bench(dut, plant_like_typical(scale=0.97, seed=2), "ratio step 20 to 19")
    await bench.begin()
    await bench.cold_start(20)
    band = bench.value("band")
    await bench.check_lock(20, "before the step")
    await step_within_band(bench, 19, band, 2)
    bench.check("ratio output follows", bench.value("ratio") == 19)
    await bench.check_lock(19, "after the step")
    bench.finish()


@cocotb.test()
async def ratio_step_up_within_band(dut):
    # The step of ratio_step_within_band and back: from a lock at 950 MHz in band 3 the ring starts 5 %
    # slow at M = 20, so its windows overrun until the code has passed what the slower ring needs
    # (design review item F12). Each overrun reloads the counter, so the lateness no longer adds up
    bench = Bench(dut, plant_like_typical(scale=0.97, seed=2), "ratio step 19 to 20")
    await bench.begin()
    await bench.cold_start(20)
    band = bench.value("band")
    await bench.write(RATIO, 19)
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 2, "lock at M = 19 in the same band")
    await bench.check_lock(19, "before the step")
    await step_within_band(bench, 20, band, 20)
    await bench.check_lock(20, "after the step")
    bench.finish()


@cocotb.test()
async def ratio_step_after_start(dut):
    # At 1.01 times the typical speed the search's pair is band 3, which holds 1000 MHz with the wider
    # margin but whose span ends 0.6 % above 950 MHz, and band 4, which holds both. A normal start-up
    # must keep the band in which the step to 950 MHz relocks in place
    bench = Bench(dut, plant_like_typical(scale=1.01, seed=6), "ratio step 20 to 19 after start-up")
    await bench.begin()
    await bench.cold_start(20)
    band = bench.value("band")
    bench.check("the band kept holds 950 MHz", contains(bench.plant, band, 19), f"(band {band})")
    await bench.check_lock(20, "before the step")
    await step_within_band(bench, 19, band, 2)
    await bench.check_lock(19, "after the step")
    bench.finish()


@cocotb.test()
async def ratio_step_across_bands(dut):
    bench = Bench(dut, plant_like_typical(seed=3), "ratio step 10 to 20")
    await bench.begin()
    await bench.cold_start(10)
    first_band = bench.value("band")
    written = cocotb.utils.get_sim_time("ns")
    await bench.write(RATIO, 20)
    await bench.wait_for(lambda: "BAND" in bench.states_since(written), 1, "step outside the band runs BAND")
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 300, "lock after the band search")
    states = bench.states_since(written)
    bench.check("BAND then ACQUIRE without a second trim", states[:3] == ["BAND", "ACQUIRE", "TRACK"], f"({states})")
    bench.check("band changed", bench.value("band") != first_band, f"({first_band} to {bench.value('band')})")
    await bench.check_lock(20, "after the step")
    bench.finish()


async def drift_case(dut, scale, name, listed=False):
    plant = plant_like_typical(scale=scale, seed=4)
    bench = Bench(dut, plant, name, listed=listed)
    await bench.begin()
    await bench.cold_start(20)
    await bench.check_lock(20, "before the drift")
    band = bench.value("band")

    # Slow every band by 12 % over 20 us, beyond the 90 % code of the band in use
    began = cocotb.utils.get_sim_time("ns")
    first_window = len(bench.windows)
    steps = 200
    for step in range(1, steps + 1):
        plant.ring.scale = scale * (1 - 0.12 * step / steps)
        await Timer(100, unit="ns")
    hopped = await bench.wait_for(lambda: bench.value("band") != band, 10, "band hop after the drift")
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 10, "lock after the hop")
    states = bench.states_since(began)
    bench.check("hop without a band search", "BAND" not in states and "FAIL" not in states, f"({states})")
    bench.check("hop to the faster neighbour", bench.value("band") == band - 1, f"({band} to {bench.value('band')})")
    if hopped:
        after = [w for w in bench.windows[first_window:] if w["band"] != band]
        bench.check("windows after the hop", len(after) > 4)
        if len(after) > 4:
            # The preset is faster than the target, so the ring waits at first
            bench.check("first window after the hop is early", after[1]["error"] < 0,
                        f"({after[1]['error'] * 1e12:.1f} ps)")
            steps_down = []
            for previous, window in zip(after[1:], after[2:]):
                if window["dac"] >= previous["dac"]:
                    break
                steps_down.append(previous["dac"] - window["dac"])
            bench.check("steps of 4 until the first sign change", len(steps_down) > 0 and set(steps_down) == {4},
                        f"({steps_down})")
    await bench.check_lock(20, "after the hop")
    bench.finish()


@cocotb.test()
async def drift_hop(dut):
    # The typical plant's band 3 ends within a count of 950 MHz, so the search keeps band 4, which holds
    # both targets near the top of its span. From there a 12 % slower ring needs band 2, two bands
    # away, and that band was not measured, so the logic searches again. A listed miss
    await drift_case(dut, 1.0, "drift and band hop", listed=True)


@cocotb.test()
async def drift_hop_mid_band(dut):
    # At 0.97 of the typical speed the search keeps band 3 with 1 GHz near mid code, and band 2,
    # measured as its faster neighbour, holds the target once the ring is 12 % slower
    await drift_case(dut, 0.97, "drift and band hop from mid band")


def early_run_at_loss(windows):
    """Early windows in a row up to the first window in ACQUIRE."""
    run = 0
    for window in windows:
        run = run + 1 if window["early"] else 0
        if window["state"] == "ACQUIRE":
            break
    return run


@cocotb.test()
async def loss_and_relock(dut):
    plant = plant_like_typical(seed=5)
    bench = Bench(dut, plant, "loss of lock and relock", listed=True)
    await bench.begin()
    await bench.cold_start(20)
    await bench.check_lock(20, "before the steps")

    # A 3 % slower ring overruns at once, and 4 overruns in 32 windows lose lock.
    # The step follows an early window, so the unclocked detector still reads early.
    await bench.wait_for(lambda: bench.windows[-1]["early"], 1, "an early window before the step")
    began = cocotb.utils.get_sim_time("ns")
    plant.ring.scale = 0.97
    await bench.wait_for(lambda: not bench.locked(), 1, "lock lost after a slower ring")
    bench.check("overruns seen", any(w["overrun"] for w in bench.windows if w["time"] >= began))
    await bench.wait_for(lambda: bench.state == "ACQUIRE", 1, "ACQUIRE after loss from overruns")
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 10, "relock after the slower ring")
    states = bench.states_since(began)
    bench.check("relock after overruns without a band search", "BAND" not in states, f"({states})")
    await bench.check_lock(20, "after the slower ring")

    # A 3 % faster ring gives a run of early decisions, and a run of 40 loses lock. The TRACK gear
    # now follows that ring, so the run ends sooner and this case is a listed miss
    began = cocotb.utils.get_sim_time("ns")
    plant.ring.scale = 1.0
    await bench.wait_for(lambda: not bench.locked(), 2, "lock lost after a faster ring")
    windows = [w for w in bench.windows if w["time"] >= began]
    bench.check("lost without an overrun", not any(w["overrun"] for w in windows))
    run = early_run_at_loss(windows)
    bench.check("lost after a run of 40 early windows", 40 <= run <= 42, f"(run {run})")
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 10, "relock after the faster ring")
    states = bench.states_since(began)
    bench.check("relock without a band search", "BAND" not in states, f"({states})")
    await bench.check_lock(20, "after the faster ring")
    bench.finish()


@cocotb.test()
async def loss_at_rail_and_relock(dut):
    # The TRACK gear follows the 3 % faster ring of loss_and_relock, so here the ring runs 20 % fast,
    # beyond what code 0 can slow. The code falls to the rail and every window stays early until a
    # run of 40 loses lock. The ring is put back as ACQUIRE starts, so the code climbs from the rail.
    # The search now keeps band 4 of the typical plant, where the lock lies near code 800, and from
    # there the gear does not reach the rail within 40 decisions. A listed miss
    scale = 1.0
    plant = plant_like_typical(scale=scale, seed=5)
    bench = Bench(dut, plant, "loss of lock at a rail and relock", listed=True)
    await bench.begin()
    await bench.cold_start(20)
    await bench.check_lock(20, "before the step")

    # Put the ring back at the loss
    def put_back(bench, state):
        if state == "ACQUIRE":
            plant.ring.scale = scale
            bench.hooks.remove(put_back)

    began = cocotb.utils.get_sim_time("ns")
    plant.ring.scale = 1.2 * scale
    bench.hooks.append(put_back)
    await bench.wait_for(lambda: not bench.locked(), 2, "lock lost after a ring beyond the rail")
    windows = [w for w in bench.windows if w["time"] >= began]
    tracked = [w for w in windows if w["state"] == "TRACK"]
    bench.check("lost without an overrun", not any(w["overrun"] for w in tracked))
    bench.check("code held at 0 before the loss", len(tracked) > 5 and all(w["dac"] == 0 for w in tracked[-5:]),
                f"({[w['dac'] for w in tracked[-5:]]})")
    run = early_run_at_loss(windows)
    bench.check("lost after a run of 40 early windows", 40 <= run <= 42, f"(run {run})")

    # Relock from the rail
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 10, "relock after the ring is put back")
    states = bench.states_since(began)
    bench.check("relock without a band search", "BAND" not in states, f"({states})")
    await bench.check_lock(20, "after the relock")
    bench.finish()


@cocotb.test()
async def bad_writes(dut):
    bench = Bench(dut, plant_like_typical(seed=6), "refused writes")
    await bench.begin()
    before = {address: await bench.read(address) for address in WRITABLE}
    bench.check("registers read their reset values",
                before == {CONTROL: 0x2000, RATIO: 20, CODE: (16 << 10) | 512, TRIM: 16, GAINS: (1 << 10) | (4 << 5) | 16,
                           LOCK: (40 << 8) | (8 << 4) | 8}, f"({before})")
    refused = [(RATIO, 9), (RATIO, 21), (RATIO, 0), (RATIO, 31), (RATIO, 0x8014), (CONTROL, 0x0d), (CONTROL, 0x11),
               (6, 1), (7, 0xffff), (STATUS, 0), (OUTPUTS, 5), (COUNT, 1)]
    for address, data in refused:
        await bench.write(address, data)
        status = await bench.status()
        after = {address: await bench.read(address) for address in WRITABLE}
        bench.check(f"write {data:#x} to {address} refused", status["refused"] == 1, f"({status})")
        bench.check(f"write {data:#x} to {address} changed nothing", after == before, f"({after})")
        bench.check(f"write {data:#x} to {address} left RESET", status["state"] == "RESET", f"({status})")
        await bench.write(RATIO, 20)
        status = await bench.status()
        bench.check("an accepted write clears the flag", status["refused"] == 0)

    # In TRACK a refused ratio write leaves the loop alone
    await bench.write(CODE, (3 << 10) | 420)
    await bench.write(CONTROL, ENABLE | TRACK_MODE)
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 10, "lock in track mode")
    written = cocotb.utils.get_sim_time("ns")
    for data in (9, 21):
        await bench.write(RATIO, data)
        status = await bench.status()
        bench.check(f"ratio {data} refused in TRACK", status["refused"] == 1)
    await Timer(1, unit="us")
    bench.check("ratio output kept", bench.value("ratio") == 20)
    bench.check("state kept", bench.states_since(written) == [] and bench.locked(), f"({bench.states_since(written)})")
    bench.finish()


@cocotb.test()
async def override_modes(dut):
    plant = plant_like_typical(seed=7)
    bench = Bench(dut, plant, "hold and track overrides")
    await bench.begin()

    # Hold: codes from the override registers, accumulator frozen
    await bench.write(CODE, (3 << 10) | 300)
    await bench.write(TRIM, 14)
    await bench.write(RATIO, 20)
    await bench.write(CONTROL, ENABLE | HOLD_MODE)
    await bench.wait_for(lambda: bench.state == "HOLD", 1, "hold mode reached")
    await Timer(1, unit="us")
    codes = {(w["dac"], w["band"], w["trim"], w["ratio"]) for w in bench.windows}
    bench.check("hold keeps the override codes", codes == {(300, 3, 14, 20)}, f"({codes})")
    bench.check("hold releases rst", bench.value("rst") == 0)
    bench.check("hold runs windows", len(bench.windows) >= 40, f"({len(bench.windows)})")
    await bench.write(CODE, (3 << 10) | 310)
    await Timer(200, unit="ns")
    bench.check("hold follows a new override", bench.value("dac") == 310)

    # Track: TRACK at once from the override codes, one step a window
    first = len(bench.windows)
    await bench.write(CODE, (3 << 10) | 420)
    await bench.write(CONTROL, ENABLE | TRACK_MODE)
    await bench.wait_for(lambda: bench.state == "TRACK", 0.1, "track mode reached within 10 periods")
    await Timer(1, unit="us")
    windows = [w for w in bench.windows[first:] if w["state"] == "TRACK"]
    # The first decision after the start is dropped. The ring is early, so the code falls by one a
    # window until the run passes 8 decisions, and then by the TRACK gear
    moves = [b["dac"] - a["dac"] for a, b in zip(windows[1:], windows[2:])]
    bench.check("track starts from the override code", windows and windows[0]["dac"] in (419, 420, 421),
                f"({windows[0]['dac'] if windows else None})")
    bench.check("track starts in the slow gear", moves[:8] == [-1] * 8, f"({moves[:8]})")
    falls = {-move for move in moves if move < 0}
    bench.check("track falls by the gear's powers of 2 up to 16", falls <= {1, 2, 4, 8, 16}, f"({sorted(falls)})")

    # A rise larger than the track step is a step back, by the two falls before it
    backs = [(move, -(moves[k - 1] + moves[k - 2])) for k, move in enumerate(moves) if k >= 2 and move > 1]
    bench.check("track steps back by the last two falls", backs and all(move == last_two for move, last_two in backs),
                f"({backs})")
    states = [state for when, state in bench.visited if state in ("BAND", "TRIM", "ACQUIRE")]
    bench.check("overrides run no search", states == [], f"({states})")
    bench.finish()


async def track_early_from_800(bench):
    """Start TRACK at code 800 in band 3, wait for the loss of lock, and check every tracked window early."""
    await bench.begin()
    await bench.write(CODE, (3 << 10) | 800)
    await bench.write(CONTROL, ENABLE | TRACK_MODE)
    await bench.wait_for(lambda: bench.state == "ACQUIRE", 3, "loss of lock from a run of early windows")
    tracked = [w for w in bench.windows if w["state"] == "TRACK"]
    bench.check("all tracked windows early", all(w["early"] for w in tracked))
    return tracked


@cocotb.test()
async def loss_blanking(dut):
    # Code 800 in band 3 runs about 8 % fast, so every window is early for hundreds of windows at one
    # code a window. The TRACK gear now brings it to lock first, so this case is a listed miss
    bench = Bench(dut, plant_like_typical(seed=13), "run blanked at the start of TRACK", listed=True)
    tracked = await track_early_from_800(bench)

    # The first decision is dropped, the first 32 are not counted, and the 40th after them loses lock
    bench.check("loss after 1 + 32 + 40 windows of TRACK", 72 <= len(tracked) <= 74, f"({len(tracked)})")
    bench.finish()


@cocotb.test()
async def loss_blanking_at_rail(dut):
    # The TRACK gear brings code 800 of loss_blanking to lock, so here the ring runs 20 % fast and
    # code 0 is early too. The code falls to the rail and the run of early windows goes on
    bench = Bench(dut, plant_like_typical(scale=1.2, seed=13), "run blanked at the start of TRACK, at a rail")
    tracked = await track_early_from_800(bench)
    bench.check("code held at 0 before the loss", len(tracked) > 5 and all(w["dac"] == 0 for w in tracked[-5:]),
                f"({[w['dac'] for w in tracked[-5:]]})")
    bench.check("loss after 1 + 32 + 40 windows of TRACK", 72 <= len(tracked) <= 74, f"({len(tracked)})")
    bench.finish()


@cocotb.test()
async def rails(dut):
    plant = plant_like_typical(seed=11)
    bench = Bench(dut, plant, "saturation at both rails")
    await bench.begin()
    await bench.write(GAINS, (4 << 10) | (4 << 5) | 16)

    # Band 5 near the top code runs 3 % slow at 1 GHz, so the code climbs to 1023 and stays
    # there until the overruns end tracking; the step check in finish() catches a wrap
    await bench.write(CODE, (5 << 10) | 1016)
    await bench.write(CONTROL, ENABLE | TRACK_MODE)
    await Timer(300, unit="ns")
    top = [w["dac"] for w in bench.windows if w["state"] in ("ACQUIRE", "TRACK")]
    bench.check("top rail reached and held", [1023, 1023] in [top[k:k + 2] for k in range(len(top))], f"({top})")

    # Band 0 near code 0 is early, so the code falls to 0 and stays there until a hop is asked for
    first = len(bench.windows)
    await bench.write(CODE, 20)
    await bench.write(CONTROL, ENABLE | TRACK_MODE)
    await Timer(500, unit="ns")
    bottom = [w["dac"] for w in bench.windows[first:] if w["state"] == "TRACK"]
    bench.check("bottom rail reached and held", bottom[-15:] == [0] * 15, f"({bottom})")
    bench.finish()


def track_preset(plant, offset_ps, band=3):
    """The code offset_ps early (positive) or late of the model's lock code in band."""
    lock = logic_model.lock_code(plant, band)
    return lock + int(round(offset_ps * 1e-12 / logic_model.step_at(plant, band, lock)))


def first_track_run(bench):
    """The windows of the first unbroken stay in TRACK."""
    start = next((k for k, w in enumerate(bench.windows) if w["state"] == "TRACK"), len(bench.windows))
    end = next((k for k in range(start, len(bench.windows)) if bench.windows[k]["state"] != "TRACK"), len(bench.windows))
    return bench.windows[start:end]


async def start_track(bench, code, band=3, trim=16):
    """Enter TRACK at once from code in band, at the centre trim code, as the model's study ran."""
    await bench.write(CODE, (band << 10) | code)
    await bench.write(TRIM, trim)
    await bench.write(CONTROL, ENABLE | TRACK_MODE)
    await bench.wait_for(lambda: bench.state == "TRACK", 0.1, "track mode reached within 10 periods")


@cocotb.test()
async def track_gear(dut):
    # 400 ps early the ring waits at the gate, so every window reads early until the code has passed
    # the lock code. The gear reaches it in 17 windows, where one code a window takes 105. The error
    # check from window 36 misses by a few ps, so the case is a listed miss
    plant = plant_like_typical(seed=14)
    bench = Bench(dut, plant, "TRACK gear from 400 ps early", listed=True)
    await bench.begin()
    preset = track_preset(plant, 400)
    await start_track(bench, preset)
    await Timer(4, unit="us")
    windows = first_track_run(bench)
    bench.check("TRACK held", len(windows) >= 190 and bench.state == "TRACK", f"({len(windows)}, {bench.state})")
    bench.check("no overrun", not any(w["overrun"] for w in windows))

    # Step 1 for runs of 1 to 8, then 2, 4, 8 and 16, and back by the last two steps at the first late window
    moves = [b["dac"] - a["dac"] for a, b in zip(windows, windows[1:])]
    first = next((k for k, move in enumerate(moves) if move), len(moves))
    turn = next((k for k in range(first, len(moves)) if moves[k] > 0), len(moves))
    falls = moves[first:turn]
    geared = [-1] * 8 + [-2, -4, -8] + [-16] * max(0, len(falls) - 11)
    dut._log.info(f"{bench.name}: from code {preset}, moves {moves[first:turn + 3]}")
    bench.check("early run geared 1 eight times, then 2, 4, 8 and 16", falls == geared and len(falls) > 11,
                f"({falls})")
    last_two = -(falls[-1] + falls[-2]) if len(falls) > 1 else None
    bench.check("first late window steps back by the last two steps", turn < len(moves) and moves[turn] == last_two,
                f"({moves[turn:turn + 1]} against {last_two})")

    # Cleared within 36 windows of the first step, and held there for 100 windows. The step back
    # returns the code to the early side, from where it drains at one code a window
    errors = [abs(w["error"]) * 1e12 for w in windows[first + 36:first + 136]]
    worst = max(errors) if errors else None
    beyond = [(k - first, round(w["error"] * 1e12, 1)) for k, w in enumerate(windows) if k > turn
              and abs(w["error"]) >= 30e-12]
    dut._log.info(f"{bench.name}: windows after the turn beyond 30 ps, counted from the first step, {beyond}")
    bench.check("error within 30 ps over the 100 windows from 36 after the first step",
                len(errors) == 100 and worst < 30, f"({worst if worst is None else round(worst, 1)} ps)")
    bench.finish()


@cocotb.test()
async def reload_counts_late(dut):
    # 400 ps late the first window overruns. The restart edge reloads the counter, and the window
    # after it halts about a period early and reads early, yet the code rises on both
    plant = plant_like_typical(seed=15)
    bench = Bench(dut, plant, "reload window counted late")
    await bench.begin()
    await start_track(bench, track_preset(plant, -400))
    await Timer(2, unit="us")
    windows = first_track_run(bench)

    # The first decision in TRACK is dropped, so the pairs start at the second window
    reloads = [k for k in range(2, len(windows) - 1)
               if windows[k - 1]["overrun"] and windows[k]["reloaded"] and not windows[k]["overrun"]]
    dut._log.info(f"{bench.name}: {sum(w['overrun'] for w in windows)} overruns, reload windows at {reloads}")
    bench.check("an overrun followed by a halted reload window", reloads)
    bench.check("every halted reload window reads early", all(windows[k]["early"] for k in reloads))
    bench.check("every halted reload window ends before its restart edge",
                all(windows[k]["error"] < 0 for k in reloads), f"({[windows[k]['error'] for k in reloads]})")
    raised = [windows[k]["dac"] > windows[k - 1]["dac"] and windows[k + 1]["dac"] > windows[k]["dac"] for k in reloads]
    bench.check("code raised on the overrun and on the reload window", raised and all(raised), f"({raised})")
    bench.finish()


@cocotb.test()
async def fail_no_band(dut):
    # A bank at half speed tops out near 730 MHz, below 1 GHz
    plant = plant_like_typical(scale=0.5, seed=8)
    bench = Bench(dut, plant, "no band holds the target")
    await bench.begin()
    await bench.start(20)
    await bench.wait_for(lambda: bench.state == "FAIL", 300, "FAIL when no band holds the target")
    status = await bench.status()
    bench.check("cause reads no band", status["cause"] == NO_BAND, f"({status})")
    bench.check("FAIL leaves freerun and cal low", bench.value("freerun") == 0 and bench.value("cal") == 0)
    bench.check("FAIL reports no lock", status["lock"] == 0)

    # A reachable ratio searches again and locks
    await bench.write(RATIO, 10)
    await bench.wait_for(lambda: bench.state == "TRACK" and bench.locked(), 400, "lock after a reachable ratio")
    status = await bench.status()
    bench.check("cause cleared", status["cause"] == 0, f"({status})")
    bench.finish()


@cocotb.test()
async def fail_trim(dut):
    # 80 ps of detector offset lies beyond the trim range of about 55 ps
    bench = Bench(dut, plant_like_typical(offset=80e-12, seed=9), "trim cannot balance")
    await bench.begin()
    await bench.start(20)
    await bench.wait_for(lambda: bench.state == "FAIL", 400, "FAIL when trim cannot balance")
    status = await bench.status()
    bench.check("cause reads trim", status["cause"] == NO_TRIM, f"({status})")
    bench.check("trim searched to its end", bench.value("trim") in (0, 31), f"({bench.value('trim')})")
    bench.check("cal released", bench.value("cal") == 0)
    bench.finish()


@cocotb.test()
async def fail_rail_exits(dut):
    plant = plant_like_typical(seed=10)
    bench = Bench(dut, plant, "two rail exits without lock")
    entries = []

    # Slow the ring each time acquisition starts, beyond what the chosen band reaches
    def slow_down(bench, state):
        if state == "ACQUIRE":
            entries.append(state)
            plant.ring.scale = {1: 0.85, 2: 0.72}.get(len(entries), plant.ring.scale)

    bench.hooks.append(slow_down)
    await bench.begin()
    await bench.start(20)
    await bench.wait_for(lambda: bench.state == "FAIL", 500, "FAIL after two rail exits")
    status = await bench.status()
    bench.check("cause reads no lock", status["cause"] == NO_LOCK, f"({status})")
    states = [state for when, state in bench.visited]
    bench.check("second band search after the first rail", states.count("BAND") == 2, f"({states})")
    bench.check("no lock on the way", "TRACK" not in states, f"({states})")
    bench.finish()


@cocotb.test()
async def summary(dut):
    crashed = totals["started"] - totals["finished"]
    failures = totals["failures"] + crashed
    print(f"checks = {totals['checks']}")
    print(f"crashed_cases = {crashed}")
    print(f"listed_misses = {totals['listed']}")
    print(f"failures = {failures}", flush=True)
