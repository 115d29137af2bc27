"""Model bench helpers on cases with known answers"""

from pathlib import Path

import numpy as np
import pytest

from model import bench
from model.fit import FitError

ROOT = Path(__file__).resolve().parents[1]


def write_sp(path, freq, columns):
    names = " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.9e}"] + [f"{v.real:.9e} {v.imag:.9e}" for v in values])
            for f, *values in zip(freq, *columns.values())]
    path.write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")


def test_source_amplitude_of_the_test_tone():
    # the testmode deck drives -25 dBm with 35.57 mV of emf
    assert bench.amplitude(-25) == pytest.approx(35.57e-3, rel=1e-3)
    assert bench.amplitude(-19) / bench.amplitude(-25) == pytest.approx(2, rel=0.01)


def test_s21_is_read_at_10_ghz(tmp_path):
    print("reading S21 from a wrdata file of three points")
    path = tmp_path / "sp.txt"
    freq = np.array([9.9e9, 10e9, 10.1e9])
    write_sp(path, freq, {"s_2_1": np.array([0.5 + 0.1j, 5.0 - 6.0j, 9.0 + 1.0j])})
    assert bench.whole_s21_db(path) == pytest.approx(20 * np.log10(abs(5 - 6j)), abs=1e-6)
    write_sp(path, freq + 0.5e9, {"s_2_1": np.array([0.5 + 0.1j, 5.0 - 6.0j, 9.0 + 1.0j])})
    with pytest.raises(FitError):
        bench.whole_s21_db(path)


def test_both_models_are_read_across_the_band(tmp_path):
    print("reading the fitted model's and the card's S21 from one run")
    freq = np.linspace(6e9, 16e9, 101)
    fitted = 8 * np.exp(-1j * freq / 1e9)
    write_sp(tmp_path / "model_sp.txt", freq, {"s_2_1": fitted, "s_4_3": -fitted / 2})
    read_freq, fitted_db, card_db = bench.band_s21(tmp_path / "model_sp.txt")
    assert read_freq == pytest.approx(freq)
    assert fitted_db == pytest.approx(np.full(101, 20 * np.log10(8)), abs=1e-6)
    assert card_db - fitted_db == pytest.approx(np.full(101, -20 * np.log10(2)), abs=1e-6)
    write_sp(tmp_path / "model_sp.txt", freq, {"s_2_1": fitted})
    with pytest.raises(FitError):
        bench.band_s21(tmp_path / "model_sp.txt")


def test_the_card_error_is_the_worst_in_the_band():
    print("the worst difference lies at either end of the band, above or below the fit")
    freq = np.linspace(6e9, 16e9, 101)
    fitted = np.full(101, 18.0)
    rising = np.linspace(0.01, 0.03, 101)
    for offset in (rising, -rising, rising[::-1], -rising[::-1]):
        assert bench.card_error_db(freq, fitted, fitted + offset) == pytest.approx(0.03, abs=1e-12)


def test_the_card_error_needs_the_whole_band():
    freq = np.linspace(6e9, 15e9, 91)
    with pytest.raises(FitError):
        bench.card_error_db(freq, np.zeros(91), np.zeros(91))


def test_the_level_leaves_its_cells_to_the_netlist(tmp_path):
    runner = bench.Runner(tmp_path)
    runner.write_level()
    level = (tmp_path / "level.spice").read_text()
    assert ".include core.spice" not in level and ".include test_mux.spice" not in level
    assert f".include {ROOT / 'circuits/offcore_values.spice'}" in level
    assert ".subckt offcore" in level and ".subckt alblna_analog" in level
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_the_block_runs_sense_the_level_own_interstage():
    print("the block fixture places the level's offcore subcircuit, whose Lm is sensed")
    level = (ROOT / "circuits/alblna_analog.spice").read_text().lower()
    offcore = level[level.index(".subckt offcore"):level.index(".ends offcore")]
    assert "\nvinterstage out1 lm_in 0\n" in offcore
    assert "\nxlm lm_in in2 " in offcore
    fixture = (ROOT / "benches/model/blocks.spice").read_text().lower()
    assert " offcore\n" in fixture
    assert "inductor_q12" not in fixture and "strap" not in fixture


def test_a_sweep_steps_the_source_and_keeps_each_run():
    lines = bench.sweep_lines((-30, -10), 10e9, ["v(rfout)"], "run", points=50).splitlines()
    assert len(lines) == 6
    assert lines[0] == f"alter @Vsource[sin] = [ 0 {bench.amplitude(-30):.6g} 1e+10 ]"
    assert lines[1] == "tran 2e-12 3e-09 0 2e-12"
    assert lines[5] == "wrdata run_-10.txt v(rfout)"
