from pathlib import Path

import pytest

from utmost_fin.cli import _parser, main

CASES = Path(__file__).parent / "cases"
CELL = "DFFHQNx1_ASAP7_75t_R"
COMMANDS = {
    "tables": ["tables", "--type", "nmos"],
    "equiv": ["equiv", str(CASES / "neck_right.json")],
    "cell": ["cell", CELL, "--netlists-only"],
    "library": ["library"],
    "leakcheck": ["leakcheck", "--library", "missing.lib"],
    "spot": ["spot", CELL, "--against", "missing.lib"],
}


def refused(tmp_path, capsys, argv):
    """Run argv into tmp_path/a/b/out; the exit code and the error text."""
    code = main(argv + ["--out", str(tmp_path / "a" / "b" / "out")])
    assert list(tmp_path.rglob("*")) == []
    return code, capsys.readouterr().err


# names that become paths

def test_contour_name_leaving_out_fails_first(tmp_path, capsys):
    contour = CASES / "bad" / "name_leaves_out.json"
    code, error = refused(tmp_path, capsys, ["equiv", str(contour)])

    assert code == 1
    assert error.startswith(f"utmost-fin: {contour}: name: ")
    assert "'../../etc/x'" in error


@pytest.mark.parametrize("command", ["cell", "spot"])
def test_unknown_cell(tmp_path, capsys, command):
    argv = [command, "../../INVx1_ASAP7_75t_R"] + COMMANDS[command][2:]
    code, error = refused(tmp_path, capsys, argv)

    assert code == 1
    assert "cell '../../INVx1_ASAP7_75t_R' is not characterised yet" in error


@pytest.mark.parametrize("name", ["../x", "tag_\u00e9"])
def test_bad_tag(tmp_path, capsys, name):
    code, error = refused(tmp_path, capsys, COMMANDS["cell"] + ["--name", name])

    assert code == 1
    assert f"--name '{name}': " in error


# corner and flavour

@pytest.mark.parametrize("option, value, problem", [
    ("--corner", "XX", "unknown corner 'XX'"),
    ("--flavour", "nokit", "unknown flavour 'nokit'"),
])
def test_netlists_only_checks_corner_and_flavour(tmp_path, capsys, option, value, problem):
    code, error = refused(tmp_path, capsys, COMMANDS["cell"] + [option, value])

    assert code == 1
    assert error.startswith(f"utmost-fin: {problem}")


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_every_command_checks_its_corner(tmp_path, capsys, command):
    code, error = refused(tmp_path, capsys, COMMANDS[command] + ["--corner", "nokit"])

    assert code == 1
    assert error.startswith("utmost-fin: unknown corner 'nokit'")


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_every_command_checks_its_flavour(tmp_path, capsys, command):
    code, error = refused(tmp_path, capsys, COMMANDS[command] + ["--flavour", "nokit"])

    assert code == 1
    assert error.startswith("utmost-fin: unknown flavour 'nokit' (kit asap7 has rvt, lvt, slvt")


@pytest.mark.parametrize("name, key", [("L", "lvt"), ("SL", "slvt"), ("slvt", "slvt"), ("R", "rvt")])
def test_flavour_names_of_the_kit(name, key):
    from utmost_fin.cli import _check
    args = _parser().parse_args(COMMANDS["tables"] + ["--flavour", name])
    _check(args)
    assert args.flavour == key


# worker count

@pytest.mark.parametrize("count", ["0", "-1", "x", "1.5"])
def test_jobs_must_be_a_positive_count(tmp_path, capsys, count):
    with pytest.raises(SystemExit) as caught:
        refused(tmp_path, capsys, COMMANDS["cell"] + ["--jobs", count])

    assert caught.value.code == 2
    assert f"argument --jobs: expected a positive count of workers, got '{count}'" in capsys.readouterr().err
    assert list(tmp_path.rglob("*")) == []


def test_one_job_is_accepted():
    for command, argv in COMMANDS.items():
        assert _parser().parse_args(argv + ["--jobs", "1"]).jobs == 1, command


@pytest.mark.parametrize("command", ["cell", "spot"])
def test_cell_of_another_flavour(tmp_path, capsys, command):
    argv = [command, "DFFHQNx1_ASAP7_75t_L"] + COMMANDS[command][2:]
    code, error = refused(tmp_path, capsys, argv)

    assert code == 1
    assert "cell 'DFFHQNx1_ASAP7_75t_L' is not of flavour rvt; give --flavour lvt" in error


def test_flavour_by_its_cell_suffix():
    from utmost_fin.cli import _check
    args = _parser().parse_args(["cell", "DFFHQNx1_ASAP7_75t_SL", "--netlists-only", "--flavour", "SL"])
    _check(args)
    assert args.flavour == "slvt"
