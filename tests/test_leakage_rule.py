"""The kit leakage rule per cell: a cell over 25% at the median loses its leakage groups."""

import json

import pytest

from conftest import fake_measured
from utmost_fin import kit
from utmost_fin.cell import cell_report
from utmost_fin.cell.characterise import LEAKAGE_VERSION, MEASURE_VERSION
from utmost_fin.cell.liberty import (LEFT_OUT_FILE, LibertyError, version_line, cell_group,
                                     left_out_line, write_library)
from utmost_fin.report.kit_compare import (LEAKAGE_LIMIT_PCT, KitCompareError, cell_verdict,
                                           kit_leakage, worst_cell)

CELL = "DFFHQNx1_ASAP7_75t_R"
STATES = ("(CLK * D * !QN)", "(CLK * D * QN)", "(!CLK * !D * QN)")


def kit_file(tmp_path, values=(100.0, 200.0, 400.0), text=None):
    groups = "".join(f'    leakage_power () {{ value : {v}; when : "{w}"; related_pg_pin : VDD; }}\n'
                     for w, v in zip(STATES, values))
    path = tmp_path / "kit.lib"
    path.write_text(text if text is not None else f"library (k) {{\n  cell ({CELL}) {{\n{groups}  }}\n}}\n")
    return path


def ours_at(scale, values=(100.0, 200.0, 400.0)):
    return {w: v * scale for w, v in zip(STATES, values)}


# the limit

@pytest.mark.parametrize("scale,keeps", [(0.751, True), (0.749, False), (1.249, True), (1.251, False)])
def test_limit_on_each_side(tmp_path, scale, keeps):
    """24.9% keeps the groups and 25.1% loses them, below and above the kit."""
    verdict = cell_verdict(CELL, ours_at(scale), kit_file(tmp_path), "r1")
    assert verdict["median_pct"] == pytest.approx(abs(scale - 1) * 100)
    assert verdict["keeps"] is keeps
    assert verdict["states"] == 3 and verdict["run"] == "r1" and verdict["corner"] == "TT"


def test_median_is_taken_over_the_cell_states(tmp_path):
    ours = {STATES[0]: 60.0, STATES[1]: 180.0, STATES[2]: 500.0}     # -40%, -10%, +25%
    assert cell_verdict(CELL, ours, kit_file(tmp_path), "r1")["median_pct"] == pytest.approx(25.0)


@pytest.mark.parametrize("medians,worst", [({"A": 27.5, "B": 26.4}, "A"), ({"A": 26.4, "B": 27.5}, "B"),
                                           ({"B": 26.4, "A": 27.5}, "A")])
def test_worst_cell_in_both_orders(medians, worst):
    verdicts = {name: {"median_pct": m} for name, m in medians.items()}
    assert worst_cell(verdicts) == worst


def test_worst_cell_of_nothing_fails():
    with pytest.raises(KitCompareError):
        worst_cell({})


# bad input

def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(KitCompareError, match="nokit.lib: no such Liberty file"):
        cell_verdict(CELL, ours_at(0.8), tmp_path / "nokit.lib", "r1")


def test_garbled_kit_table_fails(tmp_path):
    path = kit_file(tmp_path, text=f'library (k) {{\n  cell ({CELL}) {{\n'
                                   f'    leakage_power () {{ when : "{STATES[0]}"; related_pg_pin : VDD; }}\n  }}\n}}\n')
    with pytest.raises(KitCompareError, match="lacks value"):
        cell_verdict(CELL, ours_at(0.8), path, "r1")


def test_kit_without_the_cell_fails(tmp_path):
    with pytest.raises(KitCompareError, match="no cell 'nokit_DFF'"):
        cell_verdict("nokit_DFF", ours_at(0.8), kit_file(tmp_path), "r1")


def test_zero_kit_value_fails(tmp_path):
    with pytest.raises(KitCompareError, match="not positive"):
        cell_verdict(CELL, ours_at(0.8), kit_file(tmp_path, values=(100.0, 0.0, 400.0)), "r1")


@pytest.mark.parametrize("change", ["drop", "extra", "nan", "text"])
def test_missing_or_garbled_state_fails(tmp_path, change):
    ours = ours_at(0.8)
    if change == "drop":
        del ours[STATES[1]]
    elif change == "extra":
        ours["(CLK * NOPIN)"] = 50.0
    elif change == "nan":
        ours[STATES[1]] = float("nan")
    else:
        ours[STATES[1]] = "160"
    with pytest.raises(KitCompareError, match=CELL):
        cell_verdict(CELL, ours, kit_file(tmp_path), "r1")


def test_the_kit_header_sets_a_zero_default():
    """Why our header must drop it: the kit's own header reads as zero leakage for a cell
    without groups."""
    text = kit.seq_liberty("TT").read_text()
    assert "default_cell_leakage_power : 0;" in text


# the written library

def test_cell_group_without_leakage_groups():
    measured = fake_measured(CELL, (5.0, 10.0), (0.72, 1.44))
    kept = cell_group(measured, 0.3, (5.0, 10.0), (0.72, 1.44), "delay_template_2x2")
    dropped = cell_group(measured, 0.3, (5.0, 10.0), (0.72, 1.44), "delay_template_2x2",
                         leakage_groups=False)
    assert kept.count("leakage_power () {") == 8 and "cell_leakage_power" in kept
    assert "leakage_power" not in dropped
    assert dropped.count("timing () {") == kept.count("timing () {") > 0
    assert dropped.count("capacitance :") == kept.count("capacitance :") > 0


def test_left_out_line_names_each_cell_and_why():
    verdicts = {"B": {"cell": "B", "median_pct": 27.8, "keeps": False},
                "A": {"cell": "A", "median_pct": 12.0, "keeps": True},
                "C": {"cell": "C", "median_pct": 25.1, "keeps": False}}
    line = left_out_line(verdicts)
    assert line.startswith("Leakage groups left out of B (27.8%), C (25.1%) and their variants")
    assert "median over 25%" in line and " A " not in line and "\n" not in line
    assert left_out_line({"A": verdicts["A"]}).startswith("Every cell keeps its leakage groups")


def record(out, leakage, name=CELL):
    """A cell record of the drawn cell alone, as characterise writes it."""
    measured = {**fake_measured(CELL, (5.0, 10.0, 20.0, 40.0, 80.0), (0.72, 1.44, 2.88, 5.76, 11.52),
                                check_value=12.0, pulse_value=30.0, constraint_slews=(5.0, 20.0, 80.0)),
                "name": name, "kind": "drawn", "measured_in_run": "r1", "leakage_pw": leakage,
                "leakage_version": LEAKAGE_VERSION, "leakage_measured_in_run": "r1"}
    folder = out / "cells" / "TT" / "rvt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps({
        "run_id": "r1", "command": "pytest", "name": name, "measure_version": MEASURE_VERSION,
        "corner": "TT", "flavour": "rvt", "cell": CELL,
        "results": {"drawn": measured}, "gate_pass": True}))


@pytest.mark.parametrize("scale,keeps", [(0.80, True), (0.70, False)])
def test_written_library_follows_the_rule(tmp_path, scale, keeps):
    theirs = kit_leakage(kit.seq_liberty("TT"), CELL)
    record(tmp_path, {when: value * scale for when, value in theirs.items()})
    path, line = write_library("TT", "rvt", str(tmp_path), "r2", reports=tmp_path / "none")
    text = path.read_text()
    header = text.split("*/", 1)[0]
    assert "default_cell_leakage_power" not in text
    assert f"   {line}\n" in header
    left = json.loads((path.parent / LEFT_OUT_FILE).read_text())
    assert left["corner"] == "TT" and left["limit_pct"] == LEAKAGE_LIMIT_PCT
    if keeps:
        assert text.count("leakage_power () {") == 8 and "cell_leakage_power" in text
        assert left["left_out"] == {} and set(left["kept"]) == {CELL}
        assert "Every cell keeps" in line
    else:
        assert "leakage_power () {" not in text and "cell_leakage_power" not in text
        assert set(left["left_out"]) == {CELL} and left["left_out"][CELL]["run"] == "r1"
        assert left["left_out"][CELL]["median_pct"] == pytest.approx(30.0)
        assert f"{CELL} (30.0%)" in line


def test_carried_cell_without_a_committed_report_fails(tmp_path):
    theirs = kit_leakage(kit.seq_liberty("TT"), CELL)
    record(tmp_path, {when: value * 0.7 for when, value in theirs.items()})
    carry = tmp_path / "release.lib"
    group = cell_group({**fake_measured("DHLx1_ASAP7_75t_R", (5.0,), (0.72,)), "name": "DHLx1_ASAP7_75t_R"},
                       0.3, (5.0,), (0.72,), "t")
    carry.write_text(f"/* {version_line()} */\nlibrary (x) {{\n{group}\n}}\n")
    with pytest.raises(cell_report.ReportError, match="no drawn leakage of DHLx1_ASAP7_75t_R"):
        write_library("TT", "rvt", str(tmp_path), "r2", carry=carry, reports=tmp_path / "none")


def test_carried_cell_with_groups_that_the_rule_drops_fails(tmp_path):
    """A committed library written before the rule must be built again, not carried."""
    theirs = kit_leakage(kit.seq_liberty("TT"), CELL)
    record(tmp_path, {when: value * 0.8 for when, value in theirs.items()})
    latch = "DHLx1_ASAP7_75t_R"
    leakage = {when: value * 0.7 for when, value in kit_leakage(kit.seq_liberty("TT"), latch).items()}
    measured = {**fake_measured(latch, (5.0,), (0.72,)), "name": latch, "leakage_pw": leakage}
    summary = {"name": latch, "variants": {"drawn": {"name": latch, "measured_in_run": "r0",
                                                "leakage_version": LEAKAGE_VERSION,
                                                     "leakage_pw": leakage}}}
    cell_report.write(summary, tmp_path / "reports" / "TT" / "leakage" / f"{latch}.json")
    carry = tmp_path / "release.lib"
    carry.write_text(f"/* {version_line()} */\nlibrary (x) {{\n"
                     + cell_group(measured, 0.3, (5.0,), (0.72,), "t") + "\n}\n")
    with pytest.raises(LibertyError, match="carried cell DHLx1_ASAP7_75t_R holds leakage groups"):
        write_library("TT", "rvt", str(tmp_path), "r2", carry=carry, reports=tmp_path / "reports")
    carry.write_text(f"/* {version_line()} */\nlibrary (x) {{\n"
                     + cell_group(measured, 0.3, (5.0,), (0.72,), "t", leakage_groups=False) + "\n}\n")
    path, line = write_library("TT", "rvt", str(tmp_path), "r2", carry=carry, reports=tmp_path / "reports")
    assert f"{latch} (30.0%)" in line and CELL not in line
    left = json.loads((path.parent / LEFT_OUT_FILE).read_text())
    assert set(left["left_out"]) == {latch} and left["left_out"][latch]["run"] == "r0"


def test_garbled_committed_report_fails(tmp_path):
    folder = tmp_path / "TT" / "leakage"
    folder.mkdir(parents=True)
    (folder / "x.json").write_text('{"variants": ')
    with pytest.raises(cell_report.ReportError, match="x.json: not a cell leakage report"):
        cell_report.Figures(None, "TT", "rvt", tmp_path)


def test_committed_report_of_an_older_leakage_reading_fails(tmp_path):
    summary = {"name": CELL, "variants": {"drawn": {"name": CELL, "measured_in_run": "r0",
                                                    "leakage_pw": {"(CLK * D * !QN)": 1.0}}}}
    cell_report.write(summary, tmp_path / "TT" / "leakage" / f"{CELL}.json")
    figures = cell_report.Figures(None, "TT", "rvt", tmp_path)
    with pytest.raises(cell_report.ReportError, match="reading version 1, now 2"):
        figures.get(CELL, "drawn")


def test_build_record_of_an_older_leakage_reading_fails():
    measured = {"name": CELL, "measured_in_run": "r0", "leakage_pw": {"(CLK * D * !QN)": 1.0}}
    with pytest.raises(cell_report.ReportError, match="reading version 1, now 2; measure it again"):
        cell_report.leakage_run(measured)
    measured.update(leakage_version=LEAKAGE_VERSION)
    with pytest.raises(cell_report.ReportError, match="no run named for its leakage"):
        cell_report.leakage_run(measured)
    assert cell_report.leakage_run({**measured, "leakage_measured_in_run": "r3"}) == "r3"
