"""Window error and retime margin tests"""

import numpy as np
import pytest

from model.measure import retime_margin, window_errors

NS = 1e-9
PS = 1e-12


def test_window_errors_early_and_late():
    # window 0 waits 30 ps at the gate, window 1 arrives 80 ps late
    restarts = np.array([10, 30]) * NS
    en_rise = restarts + 0.2 * NS
    r_rise = np.array([en_rise[0] - 30 * PS, en_rise[1] + 80 * PS])
    g_fall = np.array([en_rise[0] + 40 * PS, r_rise[1] + 40 * PS])
    errors, starts, overrun = window_errors(restarts, en_rise, r_rise, g_fall)
    assert errors == pytest.approx([-30 * PS, 80 * PS], abs=0.01 * PS)
    assert starts == pytest.approx(en_rise)
    assert not overrun.any()


def test_window_errors_overrun_uses_median_delay():
    # the middle restart finds en high, so it has no en edge of its own
    restarts = np.array([10, 30, 50]) * NS
    en_rise = np.array([10.2, 50.2]) * NS
    r_rise = np.array([10.19, 30.45, 50.17]) * NS
    g_fall = np.array([10.24, 30.49, 50.22]) * NS
    errors, starts, overrun = window_errors(restarts, en_rise, r_rise, g_fall)
    assert overrun.tolist() == [False, True, False]
    assert starts[1] == pytest.approx(30.2 * NS)
    assert errors == pytest.approx([-10 * PS, 250 * PS, -30 * PS], abs=0.01 * PS)


def test_window_errors_takes_last_r_before_g():
    # two r edges before g falls: the later one is the arrival
    restarts = np.array([10]) * NS
    en_rise = np.array([10.2]) * NS
    r_rise = np.array([9.2, 10.15]) * NS
    g_fall = np.array([10.25]) * NS
    errors, _, _ = window_errors(restarts, en_rise, r_rise, g_fall)
    assert errors[0] == pytest.approx(-50 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("broken", ["restarts", "en_rise", "r_rise", "g_fall"])
def test_window_errors_missing_edges(broken):
    edges = {"restarts": [10 * NS], "en_rise": [10.2 * NS], "r_rise": [10.1 * NS], "g_fall": [10.25 * NS]}
    edges[broken] = []
    with pytest.raises(ValueError):
        window_errors(**edges)


def test_window_errors_garbled():
    with pytest.raises(ValueError):
        window_errors([20 * NS, 10 * NS], [10.2 * NS], [10.1 * NS], [10.25 * NS])
    with pytest.raises(ValueError):
        window_errors([10 * NS], [10.2 * NS], [float("nan")], [10.25 * NS])
    with pytest.raises(ValueError):
        # g never falls after the window opens
        window_errors([10 * NS], [10.2 * NS], [10.1 * NS], [9 * NS])


def test_retime_margin_least_in_both_orders():
    # margins 120 ps and 300 ps, then the same in the other order
    en_fall = np.array([10, 30]) * NS
    r_rise = np.array([10.12, 30.3, 40]) * NS
    assert retime_margin(en_fall, r_rise, (0, 40 * NS)) == pytest.approx(120 * PS, abs=0.01 * PS)
    r_rise = np.array([10.3, 30.12, 40]) * NS
    assert retime_margin(en_fall, r_rise, (0, 40 * NS)) == pytest.approx(120 * PS, abs=0.01 * PS)


def test_retime_margin_ignores_edges_outside_span():
    en_fall = np.array([10, 30]) * NS
    r_rise = np.array([10.05, 30.3]) * NS
    assert retime_margin(en_fall, r_rise, (20 * NS, 40 * NS)) == pytest.approx(300 * PS, abs=0.01 * PS)


def test_retime_margin_fails_without_edges():
    with pytest.raises(ValueError):
        retime_margin([10 * NS], [10.1 * NS], (20 * NS, 40 * NS))
    with pytest.raises(ValueError):
        retime_margin([10 * NS], [9 * NS], (0, 40 * NS))
    with pytest.raises(ValueError):
        retime_margin(["x"], [9 * NS], (0, 40 * NS))


from benches import model as loop  # noqa: E402
from model import windows  # noqa: E402


def test_length_error_early_is_the_mean_wait():
    # the first two windows after the launch are left out
    errors = np.array([-500, -60, -62, -58]) * PS
    assert windows.window_length_error(errors) == pytest.approx(-60 * PS, abs=0.01 * PS)


def test_length_error_late_is_the_growth():
    # a late ring carries its lateness, 40 ps more each window
    errors = np.array([10, 50, 90, 130, 170]) * PS
    assert windows.window_length_error(errors) == pytest.approx(40 * PS, abs=0.01 * PS)


def test_length_error_mixed_signs():
    # 5 ps too long a window: an 8 ps early arrival is waited out, then the ring carries 5 and 10 ps
    errors = np.array([-300, -8, 5, 10]) * PS
    assert windows.window_length_error(errors) == pytest.approx(5 * PS, abs=0.01 * PS)
    # a ring 5 ps too short, late at first: the lateness shrinks by 5 ps, then it waits
    errors = np.array([-300, 7, 2, -3, -5]) * PS
    assert windows.window_length_error(errors) == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_length_error_garbled_fail():
    with pytest.raises(ValueError):
        windows.window_length_error(np.array([-10, -5, np.nan, -5]) * PS)


def test_length_error_too_few_windows_fail():
    with pytest.raises(ValueError):
        windows.window_length_error(np.array([-10, -5]) * PS)


def test_window_codes_reads_bits_msb_and_lsb():
    # code 513 (bits 9 and 0) before 1 ns, code 2 after
    times = np.array([0, 0.9, 1.1, 2]) * NS
    data = {"time": times}
    for bit in range(10):
        data[f"v(dac{bit})"] = np.zeros(4)
    data["v(dac9)"] = np.array([1.8, 1.8, 0, 0])
    data["v(dac0)"] = np.array([1.8, 1.8, 0, 0])
    data["v(dac1)"] = np.array([0, 0, 1.8, 1.8])
    assert windows.window_codes(data, np.array([0.5, 1.5]) * NS, 1.8).tolist() == [513, 2]


def test_window_codes_missing_bit_fails():
    data = {"time": np.array([0, 1.0]) * NS}
    with pytest.raises(KeyError):
        windows.window_codes(data, np.array([0.5]) * NS, 1.8)


@pytest.mark.parametrize("start", ["early", "late"])
def test_loop_deck_takes_rst_from_the_logic(start):
    environment = {"header": "header.spice", "netlist": "netlist.spice", "vdd": 1.8}
    deck = loop.loop_deck(start, 208, 3, environment)
    assert "ratio0 enb rst pll" in deck
    assert "+ rst ctrl_io mode=" in deck
    assert "vrstipsrc" not in deck
    assert "xprescaler" not in deck
    # rst_n rises at 15 ns in every run, and the logic runs in track
    reset_n = [line for line in deck.splitlines() if line.startswith("vrstsrc")][0]
    assert "pulse(0 1.8 1.5e-08" in reset_n
    assert "mode=2" in deck
    # the operating point sees the logic's reset levels: dac 512, band 16, rst high
    assert ".ic v(rst)=1.8" in deck and ".ic v(dac9)=1.8" in deck and ".ic v(dac8)=0" in deck
    assert ".ic v(band4)=1.8" in deck and ".ic v(band0)=0" in deck and ".ic v(cal)=0" in deck


def restart_record(r_first_rise):
    """Reference edges every 10 ns from 2 ns, phase high after the restart edges at 32 and 52 ns."""
    t = np.arange(0, 90e-9, 0.05e-9)
    ref = np.where(((t - 2e-9) % 10e-9 < 5e-9) & (t > 2e-9), 1.8, 0.0)
    phase = np.where(((t - 32.2e-9) % 20e-9 < 10e-9) & (t > 32.2e-9), 1.8, 0.0)
    r = np.where(t > r_first_rise, 1.8, 0.0) if r_first_rise is not None else np.full_like(t, 1.8)
    return {"time": t, "v(ref)": ref, "v(phase)": phase, "v(xpll.r)": r}


def test_restart_edges_skip_the_window_of_a_ring_waiting_under_rst():
    # r high from the start has no rising edge, so the first counted restart is the one after r first rises
    edges, launch = windows.restart_edges(restart_record(40e-9), 1.8)
    assert np.allclose(edges, [52e-9], atol=0.1e-9)
    assert launch == pytest.approx(32e-9, abs=0.1e-9)


def test_restart_edges_keep_every_restart_of_a_running_ring():
    edges, launch = windows.restart_edges(restart_record(20e-9), 1.8)
    assert np.allclose(edges, [32e-9, 52e-9], atol=0.1e-9)
    assert launch is None


def test_restart_edges_none_without_a_running_ring():
    edges, launch = windows.restart_edges(restart_record(None), 1.8)
    assert len(edges) == 0 and launch is None


def staircase_record(overrun_at=112e-9):
    """Restarts at 32 to 112 ns with the ring launched at 32 ns, windows ending 180 ps early, 40 ps late, 15 ps early."""
    t = np.arange(0, 125e-9, 5e-12)
    ref = np.where(((t - 2e-9) % 10e-9 < 5e-9) & (t > 2e-9), 1.8, 0.0)
    phase = np.where(((t - 32.2e-9) % 20e-9 < 10e-9) & (t > 32.2e-9), 1.8, 0.0)
    en = np.full_like(t, 1.8)
    r = np.zeros_like(t)
    g = np.full_like(t, 1.8)
    ends = {52e-9: (-180e-12, 0.30e-9), 72e-9: (40e-12, 0.30e-9), 92e-9: (-15e-12, 0.25e-9)}
    arrivals = [32.9e-9]
    for restart, (error, fall_before) in ends.items():
        en[(t >= restart - fall_before) & (t < restart + 0.45e-9)] = 0.0
        arrivals.append(restart + 0.45e-9 + error)
        opening = max(restart + 0.45e-9, arrivals[-1]) + 0.1e-9
        g[(t >= opening) & (t < opening + 0.2e-9)] = 0.0
    if overrun_at is not None:
        arrivals.append(overrun_at + 0.75e-9)
        g[(t >= overrun_at + 0.85e-9) & (t < overrun_at + 1.05e-9)] = 0.0
    for arrival in arrivals:
        r[(t >= arrival) & (t < arrival + 0.3e-9)] = 1.8
    early = np.where((t > 75e-9) & (t < 85e-9), 0.0, 1.8)
    overrun = np.where(t > (overrun_at or 1) + 5e-9, 1.8, 0.0)
    data = {"time": t, "v(ref)": ref, "v(phase)": phase, "v(xpll.en)": en, "v(xpll.r)": r, "v(xpll.g)": g,
            "v(early)": early, "v(overrun)": overrun}
    for bit in range(10):
        data[f"v(dac{bit})"] = np.where(t < 73.5e-9, 1.8 * ((300 >> bit) & 1), 1.8 * ((290 >> bit) & 1))
    return data


def test_window_table_known_rows():
    table = windows.window_table(staircase_record(), 1.8, tail=9e-9)
    assert [row["window"] for row in table] == [1, 2, 3, 4]
    assert [row["restart"] / NS for row in table] == pytest.approx([52, 72, 92, 112], abs=0.01)
    assert np.array([row["error"] for row in table[:3]]) / PS == pytest.approx([-180, 40, -15], abs=0.5)
    # the overrun window takes the median delay from restart to en, 450 ps
    assert table[3]["error"] / PS == pytest.approx(300, abs=6)
    assert [row["early"] for row in table[:3]] == [True, False, True]
    assert [row["overrun"] for row in table] == [False, False, False, True]
    assert [row["code"] for row in table] == [300, 300, 290, 290]
    assert np.array([row["en_low"] for row in table]) / PS == pytest.approx([750, 750, 700, 0], abs=6)
    assert np.array([row["start_delay"] for row in table[:3]]) / PS == pytest.approx([100, 140, 100], abs=6)


def test_window_table_drops_the_two_windows_after_the_launch():
    held = windows.settled(windows.window_table(staircase_record(), 1.8, tail=9e-9))
    assert [row["window"] for row in held] == [3, 4]
    assert windows.settled(windows.window_table(staircase_record(), 1.8, tail=9e-9), dropped=3)[0]["window"] == 4


def test_window_table_fails_when_the_last_decision_is_not_run():
    data = staircase_record()
    kept = data["time"] < 118e-9
    with pytest.raises(ValueError, match="decision"):
        windows.window_table({name: values[kept] for name, values in data.items()}, 1.8, tail=3e-9)


def test_window_table_fails_without_a_running_ring():
    data = staircase_record()
    data["v(xpll.r)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="never started"):
        windows.window_table(data, 1.8, tail=9e-9)


def carry_row(window, error_ps, code, overrun=False):
    return {"window": window, "error": error_ps * PS, "code": code, "overrun": overrun, "early": error_ps < 0}


def length_at(code):
    """A ring whose free-running windows end 4 ps earlier a code, on time at code 300."""
    return -(code - 300) * 4e-12


def test_carry_table_known_values():
    # the held windows run 20 ps later than the free-running tuning; near lock a window ends 5 and
    # 8.5 ps later again after an early one, and 4.75 ps earlier after one 33.5 ps late
    table = [carry_row(3, -140, 340), carry_row(4, -140, 340), carry_row(5, -40, 315), carry_row(6, 5, 305),
             carry_row(7, 33.5, 300), carry_row(8, 72.75, 294), carry_row(9, 200, 290, overrun=True)]
    (errors, carries), offset = windows.carry_table(table, length_at, largest_step=40)
    assert offset == pytest.approx(20 * PS)
    assert np.array(errors) / PS == pytest.approx([-140, -40, 5, 33.5])
    assert np.array(carries) / PS == pytest.approx([0, 5, 8.5, -4.75], abs=1e-6)


def test_carry_table_sign_of_a_slower_next_window():
    # a window that ends later than the tuning after a near one gives a positive carry, an earlier one a negative
    start = [carry_row(3, -140, 340), carry_row(4, -140, 340), carry_row(5, -40, 315)]
    later = windows.carry_table(start + [carry_row(6, 5, 305)], length_at, largest_step=40)[0][1]
    earlier = windows.carry_table(start + [carry_row(6, -15, 305)], length_at, largest_step=40)[0][1]
    assert later[1] == pytest.approx(5 * PS) and earlier[1] == pytest.approx(-15 * PS)


def test_carry_table_skips_a_window_after_a_large_move():
    # the window after the 25-code move starts no pair, the ones after 2-code moves do; the codes
    # stay between two coarse carries, and the ring is on time at code 343
    table = [carry_row(3, -140, 383), carry_row(4, -140, 383), carry_row(5, -30, 358), carry_row(6, -33, 356),
             carry_row(7, -20, 354)]
    (errors, carries), offset = windows.carry_table(table, lambda code: length_at(code - 43))
    assert offset == pytest.approx(20 * PS)
    assert np.array(errors) / PS == pytest.approx([-140, -33, -30])
    assert np.array(carries) / PS == pytest.approx([0, 4, -1])
    # allowed, the move's window counts among the far-early ones and moves the reference
    assert windows.carry_table(table, lambda code: length_at(code - 43), largest_step=25)[1] == pytest.approx(25 * PS)


def test_crosses_carry_known_moves():
    assert windows.crosses_carry(96, 95) and windows.crosses_carry(95, 96)
    assert windows.crosses_carry(288, 287) and windows.crosses_carry(415, 416)
    assert not windows.crosses_carry(97, 96) and not windows.crosses_carry(64, 95)
    assert windows.crosses_carry(320, 315) and not windows.crosses_carry(0, 31)


def test_carry_table_skips_a_window_across_a_coarse_carry():
    # the window at code 287 follows a move of one code across the carry at 288 and runs about
    # 40 ps long, so the window before it starts no pair; the window at 286 ends one
    table = [carry_row(3, -140, 340), carry_row(4, -140, 340), carry_row(5, 10, 290), carry_row(6, 40, 289),
             carry_row(7, 50, 288), carry_row(8, 100, 287), carry_row(9, 120, 286)]
    (errors, carries), offset = windows.carry_table(table, length_at)
    assert offset == pytest.approx(20 * PS)
    assert np.array(errors) / PS == pytest.approx([-140, 10, 40, 100])
    assert np.array(carries) / PS == pytest.approx([0, -34, -58, -56])


def test_carry_table_fails_without_far_early_or_later_windows():
    with pytest.raises(ValueError, match="early"):
        windows.carry_table([carry_row(3, -35, 315), carry_row(4, 5, 305)], length_at)
    with pytest.raises(ValueError, match="later"):
        windows.carry_table([carry_row(3, -140, 340), carry_row(4, -140, 340)], length_at)
    with pytest.raises(ValueError, match="carry"):
        windows.carry_table([carry_row(3, -140, 340), carry_row(4, -140, 340)], lambda code: float("nan"))


def kick_table(*rows):
    return [carry_row(window, error_ps, code) for window, (error_ps, code) in enumerate(rows, start=6)]


def test_carry_kicks_known_values():
    # ring on time at 300, 4 ps a code: 320 to 319 is 4 ps longer by the tuning, so a window 52 ps
    # later than the one before kicks 48 ps; the move back ends 20 ps earlier, so it kicks -16 ps
    table = kick_table((-200, 320), (-200, 320), (-148, 319), (-210, 319), (-204, 319), (-224, 320), (-200, 320))
    down, up = windows.carry_kicks(table, length_at)
    assert down / PS == pytest.approx(48) and up / PS == pytest.approx(-16)


def test_carry_kicks_need_both_moves_far_early():
    down_only = kick_table((-200, 320), (-200, 320), (-148, 319), (-210, 319))
    with pytest.raises(ValueError, match="up"):
        windows.carry_kicks(down_only, length_at)
    near = kick_table((-40, 320), (-40, 320), (10, 319), (-50, 319), (-50, 319), (-70, 320))
    with pytest.raises(ValueError, match="far early"):
        windows.carry_kicks(near, length_at)
    with pytest.raises(ValueError, match="kick"):
        windows.carry_kicks(kick_table((-200, 320), (-200, 320), (-148, 319), (-200, 319), (-200, 319),
                                       (-200, 320)), lambda code: float("nan"))


def test_decision_table_reads_past_the_overrun():
    rows = windows.decision_table(staircase_record(overrun_at=92e-9), 1.8, tail=9e-9)
    assert [row["window"] for row in rows] == [1, 2, 3, 4]
    assert [row["early"] for row in rows] == [True, False, True, True]
    # the flag is read 8 ns after each restart, so the windows from 92 ns on read it set
    assert [row["overrun"] for row in rows] == [False, False, True, True]
    assert [row["code"] for row in rows] == [300, 300, 290, 290]


def test_decision_table_fails_when_the_last_decision_is_not_run():
    data = staircase_record()
    kept = data["time"] < 118e-9
    with pytest.raises(ValueError, match="decision"):
        windows.decision_table({name: values[kept] for name, values in data.items()}, 1.8, tail=3e-9)


def decision_rows(overruns, start=0.0):
    """Rows a window apart from start, overrunning where overruns holds 1."""
    return [{"restart": start + k * 20e-9, "window": k + 1, "early": bool(k % 2), "overrun": bool(flag), "code": 300}
            for k, flag in enumerate(overruns)]


def test_recovery_counts_windows_to_halt_and_to_lock():
    # step at 105 ns: windows ending at 120 ns on are after it; 3 overruns, halted again at the fourth
    rows = decision_rows([0] * 6 + [1, 1, 1] + [0] * 40)
    locked = [True] * 7 + [False] * 10 + [True] * 32
    found = windows.disturbance_recovery(rows, 105e-9, locked)
    assert found["halted"] == 4
    # windows 7 to 17 after the step (indices 6 to 16) are unlocked, and lock holds from index 17
    assert found["lock"] == 12 and found["regained"] == 12
    assert found["overruns"] == 3 and found["lock_lost"]


def test_recovery_without_overrun_or_loss_is_zero():
    rows = decision_rows([0] * 50)
    found = windows.disturbance_recovery(rows, 105e-9, [True] * 50)
    assert found["halted"] == 0 and found["lock"] == 0 and found["regained"] == 0 and not found["lock_lost"]


def test_recovery_that_never_ends_gives_none_and_the_bound():
    rows = decision_rows([0] * 6 + [1] * 44)
    locked = [True] * 6 + [False] * 44
    found = windows.disturbance_recovery(rows, 105e-9, locked)
    assert found["halted"] is None and found["lock"] is None and found["regained"] is None
    assert found["beyond"] == 44


def test_recovery_lock_too_short_to_hold_is_none():
    rows = decision_rows([0] * 50)
    locked = [True] * 10 + [False] * 20 + [True] * 20
    found = windows.disturbance_recovery(rows, 105e-9, locked, hold=32)
    # lock comes back at index 30, the 25th window after the step, for 20 windows
    assert found["lock"] is None and found["regained"] == 25


def test_recovery_needs_lock_before_and_matching_flags():
    rows = decision_rows([0] * 50)
    with pytest.raises(ValueError, match="no lock"):
        windows.disturbance_recovery(rows, 105e-9, [False] * 6 + [True] * 44)
    with pytest.raises(ValueError, match="lock flags"):
        windows.disturbance_recovery(rows, 105e-9, [True] * 49)
    with pytest.raises(ValueError, match="after the disturbance"):
        windows.disturbance_recovery(rows, 2e-6, [True] * 50)


def test_lock_flags_follow_the_logic_rule():
    # alternating decisions lock after 32 windows in TRACK; a run of 40 late windows then loses it
    rows = [{"early": bool(k % 2), "overrun": False} for k in range(40)]
    rows += [{"early": False, "overrun": False} for _ in range(45)]
    flags = loop.lock_flags(rows, 300)
    assert not any(flags[:32]) and flags[33] and flags[39]
    assert not flags[-1]


def test_supply_deck_steps_vdd_only_when_asked():
    environment = {"header": "header.spice", "netlist": "netlist.spice", "vdd": 1.8}
    plain = loop.loop_deck("early", 300, 7, environment)
    stepped = loop.loop_deck("supply_down", 300, 7, environment, stop=3e-6, supply_step=-0.05)
    assert "vdd vdd 0 1.8\n" in plain
    assert "vdd vdd 0 pwl(0 1.8 7.8e-07 1.8 7.81e-07 1.75)" in stepped
    assert "vbench vbench 0 1.8" in stepped
