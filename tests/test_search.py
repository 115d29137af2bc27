"""Off-core search on cases with known answers"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import search as search_script  # noqa: E402
import search_bench  # noqa: E402
from measure import noise, search  # noqa: E402
from measure.search import SearchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
TARGETS = {"rd1_scale": ("out1", 10e-6), "rd2_scale": ("out2", 3.49e-6), "rf1_scale": ("out1", 1e-6)}


def corner_figures(s21=16.0, ripple=2.4, s11=-8.4, nf=4.0, k=(1.5, 1.3), delta=(0.8, 0.85)):
    figures = {"sp.s21_min_db@testmode=0": s21, "sp.ripple_db@testmode=0": ripple,
               "sp.s11_max_db@testmode=0": s11, "noise.nf_max_db": nf}
    for testmode in (0, 1):
        figures[f"sp.k_min@testmode={testmode}"] = k[testmode]
        figures[f"sp.delta_max@testmode={testmode}"] = delta[testmode]
    return figures


# Values and rows
def test_spice_numbers():
    assert search.spice_number("0.56n") == pytest.approx(0.56e-9)
    assert search.spice_number("3.49u") == pytest.approx(3.49e-6)
    assert search.spice_number("643e-12") == pytest.approx(643e-12)
    assert search.spice_number("1meg") == pytest.approx(1e6)
    assert search.spice_number("10m") == pytest.approx(10e-3)
    assert search.spice_number("2.82nH") == pytest.approx(2.82e-9)
    with pytest.raises(SearchError):
        search.spice_number("n0.56")


def test_start_is_the_values_file_with_unit_resistor_scales():
    values = search.committed_values(CASES / "search_values.spice")
    assert values == pytest.approx({"lb_henry": 0.56e-9, "le_henry": 111e-12, "ld1_henry": 2.82e-9,
                                    "lm_henry": 643e-12, "ld2_henry": 0.527e-9,
                                    "rd1_scale": 1, "rd2_scale": 1, "rf1_scale": 1})


def test_values_file_without_an_inductor_fails(tmp_path):
    path = tmp_path / "values.spice"
    path.write_text((CASES / "search_values.spice").read_text().replace("lm_henry", "lm_value"))
    with pytest.raises(SearchError, match="lm_henry"):
        search.committed_values(path)


def test_rows_come_from_the_limits():
    rows = {row["name"]: row for row in search.scored_rows()}
    assert sorted(rows) == ["nf", "ripple", "s11", "s21", "stability_delta", "stability_k"]
    assert (rows["s21"]["min"], rows["s11"]["max"], rows["nf"]["max"]) == (12, -7, 5)
    assert search.row_keys(rows["stability_k"]) == ["sp.k_min@testmode=0", "sp.k_min@testmode=1"]
    assert search.row_keys(rows["s21"]) == ["sp.s21_min_db@testmode=0"]
    assert search.row_keys(rows["nf"]) == ["noise.nf_max_db"]


def test_row_varying_another_parameter_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "s21"\nfigure = "sp.s21_min_db"\nmin = 12\n'
                    'at = {vdd = [1.1, 1.3]}\n')
    with pytest.raises(SearchError, match="vdd"):
        search.scored_rows(path)


# Score
def test_margin_is_relative_to_the_limit_with_its_sign():
    rows = {row["name"]: row for row in search.scored_rows()}
    assert search.margin(16.0, rows["s21"]) == pytest.approx(1 / 3)
    assert search.margin(-8.4, rows["s11"]) == pytest.approx(0.2)
    assert search.margin(-6.3, rows["s11"]) == pytest.approx(-0.1)
    assert search.margin(4.25, rows["nf"]) == pytest.approx(0.15)
    assert search.margin(0.9, rows["stability_k"]) == pytest.approx(-0.1)


@pytest.mark.parametrize("worst_first", [True, False])
def test_score_is_the_worst_margin_over_rows_and_corners(worst_first):
    rows = search.scored_rows()
    bad = corner_figures(nf=4.6)
    good = corner_figures()
    figures = {"tt": bad if worst_first else good, "slow_hot": good if worst_first else bad,
               "slow_cold": good, "fast_cold": good}
    margin, row, corner, value = search.score(figures, rows)
    assert margin == pytest.approx(0.08)
    assert (row, corner, value) == ("nf", "tt" if worst_first else "slow_hot", 4.6)


@pytest.mark.parametrize("testmode", [0, 1])
def test_score_takes_the_worse_test_mode(testmode):
    k = (1.5, 1.05) if testmode else (1.05, 1.5)
    figures = {corner: corner_figures(k=k) for corner in ("tt", "slow_hot", "slow_cold", "fast_cold")}
    margin, row, _, value = search.score(figures, search.scored_rows())
    assert margin == pytest.approx(0.05)
    assert (row, value) == ("stability_k", 1.05)
    table = search.margins(figures, search.scored_rows())
    assert len(table) == 6 * 4
    assert [item[3] for item in table if item[1] == "stability_delta"] == [0.85] * 4


def test_score_fails_on_a_missing_figure_or_corner():
    rows = search.scored_rows()
    figures = {corner: corner_figures() for corner in ("tt", "slow_hot", "slow_cold", "fast_cold")}
    del figures["slow_cold"]["sp.delta_max@testmode=1"]
    with pytest.raises(SearchError, match="delta_max@testmode=1"):
        search.score(figures, rows)
    del figures["slow_cold"]
    with pytest.raises(SearchError, match="slow_cold"):
        search.score(figures, rows)
    figures["slow_cold"] = corner_figures(nf=float("nan"))
    with pytest.raises(SearchError, match="not finite"):
        search.score(figures, rows)


# Batches and results
def test_batch_comes_back_as_written(tmp_path):
    start = search.committed_values(CASES / "search_values.spice")
    candidates = [start, *search.compass(start, 0.1, search.VARIABLES)]
    search.write_batch(tmp_path / "batch.csv", 3, candidates)
    batch, read = search.read_batch(tmp_path / "batch.csv")
    assert batch == "3" and len(read) == 1 + 2 * len(search.VARIABLES)
    for written, found in zip(candidates, read):
        assert found == pytest.approx(written, rel=1e-8)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("batch = 3", "batch 3"),
    lambda text: text.replace(",rf1_scale", ""),
    lambda text: text.replace("\n1,", "\n2,"),
    lambda text: text.replace("5.6e-10", "0.56n", 1),
    lambda text: text.replace("5.6e-10", "-5.6e-10", 1),
    lambda text: text.replace("5.6e-10", "nan", 1),
    lambda text: text + "9,1,1\n",
    lambda text: "\n".join(text.splitlines()[:3]) + "\n",
], ids=["batch line", "column", "order", "suffix", "negative", "nan", "short row", "no candidate"])
def test_garbled_batch_fails(tmp_path, change):
    start = search.committed_values(CASES / "search_values.spice")
    search.write_batch(tmp_path / "batch.csv", 3, [start, *search.compass(start, 0.1, ["lb_henry"])])
    path = tmp_path / "batch.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(SearchError):
        search.read_batch(path)
    with pytest.raises(SearchError):
        search.read_batch(tmp_path / "absent.csv")


def test_results_of_another_batch_or_corner_fail(tmp_path):
    path = tmp_path / "results.csv"
    search.write_results(path, 4, "tt", [corner_figures(), corner_figures(nf=4.6)])
    rows = search.read_results(path, 4, "tt")
    assert rows[1]["noise.nf_max_db"] == 4.6
    with pytest.raises(SearchError, match="batch 4 at tt"):
        search.read_results(path, 3, "tt")
    with pytest.raises(SearchError, match="batch 4 at tt"):
        search.read_results(path, 4, "slow_hot")


def test_compass_moves_one_variable_a_step_each_way():
    centre = {"a": 2.0, "b": 5.0}
    points = search.compass(centre, 0.25, ["a", "b"])
    assert points == [{"a": 2.5, "b": 5.0}, {"a": 1.6, "b": 5.0}, {"a": 2.0, "b": 6.25}, {"a": 2.0, "b": 4.0}]


def test_combined_point_takes_every_improving_direction():
    centre = {"a": 2.0, "b": 5.0, "c": 1.0}
    points = search.compass(centre, 0.25, ["a", "b", "c"])
    margins = [0.10, 0.30, 0.25, 0.05, 0.20, 0.18]
    assert search.combined(centre, points, margins, 0.2) == {"a": 1.6, "b": 6.25, "c": 1.0}
    assert search.combined(centre, points, margins[::-1], 0.2) == {"a": 2.0, "b": 4.0, "c": 1.25}
    assert search.combined(centre, points, margins, 0.26) is None


# Bench
def test_core_resistors_get_scaled_lengths():
    text, found = search_bench.scale_resistors((CASES / "search_core.spice").read_text(), TARGETS)
    assert found == {"rd1_scale": ["X142"], "rd2_scale": ["X115"], "rf1_scale": ["X80"]}
    lines = text.splitlines()
    assert ".param rd1_scale=1 rd2_scale=1 rf1_scale=1" in lines
    assert "X142 out1 vdd vss rppd l={1e-06*rd1_scale} w=10u b=0" in lines
    assert "X115 vdd out2 vss rppd l={8e-07*rd2_scale} w=3.49u b=0" in lines
    assert "X80 out1 xstage1_feedback vss rppd l={3.14e-06*rf1_scale} w=1u b=0" in lines
    assert "X0 net_123_203_85 net_121_193_57 vss rppd l=9.85u w=1u b=0" in lines
    assert "X143 out1 vdd vss cap_cmim w=10u l=10u" in lines
    assert "XRd1 vdd out vss rppd w=10u l=1u" in lines


def test_missing_core_resistor_fails():
    text = (CASES / "search_core.spice").read_text().replace("w=3.49u", "w=3.5u")
    with pytest.raises(SearchError, match="rd2_scale"):
        search_bench.scale_resistors(text, TARGETS)


def test_resistor_matching_two_targets_fails():
    targets = TARGETS | {"rf1_scale": ("out1", 10e-6)}
    with pytest.raises(SearchError, match="X142"):
        search_bench.scale_resistors((CASES / "search_core.spice").read_text(), targets)


def test_search_deck_runs_the_bench_analysis_for_each_candidate():
    start = search.committed_values(CASES / "search_values.spice")
    deck = search_bench.search_deck("sp", [start, start | {"lb_henry": 0.6e-9}])
    lines = deck.splitlines()
    assert lines[0] == "alblna S-parameters"
    assert ".include level.spice" in lines and f".include {ROOT / 'benches/leads.spice'}" in lines
    assert lines.count("sp lin 791 0.5e9 40e9") == 4 and lines.count("reset") == 4
    assert lines.count("destroy all") == 4
    assert "wrs2p candidate_1_testmode_1_alblna.s2p" in lines
    assert "alterparam lb_henry=6e-10" in lines and lines.count("alterparam testmode=1") == 2
    second = lines.index("* candidate_1_testmode_0")
    assert lines[second + 1:second + 10] == [f"alterparam {name}={value:.9g}" for name, value in
                                            (start | {"lb_henry": 0.6e-9, "testmode": 0}).items()]


def test_deck_without_control_fails():
    with pytest.raises(SearchError):
        search_bench.split_deck("title\nR1 a 0 1k\n.end\n", ROOT / "benches")


def test_figures_are_read_back_by_candidate_and_condition(tmp_path):
    frequency = np.linspace(6e9, 16e9, 41)
    unit = 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHMS
    for candidate, factor in ((0, 1.0), (1, 3.0)):
        for testmode in (0, 1):
            shutil.copy(CASES / "pad_3db.s2p", tmp_path / f"candidate_{candidate}_testmode_{testmode}_alblna.s2p")
        np.savetxt(tmp_path / f"candidate_{candidate}_noise.txt", np.column_stack([frequency, np.full(41, factor * unit)]))
    table = search_bench.figures(tmp_path, [{}, {}])
    assert table[0]["noise.nf_max_db"] == pytest.approx(10 * np.log10(2))
    assert table[1]["noise.nf_max_db"] == pytest.approx(10 * np.log10(4))
    assert table[1]["sp.s21_min_db@testmode=1"] == pytest.approx(-3.0, abs=1e-3)
    (tmp_path / "candidate_1_testmode_1_alblna.s2p").unlink()
    with pytest.raises(search.MeasurementError):
        search_bench.figures(tmp_path, [{}, {}])


def test_result_gives_parameter_lines_and_the_rows_at_start_and_end():
    start = search.committed_values(CASES / "search_values.spice")
    best = start | {"lb_henry": 0.6e-9, "rd1_scale": 1.25}
    rows = search.scored_rows()
    before = {corner: corner_figures(nf=4.6) for corner in ("tt", "slow_hot", "slow_cold", "fast_cold")}
    after = {corner: corner_figures(nf=4.3) for corner in ("tt", "slow_hot", "slow_cold", "fast_cold")}
    lines = search_script.result_lines(start, before, best, after, rows, search.VARIABLES)
    assert lines[:2] == ["start margin +0.0800 (row nf at tt, 4.6)", "end margin +0.1400 (row nf at tt, 4.3)"]
    assert "| nf | slow_hot | 4.6 | 4.3 | +0.0800 | +0.1400 |" in lines
    assert ".param lb_henry=0.6n" in lines and ".param lm_henry=0.643n" in lines
    assert any(line.startswith("Rd1: ") and line.endswith("(scale 1.2500)") for line in lines)


def test_rows_stated_everywhere_reach_a_crossing_corner():
    print("extending the rows to a crossing corner")
    rows = search.scored_rows() + [{"name": "power", "figure": "sp.s21_min_db", "min": 1, "max": None, "at": {},
                                    "corners": ["tt"], "everywhere": False}]
    every = ["tt", "slow_hot", "slow_cold", "fast_cold"]
    chosen = {row["name"]: row["corners"] for row in search.at_corners(rows, ["slow_cold", "fast_slow_hi"], every)}
    assert chosen["ripple"] == ["slow_cold", "fast_slow_hi"]
    assert "power" not in chosen
    chosen = {row["name"]: row["corners"] for row in search.at_corners(rows, ["tt"], every)}
    assert chosen["power"] == ["tt"] and chosen["s21"] == ["tt"]


def test_a_corner_that_no_row_reaches_fails():
    rows = [row | {"everywhere": False} for row in search.scored_rows()]
    with pytest.raises(SearchError, match="fast_slow_hi"):
        search.at_corners(rows, ["tt", "fast_slow_hi"], ["tt", "slow_hot", "slow_cold", "fast_cold"])
