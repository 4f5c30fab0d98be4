#!/usr/bin/env python3
"""CPU time of the ngspice runs of a signoff run"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import common  # noqa: E402


def table(spec_folder):
    """Rows of bench, corner and CPU seconds from every run folder's ledger, and the total."""
    rows = []
    for folder in sorted(Path(spec_folder).glob("*/*")):
        if (folder / common.CPU_LEDGER).exists():
            rows.append((folder.parent.name, folder.name, common.ledger_total(folder)[1]))
    return rows, sum(seconds for *_, seconds in rows)


def main():
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_dir():
        raise SystemExit("usage: cpu.py SPEC_FOLDER (build/signoff/NAME/spec)")
    rows, total = table(sys.argv[1])
    if not rows:
        raise SystemExit(f"cpu: no run folder under {sys.argv[1]} has a {common.CPU_LEDGER}")
    for bench, corner, seconds in rows:
        print(f"{bench:10s} {corner:8s} {seconds / 60:7.1f} CPU-minutes")
    print(f"{'ngspice':10s} {'all':8s} {total / 60:7.1f} CPU-minutes")


if __name__ == "__main__":
    main()
