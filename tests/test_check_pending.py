import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "check_pending.py"


def run(tmp_path, text):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_plain_rows_pass(tmp_path):
    result = run(tmp_path, "# rows\nproject:egl_histograms    not built yet\n"
                           "utmost-fin:liberty:DFFLQNx2_ASAP7_75t_R/tt/present  not built yet\n")
    assert result.returncode == 0, result.stderr


def test_each_gate_fails(tmp_path):
    for key in ("utmost-fin:reference", "project:kit_leakage", "project:unseen_points:nmos",
                "project:timed_path"):
        result = run(tmp_path, f"{key}    missed\n")
        assert result.returncode == 1, key
        assert "accuracy gate" in result.stderr


def test_gate_name_inside_another_word_passes(tmp_path):
    assert run(tmp_path, "project:references_doc   not written yet\n").returncode == 0


def test_garbled_row_fails(tmp_path):
    result = run(tmp_path, "project:no_reason\n")
    assert result.returncode == 1
    assert "key and a reason" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode == 1
    assert "missing" in result.stderr


ROWS = ("project:leakage_groups:DFFHQNx1_ASAP7_75t_R/tt   open: median 27.5% (run r1)\n"
        "project:leakage_groups:DHLx1_ASAP7_75t_R/tt      open: median 27.8% (run r1)\n")


def left_out(tmp_path, cells, text=None):
    import json
    path = tmp_path / "leakage_groups.json"
    entries = {cell: {"median_pct": 27.5, "states": 8, "run": "r1"} for cell in cells}
    path.write_text(text if text is not None else json.dumps({"corner": "TT", "left_out": entries}))
    return path


def run_left_out(tmp_path, text, path):
    (tmp_path / "pending").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "pending"), "--left-out", str(path)],
                          capture_output=True, text=True)


def test_leakage_rows_that_match_pass_and_name_the_cells(tmp_path):
    result = run_left_out(tmp_path, ROWS, left_out(tmp_path, ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]))
    assert result.returncode == 0, result.stderr
    assert "leakage groups left out: DFFHQNx1_ASAP7_75t_R (27.5%, run r1), DHLx1_ASAP7_75t_R" in result.stdout


def test_one_leakage_row_too_many_fails(tmp_path):
    result = run_left_out(tmp_path, ROWS, left_out(tmp_path, ["DFFHQNx1_ASAP7_75t_R"]))
    assert result.returncode == 1
    assert "DHLx1_ASAP7_75t_R/tt stands, but the build kept" in result.stderr


def test_one_leakage_row_too_few_fails(tmp_path):
    cells = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"]
    result = run_left_out(tmp_path, ROWS, left_out(tmp_path, cells))
    assert result.returncode == 1
    assert "no row project:leakage_groups:ICGx2_ASAP7_75t_R/tt" in result.stderr


def test_missing_or_garbled_left_out_set_fails(tmp_path):
    result = run_left_out(tmp_path, ROWS, tmp_path / "none.json")
    assert result.returncode == 1 and "none.json: missing" in result.stderr
    result = run_left_out(tmp_path, ROWS, left_out(tmp_path, [], text='{"corner": "TT"}'))
    assert result.returncode == 1 and "not a set of left-out cells" in result.stderr
