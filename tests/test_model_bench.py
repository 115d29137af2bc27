"""Model bench helpers on cases with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from measure.model_fit import FitError  # noqa: E402


def test_source_amplitude_of_the_test_tone():
    # the testmode deck drives -25 dBm with 35.57 mV of emf
    assert model_bench.amplitude(-25) == pytest.approx(35.57e-3, rel=1e-3)
    assert model_bench.amplitude(-19) / model_bench.amplitude(-25) == pytest.approx(2, rel=0.01)


def test_s21_is_read_at_10_ghz(tmp_path):
    print("reading S21 from a wrdata file of three points")
    path = tmp_path / "sp.txt"
    values = [(0.5, 0.1), (5.0, -6.0), (9.0, 1.0)]
    rows = [f"{f:.6e} {re:.6e} {im:.6e}" for f, (re, im) in zip((9.9e9, 10e9, 10.1e9), values)]
    path.write_text(" frequency s_2_1 s_2_1\n" + "\n".join(rows) + "\n")
    assert model_bench.s21_db(path) == pytest.approx(20 * np.log10(abs(5 - 6j)), abs=1e-6)
    path.write_text(" frequency s_2_1 s_2_1\n" + "\n".join(rows).replace("1.000000e+10", "1.050000e+10") + "\n")
    with pytest.raises(FitError):
        model_bench.s21_db(path)


def test_the_level_leaves_its_cells_to_the_netlist(tmp_path):
    runner = model_bench.Runner(tmp_path)
    runner.write_level()
    level = (tmp_path / "level.spice").read_text()
    assert ".include core.spice" not in level and ".include test_mux.spice" not in level
    assert f".include {ROOT / 'circuits/offcore_values.spice'}" in level
    assert ".subckt alblna_analog" in level and "Xlm out1 in2" in level
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_a_sweep_steps_the_source_and_keeps_each_run():
    lines = model_bench.sweep_lines((-30, -10), 10e9, ["v(rfout)"], "run", points=50).splitlines()
    assert len(lines) == 6
    assert lines[0] == f"alter @Vsource[sin] = [ 0 {model_bench.amplitude(-30):.6g} 1e+10 ]"
    assert lines[1] == "tran 2e-12 3e-09 0 2e-12"
    assert lines[5] == "wrdata run_-10.txt v(rfout)"
