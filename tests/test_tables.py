"""Sizing table tests"""

from pathlib import Path

import numpy as np
import pytest

from model import tables
from model.measure import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


# instances and decks

def test_mos_junction_areas():
    assert tables.mos("XMn1", "d", "g", "s", "b", "nfet_01v8", 1, 0.15) == (
        "XMn1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    assert tables.mos("XMh", "vp", "pb", "vdd", "vdd", "pfet_01v8", 4, 0.3, 4) == (
        "XMh vp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4")


def test_gmid_deck_devices():
    deck = tables.gmid_deck(".lib models.spice tt", "gmid.txt")
    assert deck.startswith("* gm/ID sweep\n.lib models.spice tt\n")
    assert "set num_threads=1" in deck
    for device in tables.DEVICES:
        for index, length in enumerate(tables.LENGTHS):
            name = tables.instance_name(device, index)
            assert f"{name} " in deck and f"l={length:g} " in deck
            assert f"{tables.operating_prefix(device, index)}[gds]" in deck


def test_delay_deck_chains():
    deck = tables.delay_deck(".lib models.spice tt", "nand2", "nand2.txt")
    chains = len(tables.CURRENTS_UA) * len(tables.LOADS_FF)
    assert deck.count(" tables_nand2\n") == chains
    assert deck.count(" tables_inverter\n") == 2 * chains
    assert "irefn100_40 vdd nbn100_40 100u" in deck


def test_model_library_needs_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        tables.model_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError):
        tables.model_library()


def test_main_fails_without_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert tables.main(["--out", str(tmp_path / "out"), "--doc", str(tmp_path / "t.md")]) == 1
    assert not (tmp_path / "t.md").exists()


def test_run_ngspice_missing_tool(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        tables.run_ngspice("* empty\n.end\n", tmp_path, "empty")


# ngspice logs

def test_ngspice_failure_found():
    log = (CASES / "tables_ngspice_error.out").read_text()
    assert tables.ngspice_failure(log).startswith("Error on line 770")


def test_ngspice_failure_clean():
    assert tables.ngspice_failure((CASES / "tables_ngspice_clean.out").read_text()) is None


# gm/ID

def test_gmid_table_known():
    data = read_wrdata(CASES / "tables_gmid.txt")
    nfet = tables.gmid_table(data, tables.operating_prefix("nfet_01v8", 0))
    assert nfet["gm_id"] == pytest.approx([20, 10], rel=1e-9)
    assert nfet["id_w"] == pytest.approx([1, 100], rel=1e-9)
    assert nfet["gm_gds"] == pytest.approx([2000, 50], rel=1e-9)
    assert nfet["vgs"] == pytest.approx([0.5, 1.0], rel=1e-9)
    pfet = tables.gmid_table(data, tables.operating_prefix("pfet_01v8", 0), width=2)
    assert pfet["gm_id"] == pytest.approx([15, 5], rel=1e-9)
    assert pfet["id_w"] == pytest.approx([0.1, 25], rel=1e-9)
    assert pfet["gm_gds"] == pytest.approx([3000, 25], rel=1e-9)


def test_gmid_table_missing_vector():
    data = read_wrdata(CASES / "tables_gmid.txt")
    with pytest.raises(ValueError):
        tables.gmid_table(data, tables.operating_prefix("nfet_01v8", 1))


def test_gmid_table_not_positive():
    data = read_wrdata(CASES / "tables_gmid.txt")
    data[tables.operating_vector("nfet_01v8", 0, "gm")][1] = -1e-3
    with pytest.raises(ValueError):
        tables.gmid_table(data, tables.operating_prefix("nfet_01v8", 0))


def test_gmid_garbled():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "tables_gmid_garbled.txt")


def test_at_gm_id_last_crossing():
    # a weak-inversion bump crosses 20 three times
    table = {"gm_id": np.array([25, 19, 22, 15, 10, 5]),
             "id_w": np.array([0.01, 0.1, 0.5, 2, 10, 40])}
    assert tables.at_gm_id(table, 20, "id_w") == pytest.approx(0.5 + 2 / 7 * 1.5, rel=1e-12)
    assert tables.at_gm_id(table, 7.5, "id_w") == pytest.approx(25, rel=1e-12)
    with pytest.raises(ValueError):
        tables.at_gm_id(table, 30, "id_w")
    with pytest.raises(ValueError):
        tables.at_gm_id(table, 4, "id_w")


# delay

def test_stage_delay_known():
    data = read_wrdata(CASES / "tables_delay.txt")
    rise, fall = tables.stage_delay(data["time"], data["v(ai100_40)"], data["v(yi100_40)"])
    assert rise == pytest.approx(350e-12, abs=1e-16)
    assert fall == pytest.approx(250e-12, abs=1e-16)


def test_delay_table_known(monkeypatch):
    monkeypatch.setattr(tables, "CURRENTS_UA", (100,))
    monkeypatch.setattr(tables, "LOADS_FF", (40,))
    table = tables.delay_table(read_wrdata(CASES / "tables_delay.txt"), "inverter")
    assert table["delay_ps"] == pytest.approx([300], abs=1e-6)
    assert table["rise_ps"] == pytest.approx([350], abs=1e-6)
    assert table["fall_ps"] == pytest.approx([250], abs=1e-6)
    with pytest.raises(ValueError):
        tables.delay_table(read_wrdata(CASES / "tables_delay.txt"), "nand2")


def test_stage_delay_no_output_edge():
    data = read_wrdata(CASES / "tables_delay.txt")
    with pytest.raises(ValueError):
        tables.stage_delay(data["time"], data["v(ai100_40)"], np.full(len(data["time"]), 1.8))


def test_delay_garbled():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "tables_delay_garbled.txt")


# files

def test_csv_round_trip(tmp_path):
    table = {"gm_id": np.array([20.0, 10.0]), "id_w": np.array([1.0, 100.0]),
             "gm_gds": np.array([2000.0, 50.0]), "vgs": np.array([0.5, 1.0])}
    tables.write_csv(tmp_path / "t.csv", table, tables.GMID_COLUMNS)
    assert (tmp_path / "t.csv").read_text().splitlines()[0] == "gm_id,id_w,gm_gds,vgs"
    back = tables.read_csv(tmp_path / "t.csv")
    for column in tables.GMID_COLUMNS:
        assert back[column].tolist() == table[column].tolist()


def test_csv_bad(tmp_path):
    with pytest.raises(ValueError):
        tables.read_csv(CASES / "tables_garbled.csv")
    with pytest.raises(ValueError):
        tables.read_csv(tmp_path / "absent.csv")
    with pytest.raises(ValueError):
        tables.write_csv(tmp_path / "e.csv", {"a": np.array([])}, ("a",))


def test_gmid_file_name():
    assert tables.gmid_file("nfet_01v8", 0.3) == "gmid_nfet_01v8_l0p3.csv"
    assert tables.gmid_file("pfet_01v8", 2.0) == "gmid_pfet_01v8_l2.csv"


def test_summary_marks_generated(monkeypatch):
    monkeypatch.setattr(tables, "LENGTHS", (0.3,))
    monkeypatch.setattr(tables, "CURRENTS_UA", (200, 400))
    monkeypatch.setattr(tables, "LOADS_FF", (40,))
    curve = {"gm_id": np.array([18.0, 12.0, 6.0, 3.0]), "id_w": np.array([1.0, 5.0, 20.0, 60.0]),
             "gm_gds": np.array([80.0, 60.0, 30.0, 10.0]), "vgs": np.array([0.5, 0.7, 0.9, 1.2])}
    gmid = {(device, 0.3): curve for device in tables.DEVICES}
    delay = {cell: {"current_ua": np.array([200.0, 400.0]), "load_ff": np.array([40.0, 40.0]),
                    "delay_ps": np.array([539.0, 476.0])} for cell in tables.CELLS}
    text = tables.summary(gmid, delay)
    assert text.splitlines()[0] == (
        "<!-- Generated by model/tables.py from ngspice sweeps. Do not edit by hand. -->")
    assert "| 0.3 | 33.3 | 10 | 3 | - | 50 | 0.767 |" in text
    assert "| 400 | 476 |" in text


def test_committed_summary_is_generated():
    first = (ROOT / "doc" / "tables.md").read_text().splitlines()[0]
    assert "Generated by model/tables.py" in first and "Do not edit by hand" in first
