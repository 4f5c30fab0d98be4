"""Shared runs: a deck that another bench of the same signoff run has simulated is copied, not run again"""

import pytest

from benches import common

DECK = """* RC step
.include "{folder}/cells.spice"
v1 in 0 pulse(0 1 1n 1p 1p 1 2)
xrc in out rc
.control
tran 0.1n 5n
wrdata step.txt v(out)
quit
.endc
.end
"""
CELLS = ".subckt rc a b\nr1 a b 1k\nc1 b 0 {c}\n.ends\n"


def bench_folder(root, bench, c="1p"):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS.format(c=c))
    return folder


def environment(folder):
    return {"dir": folder, "corner": "tt"}


def final_level(folder):
    return float((folder / "step.txt").read_text().split()[-1])


def booked(folder):
    ledger = folder / common.CPU_LEDGER
    return ledger.read_text().splitlines() if ledger.exists() else []


def test_same_deck_in_another_bench_is_copied(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOT_FOLDER", tmp_path / "slots")
    first, second = bench_folder(tmp_path, "loop"), bench_folder(tmp_path, "model")
    common.run(environment(first), "step", DECK.format(folder=first))
    common.run(environment(second), "step", DECK.format(folder=second))
    # 1 kOhm and 1 pF: 1 - exp(-4) at 4 ns after the step
    assert final_level(second) == pytest.approx(0.982, abs=0.005)
    assert (second / "step.txt").read_text() == (first / "step.txt").read_text()
    assert len(booked(first)) == 1 and booked(second) == []
    assert (second / "step.log").read_text() == (first / "step.log").read_text()


def test_other_cell_contents_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOT_FOLDER", tmp_path / "slots")
    first, second = bench_folder(tmp_path, "loop"), bench_folder(tmp_path, "model", c="2p")
    common.run(environment(first), "step", DECK.format(folder=first))
    common.run(environment(second), "step", DECK.format(folder=second))
    # 2 pF: 1 - exp(-2)
    assert final_level(second) == pytest.approx(0.865, abs=0.005)
    assert len(booked(second)) == 1


def test_failed_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "SLOT_FOLDER", tmp_path / "slots")
    first, second = bench_folder(tmp_path, "loop"), bench_folder(tmp_path, "model")
    broken = DECK.replace("wrdata step.txt v(out)", "wrdata step.txt v(nowhere)")
    for folder in (first, second):
        with pytest.raises(common.BenchError):
            common.run(environment(folder), "step", broken.format(folder=folder))
    assert len(booked(first)) == 1 and len(booked(second)) == 1


def test_key_ignores_the_folder_and_follows_the_cells(tmp_path):
    first, second = bench_folder(tmp_path, "loop"), bench_folder(tmp_path, "model")
    key = common.deck_key(first, DECK.format(folder=first))
    assert key is not None and key == common.deck_key(second, DECK.format(folder=second))
    (second / "cells.spice").write_text(CELLS.format(c="1.1p"))
    assert common.deck_key(second, DECK.format(folder=second)) != key
    assert common.deck_key(first, DECK.format(folder=first).replace("5n", "6n")) != key


@pytest.mark.parametrize("line", ["write step.raw v(out)", "print v(out) > out.txt", "shell cp a b",
                                  "* d_cosim", "a1 [in] [d] bridge\n.model bridge filesource file=x.txt"])
def test_decks_with_outputs_it_cannot_name_are_not_shared(tmp_path, line):
    folder = bench_folder(tmp_path, "loop")
    assert common.deck_key(folder, DECK.format(folder=folder).replace("quit", f"{line}\nquit")) is None


def test_missing_include_is_not_shared(tmp_path):
    folder = bench_folder(tmp_path, "loop")
    (folder / "cells.spice").unlink()
    assert common.deck_key(folder, DECK.format(folder=folder)) is None


def test_folder_outside_a_signoff_run_is_not_shared(tmp_path):
    assert common.shared_folder(tmp_path / "bench") is None
    assert common.shared_folder(tmp_path / "spec" / "loop" / "tt") == (tmp_path / common.SHARED_RUNS).resolve()


def test_two_benches_at_once_run_the_deck_once(tmp_path, monkeypatch):
    import concurrent.futures
    monkeypatch.setattr(common, "SLOT_FOLDER", tmp_path / "slots")
    folders = [bench_folder(tmp_path, "loop"), bench_folder(tmp_path, "model")]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda folder: common.run(environment(folder), "step", DECK.format(folder=folder)), folders))
    assert sorted(len(booked(folder)) for folder in folders) == [0, 1]
    assert final_level(folders[0]) == final_level(folders[1])


def test_key_ignores_comment_lines_but_not_devices(tmp_path):
    first, second = bench_folder(tmp_path, "loop"), bench_folder(tmp_path, "model")
    (first / "cells.spice").write_text("* The cells of bench loop\n" + CELLS.format(c="1p"))
    (second / "cells.spice").write_text("* The cells of bench model\n" + CELLS.format(c="1p"))
    key = common.deck_key(first, DECK.format(folder=first))
    assert key == common.deck_key(second, DECK.format(folder=second))
    (second / "cells.spice").write_text("* The cells of bench model\n*r2 a b 1k\n" + CELLS.format(c="1p"))
    assert common.deck_key(second, DECK.format(folder=second)) == key
    (second / "cells.spice").write_text(CELLS.format(c="1p").replace("r1 a b 1k", "r1 a b 2k"))
    assert common.deck_key(second, DECK.format(folder=second)) != key
