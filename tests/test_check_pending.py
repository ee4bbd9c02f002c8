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
