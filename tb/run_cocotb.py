#!/usr/bin/env python3
"""Logic bench runner"""

import argparse
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="build and run the cocotb logic bench on Icarus")
    parser.add_argument("folder", type=Path, help="build and run folder")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic sources")
    parser.add_argument("--test", help="run this case alone")
    args = parser.parse_args()
    sources = sorted(args.rtl.glob("*.sv"))
    if not any(path.name == "pll_ctrl.sv" for path in sources):
        sys.exit(f"no pll_ctrl.sv under {args.rtl}")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=args.folder, build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True)
    runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", build_dir=args.folder, test_dir=args.folder,
                extra_env={"PYTHONPATH": f"{ROOT / 'tb'}:{ROOT}"}, testcase=args.test, timescale=("1ns", "1ps"))


if __name__ == "__main__":
    main()
