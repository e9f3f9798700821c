import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_of_the_configuration_has_its_patch():
    assert {path.name for path in PATCHES} == {"bias_pulldown_removed.patch", "carry2_inputs_exchanged.patch", "dlat_tail_cut.patch"}


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_that_it_is_a_deliberate_test_bug(path):
    assert path.read_text().startswith("Deliberate test bug")


# a patch that needs an offset or fuzz may land where it was not meant to, and one that no longer
# applies breaks the fault's build, which signoff counts as no catch
@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_project_exactly(path):
    found = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert found.returncode == 0, found.stdout + found.stderr
    assert "offset" not in found.stdout and "fuzz" not in found.stdout, found.stdout
