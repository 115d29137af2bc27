"""Tests of the views and the assemblies table"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise, sparams
from measure.sparams import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
GHZ = 1e9
UNIT = 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHMS
PAD = 10 ** (-3 / 20)

sys.path.insert(0, str(ROOT / "scripts"))
import views  # noqa: E402


def density_for(figure_db):
    return (10 ** (np.asarray(figure_db) / 10) - 1) * UNIT


def fake_run(root, bench, name, assembly="common", cells="* core, extracted by Magic\n", overrides=None):
    """A run folder whose deck sets its parameters as signoff does, before and after the bench's own."""
    if overrides is None:
        overrides = {"common": "", "bumps": ".param assembly=bumps\n.param bump_henry=20p\n"}.get(
            assembly, f".param assembly={assembly}\n")
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(f"alblna {bench}\n.param vdd=1.2\n{overrides}.include cells.spice\n"
                                   ".param assembly=common common_henry=20p bump_henry=20p\n"
                                   f".param vdd=1.2\n{overrides}.end\n")
    return folder


def fake_views(root, touchstone, density, assembly="common"):
    """An sp and a noise run holding a given Touchstone file and noise density."""
    sp_folder = fake_run(root, "sp", "tt_testmode_0", assembly)
    (sp_folder / "alblna.s2p").write_text(Path(touchstone).read_text())
    noise_folder = fake_run(root, "noise", "tt", assembly)
    frequency = np.linspace(6 * GHZ, 16 * GHZ, len(density))
    np.savetxt(noise_folder / "noise.txt", np.column_stack([frequency, density]))
    return sp_folder, noise_folder


def write_touchstone(path, frequency, s):
    path.write_text(sparams.two_port(frequency, s).write_touchstone(path.stem, return_string=True, skrf_comment=False))
    return path


def table_row(text, assembly, corner):
    """The figures of one row of a written table, as numbers."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [assembly, corner]:
            return [float(cell) for cell in cells[2:]]
    raise AssertionError(f"no row for {assembly} at {corner}")


def banded(frequency, band, values, outside):
    """A ramp in dB across band and a fixed value outside it, as a magnitude."""
    low, high = band
    inside = (frequency >= low) & (frequency <= high)
    ramp = np.interp(frequency, [low, high], values)
    return 10 ** (np.where(inside, ramp, outside) / 20)


# Touchstone view
def test_touchstone_view_keeps_the_pad_and_ramp_in_db(tmp_path):
    pad = views.copy_touchstone(CASES / "pad_3db.s2p", tmp_path / "pad.s2p", "Generated for a test")
    assert (tmp_path / "pad.s2p").read_text().startswith("! Generated for a test\n")
    assert sparams.db(pad.s[:, 1, 0]) == pytest.approx(np.full(400, -3.0), abs=1e-3)
    assert sparams.db(pad.s[:, 0, 0]) == pytest.approx(np.full(400, -40.0), abs=1e-3)
    ramp = views.copy_touchstone(CASES / "ramp_gain.s2p", tmp_path / "ramp.s2p", "Generated for a test")
    assert sparams.db(sparams.at(ramp.f, ramp.s[:, 1, 0], 10 * GHZ)) == pytest.approx(15 + 3 * 3.5 / 9, abs=0.01)
    assert sparams.db(ramp.s[:, 1, 1]) == pytest.approx(np.full(791, 20 * np.log10(0.2)), abs=1e-6)
    assert sparams.db(ramp.s[:, 0, 1]) == pytest.approx(np.full(791, -40.0), abs=1e-6)


@pytest.mark.parametrize("text", ["", "# Hz S RI R 50\n", "# Hz S RI R 50\n1e9 0.1 0 0.5\n2e9 nonsense\n"])
def test_empty_or_garbled_touchstone_is_not_copied(tmp_path, text):
    with pytest.raises(MeasurementError):
        views.copy_touchstone(tmp_path / "absent.s2p", tmp_path / "copy.s2p", "Generated")
    (tmp_path / "garbled.s2p").write_text(text)
    with pytest.raises(MeasurementError):
        views.copy_touchstone(tmp_path / "garbled.s2p", tmp_path / "copy.s2p", "Generated")
    assert not (tmp_path / "copy.s2p").exists()


# Noise figure view
def test_noise_view_reads_back_a_3db_figure(tmp_path):
    frequency = np.linspace(6 * GHZ, 16 * GHZ, 41)
    density = np.where(frequency < 11 * GHZ, 1.0, 3.0) * UNIT
    read_frequency, figure = views.write_nf(frequency, density, tmp_path / "nf.csv", "Generated for a test")
    assert (tmp_path / "nf.csv").read_text().startswith("# Generated for a test\nfrequency_hz,nf_db\n")
    assert read_frequency == pytest.approx(frequency)
    assert figure[0] == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert figure[-1] == pytest.approx(10 * np.log10(4), abs=1e-4)


# Run folders
@pytest.mark.parametrize("cells, message", [
    (None, "is missing"),
    ("* core, schematic\n", "does not hold the extracted core"),
])
def test_run_without_the_extracted_core_gives_no_view(tmp_path, cells, message):
    folder = tmp_path / "spec" / "sp" / "tt_testmode_0"
    folder.mkdir(parents=True)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    with pytest.raises(MeasurementError, match=message):
        views.run_folder(tmp_path, "sp", "tt_testmode_0", "common")


def test_run_of_each_assembly_gives_its_folder(tmp_path):
    folder = fake_run(tmp_path, "noise", "slow_hot", cells="* stage1\n* core, extracted by Magic\n")
    assert views.run_folder(tmp_path, "noise", "slow_hot", "common") == folder
    name = views.sim_run_name("sp", "tt", "bumps")
    folder = fake_run(tmp_path, "sp", name, "bumps")
    assert views.run_folder(tmp_path, "sp", name, "bumps") == folder
    folder = fake_run(tmp_path, "noise", "wafer", "wafer")
    assert views.run_folder(tmp_path, "noise", "wafer", "wafer") == folder


@pytest.mark.parametrize("overrides, wanted, message", [
    (".param assembly=wafer\n", "common", "assembly=wafer, not common"),
    ("", "bumps", "assembly=common, not bumps"),
    (".param assembly=bumps\n.param bump_henry=40p\n", "bumps", "bump_henry=40p, not 20p"),
    (".param assembly=bumps\n", "wafer", "assembly=bumps, not wafer"),
])
def test_run_of_another_assembly_gives_no_view(tmp_path, overrides, wanted, message):
    fake_run(tmp_path, "sp", "run", overrides=overrides)
    with pytest.raises(MeasurementError, match=message):
        views.run_folder(tmp_path, "sp", "run", wanted)


def test_run_without_its_deck_or_assembly_gives_no_view(tmp_path):
    folder = fake_run(tmp_path, "sp", "run")
    (folder / "run.sp").write_text("alblna S-parameters\n.param vdd=1.2\n.end\n")
    with pytest.raises(MeasurementError, match="names no assembly"):
        views.run_folder(tmp_path, "sp", "run", "common")
    (folder / "run.sp").unlink()
    with pytest.raises(MeasurementError, match="run.sp is missing"):
        views.run_folder(tmp_path, "sp", "run", "common")


def test_sim_runs_are_named_after_their_parameters():
    command = views.sim_command("sp", ["bumps", "wafer"], ["tt", "slow_hot"])
    assert command[command.index("--corner") + 1] == "tt,slow_hot"
    assert [command[index + 1] for index, word in enumerate(command) if word == "--at"] == [
        "assembly=bumps,wafer", "bump_henry=20p", "testmode=0"]
    assert views.sim_run_name("sp", "tt", "wafer") == "tt_assembly_wafer_bump_henry_20p_testmode_0.0"
    assert "testmode=0" not in views.sim_command("noise", ["bumps"], ["tt"])
    assert views.sim_run_name("noise", "tt", "bumps") == "tt_assembly_bumps_bump_henry_20p"


# Assemblies table
def test_table_of_the_pad_gives_its_known_figures(tmp_path):
    print("table of a matched 3 dB pad with a 3 dB noise figure")
    sp_folder, noise_folder = fake_views(tmp_path / "run", CASES / "pad_3db.s2p", density_for(np.full(11, 10 * np.log10(2))))
    origins = {"sp": "read from a test run", "noise": "read from a test run"}
    figures = views.write_views("common", "tt", sp_folder, noise_folder, origins, tmp_path)
    assert (tmp_path / "alblna_common_tt.s2p").read_text().startswith(
        "! Generated by scripts/views.py (make views) from the extracted core (parasitics c), common assembly, "
        "at tt, test mode off, read from a test run\n")
    assert (tmp_path / "alblna_common_tt_nf.csv").read_text().startswith("# Generated by scripts/views.py")

    delta = abs(0.01 * 0.01 - PAD * PAD)
    k = (1 - 2 * 0.01 ** 2 + delta ** 2) / (2 * PAD * PAD)
    text = views.write_table([("common", "tt", figures)], tmp_path / "assemblies.md", "from a test run")
    assert text.startswith("Generated by scripts/views.py (make views) from the views in ")
    assert table_row(text, "common", "tt") == pytest.approx([-3.0, -3.0, -40.0, -40.0, -3.0, 3.01, k], abs=0.006)
    assert k == pytest.approx(1.248, abs=0.001)


def test_table_of_the_ramp_keeps_each_port_apart(tmp_path):
    print("table of a ramp with S11 = 0.25, S22 = -0.2 and S12 = 0.01")
    sp_folder, noise_folder = fake_views(tmp_path / "run", CASES / "ramp_gain.s2p", density_for([1, 2, 3, 2, 1]))
    origins = dict.fromkeys(("sp", "noise"), "read from a test run")
    figures = views.write_views("common", "tt", sp_folder, noise_folder, origins, tmp_path)
    text = views.write_table([("common", "tt", figures)], tmp_path / "assemblies.md", "from a test run")
    row = table_row(text, "common", "tt")
    assert row[:6] == pytest.approx([15.0, 18.0, 20 * np.log10(0.25), 20 * np.log10(0.2), -40.0, 3.0], abs=0.006)
    assert row[6] > 1


@pytest.mark.parametrize("rising", [True, False])
def test_table_takes_the_worst_in_each_band_in_either_order(tmp_path, rising):
    print(f"table of {'rising' if rising else 'falling'} ramps with larger values just outside each band")
    frequency = np.arange(10, 801) * 50e6
    order = (lambda pair: pair) if rising else (lambda pair: pair[::-1])
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0] = banded(frequency, sparams.GAIN_BAND, order([12, 20]), 30)
    s[:, 0, 0] = banded(frequency, sparams.MATCH_BAND, order([-20, -10]), -3)
    s[:, 1, 1] = -banded(frequency, sparams.GAIN_BAND, order([-18, -8]), -2)
    s[:, 0, 1] = banded(frequency, sparams.GAIN_BAND, order([-40, -30]), -20)
    touchstone = write_touchstone(tmp_path / "ramps.s2p", frequency, s)
    figure = np.interp(np.linspace(6, 16, 41), [7, 15], order([2, 4]))
    figure[(np.linspace(6, 16, 41) < 7) | (np.linspace(6, 16, 41) > 15)] = 8
    sp_folder, noise_folder = fake_views(tmp_path / "run", touchstone, density_for(figure), "wafer")

    origins = dict.fromkeys(("sp", "noise"), "run by a test")
    figures = views.write_views("wafer", "slow_hot", sp_folder, noise_folder, origins, tmp_path)
    text = views.write_table([("wafer", "slow_hot", figures)], tmp_path / "assemblies.md", "from a test run")
    assert table_row(text, "wafer", "slow_hot")[:6] == pytest.approx([12, 20, -10, -8, -30, 4], abs=0.006)


def test_table_lists_every_row_in_order(tmp_path):
    low = {"s21_min_db": 1, "s21_max_db": 2, "s11_max_db": -3, "s22_max_db": -4, "s12_max_db": -5, "nf_max_db": 6,
           "k_min": 7}
    high = {name: value * 10 for name, value in low.items()}
    text = views.write_table([("common", "tt", low), ("bumps", "fast_cold", high)], tmp_path / "assemblies.md", "a test")
    assert table_row(text, "common", "tt") == [1, 2, -3, -4, -5, 6, 7]
    assert table_row(text, "bumps", "fast_cold") == [10, 20, -30, -40, -50, 60, 70]
    assert text.index("| common | tt |") < text.index("| bumps | fast_cold |")


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_table_without_rows_or_with_a_figure_it_cannot_take_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no views"):
        views.write_table([], tmp_path / "assemblies.md", "a test")
    assert not (tmp_path / "assemblies.md").exists()

    # A unilateral two-port has neither an S12 in dB nor a Rollett factor
    frequency = np.arange(10, 801) * 50e6
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 1, 0], s[:, 0, 0], s[:, 1, 1] = 5, 0.2, 0.2
    touchstone = write_touchstone(tmp_path / "unilateral.s2p", frequency, s)
    sp_folder, noise_folder = fake_views(tmp_path / "run", touchstone, density_for(np.full(11, 3.0)))
    with pytest.raises(MeasurementError, match="common at tt: s12_max_db, k_min not finite"):
        views.write_views("common", "tt", sp_folder, noise_folder, dict.fromkeys(("sp", "noise"), "a test"), tmp_path)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_empty_noise_run_gives_no_view(tmp_path):
    sp_folder, noise_folder = fake_views(tmp_path / "run", CASES / "pad_3db.s2p", density_for(np.full(11, 3.0)))
    (noise_folder / "noise.txt").write_text("")
    with pytest.raises(MeasurementError):
        views.write_views("common", "tt", sp_folder, noise_folder, dict.fromkeys(("sp", "noise"), "a test"), tmp_path)
    assert not (tmp_path / "alblna_common_tt_nf.csv").exists()


# Script
def run_views(run, folder):
    command = [sys.executable, str(ROOT / "scripts/views.py"), "--run", str(run), "--views", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_views_of_a_missing_run_fail_before_any_simulation(tmp_path):
    result = run_views(tmp_path / "absent", tmp_path / "views")
    assert result.returncode != 0 and "absent is missing" in result.stderr
    assert "running" not in result.stdout
    assert not (tmp_path / "views").exists()


def test_views_of_a_schematic_run_fail_before_any_simulation(tmp_path):
    fake_run(tmp_path / "run", "sp", "tt_testmode_0", cells="* core, schematic\n")
    result = run_views(tmp_path / "run", tmp_path / "views")
    assert result.returncode != 0 and "does not hold the extracted core" in result.stderr
    assert "running" not in result.stdout
    assert not (tmp_path / "views").exists()
