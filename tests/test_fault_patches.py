"""Every planted fault applies to today's source as it stands, with no fuzz."""

import subprocess
import tomllib

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIG = ROOT / "signoff" / "utmost-fin.toml"


def apply_check(patch):
    return subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_applies_exactly(patch):
    done = apply_check(patch)
    assert done.returncode == 0, done.stderr
    assert patch.read_text().startswith("Deliberate test bug")


def test_every_patch_is_a_signoff_fault_and_every_fault_has_its_patch():
    faults = tomllib.loads(CONFIG.read_text())["fault"]
    named = {ROOT / fault["patch"] for fault in faults}
    assert named == set(PATCHES)


def test_a_patch_of_lines_that_are_gone_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("Deliberate test bug: a context line that the source no longer has.\n\n"
                     "--- a/src/utmost_fin/kit.py\n+++ b/src/utmost_fin/kit.py\n"
                     "@@ -1,3 +1,3 @@\n-no such line\n+another line\n context that is not there\n")
    assert apply_check(patch).returncode != 0
