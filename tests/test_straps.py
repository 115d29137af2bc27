"""Strap report and off-core strap values against the drawn core"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/core.gds"
REPORT = ROOT / "build/layout/straps.txt"
VALUES = ROOT / "circuits/offcore_values.spice"
LEVEL = ROOT / "circuits/alblna_analog.spice"
READER = Path(__file__).with_name("strap_bars.py")
EXTRACT_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
TOLERANCE = 0.006

# every bar that the core must report: its parameter in the values, the port it belongs to,
# and the core edge it must reach
EXPECTED = {
    "rfin_line": ("rfin", "in1", "left"),
    "rfout_line": ("rfout", "rfout", "right"),
    "emit1_lead": ("emit1", "emit1", "top"),
    "emit1_strip": ("emit1_strip", "emit1", None),
    "emit2_lead": ("emit2", "emit2", "top"),
    "emit2_strip": ("emit2_strip", "emit2", None),
    "vdd1": ("vdd1", "vdd1", "top"),
    "vdd2": ("vdd2", "vdd2", "top"),
    "vss1": ("vss1", "vss1", "top"),
    "vss2": ("vss2", "vss2", "top"),
}
METAL_PARAMETER = {"TopMetal2": "tm2", "TopMetal1": "tm1", "Metal4": "m4"}
EXTRACT_LAYER = {"Metal4": "metal4", "TopMetal1": "metal6", "TopMetal2": "metal7"}


def read_report(path):
    """The strap report: name to metal, length, width, direction, thickness, sheet and box."""
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout first")
    straps = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 11 or fields[4] not in ("x", "y"):
            pytest.fail(f"{path}: unparsed line {line!r}")
        try:
            numbers = [float(value) for value in fields[2:4] + fields[5:]]
        except ValueError:
            pytest.fail(f"{path}: unparsed line {line!r}")
        name, metal, direction = fields[0], fields[1], fields[4]
        straps[name] = {"metal": metal, "length": numbers[0], "width": numbers[1], "direction": direction,
                        "thick": numbers[2], "sheet": numbers[3], "box": numbers[4:]}
    if not straps:
        pytest.fail(f"{path} lists no strap")
    return straps


def drawn(straps, nets=None):
    """Measure each reported bar in the GDS with the klayout module of $PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the GDS can't be read")
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make layout first")
    nets = nets or {name: expected[1] for name, expected in EXPECTED.items()}
    bars = {name: {"metal": strap["metal"], "box": strap["box"], "direction": strap["direction"],
                   "net": nets.get(name)} for name, strap in straps.items()}
    result = subprocess.run([python, str(READER), str(GDS)], input=json.dumps(bars), capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        pytest.fail(f"{READER.name} failed:\n{result.stderr}")
    return json.loads(result.stdout)


@pytest.fixture(scope="module")
def report():
    print("reading build/layout/straps.txt")
    return read_report(REPORT)


@pytest.fixture(scope="module")
def measured(report):
    print("measuring the reported bars in build/layout/core.gds")
    return drawn(report)


def test_the_report_names_every_bar_of_the_rf_path(report):
    assert set(report) == set(EXPECTED)


def test_each_bar_is_drawn_as_reported(report, measured):
    for name, strap in report.items():
        found = measured["bars"][name]
        x1, y1, x2, y2 = strap["box"]
        along = (x1, x2) if strap["direction"] == "x" else (y1, y2)
        across = (y1, y2) if strap["direction"] == "x" else (x1, x2)
        print(f"  {name}: {strap['length']:.2f} x {strap['width']:.2f} um on {strap['metal']}")
        assert found["covered"], f"{name}: the reported box is not all {strap['metal']}"
        assert along[1] - along[0] == pytest.approx(strap["length"], abs=TOLERANCE), name
        assert across[1] - across[0] == pytest.approx(strap["width"], abs=TOLERANCE), name
        assert found["across"] == pytest.approx(list(across), abs=TOLERANCE), f"{name}: drawn width differs"
        assert found["on_net"], f"{name}: the bar is not on {EXPECTED[name][1]}"

        # A lead starts at the middle of its strip, so only its far end is an end of the metal.
        if name.endswith("_lead"):
            strip = report[name.replace("_lead", "_strip")]["box"]
            assert along[0] == pytest.approx((strip[1] + strip[3]) / 2, abs=TOLERANCE), f"{name}: not from its strip"
            assert found["run"][1] == pytest.approx(along[1], abs=TOLERANCE), f"{name}: the metal runs on"
        else:
            assert found["run"] == pytest.approx(list(along), abs=TOLERANCE), f"{name}: the metal runs on past the bar"


def test_each_edge_bar_reaches_the_core_edge(report, measured):
    left, bottom, right, top = measured["edge"]
    reach = {"left": lambda box: box[0] == pytest.approx(left, abs=TOLERANCE),
             "right": lambda box: box[2] == pytest.approx(right, abs=TOLERANCE),
             "top": lambda box: box[3] == pytest.approx(top, abs=TOLERANCE)}
    for name, (_, _, side) in EXPECTED.items():
        if side:
            assert reach[side](report[name]["box"]), f"{name} does not reach the core's {side} edge"


def test_the_sheet_resistance_is_the_kit_s():
    extract = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / EXTRACT_TECH
    if not extract.exists():
        pytest.fail(f"{extract} is missing")
    text = extract.read_text()
    report = read_report(REPORT)
    for strap in report.values():
        layer = EXTRACT_LAYER[strap["metal"]]

        # The first resist block of the extraction tech is its typical one, in milliohm.
        typical = re.search(rf"resist\s+\(all\w+\)/{layer}\s+(\d+)", text)
        assert typical, f"no resistance of {layer} in the kit"
        assert strap["sheet"] == pytest.approx(float(typical.group(1)) / 1000, rel=0.05), strap["metal"]


def value_problems(report, values_text, level_text):
    """Where the off-core values or the level differ from the drawn straps, one line each."""
    values = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)u?\b", values_text)}
    problems = []
    for name, strap in report.items():
        parameter = EXPECTED[name][0]
        metal = METAL_PARAMETER[strap["metal"]]
        for key, expected in ((f"strap_{parameter}_length", strap["length"]), (f"strap_{parameter}_width", strap["width"]),
                              (f"strap_{metal}_thick", strap["thick"]), (f"strap_{metal}_sheet", strap["sheet"])):
            if key not in values:
                problems.append(f"no parameter {key}")
            elif abs(values[key] - expected) > TOLERANCE:
                problems.append(f"{key} is {values[key]} where {name} is drawn {expected}")
        placed = [line for line in level_text.splitlines() if f"length={{strap_{parameter}_length" in line]
        if len(placed) != 1:
            problems.append(f"{name} is placed {len(placed)} times in the level")
        elif f"thick={{strap_{metal}_thick}} sheet={{strap_{metal}_sheet}}" not in placed[0]:
            problems.append(f"{name} is placed with another metal than {strap['metal']}")
    return problems


def test_the_values_hold_every_drawn_strap(report):
    print("comparing the report with circuits/offcore_values.spice and circuits/alblna_analog.spice")
    assert value_problems(report, VALUES.read_text(), LEVEL.read_text()) == []


def test_a_wrong_or_missing_value_is_caught(report):
    values, level = VALUES.read_text(), LEVEL.read_text()
    wrong = re.sub(r"strap_vdd1_length=[\d.]+u", "strap_vdd1_length=50u", values)
    assert any("strap_vdd1_length" in problem for problem in value_problems(report, wrong, level))
    missing = re.sub(r"strap_vss2_width=[\d.]+u", "", values)
    assert "no parameter strap_vss2_width" in value_problems(report, missing, level)
    swapped = level.replace("length={strap_vss1_length} width={strap_vss1_width} thick={strap_tm1_thick} sheet={strap_tm1_sheet}",
                            "length={strap_vss1_length} width={strap_vss1_width} thick={strap_tm2_thick} sheet={strap_tm2_sheet}")
    assert swapped != level
    assert any(problem.startswith("vss1 is placed with") for problem in value_problems(report, values, swapped))


def test_a_garbled_or_missing_report_fails(tmp_path):
    report = tmp_path / "straps.txt"
    report.write_text("emit1_lead TopMetal2 6.00 6.00 y 3.00 0.011\n")
    with pytest.raises(pytest.fail.Exception):
        read_report(report)
    report.write_text("emit1_lead TopMetal2 6.00 6.00 z 3.00 0.011 0 0 6 6\n")
    with pytest.raises(pytest.fail.Exception):
        read_report(report)
    report.write_text("# header only\n")
    with pytest.raises(pytest.fail.Exception):
        read_report(report)
    with pytest.raises(pytest.fail.Exception):
        read_report(tmp_path / "absent.txt")


def test_a_misdrawn_bar_is_caught(report):
    print("moving and widening one bar of a copy of the report")
    moved = {name: dict(strap) for name, strap in report.items()}
    x1, y1, x2, y2 = moved["vdd1"]["box"]
    moved["vdd1"]["box"] = [x1 + 3.0, y1, x2 + 3.0, y2]
    wide = moved["rfin_line"]["box"]
    moved["rfin_line"]["box"] = [wide[0], wide[1] - 1.0, wide[2], wide[3]]
    found = drawn(moved)["bars"]
    assert found["vdd1"]["run"] != pytest.approx([x1 + 3.0, x2 + 3.0], abs=TOLERANCE)
    assert not found["rfin_line"]["covered"]

    # A bar on another net than its port is caught too.
    swapped = {name: expected[1] for name, expected in EXPECTED.items()}
    swapped["vdd1"], swapped["vss1"] = "vdd2", "vdd1"
    found = drawn(report, swapped)["bars"]
    assert not found["vdd1"]["on_net"] and not found["vss1"]["on_net"]
