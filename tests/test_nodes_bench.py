"""Node voltage bench tests"""

import numpy as np
import pytest

from benches import nodes as bench
from model import nodes


def test_ranges_take_the_ip_node_voltages_alone():
    vectors = {"time": np.array([0, 1e-9]), "v(xpll.a)": np.array([1.0, 2.1]), "v(xdac0buf.x)": np.array([3.0, -2.0]),
               "i(vdd)": np.array([5.0, 5.0]), "v(rst)": np.array([1.8, 0.0])}
    assert sorted(nodes.node_ranges(vectors, bench.in_ip)) == [("rst", 0.0, 1.8), ("xpll.a", 1.0, 2.1)]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_worst_node_each_way_in_either_order(order):
    ranges = [("xpll.a", 0.0, 2.3), ("xpll.b", -0.46, 1.8), ("xpll.c", -0.1, 1.97), ("xpll.d", -0.31, 1.0)][::order]
    worst = nodes.extremes(ranges)
    assert (worst["high_node"], worst["high"]) == ("xpll.a", 2.3)
    assert (worst["low_node"], worst["low"]) == ("xpll.b", -0.46)
    assert worst["above"] == 2
    assert worst["below"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_merge_keeps_each_node_once_with_its_widest_range(order):
    runs = [[("xpll.a", 0.1, 1.9), ("xpll.b", -0.2, 1.0)], [("xpll.a", -0.4, 1.7), ("xpll.c", 0.0, 2.0)]][::order]
    assert nodes.merge(runs) == [("xpll.a", -0.4, 1.9), ("xpll.b", -0.2, 1.0), ("xpll.c", 0.0, 2.0)]
    worst = nodes.extremes(nodes.merge(runs))
    assert (worst["above"], worst["below"]) == (1, 1)


def test_time_beyond_counts_both_limits():
    t = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    v = [1.8, 2.0, 1.8, -0.5, 0.0, 0.0]
    # 1 ns above from 1 ns and 1 ns below from 3 ns
    assert nodes.time_beyond(t, v) == pytest.approx(2e-9)
    assert nodes.time_beyond(t, [1.8] * 6) == 0.0


def test_no_node_fails():
    with pytest.raises(ValueError, match="no node"):
        nodes.extremes([])
    with pytest.raises(ValueError, match="no node"):
        nodes.node_ranges({"time": np.zeros(2), "i(vdd)": np.zeros(2)}, bench.in_ip)


def test_decks_save_every_node_and_hold_the_window_code(tmp_path):
    environment = {"header": str(tmp_path / "h.spice"), "netlist": str(tmp_path / "c.spice"), "vdd": 1.8,
                   "dir": tmp_path, "corner": "tt"}
    (windows_name, windows_deck), (freerun_name, freerun_deck) = bench.decks(environment)
    assert (windows_name, freerun_name) == ("nodes_windows", "nodes_freerun")
    for name, deck in ((windows_name, windows_deck), (freerun_name, freerun_deck)):
        assert "save all" in deck
        assert f"write {name}.raw" in deck
        assert "wrdata" not in deck
    # band 7 is 00111, code 321 is 0101000001
    assert "vband0src band0src 0 1.8" in windows_deck and "vband3src band3src 0 0.0" in windows_deck
    assert "vdac0src dac0src 0 pwl(0 1.8)" in windows_deck and "vdac1src dac1src 0 pwl(0 0.0)" in windows_deck
    assert "vgatestep" in windows_deck and "vgatestep" not in freerun_deck
    assert "vdac9src dac9src 0 pwl(0 1.8)" in freerun_deck
