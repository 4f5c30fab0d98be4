"""Jitter estimate bench helper tests"""

import json

import numpy as np
import pytest

from benches import noise as bench
from benches.common import EN_RISE, BenchError

PS = 1e-12
FC = 1e-15


# device noise

def vectors(**extra):
    mos = "onoise.m.xring.xmphg.msky130_fd_pr__pfet_01v8_lvt"
    res = "onoise_r.xdac.xrb.x0.rend1"
    data = {"frequency": np.array([1e3, 1e6]),
            mos: np.array([3e-12, 1e-12]), mos + ".1overf": np.array([2.8e-12, 0.3e-12]),
            mos + ".id": np.array([1e-12, 0.95e-12]),
            res: np.array([4e-12, 4e-12]), res + "_1overf": np.array([0.0, 0.0]),
            res + "_thermal": np.array([4e-12, 4e-12])}
    data["onoise_spectrum"] = np.sqrt(data[mos] ** 2 + data[res] ** 2)
    data.update(extra)
    return data


def test_device_noise_squares_densities():
    f, totals, flicker = bench.device_noise(vectors())
    assert f.tolist() == [1e3, 1e6]
    assert totals["xring.xmphg"] == pytest.approx([9e-24, 1e-24])
    assert flicker["xring.xmphg"] == pytest.approx([7.84e-24, 0.09e-24])
    assert totals["xdac.xrb.x0.rend1"] == pytest.approx([16e-24, 16e-24])
    assert flicker["xdac.xrb.x0.rend1"] == pytest.approx([0.0, 0.0])


def test_device_noise_garbled():
    with pytest.raises(BenchError, match="add up"):
        bench.device_noise(vectors(onoise_spectrum=np.array([1e-12, 1e-12])))
    with pytest.raises(BenchError, match="not a device"):
        bench.device_noise(vectors(**{"something_else": np.array([1.0, 1.0])}))
    data = vectors()
    del data["onoise_spectrum"]
    with pytest.raises(BenchError, match="lack"):
        bench.device_noise(data)


@pytest.mark.parametrize("path, source", [
    ("xring.xmphg", "ring"), ("xring.xbankg.xm0", "ring"), ("xring.xmpin", "DAC and starving current"),
    ("xring.xmnleg", "DAC and starving current"), ("xdac.xufix.xmu", "DAC and starving current"),
    ("xdac.xmin", "bias chain"), ("xdac.xrb.body", "bias chain"), ("xiref.xm1", "reference current"),
    ("rdac9src", None), ("xendrv.x0", None)])
def test_groups(path, source):
    assert bench.group(path) == source


def test_xhigh_resistors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt iref vdd vss enb ibias\n"
                       "XRh x xm vss sky130_fd_pr__res_high_po_0p35 l=26\n"
                       "XRx xm vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.4\n"
                       ".ends iref\n"
                       ".subckt dac vdd vss\n"
                       "XRb nbr nb vss sky130_fd_pr__res_xhigh_po_0p35 l=75\n"
                       ".ends dac\n"
                       ".subckt other a\n"
                       "XRq a b vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
                       ".ends other\n")
    found = bench.xhigh_resistors(netlist)
    assert [item["path"] for item in found] == ["xiref.xrx", "xdac.xrb"]
    assert found[1]["model"] == ["sky130_fd_pr__res_xhigh_po_0p35", "l=75"]


def test_with_elements():
    deck = "* t\nr1 a 0 1\n.options method=trap reltol=1e-4\n.end\n"
    assert bench.with_elements(deck, ["c1 a 0 1f"]).splitlines()[2] == "c1 a 0 1f"
    with pytest.raises(BenchError):
        bench.with_elements("* t\n.end\n", ["c1 a 0 1f"])


# kicks

def test_kick_schedule():
    phases, charges = bench.kick_schedule()
    assert 20 <= len(phases) <= 50
    small = charges == bench.KICK_CHARGE
    assert sorted(phases[small]) == pytest.approx(np.arange(bench.KICK_PHASES) / bench.KICK_PHASES)
    for phase in phases[~small]:
        assert np.any(np.isclose(phases[small], phase))
    assert np.all(charges[~small] == 2 * bench.KICK_CHARGE)


def test_kick_times_leave_room_to_settle():
    period = 1e-9
    rises = EN_RISE + period * np.arange(200)
    centres = bench.kick_times(rises, period)
    assert np.all(np.diff(centres) >= (bench.SETTLE + bench.READ) * period)
    assert centres[-1] + 3 * period < bench.transient_stop(period)


def ring_waves(times, period, shift):
    """g, s and r as sines a third of a cycle apart, delayed by shift(t)."""
    phase = 2 * np.pi * (times - shift) / period
    return {"time": times,
            "v(g)": 0.9 + 0.9 * np.sin(phase),
            "v(xring.s)": 0.9 + 0.9 * np.sin(phase - 2 * np.pi / 3),
            "v(r)": 0.9 + 0.9 * np.sin(phase - 4 * np.pi / 3)}


def test_isf_of_recovers_known_shifts():
    period = 1e-9
    times = np.arange(0, 120e-9, 0.5e-12)
    reference = ring_waves(times, period, 0.0)
    edges = bench.edges_of(reference, 1.8)
    centres, phases, charges = bench.kick_plan(edges, period)
    # each kick shifts every later edge by 2 ps × cos 2πφ per 0.25 fC, settled 0.3 cycle after it
    shifts = 2 * PS * np.cos(2 * np.pi * phases) * charges / bench.KICK_CHARGE
    shift = np.zeros_like(times)
    for centre, amount in zip(centres, shifts):
        shift += np.where(times > centre + 0.3 * period, amount, 0.0)
    kicked = ring_waves(times, period, shift)
    phase, h, nonlinearity, measured = bench.isf_of(reference, kicked, centres, phases, charges, 1.8,
                                                    lambda message: None, "g")
    assert measured == pytest.approx(period, rel=1e-6)
    assert nonlinearity < 0.01
    # the kicks land within a few ps of their planned phases, in the same order
    planned = np.sort(phases[charges == bench.KICK_CHARGE])
    assert phase == pytest.approx(planned, abs=0.02)
    assert h * bench.KICK_CHARGE / PS == pytest.approx(2 * np.cos(2 * np.pi * planned), abs=0.01)


# plot input

def test_plot_load_garbled(tmp_path):
    from benches import plot_noise
    good = {"rj_ps": 4.0, "window_jitter_ps": 3.0, "corner": "tt", "band": 3, "code": 208,
            "by_source": {"ring thermal": 1.0},
            "spectrum": {"offset_hz": [1e4, 1e5], "dbc_hz": {"ring thermal": [-90.0, -100.0]},
                         "total_dbc_hz": [-90.0, -100.0]}}
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(good))
    assert plot_noise.load(path)["rj_ps"] == 4.0
    broken = json.loads(json.dumps(good))
    broken["spectrum"]["dbc_hz"]["ring thermal"] = [-90.0]
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        plot_noise.load(path)
    del good["rj_ps"]
    path.write_text(json.dumps(good))
    with pytest.raises(ValueError):
        plot_noise.load(path)
