"""Antenna bench: report reading and verdict"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import antenna_bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "antenna"
FAILED_LOG = "| ERROR | Violated rules are : {'Ant.b_TopMetal1', 'Ant.b_Metal4'}\n"
PASSED_LOG = "| INFO | --- KLayout DRC Check Passed: No DRC violations detected in the layout. ---\n"


def test_a_known_report_gives_its_items_by_rule():
    counts = antenna_bench.count_items(CASES / "three_items.lyrdb")
    assert counts == {"Ant.b_Metal4": 2, "Ant.b_TopMetal1": 1}


def test_an_item_counts_with_its_multiplicity():
    assert antenna_bench.count_items(CASES / "repeated.lyrdb") == {"Ant.b_Metal5": 4}


def test_a_clean_report_gives_none():
    assert antenna_bench.count_items(CASES / "clean.lyrdb") == {}


@pytest.mark.parametrize("name", ["garbled.lyrdb", "no_items.lyrdb", "absent.lyrdb"])
def test_a_garbled_cut_or_missing_report_fails(name):
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.count_items(CASES / name)


def test_the_verdict_must_agree_with_the_report():
    counts = antenna_bench.count_items(CASES / "three_items.lyrdb")
    assert antenna_bench.judge(1, FAILED_LOG, counts) == 3
    assert antenna_bench.judge(0, PASSED_LOG, {}) == 0

    # A deck that passes with items, fails with none, names other rules or crashes is not believed.
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.judge(0, PASSED_LOG, counts)
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.judge(1, FAILED_LOG, {})
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.judge(1, "| ERROR | Violated rules are : {'Ant.b_Metal5'}\n", counts)
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.judge(0, "", {})
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.judge(2, FAILED_LOG, counts)


def test_cells_must_be_given_with_their_gds():
    assert antenna_bench.cells(["core=build/layout/core.gds"])[0][0] == "core"
    for arguments in ([], ["core"], ["=build/layout/core.gds"]):
        with pytest.raises(antenna_bench.AntennaError):
            antenna_bench.cells(arguments)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.check_cell("core", tmp_path / "absent.gds", tmp_path / "run")


def test_a_cell_must_be_in_the_extracted_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt core rfin in1 vdd vss\n.ends core\n")
    antenna_bench.confirm_extracted(["core"], netlist)
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.confirm_extracted(["core", "attenuator"], netlist)
    with pytest.raises(antenna_bench.AntennaError):
        antenna_bench.confirm_extracted(["core"], tmp_path / "absent.spice")
