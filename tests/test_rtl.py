# Logic, reset test and d_cosim interface tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic
from benches.common import BenchError

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "benches" / "ctrl_preset.sv"
WRAPPER_TEST = ROOT / "tb" / "ctrl_preset_tb.sv"
CTRL_IO = ROOT / "cells" / "ctrl_io.spice"
CASES = ROOT / "tests" / "cases"

PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$")

# SPICE node names differ from the port only where the port name is a keyword
SPICE_NAME = {"ref_clk": "ref"}

COCOTB_CASES = ["cold_start_20", "cold_start_10", "fastest_band", "slowest_band", "ratio_step_within_band", "ratio_step_up_within_band", "ratio_step_after_start",
                "ratio_step_across_bands", "drift_hop", "drift_hop_mid_band", "loss_and_relock", "loss_at_rail_and_relock", "bad_writes", "override_modes", "loss_blanking",
                "loss_blanking_at_rail", "rails", "track_gear", "reload_counts_late", "fail_no_band", "fail_trim",
                "fail_rail_exits", "summary"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def roots(sources, workdir):
    """Top-level modules of an Icarus build, which d_cosim connects to."""
    compiled = Path(workdir) / "roots.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(compiled), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    scopes = re.findall(r'\.scope module, "(\w+)" "\w+"([^;]*);', compiled.read_text())
    return [name for name, rest in scopes if ", S_" not in rest]


def mutate(tmp_path, name, old, new):
    """A copy of the logic with one change, for the reset test."""
    root = tmp_path / "mutant"
    (root / "rtl").mkdir(parents=True)
    (root / "tb").mkdir()
    for path in RTL:
        (root / "rtl" / path.name).write_text(path.read_text())
    shutil.copy(logic.RESET_TEST, root / "tb" / logic.RESET_TEST.name)
    source = root / "rtl" / name
    text = source.read_text()
    assert text.count(old) == 1, f"mutation target not found once: {old!r}"
    source.write_text(text.replace(old, new))
    return root


def module_ports(text):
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


def subckt_ports(text):
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(r"^\.subckt\s+ctrl_io\s+(.*?)\s+params:", joined, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one ctrl_io subcircuit, found {len(found)}")
    return found[0].split()


def test_rtl_compiles_alone(tmp_path):
    assert roots(RTL, tmp_path) == ["pll_ctrl"]


def test_preset_wrapper_is_the_only_root(tmp_path):
    assert roots([WRAPPER, *RTL], tmp_path) == ["ctrl_preset"], "d_cosim connects to the first top-level module only"


def test_reset_test_finds_no_unknown_output(tmp_path):
    print("running the reset test on the logic")
    assert logic.run_reset_test(tmp_path) == 0


@pytest.mark.parametrize("name, old, new", [
    ("pll_ctrl.sv", "assign dac = rst_n ? dac_q : 10'd512;", "assign dac = dac_q;"),
    ("pll_regs.sv", "      trim_offset <= 5'd0;\n", ""),
    ("pll_seq.sv", "      trim_done <= 1'b0;\n      exits <= 1'b0;\n", "      trim_done <= 1'b0;\n"),
], ids=["ungated_dac", "unreset_register", "unreset_status"])
def test_reset_test_catches_mutant(tmp_path, name, old, new):
    print(f"running the reset test on a copy with {name} changed")
    assert logic.run_reset_test(tmp_path, root=mutate(tmp_path, name, old, new)) > 0


def run_wrapper_test(wrapper, workdir):
    """Mismatches between the presets and the codes after the wrapper's writes."""
    compiled = Path(workdir) / "ctrl_preset_tb.vvp"
    print(f"compiling {wrapper.name} with its test")
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(compiled), str(WRAPPER_TEST), str(wrapper),
                            *map(str, RTL)], capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return logic.figure(run.stdout, "mismatches")


def test_wrapper_writes_the_presets(tmp_path):
    assert run_wrapper_test(WRAPPER, tmp_path) == 0


def test_wrapper_test_catches_lost_write(tmp_path):
    # Counting the writes on the falling edge loses the first one when reset is released between edges
    mutant = tmp_path / "ctrl_preset.sv"
    text = WRAPPER.read_text()
    old = "  always_ff @(posedge ref_clk or negedge rst_n) begin\n    if (!rst_n) written <= 3'd0;\n    else if (we)"
    assert text.count(old) == 1
    mutant.write_text(text.replace(old, old.replace("posedge ref_clk", "negedge ref_clk").replace(
        "if (we)", "if (written != WRITES)")))
    assert run_wrapper_test(mutant, tmp_path) > 0


def test_wrapper_test_missing_wrapper_fails(tmp_path):
    with pytest.raises(BenchError):
        run_wrapper_test(tmp_path / "absent.sv", tmp_path)


def test_cosim_vectors_follow_wrapper_ports():
    inputs, outputs = expected_vectors(module_ports(WRAPPER.read_text()))
    assert len(inputs) == 33 and len(outputs) == 29
    assert cosim_vectors(CTRL_IO.read_text()) == (inputs, outputs)


def test_ctrl_io_ends_with_rst():
    ports = subckt_ports(CTRL_IO.read_text())
    assert ports[:8] == ["vdd", "vss", "ref", "rst_n", "early", "overrun", "phase", "count"]
    assert ports[-2:] == ["enb", "rst"]
    assert len(ports) == 8 + 29


def test_cosim_vectors_catch_swapped_ports():
    text = WRAPPER.read_text()
    swapped = text.replace("input  logic       early,\n    input  logic       overrun,",
                           "input  logic       overrun,\n    input  logic       early,")
    assert swapped != text
    assert cosim_vectors(CTRL_IO.read_text()) != expected_vectors(module_ports(swapped))


def test_cosim_vectors_missing_instance_fails():
    with pytest.raises(BenchError):
        cosim_vectors("* no logic here\n")
    with pytest.raises(BenchError):
        module_ports("module empty; endmodule\n")
    with pytest.raises(BenchError):
        subckt_ports("* no subcircuit\n")


def test_figure_known_answer():
    assert logic.figure("checks = 12\nfailures = 3\n", "failures") == 3
    assert logic.figure("failures = 12\nchecks = 3\n", "failures") == 12
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = -1\n", "failures = 2.5\n", "failures = x\n",
                                  "failures = 1\nfailures = 1\n", "my_failures = 1\n"])
def test_figure_garbled_fails(text):
    with pytest.raises(BenchError):
        logic.figure(text, "failures")


def test_case_results_known_answer():
    cases = logic.case_results(CASES / "logic_results.xml")
    assert cases == {"cold_start_20": True, "fail_trim": False, "rails": False, "summary": True}


@pytest.mark.parametrize("name", ["logic_results_garbled.xml", "logic_results_empty.xml", "absent.xml"])
def test_case_results_garbled_fails(name):
    with pytest.raises(BenchError):
        logic.case_results(CASES / name)


def test_declared_cases_of_the_bench():
    assert logic.declared_cases() == COCOTB_CASES


def test_cocotb_failures_known_answer():
    cases = {"a": True, "b": False, "summary": True}
    assert logic.cocotb_failures("failures = 4\nlisted_misses = 0\n", cases, ["a", "b", "summary"]) == (4, 0)
    assert logic.cocotb_failures("failures = 0\nlisted_misses = 0\n", {"a": True, "summary": True},
                                 ["a", "summary"]) == (0, 0)


def test_cocotb_failures_count_a_listed_case_apart():
    # b is listed and failed; a failed too and is not listed, so only a's checks are failures
    cases = {"a": False, "b": False, "summary": True}
    assert logic.cocotb_failures("failures = 2\nlisted_misses = 3\n", cases, ["a", "b", "summary"],
                                 ["b"]) == (2, 3)
    assert logic.cocotb_failures("failures = 0\nlisted_misses = 3\n", {"a": True, "b": False, "summary": True},
                                 ["a", "b", "summary"], ["b"]) == (0, 3)
    # a listed case that passes counts nothing
    assert logic.cocotb_failures("failures = 0\nlisted_misses = 0\n", {"a": True, "b": True, "summary": True},
                                 ["a", "b", "summary"], ["b"]) == (0, 0)


def test_cocotb_failures_listed_inconsistent_fails():
    # A listed case that failed with no listed miss counted, an unlisted failed case hidden as listed,
    # a listed case that is not declared, and no listed_misses line
    with pytest.raises(BenchError, match="no listed miss"):
        logic.cocotb_failures("failures = 0\nlisted_misses = 0\n", {"b": False, "summary": True}, ["b", "summary"],
                              ["b"])
    with pytest.raises(BenchError, match="no failure"):
        logic.cocotb_failures("failures = 0\nlisted_misses = 2\n", {"a": False, "b": False, "summary": True},
                              ["a", "b", "summary"], ["b"])
    with pytest.raises(BenchError, match="not declared"):
        logic.cocotb_failures("failures = 0\nlisted_misses = 0\n", {"a": True, "summary": True}, ["a", "summary"],
                              ["c"])
    with pytest.raises(BenchError, match="listed_misses"):
        logic.cocotb_failures("failures = 0\n", {"a": True, "summary": True}, ["a", "summary"])


def test_listed_cases_of_the_bench(tmp_path):
    assert logic.listed_cases() == ["drift_hop", "loss_and_relock", "loss_at_rail_and_relock", "loss_blanking",
                                    "track_gear"]
    module = tmp_path / "bench.py"
    module.write_text("x = 1\n")
    with pytest.raises(BenchError, match="LISTED_MISSES"):
        logic.listed_cases(module)


def test_cocotb_failures_inconsistent_fails():
    # A failed case with no failure counted, a case that never ran, and no summary line
    with pytest.raises(BenchError):
        logic.cocotb_failures("failures = 0\nlisted_misses = 0\n", {"a": False, "summary": True}, ["a", "summary"])
    with pytest.raises(BenchError):
        logic.cocotb_failures("failures = 0\nlisted_misses = 0\n", {"a": True}, ["a", "summary"])
    with pytest.raises(BenchError):
        logic.cocotb_failures("checks = 10\nlisted_misses = 0\n", {"a": True, "summary": True}, ["a", "summary"])
    with pytest.raises(BenchError):
        logic.cocotb_failures("failures = 0\nlisted_misses = 0\n", {"a": True}, [])


def test_missing_reset_test_source_fails(tmp_path):
    empty = tmp_path / "empty"
    (empty / "rtl").mkdir(parents=True)
    with pytest.raises(BenchError):
        logic.run_reset_test(tmp_path, root=empty)
