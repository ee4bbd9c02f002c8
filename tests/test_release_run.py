"""Bookkeeping of the release run by library: source stamp, summary and verdict."""

import json

import pytest

from utmost_fin import release


def tree(root):
    for name, text in {"src/utmost_fin/a.py": "x = 1\n", "scripts/release.sh": "echo\n",
                       "signoff/utmost-fin.limits.toml": "kind = 'models'\n",
                       "signoff/release_rvt.toml": "name = 'r'\n", "tests/cases/c.json": "{}\n"}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_the_stamp_follows_every_source_and_the_configuration(tmp_path):
    root = tree(tmp_path)
    first = release.stamp("TT", "rvt", "signoff/release_rvt.toml", root)
    assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) == first
    for name in ("src/utmost_fin/a.py", "signoff/release_rvt.toml", "tests/cases/c.json"):
        text = (root / name).read_text()
        (root / name).write_text(text + "#\n")
        assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) != first, name
        (root / name).write_text(text)
    assert release.stamp("TT", "rvt", "signoff/release_rvt.toml", root) == first


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(release.ReleaseError, match="release_rvt.toml: missing"):
        release.stamp("TT", "rvt", "signoff/release_rvt.toml", tree(tmp_path / "x").parent / "y")


@pytest.mark.parametrize("stamp,verdict,current", [("abc", "SIGNOFF PASS utmost-fin: 4 passed", True),
                                                   ("abd", "SIGNOFF PASS utmost-fin: 4 passed", False),
                                                   ("abc", "SIGNOFF OPEN utmost-fin", False),
                                                   ("abc", "SIGNOFF FAIL utmost-fin", False)])
def test_only_a_pass_of_the_same_sources_is_current(tmp_path, stamp, verdict, current):
    path = tmp_path / "TT_rvt.md"
    path.write_text(f"# Release\n\nSources: `{stamp}`\nVerdict: `{verdict}`\n")
    assert release.current(path, "abc") is current
    assert release.current(tmp_path / "none.md", "abc") is False


def test_a_garbled_summary_fails(tmp_path):
    path = tmp_path / "TT_rvt.md"
    path.write_text("# Release\n\nVerdict: `SIGNOFF PASS`\n")
    with pytest.raises(release.ReleaseError, match="not a release summary"):
        release.current(path, "abc")


def test_the_verdict_is_the_last_line_of_signoff(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text("PASS  arcs  1 of 1\nSIGNOFF PASS release_rvt: 4 passed\n\n")
    assert release.verdict_line(log) == "SIGNOFF PASS release_rvt: 4 passed"
    log.write_text("PASS  arcs  1 of 1\nTraceback (most recent call last):\n")
    with pytest.raises(release.ReleaseError, match="not a signoff verdict"):
        release.verdict_line(log)
    log.write_text("")
    with pytest.raises(release.ReleaseError, match="empty"):
        release.verdict_line(log)


def test_the_summary_names_the_runs_the_verdict_and_the_second_leakage_simulation(tmp_path):
    import json
    out = tmp_path / "TT_rvt"
    (out / "cells" / "TT").mkdir(parents=True)
    (out / "leakcheck" / "TT").mkdir(parents=True)
    for name, run in (("DHLx1_ASAP7_75t_R__all_neck7", "r1"), ("ICGx2_ASAP7_75t_R__all_neck7", "r2")):
        (out / "cells" / "TT" / f"{name}.json").write_text(json.dumps({"run_id": run, "command": f"cell {name}"}))
    (out / "leakcheck" / "TT" / "utmost_fin_SEQ_RVT_TT.json").write_text(json.dumps({
        "run_id": "r3", "rows": [{}] * 4, "misses": 0, "limit_pct": 2.0, "limit_pw": 0.5,
        "worst": {"error_pct": 0.28, "netlist": "X (sliced)", "when": "(CLK)"}}))
    log = out / "signoff.log"
    log.write_text("SIGNOFF PASS release_rvt: 4 passed\n")
    text = release.summary("TT", "rvt", out, "abc", log, "signoff/release_rvt.toml")
    assert "Sources: `abc`\nVerdict: `SIGNOFF PASS release_rvt: 4 passed`" in text
    assert "| DHLx1_ASAP7_75t_R__all_neck7 | r1 | `cell DHLx1_ASAP7_75t_R__all_neck7` |" in text
    assert "(run r3): 4 of 4 states within 2% or 0.5 pW, worst +0.280% (X (sliced), (CLK))" in text
    path = tmp_path / "TT_rvt.md"
    path.write_text(text)
    assert release.current(path, "abc")
    (out / "leakcheck" / "TT" / "utmost_fin_SEQ_RVT_TT.json").unlink()
    with pytest.raises(release.ReleaseError, match="release run ends with utmost-fin leakcheck"):
        release.summary("TT", "rvt", out, "abc", log, "signoff/release_rvt.toml")


def test_left_out_set_is_copied_with_its_writer(tmp_path):
    source = tmp_path / "leakage_groups.json"
    entry = {"median_pct": 32.7, "states": 6, "run": "r1"}
    source.write_text(json.dumps({"library": "utmost_fin_SEQ_LVT_TT", "corner": "TT",
                                  "left_out": {"DHLx1_ASAP7_75t_L": entry}}))
    target = release.left_out(source, tmp_path / "out" / "TT_lvt_leakage_groups.json")
    record = json.loads(target.read_text())
    assert record["written_by"].startswith("scripts/release.sh")
    assert record["left_out"] == {"DHLx1_ASAP7_75t_L": entry} and record["corner"] == "TT"


@pytest.mark.parametrize("text", [None, "{", '{"corner": "TT"}'])
def test_left_out_set_that_is_missing_or_garbled_fails(tmp_path, text):
    source = tmp_path / "leakage_groups.json"
    if text is not None:
        source.write_text(text)
    with pytest.raises(release.ReleaseError, match="not a set of left-out cells"):
        release.left_out(source, tmp_path / "target.json")
    assert not (tmp_path / "target.json").exists()


def test_the_rvt_configuration_judges_three_corners():
    assert release.config_corners(release.ROOT / "signoff" / "release_rvt.toml") == ["TT", "FF", "SS"]


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\n[[corner]]\nname = "xx"\n', "corner 'xx' is none of the kit's"),
    ('[[corner]]\nname = "ff"\n[[corner]]\nname = "ff"\n', "empty or repeated"),
    ('name = "r"\n', "no \\[\\[corner\\]\\] names"),
    ('[[corner]\nname = "tt"\n', "no \\[\\[corner\\]\\] names"),
])
def test_a_configuration_without_kit_corners_fails(tmp_path, text, message):
    path = tmp_path / "release_rvt.toml"
    path.write_text(text)
    with pytest.raises(release.ReleaseError, match=message):
        release.config_corners(path)
    with pytest.raises(release.ReleaseError, match="no \\[\\[corner\\]\\] names"):
        release.config_corners(tmp_path / "none.toml")
