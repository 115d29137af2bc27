"""Tests of the datasheet inputs and plots"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import datasheet, sparams
from measure.sparams import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
GHZ = 1e9

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
import views  # noqa: E402


def values_text(lines):
    return "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n"


def mismatch_lines(errors, corner="tt"):
    return [f"testmode_mismatch,{corner} sample {number},{error},dB,schematic" for number, error in enumerate(errors, 1)]


# Noise figure view
@pytest.mark.parametrize("text", [
    "frequency_hz,nf\n6e9,3\n7e9,3\n8e9,3\n",
    "frequency_hz,nf_db\n6e9,3\n7e9,three\n8e9,3\n",
    "frequency_hz,nf_db\n6e9,3\n7e9\n8e9,3\n",
    "frequency_hz,nf_db\n6e9,3\n8e9,3\n7e9,3\n",
    "frequency_hz,nf_db\n6e9,3\n7e9,nan\n8e9,3\n",
    "frequency_hz,nf_db\n6e9,3\n",
])
def test_garbled_noise_view_fails(tmp_path, text):
    (tmp_path / "nf.csv").write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.load_nf(tmp_path / "nf.csv")


def test_missing_noise_view_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.load_nf(tmp_path / "absent.csv")


# Values of a whole run
def test_values_case_gives_its_testmode_rows():
    rows = datasheet.load_values(CASES / "values_run.csv")
    assert datasheet.corner_values(rows, "testmode", CORNERS) == {"tt": 0.1, "slow_hot": 0.9, "slow_cold": 0.2, "fast_cold": 0.6}
    corner, errors = datasheet.sample_values(rows, "testmode_mismatch", 10)
    assert corner == "tt"
    assert errors[0] == 0.12 and errors[-1] == 0.36
    assert datasheet.worst_sample(errors) == (6, 0.44)


@pytest.mark.parametrize("errors, worst", [([0.1, 0.7, 0.3], (2, 0.7)), ([0.3, 0.7, 0.1], (2, 0.7)),
                                           ([0.9, 0.2, 0.1], (1, 0.9)), ([0.1, 0.2, 0.9], (3, 0.9))])
def test_worst_sample_is_found_in_either_order(tmp_path, errors, worst):
    (tmp_path / "values.csv").write_text(values_text(mismatch_lines(errors)))
    _, read = datasheet.sample_values(datasheet.load_values(tmp_path / "values.csv"), "testmode_mismatch", 3)
    assert datasheet.worst_sample(read) == worst


@pytest.mark.parametrize("lines", [
    mismatch_lines([0.1, 0.2])[:1] + ["testmode_mismatch,tt sample 3,0.3,dB,schematic"],
    mismatch_lines([0.1, 0.2]) + ["testmode_mismatch,tt sample 2,0.3,dB,schematic"],
    mismatch_lines([0.1]) + mismatch_lines([0.1, 0.2], corner="slow_hot")[1:],
    mismatch_lines([0.1]) + ["testmode_mismatch,tt testmode=0 sample 2,0.2,dB,schematic"],
    mismatch_lines([0.1]) + ["testmode_mismatch,tt,0.2,dB,schematic"],
    mismatch_lines([0.1]) + ["testmode_mismatch,tt  sample 2,0.2,dB,schematic"],
    mismatch_lines([0.1]) + ["testmode_mismatch,tt sample two,0.2,dB,schematic"],
    mismatch_lines([0.1]) + ["testmode_mismatch,tt sample 2,,dB,schematic"],
    mismatch_lines([0.1]) + ["testmode_mismatch,tt sample 2,nan,dB,schematic"],
    ["testmode,tt,0.1,dB,schematic"],
])
def test_samples_in_another_form_fail(tmp_path, lines):
    (tmp_path / "values.csv").write_text(values_text(lines))
    with pytest.raises(MeasurementError):
        datasheet.sample_values(datasheet.load_values(tmp_path / "values.csv"), "testmode_mismatch", 2)


@pytest.mark.parametrize("where", ["tt sample 1", "tt testmode=0", "typical", "tt, slow_hot"])
def test_corner_row_in_another_form_fails(tmp_path, where):
    lines = [f"testmode,{corner},0.1,dB,schematic" for corner in CORNERS[1:]] + [f'testmode,"{where}",0.1,dB,schematic']
    (tmp_path / "values.csv").write_text(values_text(lines))
    with pytest.raises(MeasurementError):
        datasheet.corner_values(datasheet.load_values(tmp_path / "values.csv"), "testmode", CORNERS)


def test_missing_corner_or_row_fails(tmp_path):
    lines = [f"testmode,{corner},0.1,dB,schematic" for corner in CORNERS[:3]]
    (tmp_path / "values.csv").write_text(values_text(lines))
    rows = datasheet.load_values(tmp_path / "values.csv")
    with pytest.raises(MeasurementError, match="fast_cold"):
        datasheet.corner_values(rows, "testmode", CORNERS)
    with pytest.raises(MeasurementError, match="no row"):
        datasheet.sample_values(rows, "testmode_mismatch", 10)


@pytest.mark.parametrize("text", ["row,where,value,unit\ntestmode,tt,0.1,dB\n",
                                  "row,where,value,unit,netlist\ntestmode,tt,0.1,dB\n", ""])
def test_garbled_or_missing_values_table_fails(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.load_values(tmp_path / "values.csv")
    with pytest.raises(MeasurementError):
        datasheet.load_values(tmp_path / "absent.csv")


# Model gain sweep
def test_model_case_gives_its_p1db_and_compression():
    pin, gain, p1db = datasheet.load_gain_sweep(CASES / "model_gain.csv")
    assert p1db == -18.0
    assert gain[0] == pytest.approx(18.0, abs=0.01)
    assert np.interp(p1db, pin, gain) == pytest.approx(17.0, abs=1e-3)


@pytest.mark.parametrize("text", [
    "pin_dbm,gain_db\n-30,18\n-20,17.5\n-10,15\n",
    "p1db_dbm = -18\npin,gain\n-30,18\n-20,17.5\n-10,15\n",
    "p1db_dbm = -5\npin_dbm,gain_db\n-30,18\n-20,17.5\n-10,15\n",
    "p1db_dbm = low\npin_dbm,gain_db\n-30,18\n-20,17.5\n-10,15\n",
    "p1db_dbm = -18\npin_dbm,gain_db\n-30,18\n-20,17.5;-10,15\n",
])
def test_garbled_model_sweep_fails(tmp_path, text):
    (tmp_path / "gain.csv").write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.load_gain_sweep(tmp_path / "gain.csv")
    with pytest.raises(MeasurementError):
        datasheet.load_gain_sweep(tmp_path / "absent.csv")


def test_model_plot_is_a_small_png(tmp_path):
    pin, gain, p1db = datasheet.load_gain_sweep(CASES / "model_gain.csv")
    datasheet_plots.plot_model_gain(pin, gain, p1db, tmp_path / "model_gain.png", "tests/cases/model_gain.csv")
    data = (tmp_path / "model_gain.png").read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) < datasheet_plots.LARGEST_BYTES


# Plot script
@pytest.fixture
def case_views(tmp_path):
    frequency = np.linspace(6 * GHZ, 16 * GHZ, 41)
    for corner in CORNERS:
        shutil.copy(CASES / "band_gain.s2p", tmp_path / views.touchstone_name("common", corner))
        views.write_nf(frequency, np.full(41, 1e-18), tmp_path / views.nf_name("common", corner), "Generated for a test")
    return tmp_path


def run_plots(views, model=CASES / "model_gain.csv", run="a test run"):
    arguments = ["--views", views, "--values", CASES / "values_run.csv", "--out", views / "plots",
                 "--model", model, "--run", run]
    command = [sys.executable, str(ROOT / "scripts/datasheet_plots.py"), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_plots_fail_without_the_model_sweep(case_views):
    result = run_plots(case_views, model=case_views / "absent.csv")
    assert result.returncode != 0 and "absent.csv is missing" in result.stderr
    assert not (case_views / "plots").exists()
    result = run_plots(case_views)
    assert result.returncode == 0, result.stderr
    assert "worst 0.44 dB at sample 6" in result.stdout
    assert "P1dB -18.00 dBm" in result.stdout
    assert sorted(path.name for path in (case_views / "plots").iterdir()) == [
        "model_gain.png", "noise_figure.png", "sparams.png", "testmode_error.png"]


def test_plots_fail_on_a_missing_view(case_views):
    (case_views / "alblna_common_slow_cold_nf.csv").unlink()
    result = run_plots(case_views)
    assert result.returncode != 0 and "alblna_common_slow_cold_nf.csv" in result.stderr


def test_plots_fail_without_a_named_run(case_views):
    result = run_plots(case_views, run=" ")
    assert result.returncode != 0 and "no run is named" in result.stderr
    assert not (case_views / "plots").exists()


# Figure of merit

def test_figure_of_merit_of_a_known_band():
    print("figure of merit of a 20 dB band from 5 to 15 GHz")
    frequency = np.linspace(1e9, 21e9, 201)
    gain_db = np.where((frequency >= 5e9) & (frequency <= 15e9), 20.0, 10.0)
    low, high = datasheet.bandwidth_3db(frequency, gain_db)
    assert (low, high) == pytest.approx((4.97e9, 15.03e9), abs=1e6)
    merit, inputs = datasheet.figure_of_merit(frequency, gain_db, np.full(41, 10 * np.log10(2)), 10.0)
    assert merit == pytest.approx(100 * 10.06 / (1 * 10), rel=1e-3)
    assert inputs["mean_nf_db"] == pytest.approx(3.0103, abs=1e-3)
    doubled, _ = datasheet.figure_of_merit(frequency, gain_db + 10 * np.log10(2), np.full(41, 3.0103), 10.0)
    assert doubled == pytest.approx(2 * merit, rel=1e-3)
    halved, _ = datasheet.figure_of_merit(frequency, gain_db, np.full(41, 3.0103), 20.0)
    assert halved == pytest.approx(merit / 2, rel=1e-3)


def test_figure_of_merit_of_the_reference_paper_inputs():
    # 20.4 dB, a mean NF of 2.12 dB and 9.8 mW give 197.7 with about 11.1 GHz
    frequency = np.linspace(1e9, 21e9, 2001)
    gain_db = np.where((frequency >= 4.95e9) & (frequency <= 16.05e9), 20.4, 0.0)
    merit, inputs = datasheet.figure_of_merit(frequency, gain_db, np.full(11, 2.12), 9.8)
    assert inputs["bandwidth_ghz"] == pytest.approx(11.11, abs=0.02)
    assert merit == pytest.approx(197.7, rel=0.01)


def test_figure_of_merit_of_the_band_case():
    network = sparams.load(CASES / "band_gain.s2p")
    low, high = datasheet.bandwidth_3db(network.f, sparams.db(network.s[:, 1, 0]))
    assert (low / GHZ, high / GHZ) == pytest.approx((6.0, 16.0), abs=0.03)
    merit, _ = datasheet.figure_of_merit(network.f, sparams.db(network.s[:, 1, 0]), np.full(5, 10 * np.log10(2)), 12.0)
    assert merit == pytest.approx(10 ** 1.8 * 10 / 12, rel=0.005)


def test_figure_of_merit_without_edges_or_power_fails():
    frequency = np.linspace(1e9, 21e9, 201)
    with pytest.raises(MeasurementError):
        datasheet.bandwidth_3db(frequency, np.full(frequency.shape, 20.0))
    with pytest.raises(MeasurementError):
        datasheet.figure_of_merit(frequency, np.where(frequency > 5e9, 20.0, 10.0), np.full(5, 3.0), 10.0)
    with pytest.raises(MeasurementError):
        datasheet.figure_of_merit(frequency, np.where(abs(frequency - 10e9) < 5e9, 20.0, 10.0), np.full(5, 3.0), 0.0)
