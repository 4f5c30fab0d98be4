"""Node voltage bench tests"""

import subprocess

import numpy as np
import pytest

from benches import nodes as bench
from model import nodes


def write_raw(path, names, rows, points=None, flags="real"):
    """A binary raw file as ngspice writes it, with a variable line for each name."""
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())
    return path


def test_reader_gives_each_column_by_name(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(xpll.a)", "xpll.b", "vdd#branch"],
                     [[0, 1.0, 0.2, 1e-3], [1e-9, 2.1, -0.4, 2e-3], [2e-9, 1.5, 0.0, 0.0]])
    vectors = nodes.read_raw(path)
    assert sorted(vectors) == ["time", "vdd#branch", "xpll.a", "xpll.b"]
    assert vectors["xpll.a"].tolist() == [1.0, 2.1, 1.5]
    assert vectors["xpll.b"].tolist() == [0.2, -0.4, 0.0]


def test_ranges_leave_out_time_currents_and_other_nodes(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "xpll.a", "xdac0buf.x", "vdd#branch", "rst"],
                     [[0, 1.0, 3.0, 5.0, 1.8], [1e-9, 2.1, -2.0, 5.0, 0.0]])
    ranges = nodes.node_ranges(nodes.read_raw(path), bench.in_ip)
    assert sorted(ranges) == [("rst", 0.0, 1.8), ("xpll.a", 1.0, 2.1)]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_worst_node_each_way_in_either_order(order):
    ranges = [("xpll.a", 0.0, 2.3), ("xpll.b", -0.46, 1.8), ("xpll.c", -0.1, 1.97), ("xpll.d", -0.31, 1.0)][::order]
    worst = nodes.extremes(ranges)
    assert (worst["high_node"], worst["high"]) == ("xpll.a", 2.3)
    assert (worst["low_node"], worst["low"]) == ("xpll.b", -0.46)
    assert worst["above"] == 2
    assert worst["below"] == 2


def test_time_beyond_counts_both_limits():
    t = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    v = [1.8, 2.0, 1.8, -0.5, 0.0, 0.0]
    # 1 ns above from 1 ns and 1 ns below from 3 ns
    assert nodes.time_beyond(t, v) == pytest.approx(2e-9)
    assert nodes.time_beyond(t, [1.8] * 6) == 0.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        nodes.read_raw(tmp_path / "none.raw")


def test_file_without_binary_section_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\ta\tvoltage\nValues:\n")
    with pytest.raises(ValueError, match="no Binary"):
        nodes.read_raw(path)


def test_cut_file_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "xpll.a"], [[0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(ValueError, match="values"):
        nodes.read_raw(path)


def test_complex_file_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "xpll.a"], [[0, 1.0], [1e-9, 2.0]], flags="complex")
    with pytest.raises(ValueError, match="complex"):
        nodes.read_raw(path)


def test_garbled_variable_line_fails(tmp_path):
    path = tmp_path / "a.raw"
    header = "Flags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1 xpll.a\nBinary:\n"
    path.write_bytes(header.encode() + np.zeros(4).tobytes())
    with pytest.raises(ValueError, match="garbled"):
        nodes.read_raw(path)


def test_not_finite_value_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "xpll.a"], [[0, 1.0], [1e-9, np.nan]])
    with pytest.raises(ValueError, match="finite"):
        nodes.read_raw(path)


def test_no_node_fails():
    with pytest.raises(ValueError, match="no node"):
        nodes.extremes([])
    with pytest.raises(ValueError, match="no node"):
        nodes.node_ranges({"time": np.zeros(2), "vdd#branch": np.zeros(2)}, bench.in_ip)


def test_reader_reads_ngspice_own_raw_file(tmp_path):
    # a 1 V step into an RC of 1 ns from a subcircuit node: the node ends near 1 - exp(-5)
    deck = """* raw reader check
.subckt rc in out
r1 in mid 500
r2 mid out 500
c1 out 0 1p
.ends rc
vin in 0 pwl(0 0 10p 1)
xpll in out rc
.control
save all
tran 10p 5n
set filetype=binary
write check.raw
quit
.endc
.end
"""
    (tmp_path / "check.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "check.cir"], cwd=tmp_path, check=True, capture_output=True)
    vectors = nodes.read_raw(tmp_path / "check.raw")
    assert "xpll.mid" in vectors
    assert vectors["xpll.mid"][-1] > vectors["out"][-1]
    assert vectors["out"][-1] == pytest.approx(1 - np.exp(-5), abs=0.01)
    assert vectors["in"].max() == pytest.approx(1.0)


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


@pytest.mark.parametrize("order", [1, -1])
def test_merge_keeps_each_node_once_with_its_widest_range(order):
    runs = [[("xpll.a", 0.1, 1.9), ("xpll.b", -0.2, 1.0)], [("xpll.a", -0.4, 1.7), ("xpll.c", 0.0, 2.0)]][::order]
    assert nodes.merge(runs) == [("xpll.a", -0.4, 1.9), ("xpll.b", -0.2, 1.0), ("xpll.c", 0.0, 2.0)]
    worst = nodes.extremes(nodes.merge(runs))
    assert (worst["above"], worst["below"]) == (1, 1)
