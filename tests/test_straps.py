"""Strap values of the off-core parts against the drawn core"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build/layout/straps.txt"
VALUES = ROOT / "circuits/offcore_values.spice"
PARAMETER = {"emit1": "emit1", "emit2": "emit2", "rfin_line": "rfin", "rfout_line": "rfout"}


def drawn_straps(path):
    """Straps as layout/core.py reports them: name to (length, width, thickness, sheet)."""
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout first")
    straps = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 6:
            pytest.fail(f"{path}: unparsed line {line!r}")
        name, length, width, _, thick, sheet = fields
        straps[name] = tuple(float(value) for value in (length, width, thick, sheet))
    return straps


def placed_straps(path):
    """Strap parameters of the off-core values: strap name to (length, width, thickness, sheet)."""
    values = {name: float(value) for name, value in re.findall(r"(strap_\w+)=([\d.]+)u?", path.read_text())}
    straps = {}
    for name in PARAMETER.values():
        try:
            straps[name] = (values[f"strap_{name}_length"], values[f"strap_{name}_width"],
                            values["strap_thick"], values["strap_sheet"])
        except KeyError as missing:
            pytest.fail(f"{path}: no parameter {missing}")
    return straps


def test_every_drawn_strap_is_in_the_values_with_its_size():
    print("comparing build/layout/straps.txt with circuits/offcore_values.spice")
    drawn = drawn_straps(REPORT)
    placed = placed_straps(VALUES)
    assert set(drawn) == set(PARAMETER)
    for name, parameter in PARAMETER.items():
        assert placed[parameter] == pytest.approx(drawn[name], abs=0.006), f"strap_{parameter} differs from the drawn {name}"


def test_a_garbled_report_fails(tmp_path):
    report = tmp_path / "straps.txt"
    report.write_text("emit1 12.0 6.0 TopMetal2\n")
    with pytest.raises(pytest.fail.Exception):
        drawn_straps(report)
    with pytest.raises(pytest.fail.Exception):
        drawn_straps(tmp_path / "absent.txt")


def test_a_missing_strap_parameter_fails(tmp_path):
    values = tmp_path / "offcore_values.spice"
    values.write_text(".param strap_emit1_length=6u strap_emit1_width=6u strap_thick=3u strap_sheet=0.011\n")
    with pytest.raises(pytest.fail.Exception):
        placed_straps(values)
