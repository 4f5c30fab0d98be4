#!/usr/bin/env python3
"""Logic bench"""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import BenchError, logger, report  # noqa: E402

RESET_TEST = ROOT / "tb" / "pll_ctrl_reset_tb.sv"
COCOTB_RUNNER = ROOT / "tb" / "run_cocotb.py"
COCOTB_MODULE = ROOT / "tb" / "test_pll_ctrl.py"
RESET_TIMEOUT = 120
COCOTB_TIMEOUT = 1200

log = logger("logic")


def sources(root=ROOT):
    found = sorted((root / "rtl").glob("*.sv"))
    if not any(path.name == "pll_ctrl.sv" for path in found):
        raise BenchError(f"no pll_ctrl.sv under {root / 'rtl'}")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def figure(text, name):
    """The value of the one 'name = N' line in text, a whole number that is not negative."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"garbled value '{found[0]}' for {name}")
    return int(found[0])


def case_results(path):
    """Case names and whether each passed, from the xUnit file that cocotb writes."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    cases = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a case in {path} has no name")
        cases[name] = case.find("failure") is None and case.find("error") is None
    if not cases:
        raise BenchError(f"{path} lists no cases")
    return cases


def declared_cases(module=COCOTB_MODULE):
    """Names of the cocotb cases that the bench module declares."""
    text = Path(module).read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", text, re.MULTILINE)


def listed_cases(module=COCOTB_MODULE):
    """Names of the cases that the bench module lists as known misses (LISTED_MISSES)."""
    text = Path(module).read_text()
    found = re.findall(r"^LISTED_MISSES = \(([^)]*)\)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one LISTED_MISSES tuple in {Path(module).name}, found {len(found)}")
    return re.findall(r'"(\w+)"', found[0])


def cocotb_failures(log_text, cases, declared, listed=()):
    """Failed checks of the cocotb bench, and those of its listed cases, as its summary case counts them.

    Every declared case must have run, every listed case must be declared,
    and a bench whose unlisted cases failed while its summary counts no
    failure, or whose listed cases failed while it counts no listed miss,
    did not run as written.
    """
    missing = [name for name in declared if name not in cases]
    if not declared or missing:
        raise BenchError(f"cases did not run: {', '.join(missing) or 'none declared'}")
    unknown = [name for name in listed if name not in declared]
    if unknown:
        raise BenchError(f"listed cases {', '.join(unknown)} are not declared")
    failures = figure(log_text, "failures")
    misses = figure(log_text, "listed_misses")
    failed_cases = [name for name, passed in cases.items() if not passed and name not in listed]
    if failed_cases and failures == 0:
        raise BenchError(f"cases {', '.join(failed_cases)} failed but the summary counts no failure")
    failed_listed = [name for name in listed if not cases[name]]
    if failed_listed and misses == 0:
        raise BenchError(f"listed cases {', '.join(failed_listed)} failed but the summary counts no listed miss")
    return failures, misses


def run_reset_test(folder, root=ROOT):
    compiled = folder / "pll_ctrl_reset.vvp"
    log("compiling the reset test")
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(compiled), *map(str, sources(root)),
                            str(root / "tb" / RESET_TEST.name)],
                           capture_output=True, text=True, timeout=RESET_TIMEOUT)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr[-2000:]}")
    log("running the reset test")
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=RESET_TIMEOUT)
    (folder / "logic_reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on the reset test, see logic_reset.log")
    if figure(run.stdout, "samples") == 0:
        raise BenchError("the reset test sampled nothing")
    return figure(run.stdout, "unknown_outputs")


def run_cocotb(folder, root=ROOT):
    tool("iverilog")
    tool("vvp")
    build = folder / "cocotb"
    shutil.rmtree(build, ignore_errors=True)
    log_path = folder / "logic_cocotb.log"
    log("running the cocotb bench")
    with open(log_path, "w") as handle:
        run = subprocess.run([sys.executable, str(root / "tb" / COCOTB_RUNNER.name), str(build)],
                             stdout=handle, stderr=subprocess.STDOUT, timeout=COCOTB_TIMEOUT, cwd=root)
    text = log_path.read_text(errors="replace")
    if run.returncode != 0 and "failures = " not in text:
        raise BenchError(f"the cocotb bench exited with {run.returncode}, see {log_path.name}")
    cases = case_results(build / "results.xml")
    module = root / "tb" / COCOTB_MODULE.name
    return cocotb_failures(text, cases, declared_cases(module), listed_cases(module))


def main():
    began = time.time()
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    unknown = run_reset_test(folder)
    log(f"{unknown} unknown outputs after reset")
    failures, misses = run_cocotb(folder)
    log(f"{failures} failed checks in the cocotb bench, and {misses} in its listed cases")
    report({"failures": failures, "listed_misses": misses, "unknown_outputs": unknown,
            "logic_seconds": int(round(time.time() - began))})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as failure:
        raise SystemExit(f"logic: failed: {failure}") from failure
