# Logic accumulator tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pll_ctrl.sv"
BENCH = ROOT / "tb" / "pll_ctrl_tb.sv"
CTRL_IO = ROOT / "cells" / "ctrl_io.spice"

# Checks made by tb/pll_ctrl_tb.sv when every one passes
BENCH_CHECKS = 143

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$")

# SPICE node names differ from the port only where the port name is a keyword
SPICE_NAME = {"ref_clk": "ref"}


class BenchError(Exception):
    pass


def parse_summary(text):
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one 'N passed, N failed' line, found {len(found)}")
    passed, failed = found[0]
    return int(passed), int(failed)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run_bench(rtl_source, workdir):
    if not Path(rtl_source).is_file():
        raise BenchError(f"missing source {rtl_source}")
    compiled = Path(workdir) / "pll_ctrl_tb.vvp"
    print(f"compiling {rtl_source} with the accumulator bench")
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled), str(rtl_source), str(BENCH)],
        capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr}")
    print("running the accumulator bench")
    run = subprocess.run([tool("vvp"), "-n", str(compiled)],
                         capture_output=True, text=True, timeout=120)
    passed, failed = parse_summary(run.stdout)
    print(f"{passed} passed, {failed} failed, exit code {run.returncode}")
    return run.returncode, passed, failed, run.stdout


def mutate(tmp_path, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1, f"mutation target not found once: {old!r}"
    mutant = tmp_path / "pll_ctrl.sv"
    mutant.write_text(source.replace(old, new))
    return mutant


def rtl_ports(text):
    ports = []
    for line in text.splitlines():
        match = PORT.match(line)
        if match:
            direction, msb, lsb, name = match.groups()
            ports.append((direction, name, int(msb) if msb else None, int(lsb) if lsb else None))
    if not ports:
        raise BenchError("no ports found in the module header")
    return ports


def expected_vectors(ports):
    vectors = {"input": [], "output": []}
    for direction, name, msb, lsb in ports:
        node = SPICE_NAME.get(name, name)
        if msb is None:
            vectors[direction].append(f"d_{node}")
        else:
            vectors[direction].extend(f"d_{node}{bit}" for bit in range(msb, lsb - 1, -1))
    return vectors["input"], vectors["output"]


def cosim_vectors(text):
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(r"^alogic\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\w+)", joined, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one d_cosim instance, found {len(found)}")
    inputs, outputs, _ = found[0]
    return inputs.split(), outputs.split()


def test_accumulator_bench_passes(tmp_path):
    code, passed, failed, _ = run_bench(RTL, tmp_path)
    assert (code, passed, failed) == (0, BENCH_CHECKS, 0)


@pytest.mark.parametrize("old, new", [
    ("    if (late) begin", "    if (!late) begin"),
    ("parameter int unsigned TRACK_STEP = 1", "parameter int unsigned TRACK_STEP = 2"),
    ("end else if (phase) begin", "end else if (!phase) begin"),
    ("dac_next = DAC_MAX;", "dac_next = dac_q + 10'(step);"),
    ("dac_next = 10'd0;", "dac_next = dac_q - 10'(step);"),
    ("assign late = overrun || !early;", "assign late = !early;"),
    ("assign tracking = rst_n && reset_sync[1];", "assign tracking = reset_sync[1];"),
    ("      band_q <= band_preset;", "      band_q <= 5'd16;"),
], ids=["sign", "step2", "restart_edge", "wrap_high", "wrap_low", "overrun", "reset_x", "band"])
def test_bench_catches_mutant(tmp_path, old, new):
    code, passed, failed, _ = run_bench(mutate(tmp_path, old, new), tmp_path)
    assert failed > 0
    assert code != 0


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError):
        run_bench(tmp_path / "absent.sv", tmp_path)


def test_garbled_source_fails(tmp_path):
    garbled = tmp_path / "pll_ctrl.sv"
    text = RTL.read_text()
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(BenchError):
        run_bench(garbled, tmp_path)


def test_summary_known_answer():
    assert parse_summary("bench\n12 passed, 3 failed\n") == (12, 3)
    assert parse_summary("3 passed, 12 failed\n") == (3, 12)


@pytest.mark.parametrize("text", ["", "12 passed\n", "1 passed, 0 failed\n1 passed, 0 failed\n"])
def test_summary_garbled_fails(text):
    with pytest.raises(BenchError):
        parse_summary(text)


def test_rtl_compiles_alone(tmp_path):
    compiled = tmp_path / "pll_ctrl.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(compiled), str(RTL)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    scopes = re.findall(r'\.scope module, "(\w+)" "\w+"([^;]*);', compiled.read_text())
    roots = [name for name, rest in scopes if ", S_" not in rest]
    assert roots == ["pll_ctrl"], "d_cosim connects to the first top-level module only"


def test_cosim_vectors_follow_ports():
    inputs, outputs = expected_vectors(rtl_ports(RTL.read_text()))
    assert len(inputs) == 26 and len(outputs) == 28
    assert cosim_vectors(CTRL_IO.read_text()) == (inputs, outputs)


def test_cosim_vectors_catch_swapped_ports():
    text = RTL.read_text()
    swapped = text.replace("input  logic       early,\n    input  logic       overrun,",
                           "input  logic       overrun,\n    input  logic       early,")
    assert swapped != text
    inputs, outputs = expected_vectors(rtl_ports(swapped))
    assert cosim_vectors(CTRL_IO.read_text()) != (inputs, outputs)


def test_cosim_vectors_missing_instance_fails():
    with pytest.raises(BenchError):
        cosim_vectors("* no logic here\n")
    with pytest.raises(BenchError):
        rtl_ports("module empty; endmodule\n")
