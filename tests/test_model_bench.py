"""Model bench tests"""

import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from model.plant import Plant, Ring

PS = 1e-12
NS = 1e-9


from benches import common  # noqa: E402
from model import loop as logic_model  # noqa: E402
from model import windows  # noqa: E402
from benches import model as bench  # noqa: E402


def row(error_ps, early=True, overrun=False, code=500):
    return {"error": error_ps * PS, "early": early, "overrun": overrun, "code": code}


# Detector threshold

def test_threshold_between_the_last_early_and_first_late():
    table = [row(-20), row(-16), row(-12), row(-8, early=False), row(-4, early=False), row(30, early=False)]
    threshold, resolution = windows.detector_threshold(table)
    assert threshold == pytest.approx(-10 * PS)
    assert resolution == pytest.approx(4 * PS)


def test_threshold_on_the_late_side():
    table = [row(-8), row(-2), row(3), row(7, early=False), row(15, early=False)]
    assert windows.detector_threshold(table)[0] == pytest.approx(5 * PS)


def test_threshold_ignores_overrun_windows():
    # an overrun leaves the last decision on the pin
    table = [row(-12), row(-8, early=False), row(400, early=True, overrun=True)]
    assert windows.detector_threshold(table)[0] == pytest.approx(-10 * PS)


def test_threshold_fails_when_the_detector_never_flips():
    with pytest.raises(ValueError, match="never flipped"):
        windows.detector_threshold([row(-20), row(-10)])
    with pytest.raises(ValueError, match="never flipped"):
        windows.detector_threshold([row(-20, early=False)])


def test_threshold_between_two_runs_that_overlap():
    # one run calls 10.8 ps early, the other 7.3 ps late: the cut lies near them
    coarse = [row(-6.5), row(10.8), row(23.9, early=False)]
    fine = [row(-0.4), row(7.3, early=False), row(17.1, early=False)]
    threshold, width = windows.detector_threshold(coarse + fine)
    assert threshold == pytest.approx(8.7 * PS)
    assert width == pytest.approx(17.5 * PS)
    assert windows.detector_threshold(fine + coarse)[0] == pytest.approx(8.7 * PS)


def test_threshold_fails_on_crossed_decisions():
    with pytest.raises(ValueError):
        windows.detector_threshold([row(-20, early=False), row(-15, early=False), row(-10, early=False),
                                  row(-5), row(0), row(5)])


# Gate delays

def delay_row(error_ps, start_delay_ps):
    return {"error": error_ps * PS, "early": error_ps < -7, "overrun": False, "start_delay": start_delay_ps * PS}


def test_gate_table_known():
    table = [delay_row(-90, 155), delay_row(-80, 155.2), delay_row(-45, 159.5), delay_row(6, 180.5),
             delay_row(52.7, 212.7), delay_row(108.8, 258.6)]
    (errors, delays), waited = windows.gate_table(table)
    assert waited == pytest.approx(155.1 * PS)
    assert np.array(errors) / PS == pytest.approx([-80, -45, 6, 52.7, 108.8])
    assert np.array(delays) / PS == pytest.approx([0, 4.4, 19.4, 4.9, -5.3], abs=1e-6)


def test_gate_table_needs_far_early_and_later_windows():
    with pytest.raises(ValueError, match="early"):
        windows.gate_table([delay_row(-45, 159.5), delay_row(6, 180.5)])
    with pytest.raises(ValueError, match="later"):
        windows.gate_table([delay_row(-90, 155), delay_row(-80, 155)])


# Overrun threshold

def test_overrun_threshold_known():
    table = [row(60, early=False), row(120, early=False), row(180, early=False),
             row(240, early=False, overrun=True), row(300, early=False, overrun=True)]
    threshold, resolution = windows.overrun_threshold(table)
    assert threshold == pytest.approx(210 * PS)
    assert resolution == pytest.approx(60 * PS)


def test_overrun_threshold_takes_the_closest_pair_of_both_runs():
    first = [row(75), row(150), row(225, overrun=True)]
    second = [row(64), row(128), row(192), row(256, overrun=True)]
    assert windows.overrun_threshold(second + first)[0] == pytest.approx(208.5 * PS)
    assert windows.overrun_threshold(first + second)[0] == pytest.approx(208.5 * PS)


def test_overrun_threshold_fails_without_an_overrun_or_out_of_order():
    with pytest.raises(ValueError, match="no window overran"):
        windows.overrun_threshold([row(60), row(120)])
    with pytest.raises(ValueError):
        windows.overrun_threshold([row(60, overrun=True), row(120)])
    with pytest.raises(ValueError):
        windows.overrun_threshold([row(60, overrun=True)])


def test_overrun_onset_known_and_beyond_the_staircase():
    table = [row(60, early=False), row(120, early=False), row(240, early=False, overrun=True)]
    assert windows.overrun_onset(table) == (pytest.approx(180 * PS), pytest.approx(120 * PS), False)
    # no overrun: the latest clean window bounds the onset, in either order
    assert windows.overrun_onset([row(60), row(253), row(120)]) == (pytest.approx(253 * PS), None, True)
    assert windows.overrun_onset([row(253), row(60)]) == (pytest.approx(253 * PS), None, True)
    with pytest.raises(ValueError):
        windows.overrun_onset([])
    with pytest.raises(ValueError):
        windows.overrun_onset([row(60, overrun=True), row(120)])


# Schedules and decks

def test_schedule_changes_codes_just_after_each_restart_edge():
    schedule, stop = bench.schedule_of([212, 210, 208])
    assert schedule == [(0.0, 212), (pytest.approx(53.5 * NS), 210), (pytest.approx(73.5 * NS), 208)]
    # the restart at 92 ns ends the last window, and its decision is read 8 ns on
    assert stop == pytest.approx(101 * NS)


def test_stair_codes():
    codes = bench.stair_codes(200, 40, [15, 10, 6, 3, 1], 2, 3)
    assert codes[:4] == [240] * 4
    assert codes[4:13] == [215, 210, 206, 203, 201, 200, 198, 196, 194]
    # past the fine stairs the late stairs go down twice the late step
    assert codes[13:15] == [190, 186]
    assert len(codes) == 4 + bench.STAIR_WINDOWS
    assert codes[-1] == 200 - 2 * 3 - 4 * (bench.STAIR_WINDOWS - 5 - 4)
    assert bench.stair_codes(1000, 40, [15, 1], 2, 3)[:5] == [1023, 1023, 1023, 1023, 1015]
    assert bench.stair_codes(10, 40, [15, 1], 2, 3)[-1] == 0


def test_stair_plan_in_codes():
    # 4.4 ps a code: far-early 40 codes, early stairs 8 to 1 above lock, late stairs of 1, 12 of them fine
    far, above, late, fine = bench.stair_plan(4.4e-12)
    assert far == 40 and above == [8, 6, 5, 4, 3, 2, 1] and late == 1 and fine == 12
    # a third of the step asks for three times the codes, and as many fine stairs
    far, above, late, fine = bench.stair_plan(4.4e-12 / 3)
    assert far == 120 and above == [24, 18, 15, 12, 9, 6, 3] and late == 3 and fine == 12
    # a step larger than a stair keeps the stairs falling, a code at least apart
    far, above, late, fine = bench.stair_plan(20e-12)
    assert above == [2, 1] and late == 1 and fine == 3


@pytest.mark.parametrize("step", [0.0, -4e-12, float("nan")])
def test_stair_plan_bad_step(step):
    with pytest.raises(ValueError):
        bench.stair_plan(step)


def test_whole_deck_ends_soon_after_the_condition():
    environment = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = common.whole_deck(environment, "test", 3, 16, [(0, 513)], 200 * NS,
                             until=("v(overrun) > 0.9", 92 * NS, 5 * NS))
    lines = deck.splitlines()
    stop = lines.index("stop when v(overrun) > 0.9 when time > 9.2e-08")
    assert lines[stop + 1].startswith("tran ")
    assert "if last < 1.99999e-07" in lines and "let until = last + 5e-09" in lines
    assert lines.index("resume") < lines.index("end") < next(i for i, line in enumerate(lines) if line.startswith("wrdata"))
    with pytest.raises(ValueError):
        common.whole_deck(environment, "test", 3, 16, [(0, 513)], 200 * NS, until=("v(overrun) > 0.9", 300 * NS, 5 * NS))
    with pytest.raises(ValueError):
        common.whole_deck(environment, "test", 3, 16, [(0, 513)], 200 * NS, until=("v(overrun) > 0.9", 92 * NS, 0))
    assert "stop when" not in common.whole_deck(environment, "test", 3, 16, [(0, 513)], 200 * NS)


def test_whole_deck_code_bits(tmp_path):
    environment = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "dir": tmp_path}
    deck = common.whole_deck(environment, "test", 3, 16, [(0, 513), (47 * NS, 2)], 100 * NS)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vdac")}
    assert "pwl(0 1.8 4.7e-08 1.8 4.705e-08 0.0)" in lines["vdac9src"]
    assert "pwl(0 1.8 4.7e-08 1.8 4.705e-08 0.0)" in lines["vdac0src"]
    assert "pwl(0 0.0 4.7e-08 0.0 4.705e-08 1.8)" in lines["vdac1src"]
    assert "vband0src band0src 0 1.8" in deck and "vband2src band2src 0 0.0" in deck
    assert "vtrim4src trim4src 0 1.8" in deck and "vtrim0src trim0src 0 0.0" in deck
    assert "vratio4src ratio4src 0 1.8" in deck and "vratio2src ratio2src 0 1.8" in deck
    assert "vfreerunsrc freerunsrc 0 0" in deck


def gate_times(deck):
    line = next(line for line in deck.splitlines() if line.startswith("vgatestep"))
    values = line[line.index("pwl(") + 4:-1].split()
    return np.array([float(value) for value in values[0::2]]), np.array([float(value) for value in values[1::2]])


def test_gate_steps_cover_each_restart_and_nothing_else():
    times, levels = gate_times("\n".join(common.gate_steps(52.5 * NS)))
    assert times[0] == 0
    # regions from 0.2 to 0.66 ns after the reference edges at 12 and 32 ns, then 52 ns up to the stop
    first = times[1:117]
    assert first[0] == pytest.approx(12.2 * NS) and first[-1] == pytest.approx(12.66 * NS)
    assert np.diff(first) == pytest.approx(np.full(115, 4 * PS))
    assert times[117] == pytest.approx(32.2 * NS) and times[232] == pytest.approx(32.66 * NS)
    assert times[233] == pytest.approx(52.2 * NS) and times[-1] < 52.5 * NS
    assert not np.any((times > 13 * NS) & (times < 32 * NS))
    assert np.all(np.diff(times) > 0) and np.all(levels[1:] != levels[:-1])
    with pytest.raises(ValueError):
        common.gate_steps(12.15 * NS)


def test_whole_deck_gate_steps_only_at_the_standard_reference():
    environment = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    assert "vgatestep" in common.whole_deck(environment, "test", 3, 16, [(0, 513)], 100 * NS)
    assert "vgatestep" not in common.whole_deck(environment, "test", 3, 16, [(0, 513)], 100 * NS, freerun=True)
    assert "vgatestep" not in common.whole_deck(environment, "test", 3, 16, [(0, 513)], 100 * NS,
                                                reference="pwl(0 0 1n {vdd})")


def test_check_gate_steps_fails_a_restart_outside_its_region():
    common.check_gate_steps([32.137 * NS, 52.14 * NS, 72.01 * NS, 92.19 * NS])
    with pytest.raises(common.BenchError, match="52.250 ns"):
        common.check_gate_steps([32.137 * NS, 52.25 * NS])
    with pytest.raises(common.BenchError, match="42.137 ns"):
        common.check_gate_steps([42.137 * NS])
    with pytest.raises(common.BenchError, match="51.990 ns"):
        common.check_gate_steps([32.137 * NS, 51.99 * NS])
    with pytest.raises(common.BenchError):
        common.check_gate_steps([])


# Relock band

def test_relock_band_needs_both_frequencies():
    codes = np.arange(1024)
    ring = Ring(codes, {3: 0.98e9 * np.exp(1.9e-4 * codes), 4: 0.89e9 * np.exp(1.9e-4 * codes)})
    assert bench.relock_band(ring, [3, 4]) == 4
    with pytest.raises(bench.BenchError):
        bench.relock_band(ring, [3])


def test_jitter_stand_in_and_missing_estimate(monkeypatch):
    assert bench.window_jitter({}, 3, 381, 6.0) == (pytest.approx(6 * PS), None)
    monkeypatch.setattr(bench, "noise", None)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.window_jitter({}, 3, 381, None)


# Window-by-window comparison

def test_side_by_side_puts_the_model_beside_the_second_window():
    transistor = {"error_ps": [-180.0, 40.0, 12.5], "code": [310, 309, 308]}
    model = {"error": [38e-12, 10e-12, 8e-12], "code": [305, 304, 303]}
    rows = bench.side_by_side(transistor, model, 1)
    assert [row["window"] for row in rows] == [1, 2, 3]
    assert "model_ps" not in rows[0]
    assert rows[1]["model_ps"] == pytest.approx(38) and rows[2]["model_code"] == 304
    # without a shift the model's first window stands beside the transistor's first
    rows = bench.side_by_side(transistor, model, 1, shift=0)
    assert rows[0]["model_ps"] == pytest.approx(38) and rows[2]["model_ps"] == pytest.approx(8)


# Long runs that are stopped or fail

LONG_DECK = """* long rc run
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 20u 0 1p
quit
.endc
.end
"""


def test_run_watched_kills_a_run_once_it_is_stopped(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text(LONG_DECK)
    stop = threading.Event()
    threading.Timer(0.5, stop.set).start()
    began = time.time()
    with pytest.raises(common.BenchError, match="stopped"):
        common.run_watched(deck, tmp_path / "long.log", poll=0.1, stop=stop)
    assert time.time() - began < 20


def test_run_watched_fails_on_an_error_line(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(LONG_DECK.replace("r1 in out 1k", "r1 in out 1k\nxmissing in out nosuchcell"))
    with pytest.raises(common.BenchError):
        common.run_watched(deck, tmp_path / "bad.log", poll=0.1, stop=threading.Event())


# Simulation slots

def test_slots_go_to_the_queue_in_priority_then_arrival_order(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOT_POLL", 0.02)
    order = []

    def wait(priority, label):
        with common.simulation_slot(priority=priority, folder=tmp_path, cores=1):
            order.append(label)
            time.sleep(0.05)

    with common.simulation_slot(priority=2, folder=tmp_path, cores=1):
        threads = []
        for priority, label in ((2, "other first"), (2, "other second"), (1, "model"), (0, "loop")):
            threads.append(threading.Thread(target=wait, args=(priority, label)))
            threads[-1].start()
            time.sleep(0.1)
        assert order == []
    for thread in threads:
        thread.join(10)
    assert order == ["loop", "model", "other first", "other second"]


def test_free_slots_are_left_to_the_runs_ahead(tmp_path):
    held = common.take_slot(tmp_path, 3, 0)
    assert held[0] == 0
    # two runs ahead and two slots free: nothing for this run
    assert common.take_slot(tmp_path, 3, 2) is None
    one_ahead = common.take_slot(tmp_path, 3, 1)
    assert one_ahead[0] == 2
    for _, handle in (held, one_ahead):
        handle.close()


def test_a_ticket_left_by_an_ended_run_is_removed(tmp_path):
    (tmp_path / "ticket-0-00000000000000000001-1-1").write_text("")
    with common.queue_ticket(tmp_path, 2) as ticket:
        assert common.live_tickets(tmp_path) == [ticket]
    assert common.live_tickets(tmp_path) == []
    assert list(tmp_path.iterdir()) == []


def test_a_run_waits_while_every_slot_is_held(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOT_POLL", 0.02)
    taken = []

    def wait_for_slot():
        with common.simulation_slot(priority=0, folder=tmp_path, cores=2) as index:
            taken.append((index, time.time()))

    with common.simulation_slot(folder=tmp_path, cores=2), common.simulation_slot(folder=tmp_path, cores=2):
        waiting = threading.Thread(target=wait_for_slot)
        waiting.start()
        time.sleep(0.3)
        released = time.time()
        assert taken == []
    waiting.join(5)
    assert len(taken) == 1 and taken[0][1] >= released


def test_a_priority_outside_the_queue_or_no_core_fails(tmp_path):
    with pytest.raises(ValueError):
        with common.simulation_slot(priority=3, folder=tmp_path, cores=2):
            pass
    with pytest.raises(ValueError):
        with common.simulation_slot(priority=0, folder=tmp_path, cores=0):
            pass


# CPU ledger

BUSY = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"


def test_finish_books_the_cpu_time_of_the_run(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", BUSY + "raise SystemExit(3)"])
    assert common.finish(process, tmp_path, "busy.cir") == 3
    runs, total = common.ledger_total(tmp_path)
    assert list(runs) == ["busy.cir"]
    assert 0.35 < total < 1.5


def test_finish_without_blocking_waits_for_the_end(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.5)"])
    assert common.finish(process, tmp_path, "sleep.cir", block=False) is None
    assert not (tmp_path / common.CPU_LEDGER).exists()
    assert common.finish(process, tmp_path, "sleep.cir") == 0
    assert common.ledger_total(tmp_path)[1] < 0.3


def test_ledger_known_and_garbled(tmp_path):
    (tmp_path / common.CPU_LEDGER).write_text("a.cir 1.5\nb.cir 2.25\na.cir 0.5\n")
    runs, total = common.ledger_total(tmp_path)
    assert runs == {"a.cir": 2.0, "b.cir": 2.25}
    assert total == pytest.approx(4.25)
    for garbled in ("a.cir\n", "a.cir 1 2\n", "a.cir -1\n", "a.cir nan\n", "a.cir many\n"):
        (tmp_path / common.CPU_LEDGER).write_text(garbled)
        with pytest.raises(ValueError):
            common.ledger_total(tmp_path)
    (tmp_path / common.CPU_LEDGER).unlink()
    with pytest.raises(FileNotFoundError):
        common.ledger_total(tmp_path)


def test_cpu_table_by_bench_and_corner(tmp_path):
    from benches import cpu
    for bench, corner, text in (("loop", "tt", "a.cir 60\nb.cir 30\n"), ("ring", "ff_cold", "c.cir 12\n")):
        (tmp_path / bench / corner).mkdir(parents=True)
        (tmp_path / bench / corner / common.CPU_LEDGER).write_text(text)
    (tmp_path / "logic" / "tt").mkdir(parents=True)
    rows, total = cpu.table(tmp_path)
    assert rows == [("loop", "tt", 90.0), ("ring", "ff_cold", 12.0)]
    assert total == 102.0


# Overrun flag against the detector threshold

def test_flag_margin_is_the_onset_past_the_threshold():
    figures = bench.flag_figures({"threshold": -16.4 * PS, "overrun": 92.8 * PS, "flag_beyond": False})
    assert figures["threshold_ps"] == pytest.approx(-16.4)
    assert figures["overrun_ps"] == pytest.approx(92.8)
    assert figures["flag_margin_ps"] == pytest.approx(109.2)


def test_flag_margin_goes_negative_when_the_flag_sets_first():
    assert bench.flag_figures({"threshold": 18.5 * PS, "overrun": 6.0 * PS, "flag_beyond": False})["flag_margin_ps"] == pytest.approx(-12.5)


def test_flag_margin_beyond_the_staircase_is_a_lower_bound():
    figures = bench.flag_figures({"threshold": -10.9 * PS, "overrun": 253.0 * PS, "flag_beyond": True})
    assert figures["flag_margin_ps"] == pytest.approx(263.9) and figures["flag_beyond"] == 1
    assert bench.flag_figures({"threshold": -10.9 * PS, "overrun": 253.0 * PS, "flag_beyond": False})["flag_beyond"] == 0


def test_deck_offset_is_the_loop_deck_later_than_the_probe():
    assert bench.deck_offset([-11.3 * PS, -11.0 * PS, -11.3 * PS], [-9.9 * PS, -10.1 * PS, -10.0 * PS]) == \
        pytest.approx(-1.2 * PS)
    assert bench.deck_offset([-9.9 * PS, -10.1 * PS], [-11.3 * PS, -11.0 * PS]) == pytest.approx(1.15 * PS)
    with pytest.raises(ValueError):
        bench.deck_offset([-11 * PS], [-10 * PS, -10 * PS])
    with pytest.raises(ValueError):
        bench.deck_offset([], [])
    with pytest.raises(ValueError):
        bench.deck_offset([float("nan")], [-10 * PS])


def test_hold_deck_holds_the_preset_and_stops_early():
    environment = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = bench.loop_deck("hold", 333, 7, environment, mode=bench.HOLD, stop=193e-9)
    assert "mode=1 dac_preset=333 band_preset=7" in deck
    assert any(line.startswith("tran ") and " 1.93e-07 " in line for line in deck.splitlines())
    assert "wrdata loop_hold.txt" in deck and "stop when" not in deck
    assert "mode=2 dac_preset=316" in bench.loop_deck("early", 316, 7, environment)


def test_whole_deck_drives_the_code_through_bridges():
    environment = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = common.whole_deck(environment, "test", 3, 16, [(0, 513)], 100 * NS)
    assert ".model code_drive dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p" in deck
    sense = next(line for line in deck.splitlines() if line.startswith("acodesense"))
    assert "dac9src" in sense and "d_dac0" in sense
    assert "xdac3buf dac3in 0 0 vdd vdd dac3 sky130_fd_sc_hd__buf_1" in deck


def test_flag_margin_needs_both_thresholds():
    with pytest.raises(KeyError):
        bench.flag_figures({"threshold": -10 * PS})
    with pytest.raises(KeyError):
        bench.flag_figures({"threshold": -10 * PS, "overrun": 92.8 * PS})


def test_ring_frequencies_give_back_the_measured_band():
    ring = Ring([0, 100, 200], {4: [900e6, 1000e6, 1100e6], 5: [800e6, 900e6, 1000e6]})
    assert bench.ring_frequencies(ring, 4) == pytest.approx([900e6, 1000e6, 1100e6])
    with pytest.raises(ValueError, match="band 6"):
        bench.ring_frequencies(ring, 6)


def test_probe_codes_cross_the_next_carry_up_and_back():
    assert bench.probe_codes(132) == [132] * 5 + [160] * 3 + [159] * 3 + [160] * 2
    assert bench.probe_codes(448)[5:] == [480] * 3 + [479] * 3 + [480] * 2
    # no carry above 1023, so the probe takes the one below
    assert bench.probe_codes(1010)[5:] == [992] * 3 + [991] * 3 + [992] * 2


def test_relock_up_known_answer_on_the_typical_plant():
    # The design review's case: the typical plant relocks 950 to 1000 MHz in band 3 in 1.2 us. Each
    # overrun reloads the counter, so the error reaches 1.04 ns only, against 9.6 ns when it carried
    code = logic_model.lock_code(Plant.typical(), 3, ratio=19)
    time_up, trace = bench.relock_up(Plant.typical(), 3, code)
    assert time_up == pytest.approx(1.2e-6, abs=0.05e-6)
    assert max(trace["error"]) == pytest.approx(1.04e-9, abs=0.05e-9)


def test_relock_up_without_lock_is_none_with_its_trace():
    # In band 5 the ring needs a code past the top to reach 1000 MHz, so it never locks
    code = logic_model.lock_code(Plant.typical(), 5, ratio=19)
    time_up, trace = bench.relock_up(Plant.typical(), 5, code)
    assert time_up is None
    assert len(trace["error"]) == bench.UPWARD_LIMIT


# Relock after a normal start-up

def typical_search(counts):
    return {"band": 3, "lower": 3, "counts": {3: counts, 4: (113, 131)}}


def test_relock_after_start_in_place_when_the_band_holds_the_step():
    time, searched = bench.relock_after_start(
        lambda seed: Plant.typical() if seed is None else Plant.typical(seed=seed), typical_search((121, 141)))
    assert not searched
    assert 0.9e-6 < time < 2e-6


def test_relock_after_start_runs_the_search_when_the_band_misses_the_step():
    # one count more at code 102 puts 950 MHz outside the band's measured span
    time, searched = bench.relock_after_start(lambda seed: Plant.typical(), typical_search((122, 141)))
    assert searched
    assert time == pytest.approx(11 * 1088 * 10e-9)


def fake_search(monkeypatch, frequency):
    """Replace the whole deck's freerun runs with frequency(band, code), and record each point run."""
    runs = []

    def freerun(environment, band, code, guess, trim, name, step=None):
        runs.append((band, code))
        assert guess > 0 and name == f"model_search_{band}_{code}"
        return frequency(band, code)

    monkeypatch.setattr(bench.common, "freerun_frequency", freerun)
    return runs


def count_ring(band, code):
    # 1 GHz at count 128: band 7 spans 122 to 144 counts and band 8 112 to 132, as at tt
    spans = {7: (122, 144), 8: (112, 132)}
    middle = 133 + 11 * (7 - band)
    low, high = spans.get(band, (middle - 11, middle + 11))
    counts = {102: low, 512: (low + high) / 2, 921: high}
    return (counts[code] + 0.2) / 128 * 1e9


def test_logic_search_reads_the_codes_of_the_logic(monkeypatch):
    runs = fake_search(monkeypatch, count_ring)
    point = {"periods": {band: 1e-9 * (1 + 0.1 * band) for band in range(32)}}
    search, frequencies = bench.logic_search({}, point, Ring([0, 1023], {12: [500e6, 600e6]}))
    assert search["band"] == 8 and search["lower"] == 7
    assert search["counts"] == {7: (122, 144), 8: (112, 132)}
    assert runs[:5] == [(16, 512), (8, 512), (4, 512), (6, 512), (7, 512)]
    assert sorted(runs[5:]) == [(7, 102), (7, 921), (8, 102), (8, 921)]
    assert len(frequencies) == 9


def test_logic_search_fails_when_no_band_holds_the_target(monkeypatch):
    fake_search(monkeypatch, lambda band, code: 0.9e9 if code == 921 else 1.1e9)
    point = {"periods": {band: 1e-9 for band in range(32)}}
    with pytest.raises(bench.BenchError, match="no band"):
        bench.logic_search({}, point, Ring([0, 1023], {12: [500e6, 600e6]}))


def test_logic_search_fails_when_a_run_fails(monkeypatch):
    def broken(band, code):
        raise bench.BenchError("model_search_16_512 has 3 g falls in freerun, 17 needed")

    fake_search(monkeypatch, broken)
    with pytest.raises(bench.BenchError, match="g falls"):
        bench.logic_search({}, {"periods": {band: 1e-9 for band in range(32)}}, Ring([0, 1023], {12: [5e8, 6e8]}))


def test_logic_search_takes_the_tuned_bands_from_the_ring(monkeypatch):
    runs = fake_search(monkeypatch, count_ring)
    codes = [0, 102, 512, 921, 1023]
    tuned = Ring(codes, {band: [count_ring(band, 102) * 0.98, count_ring(band, 102), count_ring(band, 512),
                                count_ring(band, 921), count_ring(band, 921) * 1.02] for band in (7, 8)})
    point = {"periods": {band: 1e-9 for band in range(32)}}
    search, _ = bench.logic_search({}, point, tuned)
    assert search["band"] == 8 and search["counts"] == {7: (122, 144), 8: (112, 132)}
    assert runs == [(16, 512), (4, 512), (6, 512)]


def test_with_band_adds_a_tuned_band_and_keeps_the_rest(monkeypatch):
    ring = Ring([0, 100, 200], {4: [900e6, 1000e6, 1100e6]})
    extra = Ring([0, 100, 200], {3: [1000e6, 1100e6, 1200e6]})
    monkeypatch.setattr(bench, "whole_deck_ring", lambda environment, point, bands: (extra, {}))
    merged = bench.with_band({}, {}, ring, 3)
    assert merged.frequency(3, 100) == pytest.approx(1100e6)
    assert merged.frequency(4, 200) == pytest.approx(1100e6)
    assert bench.with_band({}, {}, ring, 4) is ring


# Carry start

def test_carry_start_runs_at_the_typical_corner_alone():
    assert bench.carry_plan("tt") == (8, 758)
    assert bench.carry_plan("ss_hot") is None and bench.carry_plan("ff_cold") is None
    # The preset lies above the coarse carry at 736, within the loop's start
    band, preset = bench.carry_plan("tt")
    assert 736 < preset < 736 + 32


def test_carry_deck_tracks_from_its_preset_in_its_band():
    environment = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = bench.loop_deck("carry", 758, 8, environment)
    assert "mode=2 dac_preset=758 band_preset=8 trim_preset=16" in deck
    assert any(line.startswith("tran ") and " 1e-06 " in line for line in deck.splitlines())
    assert "wrdata loop_carry.txt" in deck and "stop when" not in deck


def test_carry_figures_take_the_held_windows():
    trace = {"code": [744, 743, 742, 736, 735, 736, 735, 736], "first_held": 4}
    figures = bench.carry_figures({"lock_error_ps": 49.2, "spur_dbc": -24.1, "f_out_mhz": 1000.0}, trace)
    assert figures["carry_lock_error_ps"] == 49.2 and figures["carry_spur_dbc"] == -24.1
    assert (figures["carry_code_low"], figures["carry_code_high"]) == (735, 736)
    # Unequal codes in the other order give the same bounds
    trace["code"] = [744, 743, 742, 736, 736, 735, 736, 735]
    assert (bench.carry_figures({"lock_error_ps": 1.0, "spur_dbc": -30.0, "f_out_mhz": 1000.0}, trace)
            ["carry_code_low"]) == 735


def test_carry_figures_fail_without_held_windows_or_figures():
    with pytest.raises(ValueError):
        bench.carry_figures({"lock_error_ps": 1.0, "spur_dbc": -30.0, "f_out_mhz": 1000.0},
                            {"code": [744, 743], "first_held": 2})
    with pytest.raises(KeyError):
        bench.carry_figures({"lock_error_ps": 1.0}, {"code": [744, 743], "first_held": 0})
