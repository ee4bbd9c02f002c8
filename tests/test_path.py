import functools
import re
from pathlib import Path

import pytest

from utmost_fin import paths
from utmost_fin.cell.characterise import characterise, parse_distortion
from utmost_fin.paths import (LAUNCH, PathError, compare_path, parse_checks, parse_figures,
                              sta_arrivals, sta_limits, table)

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
LIBRARY = BUILD / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"
SLICED = BUILD / "netlists" / "TT" / "rvt" / f"{LAUNCH}.sliced.sp"


@functools.cache
def library():
    """Our Liberty with the launch cell, characterised again when build/ lacks it."""
    if not (SLICED.is_file() and LIBRARY.is_file() and f"cell ({LAUNCH})" in LIBRARY.read_text()):
        characterise("DFFHQNx1_ASAP7_75t_R",
                     [parse_distortion("MN7=bulge_end.json", cases=ROOT / "tests" / "cases")],
                     out=str(BUILD), jobs_count=2)
    return LIBRARY


def test_timed_path_within_10_percent():
    comparison = compare_path(library(), out=str(BUILD))
    print(table(comparison))
    assert comparison["pass"], table(comparison)


def test_max_capacitance_limit():
    over = sta_limits(library(), load_ff=11.6, data_slew_ps=20)["max capacitance"]
    under = sta_limits(library(), load_ff=11.4, data_slew_ps=20)["max capacitance"]
    assert over["capture/QN"]["limit"] == 11.52
    assert over["capture/QN"]["violated"]
    assert not any(row["violated"] for row in under.values())


def test_max_transition_limit():
    over = sta_limits(library(), load_ff=0.0, data_slew_ps=81)["max slew"]
    under = sta_limits(library(), load_ff=0.0, data_slew_ps=79)["max slew"]
    assert over["launch/D"]["limit"] == 80
    assert over["launch/D"]["violated"]
    assert not any(row["violated"] for row in under.values())


def test_missing_liberty_names_file(tmp_path):
    with pytest.raises(PathError, match="nowhere.lib"):
        sta_arrivals(tmp_path / "nowhere.lib")


@pytest.mark.parametrize("lines", [
    ["arrival_rise_ps = 62.4", "arrival_fall_ps = 6l.7"],
    ["arrival_rise_ps = 62.4"],
    ["arrival_rise_ps = 62.4", "arrival_fall_ps = 61.7", "Startpoint: launch"],
])
def test_garbled_figures_raise(lines):
    with pytest.raises(PathError, match="two_flop.tcl"):
        parse_figures(lines, "two_flop.tcl", ["arrival_rise_ps", "arrival_fall_ps"])


def test_garbled_check_report_raises():
    lines = ["max capacitance", "", "Pin   Limit   Cap   Slack", "-----",
             "capture/QN   11.52   11.60   -0.08 (VIOLATD)"]
    with pytest.raises(PathError, match="unparsed line"):
        parse_checks(lines, "limits.tcl")


def test_setup_check_fails_at_a_short_period():
    """With setup and hold written, the register-to-register path fails at 60 ps and meets 1 ns."""
    short = paths.sta_slacks(library(), period_ps=60)
    relaxed = paths.sta_slacks(library(), period_ps=1000)
    assert short["setup_slack_ps"] < 0
    assert relaxed["setup_slack_ps"] > 0
    assert relaxed["hold_slack_ps"] > 0
    assert short["hold_slack_ps"] == pytest.approx(relaxed["hold_slack_ps"], abs=0.01)


def test_missing_setup_check_raises(tmp_path):
    """A library without setup gives OpenSTA no check, which must fail, not pass."""
    text = library().read_text()
    stripped = re.sub(r"\n\s*timing \(\) \{\n\s*related_pin : \"CLK\";\n\s*timing_type : (setup|hold)_rising;"
                      r".*?\n      \}", "", text, flags=re.S)
    assert "setup_rising" not in stripped
    path = tmp_path / "no_setup.lib"
    path.write_text(stripped)
    with pytest.raises(paths.PathError, match="no setup check"):
        paths.sta_slacks(path, period_ps=1000)
