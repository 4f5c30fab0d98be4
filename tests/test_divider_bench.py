"""Divider bench tests"""

import numpy as np
import pytest

from benches import common, divider

NS = 1e-9
PS = 1e-12
VDD = 1.8


def square(t, rises, falls, high_at_start):
    """Logic waveform with 20 ps linear edges centred on the given times."""
    edges = sorted([(time, 1.0) for time in rises] + [(time, 0.0) for time in falls])
    level = 1.0 if high_at_start else 0.0
    points, values = [t[0]], [level]
    for time, target in edges:
        points += [time - 10 * PS, time + 10 * PS]
        values += [level, target]
        level = target
    points.append(t[-1])
    values.append(level)
    return VDD * np.interp(t, points, values)


def windows(cycles, delays, period=800 * PS, restart=20 * NS, count=6, first=2 * NS):
    """g, r and en of a halting ring, one window a restart.

    cycles and delays give each window's g cycles and its en delay after
    the last r fall. The ring halts with r high 3d after that fall.
    """
    stage = period / 6
    g_rise, g_fall, r_rise, r_fall, en_rise, en_fall = [], [], [], [], [], []
    for window in range(count):
        start = first + window * restart
        en_rise.append(start)
        for cycle in range(cycles[window]):
            edge = start + 50 * PS + cycle * period
            g_fall.append(edge)
            r_fall.append(edge + 2 * stage)
            g_rise.append(edge + 3 * stage)
            r_rise.append(edge + 5 * stage)
        en_fall.append(r_fall[-1] + delays[window])
    t = np.arange(0, first + count * restart, 2 * PS)
    return (t, square(t, g_rise, g_fall, True), square(t, r_rise, r_fall, True),
            square(t, en_rise, en_fall, False))


# window_figures

def test_known_windows():
    cycles = [12, 12, 12, 12, 12, 12]
    delays = [150 * PS, 180 * PS, 150 * PS, 120 * PS, 150 * PS, 150 * PS]
    t, g, r, en = windows(cycles, delays)
    counts, retime, delay = divider.window_figures(t, g, r, en, 12, VDD, release=1 * NS)
    assert counts.tolist() == [12, 12, 12, 12]

    # 3d is 400 ps at an 800 ps period
    assert delay == pytest.approx([150 * PS, 180 * PS, 150 * PS, 120 * PS], abs=1 * PS)
    assert retime == pytest.approx([250 * PS, 220 * PS, 250 * PS, 280 * PS], abs=1 * PS)


def test_windows_before_the_release_are_skipped():
    t, g, r, en = windows([7, 12, 12, 12, 12, 12], [150 * PS] * 6)
    counts, _, _ = divider.window_figures(t, g, r, en, 12, VDD, release=10 * NS)
    assert counts.tolist() == [12, 12, 12, 12]


def test_first_window_after_the_release_is_counted():
    t, g, r, en = windows([12, 13, 12, 12, 12, 12], [150 * PS] * 6)
    counts, _, _ = divider.window_figures(t, g, r, en, 12, VDD, release=10 * NS)
    assert counts.tolist() == [13, 12, 12, 12]


def test_default_release_is_the_bench_release():
    cycles = [12] * 7
    cycles[1] = 11
    t, g, r, en = windows(cycles, [150 * PS] * 7, count=7)
    counts, _, _ = divider.window_figures(t, g, r, en, 12, VDD)
    # en rises at 2, 22, 42 ns; the bench releases rst at 22.2 ns
    assert divider.RELEASE == pytest.approx(22.2 * NS)
    assert counts.tolist() == [12, 12, 12, 12]


def test_wrong_count_is_seen():
    t, g, r, en = windows([12, 12, 13, 12, 11, 12], [150 * PS] * 6)
    counts, _, _ = divider.window_figures(t, g, r, en, 12, VDD, release=10 * NS)
    assert counts.tolist() == [12, 13, 12, 11]


def test_too_few_windows_fail():
    t, g, r, en = windows([12] * 5, [150 * PS] * 5, count=5)
    with pytest.raises(ValueError, match="en rising edges"):
        divider.window_figures(t, g, r, en, 12, VDD, release=10 * NS)


def test_overrun_merges_two_windows():
    t, g, r, en = windows([12] * 7, [150 * PS] * 7, count=7)
    en = np.where((t > 30 * NS) & (t < 42.1 * NS), VDD, en)
    counts, _, _ = divider.window_figures(t, g, r, en, 12, VDD, release=10 * NS)
    assert counts.tolist() == [24, 12, 12, 12]


def test_en_glitch_splits_a_window():
    t, g, r, en = windows([12] * 6, [150 * PS] * 6)
    en = np.where((t > 50 * NS) & (t < 50.2 * NS), 0.0, en)
    counts, _, _ = divider.window_figures(t, g, r, en, 12, VDD, release=10 * NS)
    assert counts.tolist() == [12, 11, 1, 12]


# reset_rises

def test_en_rises_under_rst_are_counted():
    t, _, _, en = windows([12] * 6, [150 * PS] * 6)
    assert divider.reset_rises(t, en, VDD, release=30 * NS) == 2
    assert divider.reset_rises(t, en, VDD, release=1 * NS) == 0


def test_en_high_from_the_start_is_no_rise():
    t = np.arange(0, 40 * NS, 2 * PS)
    en = square(t, [], [5 * NS], True)
    assert divider.reset_rises(t, en, VDD, release=30 * NS) == 0


# chain_figures

def chain(cycles, delays=None):
    """g, r and en of windows from 2 ns on, with M = 12 measured from 42 ns and M = 13 from 122 ns."""
    delays = delays or [150 * PS] * len(cycles)
    return windows(cycles, delays, count=len(cycles))


SCHEDULE = [(0.0, 12), (121 * NS, 13)]


def test_chain_measures_each_ratio_on_its_own_windows():
    delays = [150 * PS] * 11
    delays[3] = 170 * PS
    delays[8] = 130 * PS
    t, g, r, en = chain([12] * 6 + [13] * 5, delays)
    results = divider.chain_figures(t, g, r, en, SCHEDULE, VDD)
    assert [ratio for ratio, *_ in results] == [12, 13]
    assert results[0][1].tolist() == [12] * 4 and results[1][1].tolist() == [13] * 4

    # 3d is 400 ps at an 800 ps period, so the margin is 400 ps less the en delay
    assert results[0][3] == pytest.approx([150 * PS, 170 * PS, 150 * PS, 150 * PS], abs=1 * PS)
    assert results[1][2] == pytest.approx([250 * PS, 250 * PS, 270 * PS, 250 * PS], abs=1 * PS)


@pytest.mark.parametrize("window, ratio", [(3, 12), (8, 13)])
def test_chain_gives_a_wrong_window_to_its_own_ratio(window, ratio):
    cycles = [12] * 6 + [13] * 5
    cycles[window] += 1
    t, g, r, en = chain(cycles)
    counts = {measured: counts.tolist() for measured, counts, *_ in divider.chain_figures(t, g, r, en, SCHEDULE, VDD)}
    wrong = [measured for measured, values in counts.items() if values != [measured] * 4]
    assert wrong == [ratio]
    assert sum(value != ratio for value in counts[ratio]) == 1


def test_chain_fails_when_en_is_high_at_a_change():
    delays = [150 * PS] * 11
    delays[5] = 10.2 * NS
    t, g, r, en = chain([12] * 6 + [13] * 5, delays)
    with pytest.raises(ValueError, match="en is high at the change"):
        divider.chain_figures(t, g, r, en, SCHEDULE, VDD)


def test_chain_fails_when_windows_merge_or_split_before_a_change():
    t, g, r, en = chain([12] * 6 + [13] * 5)
    merged = np.where((t > 70 * NS) & (t < 82.1 * NS), VDD, en)
    with pytest.raises(ValueError, match="3 windows start before the change"):
        divider.chain_figures(t, g, r, merged, SCHEDULE, VDD)
    split = np.where((t > 90 * NS) & (t < 90.2 * NS), 0.0, en)
    with pytest.raises(ValueError, match="5 windows start before the change"):
        divider.chain_figures(t, g, r, split, SCHEDULE, VDD)


def test_chain_fails_when_the_run_ends_early():
    t, g, r, en = chain([12] * 6 + [13] * 4)
    with pytest.raises(ValueError, match="ratio 13: 4 en rising edges"):
        divider.chain_figures(t, g, r, en, SCHEDULE, VDD)


# ratio_schedule and ratio_drivers

def test_schedule_runs_every_ratio_in_turn_and_changes_before_a_restart():
    schedule = divider.ratio_schedule()
    assert [ratio for _, ratio in schedule] == divider.RATIOS
    assert schedule[0][0] == 0
    for index, (when, _) in enumerate(schedule[1:], start=1):
        assert when == pytest.approx(42 * NS + index * 80 * NS - 1 * NS)


def test_ratio_drivers_follow_the_schedule():
    # 13 is 01101 and 20 is 10100
    lines = divider.ratio_drivers([(0.0, 13), (121 * NS, 20)], VDD)
    assert "vratio4src ratio4src 0 pwl(0 0 1.21e-07 0 1.211e-07 1.8)" in lines
    assert "vratio3src ratio3src 0 pwl(0 1.8 1.21e-07 1.8 1.211e-07 0)" in lines
    assert "vratio2src ratio2src 0 1.8" in lines
    assert "vratio1src ratio1src 0 0" in lines
    assert "vratio0src ratio0src 0 pwl(0 1.8 1.21e-07 1.8 1.211e-07 0)" in lines
    assert "xratio0drv ratio0src 0 0 vbench vbench ratio0 sky130_fd_sc_hd__buf_1" in lines


# summary

def results(retime_ps, delay_ps, wrong=None):
    rows = []
    for index, ratio in enumerate(divider.RATIOS):
        counts = np.full(divider.MEASURED_WINDOWS, ratio)
        if ratio == wrong:
            counts[1] += 1
        rows.append((ratio, counts, np.full(divider.MEASURED_WINDOWS, retime_ps[index] * PS),
                     np.full(divider.MEASURED_WINDOWS, delay_ps[index] * PS)))
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    retime = list(range(200, 200 + 10 * len(divider.RATIOS), 10))[::order]
    delay = list(range(100, 100 + 10 * len(divider.RATIOS), 10))[::order]
    figures = divider.summary(results(retime, delay))
    assert figures["count_errors"] == 0
    assert figures["retime_min_ps"] == pytest.approx(200)
    assert figures["en_delay_max_ps"] == pytest.approx(200)


def test_summary_counts_errors():
    figures = divider.summary(results([200] * 11, [100] * 11, wrong=15))
    assert figures["count_errors"] == 1


def test_summary_needs_every_ratio():
    with pytest.raises(ValueError, match="cover ratios"):
        divider.summary(results([200] * 11, [100] * 11)[1:])


# counter_state

def test_counter_state_reads_the_complement_flops():
    # c = 5: cb0 and cb2 low, read after cb1 has fallen at 2 ns (c = 7 from there)
    t = np.array([0, 1, 3, 4]) * NS
    data = {"time": t, "v(xcounter.cb0)": np.zeros(4), "v(xcounter.cb1)": np.array([VDD, VDD, 0, 0]),
            "v(xcounter.cb2)": np.zeros(4), "v(xcounter.cb3)": np.full(4, VDD)}
    assert divider.counter_state(data, 0.5 * NS, VDD) == 5
    assert divider.counter_state(data, 3.5 * NS, VDD) == 7


def test_counter_state_needs_every_flop():
    data = {"time": np.array([0, 1]) * NS, "v(xcounter.cb0)": np.zeros(2)}
    with pytest.raises(KeyError):
        divider.counter_state(data, 0.5 * NS, VDD)


# startup_summary

def startup_results(retime_ps, wrong=None, rises=(0, 0, 0, 0)):
    rows = []
    for index, (ratio, *_) in enumerate(divider.STARTUP_CASES):
        counts = np.full(divider.MEASURED_WINDOWS, ratio)
        if index == wrong:
            counts[0] += 1
        rows.append((ratio, counts, np.full(divider.MEASURED_WINDOWS, retime_ps[index] * PS), rises[index]))
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_startup_summary_picks_the_worst_in_either_order(order):
    retime = [300, 200, 250, 280][::order]
    figures = divider.startup_summary(startup_results(retime))
    assert figures["count_errors"] == 0
    assert figures["reset_en_rises"] == 0
    assert figures["retime_min_ps"] == pytest.approx(200)


def test_startup_summary_counts_a_wrong_first_window_and_rises():
    figures = divider.startup_summary(startup_results([200] * 4, wrong=2, rises=(0, 2, 1, 0)))
    assert figures["count_errors"] == 1
    assert figures["reset_en_rises"] == 3


def test_startup_summary_needs_every_case_in_order():
    rows = startup_results([200] * 4)
    with pytest.raises(ValueError, match="cases"):
        divider.startup_summary(rows[1:])
    with pytest.raises(ValueError, match="was run"):
        divider.startup_summary(rows[::-1])


def test_startup_summary_needs_every_window():
    rows = startup_results([200] * 4)
    ratio, counts, margins, rises = rows[0]
    rows[0] = (ratio, counts[1:], margins[1:], rises)
    with pytest.raises(ValueError, match="windows expected"):
        divider.startup_summary(rows)


# startup_points

def test_startup_bands_follow_the_ring_speed(monkeypatch):
    # 0.7 ns in band 0 to 2.8 ns in band 31, linear in band
    periods = {band: (0.7 + 2.1 * band / 31) * NS for band in range(32)}
    monkeypatch.setattr(divider, "estimate_periods", lambda environment: periods)
    points = divider.startup_points({})
    # 1.15 x 1 GHz is 870 ps, band 3 (903 ps) against band 2 (835 ps); 1.15 x 500 MHz is 1739 ps, band 15
    assert points == [(20, 0, divider.DAC_CODE, "running"), (20, 3, 512, "running"), (10, 15, 512, "running"),
                      (20, 3, 512, "halted")]


# deck and environment

ENVIRONMENT = {"header": "header.spice", "netlist": "netlist.spice", "vdd": VDD}


def test_deck_drives_rst_and_sets_the_adverse_state():
    deck = divider.divider_deck([(0.0, 10)], ENVIRONMENT, "divider_startup2", divider.STOP, code=512, band=15,
                                initial=divider.adverse_state(VDD, "running"), probes=divider.STARTUP_PROBES)
    assert "xrstdrv rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_1" in deck
    assert "pwl(0 1.8 2.22e-08 1.8 2.23e-08 0)" in deck
    assert "phase rst reload restart" in deck and "gdiv rst reload prescaler" in deck
    assert "gdiv en reload ratio4" in deck and "count rst counter" in deck
    assert "xdac vdd 0 low ibias high low low low low low low low low low ictl dac" in deck
    assert "xring vdd 0 ictl en low high high high high g r ring" in deck
    assert "vratio3src ratio3src 0 1.8" in deck and "vratio1src ratio1src 0 1.8" in deck
    assert "vratio4src ratio4src 0 0" in deck
    initial = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(initial) == 1
    for setting in ("v(en)=1.8", "v(g)=0", "v(xprescaler.q1b)=1.8", "v(xprescaler.q2b)=0",
                    "v(xrestart.p)=1.8", "v(xrestart.phasefall)=0", "v(xcounter.cb0)=0", "v(xcounter.cb1)=1.8"):
        assert setting in initial[0]
    assert "wrdata divider_startup2.txt" in deck
    assert "v(xcounter.cb3)" in deck.split("wrdata")[1]


def test_start_up_run_ends_after_the_last_window():
    # four windows from the restart at 42 ns, then 2 ns for en to rise at the fifth
    assert divider.STOP == pytest.approx(124 * NS)
    deck = divider.divider_deck([(0.0, 20)], ENVIRONMENT, "divider_startup0", divider.STOP)
    assert "tran 2e-11 1.24e-07 0 2e-11" in deck


def test_halted_state_has_the_ring_armed_in_the_wrong_phase():
    line = divider.adverse_state(VDD, "halted")[0]
    for setting in ("v(en)=0", "v(g)=1.8", "v(r)=1.8", "v(xprescaler.q1b)=1.8", "v(xprescaler.q2b)=0",
                    "v(xrestart.tcq)=1.8", "v(xrestart.armed)=0", "v(xrestart.running)=0"):
        assert setting in line
    assert "xcounter" not in line
    with pytest.raises(ValueError, match="no initial state"):
        divider.adverse_state(VDD, "stopped")


def test_divider_deck_has_no_initial_state():
    deck = divider.divider_deck(divider.ratio_schedule(), ENVIRONMENT, "divider_ratios", 924 * NS)
    assert ".ic" not in deck
    assert "xring vdd 0 ictl en low low low low low g r ring" in deck


def test_deck_runs_once_with_the_ratio_bits_from_sources():
    deck = divider.divider_deck(divider.ratio_schedule(), ENVIRONMENT, "divider_ratios", 924 * NS)
    assert deck.count("tran ") == 1 and "tran 2e-11 9.24e-07 0 2e-11" in deck
    assert "alterparam" not in deck and "reset" not in deck.split(".control")[1]
    assert "wrdata divider_ratios.txt v(g) v(r) v(en)" in deck
    assert deck.count("sky130_fd_sc_hd__buf_1") == 10


def test_environment_must_be_complete(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    variables = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "missing.spice"),
                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    with pytest.raises(common.BenchError, match="SIGNOFF_NETLIST"):
        common.environment_from(variables)
    del variables["SIGNOFF_VDD"]
    with pytest.raises(common.BenchError, match="SIGNOFF_VDD"):
        common.environment_from(variables)


def test_dac_nodeset_names_the_instance_and_its_input():
    line = common.dac_nodeset("xpll.xdac", "xpll.ibias")
    assert line.startswith(".nodeset ")
    assert "v(xpll.ibias)=1.4" in line and "v(xpll.xdac.nb)=0.7" in line and "v(xpll.xdac.nc)=1.4" in line


def test_divider_deck_seeds_the_bias_chain():
    deck = divider.divider_deck([(0.0, 10)], ENVIRONMENT, "seed", divider.STOP)
    assert ".nodeset v(ibias)=1.4" in deck and "v(xiref.xm)=0.05" in deck


def test_reference_nodeset_names_the_instance():
    line = common.reference_nodeset("xpll.xiref")
    assert line.startswith(".nodeset ")
    assert "v(xpll.xiref.xm)=0.05" in line and "v(xpll.xiref.pg)=1.1" in line
