"""make loop with a missed row and with a broken bench"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "fake_signoff.sh"


def make_loop(tmp_path, case):
    plot = tmp_path / "lock.png"
    result = subprocess.run(["make", "-s", "loop", f"SIGNOFF={FAKE}", f"LOOP_OUT={tmp_path / 'loop'}",
                             f"LOCK_PLOT={plot}"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "FAKE_SIGNOFF": case}, timeout=300)
    print(result.stdout, result.stderr)
    return result, plot


def test_a_missed_row_still_draws_the_plot(tmp_path):
    result, plot = make_loop(tmp_path, "missed")
    assert result.returncode == 0
    assert "signoff sim exited 1" in result.stdout
    assert plot.stat().st_size > 1000


def test_a_bench_that_wrote_nothing_fails(tmp_path):
    result, plot = make_loop(tmp_path, "broken")
    assert result.returncode != 0
    assert "wrote no" in result.stderr
    assert not plot.exists()
