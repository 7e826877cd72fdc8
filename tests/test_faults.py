import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_planted_fault_applies_to_the_tree(patch):
    # A fault whose hunk no longer matches the cell is never planted, so signoff can't judge it
    assert patch.read_text().startswith("Deliberate test bug")
    tool = shutil.which("patch")
    assert tool, "the patch tool is missing"
    done = subprocess.run([tool, "-p1", "--dry-run", "--silent", "--force", "-d", str(ROOT), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
