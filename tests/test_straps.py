"""Strap values in the levels against the drawn core"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build/layout/straps.txt"
LEVEL = ROOT / "circuits/alblna_analog.spice"
INSTANCE = {"emit1": "Xstrap_emit1", "emit2": "Xstrap_emit2", "rfin_line": "Xstrap_rfin", "rfout_line": "Xstrap_rfout"}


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


def level_straps(path):
    """Strap instances in the level: instance name to (length, width, thickness, sheet)."""
    straps = {}
    for match in re.finditer(r"(?m)^(Xstrap_\w+) \S+ \S+ strap (.*)$", path.read_text()):
        values = dict(re.findall(r"(\w+)=([\d.]+)u?", match.group(2)))
        straps[match.group(1)] = tuple(float(values[key]) for key in ("length", "width", "thick", "sheet"))
    return straps


def test_every_drawn_strap_is_in_the_level_with_its_size():
    print("comparing build/layout/straps.txt with circuits/alblna_analog.spice")
    drawn = drawn_straps(REPORT)
    placed = level_straps(LEVEL)
    assert set(drawn) == set(INSTANCE)
    for name, instance in INSTANCE.items():
        assert instance in placed, f"{instance} is not in the level"
        assert placed[instance] == pytest.approx(drawn[name], abs=0.006), f"{instance} differs from the drawn {name}"


def test_a_garbled_report_fails(tmp_path):
    report = tmp_path / "straps.txt"
    report.write_text("emit1 12.0 6.0 TopMetal2\n")
    with pytest.raises(pytest.fail.Exception):
        drawn_straps(report)
    with pytest.raises(pytest.fail.Exception):
        drawn_straps(tmp_path / "absent.txt")
