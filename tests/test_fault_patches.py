import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_each_fault_applies_to_the_sources_as_they_are(patch):
    # a source edited after its fault was made leaves a patch that no longer applies
    assert patch.read_text().startswith("deliberate test bug")
    done = subprocess.run([shutil.which("patch"), "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
