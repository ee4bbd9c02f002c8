"""scripts/release.sh up to its configuration check, in its dry run.

Every case runs with DRY_RUN=1, so that a broken check ends at the dry-run stop instead of
starting a release build. The argument check comes before that stop.
"""

import os
import subprocess

import pytest

from conftest import ROOT


def release_sh(tmp_path, *arguments):
    environment = dict(os.environ, OUT=str(tmp_path / "out"), COMMIT="0", JOBS="1", DRY_RUN="1")
    environment.pop("FORCE", None)
    return subprocess.run(["bash", str(ROOT / "scripts" / "release.sh"), *arguments], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def upper(tmp_path_factory):
    folder = tmp_path_factory.mktemp("release")
    run = release_sh(folder, "TT", "rvt")
    assert run.returncode == 0, run.stderr
    assert run.stdout == (f"release.sh: dry run of TT rvt: signoff/release_rvt.toml judges TT FF SS, "
                          f"folder {folder}/out, summary {folder}/out/summary.md\n")
    return folder, run


@pytest.mark.parametrize("arguments", [("tt", "rvt"), ("tt", "RVT"), ("Tt", "R"), ()])
def test_any_spelling_reaches_the_same_configuration_check(upper, arguments):
    folder, expected = upper
    run = release_sh(folder, *arguments)
    assert (run.returncode, run.stdout, run.stderr) == (0, expected.stdout, "")
    assert not (folder / "out").exists()


def test_a_corner_configuration_is_found_from_the_lower_case_name(tmp_path):
    run = release_sh(tmp_path, "TT", "slvt")
    assert run.returncode == 0, run.stderr
    assert "signoff/release_tt_slvt.toml judges TT," in run.stdout


@pytest.mark.parametrize("arguments,message", [
    (("nokit", "rvt"), "utmost-fin: corner 'nokit' is none of the kit's (tt, ff, ss)"),
    (("tt", "nokit"), "utmost-fin: flavour 'nokit' is none of the kit's (rvt, lvt, slvt)"),
    (("", "rvt"), "utmost-fin: corner '' is none of the kit's"),
    (("tt", ""), "utmost-fin: flavour '' is none of the kit's"),
    (("ss", "slvt"), "release.sh: no signoff configuration for SS slvt"),
])
def test_a_bad_argument_stops_before_anything_is_built(tmp_path, arguments, message):
    run = release_sh(tmp_path, *arguments)
    assert run.returncode == 1
    assert run.stderr.startswith(message), run.stderr
    assert run.stdout == ""
    assert not (tmp_path / "out").exists()
