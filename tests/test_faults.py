"""The planted test bugs against the sources they patch"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_patches_are_found():
    assert PATCHES, "no fault patch under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_current_sources(patch):
    """A patch that no longer applies would leave its fault unplanted."""
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch.name} does not say that it is a test bug"
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply:\n{result.stdout}{result.stderr}"
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
