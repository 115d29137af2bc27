"""Tests of the controller bench script"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import ctrl_bench  # noqa: E402
from ctrl_bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Parsing
@pytest.mark.parametrize("name, log, count", [
    ("failures", "ctrl_tb_pass.log", 0),
    ("failures", "ctrl_tb_fail.log", 3),
    ("unknown_outputs", "ctrl_reset_pass.log", 0),
    ("unknown_outputs", "ctrl_reset_fail.log", 5),
])
def test_count_is_read(name, log, count):
    assert ctrl_bench.figure(case(log), name) == count


def test_cut_output_fails():
    with pytest.raises(BenchError, match="0 lines of failures"):
        ctrl_bench.figure(case("ctrl_tb_cut.log"), "failures")


def test_other_bench_output_fails():
    with pytest.raises(BenchError, match="0 lines of unknown_outputs"):
        ctrl_bench.figure(case("ctrl_tb_pass.log"), "unknown_outputs")


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="unparsed line"):
        ctrl_bench.figure(case("ctrl_tb_garbled.log"), "failures")


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures = x", "failures =", "failures: 0"])
def test_count_that_is_no_count_fails(line):
    with pytest.raises(BenchError, match="unparsed line"):
        ctrl_bench.figure(f"ctrl tb: 5 checks of 9 outputs\n{line}\n", "failures")


def test_repeated_count_fails():
    with pytest.raises(BenchError, match="2 lines of failures"):
        ctrl_bench.figure("failures = 0\nfailures = 4\n", "failures")


# Simulator runs
def test_fatal_run_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        ctrl_bench.simulate([CASES / "ctrl_fatal_tb.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog exited"):
        ctrl_bench.simulate([CASES / "ctrl_broken_tb.sv"], tmp_path)


def test_compiler_warning_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog warned"):
        ctrl_bench.simulate([CASES / "ctrl_warning_tb.sv"], tmp_path)


def test_run_without_its_count_fails(tmp_path):
    with pytest.raises(BenchError, match="0 lines of failures"):
        ctrl_bench.measure("failures", [CASES / "ctrl_silent_tb.sv"], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not installed"):
        ctrl_bench.simulate([CASES / "ctrl_silent_tb.sv"], tmp_path)
