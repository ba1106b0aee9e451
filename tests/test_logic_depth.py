"""Logic depth script tests."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_depth  # noqa: E402

SCRIPT = ROOT / "tools" / "logic_depth.py"
CASES = ROOT / "tests" / "cases"


def measure(module, work, *arguments, environment=None):
    command = [sys.executable, str(SCRIPT), module, "--work", str(work), *(str(part) for part in arguments)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env=environment)
    print(result.stdout + result.stderr)
    return result


def fields(stdout):
    return dict(line.split(" = ", 1) for line in stdout.splitlines() if " = " in line)


# Known depths

def test_chain_of_five_cells(tmp_path):
    result = measure("depth_chain", tmp_path, "--source", CASES / "logic_depth_chain.sv")
    assert result.returncode == 0, result.stderr
    report = fields(result.stdout)
    assert report["logic_depth"] == "5"
    assert report["module"] == "depth_chain"
    assert report["start"].startswith("register launch ")
    assert report["end"].startswith("register capture ")
    assert report["cells"] == "INVx1 NAND2x1 NOR2x1 BUFx2 XOR2x2"


def test_one_gate_between_synthesised_flops(tmp_path):
    result = measure("depth_gate", tmp_path, "--source", CASES / "logic_depth_gate.sv")
    assert result.returncode == 0, result.stderr
    report = fields(result.stdout)
    assert report["logic_depth"] == "1"
    assert report["start"].split()[1] in ("a_held", "b_held")
    assert report["end"].startswith("register y ")


def test_cdr_loop_within_nine_levels(tmp_path):
    result = measure("cdr_loop", tmp_path, "--source", ROOT / "rtl" / "cdr_loop.sv")
    assert result.returncode == 0, result.stderr
    assert int(fields(result.stdout)["logic_depth"]) <= 9


# Missing inputs

def test_missing_liberty_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path), FLOW_HOME=str(tmp_path))
    result = measure("depth_gate", tmp_path / "work", "--source", CASES / "logic_depth_gate.sv",
                     environment=environment)
    assert result.returncode != 0
    assert "no ASAP7 SS RVT Liberty" in result.stderr
    assert "logic_depth =" not in result.stdout


def test_missing_source_fails(tmp_path):
    result = measure("depth_gate", tmp_path, "--source", tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "absent.sv not found" in result.stderr
    assert "logic_depth =" not in result.stdout


def test_missing_yosys_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = measure("depth_gate", tmp_path / "work", "--source", CASES / "logic_depth_gate.sv",
                     environment=environment)
    assert result.returncode != 0
    assert "yosys not found" in result.stderr


def test_unknown_module_fails(tmp_path):
    result = measure("no_such_module", tmp_path, "--source", CASES / "logic_depth_gate.sv")
    assert result.returncode != 0
    assert "yosys failed" in result.stderr
    assert "logic_depth =" not in result.stdout


def test_unparsed_report_fails():
    with pytest.raises(logic_depth.DepthError):
        logic_depth.parse_ltp("no path here\n", "depth_gate")
    with pytest.raises(logic_depth.DepthError):
        logic_depth.parse_ltp("Longest topological path in depth_gate (length=2):\n    0: \\a\n", "depth_gate")
    length, nodes = logic_depth.parse_ltp(
        "Longest topological path in depth_gate (length=1):\n    0: \\a\n    1: \\y (via \\gate)\n", "depth_gate")
    assert length == 1 and nodes[1] == (1, "\\y", "\\gate")
