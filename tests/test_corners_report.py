"""The corner transfer report: its second solutions, the device gate and the verdict."""

import json

import numpy as np
import pytest

from utmost_fin.device.tables import Table
from utmost_fin.report import corners

LENGTHS = np.arange(16.0, 28.01, 0.25) * 1e-9


def tables(off_alpha):
    """A table pair whose on current falls with L as 1/L, and whose off current is given."""
    on = Table("on", LENGTHS, 1e-12 / LENGTHS, np.zeros_like(LENGTHS), np.zeros_like(LENGTHS))
    off = Table("off", LENGTHS, off_alpha, np.zeros_like(LENGTHS), np.zeros_like(LENGTHS))
    return {"on": on, "off": off}


def test_one_solution_where_the_ratio_is_monotonic():
    pair = tables(1e-11 * np.exp(-(LENGTHS - 16e-9) / 4e-9))
    target = (float(pair["on"].current(20e-9, 2.0)), float(pair["off"].current(20e-9, 2.0)))
    found = corners.roots(pair, *target)
    assert len(found) == 1 and found[0] == pytest.approx(20e-9, abs=2e-12)
    assert corners.ratio_peak(pair) is None


def test_two_solutions_past_a_peak_of_the_ratio():
    """alpha_on / alpha_off = 1 / (1 + ((L - 24 nm) / 3 nm)^2) peaks at 24 nm."""
    off = 1e-12 * (1.0 + ((LENGTHS - 24e-9) / 3e-9) ** 2) / LENGTHS
    pair = tables(off)
    assert corners.ratio_peak(pair) == pytest.approx(24e-9)
    target = (float(pair["on"].current(22e-9, 1.5)), float(pair["off"].current(22e-9, 1.5)))
    found = corners.roots(pair, *target)
    assert len(found) == 2
    assert found[0] == pytest.approx(22e-9, abs=2e-12) and found[1] == pytest.approx(26e-9, abs=2e-12)


@pytest.mark.parametrize("current, reference, quantity, passes", [
    (1.0499, 1.0, "on", True), (1.0501, 1.0, "on", False), (0.9501, 1.0, "on", True), (0.9499, 1.0, "on", False),
    (104.9e-12, 100e-12, "off", True), (105.1e-12, 100e-12, "off", False),
    (1.99e-12, 1e-12, "off", True), (2.01e-12, 1e-12, "off", False),    # the 1 pA floor
])
def test_device_gate_just_inside_and_past_each_limit(current, reference, quantity, passes):
    error, ok = corners.device_error(current, reference, quantity)
    assert ok is passes
    assert error == pytest.approx(100 * (current / reference - 1))


def report(rows, cell, peaks, flavour="rvt"):
    return corners.markdown({flavour: (rows, cell, {"nmos TT": "r"}, peaks)}, "run", "command")


def _row(case, ff_on, ss_off, le=(20.0, 20.1, 19.9)):
    row = {"case": case, "type": "nmos", "fins": 1, "corners": {}}
    for corner, length in zip(("TT", "FF", "SS"), le):
        row["corners"][corner] = {"le_nm": length, "nfin_e": 1.0, "roots_nm": [length]}
    for corner in ("FF", "SS"):
        on = ff_on if corner == "FF" else 0.1
        off = ss_off if corner == "SS" else 0.1
        row["corners"][corner]["tt_equivalent"] = {"on": (on, abs(on) <= 5), "off": (off, abs(off) <= 5)}
        row["corners"][corner]["own_equivalent"] = {"on": (0.0, True), "off": (0.0, True)}
    return row


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_verdict_names_the_worst_case_in_either_order(order):
    rows = [_row("first", -0.4, 0.9), _row("second", 0.7, -0.2)]
    text = report([rows[i] for i in order], {}, {("TT", "nmos"): None})
    assert "FF on +0.70% (second)" in text and "SS off +0.90% (first)" in text
    assert "would pass the claim gate at every corner" in text


def test_verdict_lists_a_case_that_misses():
    rows = [_row("first", -0.4, 0.9), _row("second", 5.6, -0.2, le=(20.0, 20.6, 19.6))]
    text = report(rows, {}, {("FF", "nmos"): 27e-9})
    assert "misses the device gate in 1 of 4 case-corners: second at FF" in text
    assert "would not pass the claim gate at every corner" in text
    assert "Le moves by at most 0.600 nm" in text
    assert "peaks at 27.00 nm" in text


def test_no_case_is_an_error(tmp_path):
    with pytest.raises(corners.CornerError, match="no contour cases"):
        corners.case_rows(tmp_path, "rvt", {})


def _cell(passes):
    row = ("arcs", "CLK>QN:rising_edge fall_delay_ps at 5 ps, 0.72 fF", 1.0, 1.0, -5.2 if not passes else -0.2, passes)
    found = {"rows": 108, "pass": passes, "leakage": ("leakage", "(CLK * D * QN)", 1, 1, 0.1, True),
             "arcs": row, "misses": [] if passes else [row]}
    return {"name": "DFFHQNx1_ASAP7_75t_R__all_neck7", "runs": ["run"], "tt_equivalent": found,
            "corner_equivalent": {**found, "pass": True, "misses": []}}


def test_a_cell_that_misses_at_one_corner_fails_the_verdict():
    rows = [_row("first", -0.4, 0.9)]
    text = report(rows, {"FF": _cell(True), "SS": _cell(False)}, {("TT", "nmos"): None})
    assert "At FF the TT equivalents of DFFHQNx1_ASAP7_75t_R__all_neck7 pass the cell gate" in text
    assert "At SS the TT equivalents of DFFHQNx1_ASAP7_75t_R__all_neck7 miss at 1 of 108 points" in text
    assert "would not pass the claim gate at every corner" in text
    assert "| SS | TT equivalent | run | 108 |" in text and "| MISS |" in text


@pytest.mark.parametrize("order", [("rvt", "lvt", "slvt"), ("slvt", "lvt", "rvt")])
def test_the_verdict_names_the_flavour_that_misses_in_any_order(order):
    """Each flavour gets its verdict and its own sections; a miss in one of them fails the whole."""
    parts = {"rvt": ([_row("first", -0.4, 0.9)], {"FF": _cell(True), "SS": _cell(True)}),
             "lvt": ([_row("first", -0.4, 0.9)], {"FF": _cell(True), "SS": _cell(False)}),
             "slvt": ([_row("first", -0.4, 0.9)], {"FF": _cell(True), "SS": _cell(True)})}
    results = {flavour: (*parts[flavour], {"nmos TT": "r"}, {("TT", "nmos"): None}) for flavour in order}
    text = corners.markdown(results, "run", "command")
    assert "would not pass the claim gate at every corner in LVT;" in text
    for name in ("RVT", "LVT", "SLVT"):
        assert f"\n## {name}\n" in text and f"\n{name}: over the 1 committed cases" in text
    passing = {flavour: results[flavour] for flavour in order if flavour != "lvt"}
    text = corners.markdown(passing, "run", "command")
    assert "would pass the claim gate at every corner for these cases, in " in text
    assert "## LVT" not in text and "LVT:" not in text.replace("SLVT:", "")


def test_no_flavour_or_a_flavour_named_twice_is_an_error(capsys):
    with pytest.raises(corners.CornerError, match="no flavour"):
        corners.markdown({}, "run", "command")
    assert corners.main(["build", "/dev/null", "--flavour", "lvt,L", "--no-cell"]) == 2
    assert "a flavour is named twice" in capsys.readouterr().err
    assert corners.main(["build", "/dev/null", "--flavour", "nokit", "--no-cell"]) == 2
    assert "unknown flavour 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("record", [{"command": "tables"}, {"run_id": ""}, None])
def test_a_table_without_its_run_is_an_error(tmp_path, record):
    """The report names the run of every table, so a record without one fails and names the
    file; tables without their record are refused when they are read."""
    from utmost_fin import kit
    from utmost_fin.device import tables as device_tables
    for corner in ("TT", "FF", "SS"):
        folder = device_tables.folder(tmp_path, corner, "rvt")
        folder.mkdir(parents=True)
        for device_type in ("nmos", "pmos"):
            for quantity in ("on", "off"):
                (folder / f"{device_type}_{quantity}.csv").write_text(
                    ",".join(device_tables.COLUMNS) + "\n20.0,1e-06,1e-08,0\n24.0,8e-07,1e-08,0\n")
            if record is not None:
                (folder / f"{device_type}.json").write_text(json.dumps({
                    **record, "corner": corner, "flavour": "rvt", "type": device_type,
                    "model": kit.model_name(device_type, "rvt")}))
    error, says = (corners.CornerError, r"TT/rvt/nmos\.json: no run_id") if record is not None else (
        device_tables.TableError, r"TT/rvt/nmos\.json: no such table record")
    with pytest.raises(error, match=says):
        corners.flavour_results("rvt", tmp_path, tmp_path / "cases", 1, "run", with_cell=False)
