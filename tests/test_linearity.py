"""Model linearity script on a failed model bench"""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def linearity():
    spec = importlib.util.spec_from_file_location("linearity", ROOT / "scripts/linearity.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_failed_signoff_sim_stops_the_sweep(linearity, monkeypatch):
    print("a model bench that exits with 1 must stop make linearity")
    calls = []

    def failed(command, **options):
        calls.append(command)
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(linearity.subprocess, "run", failed)
    monkeypatch.setattr(linearity, "corner_table", lambda corner: pytest.fail("swept after a failed bench"))
    assert linearity.main() == 1
    assert calls and calls[0][:4] == ["signoff", "sim", "signoff/alblna.toml", "model"]


def test_a_missing_signoff_stops_the_sweep(linearity, monkeypatch):
    def missing(command, **options):
        raise FileNotFoundError(2, "No such file or directory", command[0])

    monkeypatch.setattr(linearity.subprocess, "run", missing)
    assert linearity.main() == 1
