"""Cell-level gates on the CI sample of DFFHQNx1, and the kit comparison."""

import json
from types import SimpleNamespace

import pytest

from conftest import BUILD, CASES, jobs_count, pending_keys
from utmost_fin import jobs, kit
from utmost_fin.cell import characterise as cells
from utmost_fin.cell import measure
from utmost_fin.cell import states as cell_states
from utmost_fin.report import kit_compare

CELL = "DFFHQNx1_ASAP7_75t_R"
SAMPLE = ("MN7=bulge_end.json", "MN11=short_three_fin.json", "all=neck:7")


def run_sample(text):
    """The sample's record as make sample left it, or a fresh characterisation."""
    distortion = cells.parse_distortion(text, CASES)
    _, name, _ = cells.build_variants(CELL, [distortion], out=str(BUILD))
    path = BUILD / "cells" / "TT" / "rvt" / f"{name}.json"
    if path.is_file():
        record = json.loads(path.read_text())
        if record.get("measure_version") == cells.MEASURE_VERSION:
            return SimpleNamespace(name=name, gates=record["gates"], report=path.with_suffix(".md"),
                                   library=BUILD / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib")
    return cells.characterise(CELL, [distortion], out=str(BUILD), jobs_count=jobs_count(),
                              command=f"pytest: cell {CELL} --distort {text}")


@pytest.fixture(scope="module")
def outcomes():
    return {text: run_sample(text) for text in SAMPLE}


@pytest.mark.parametrize("text", SAMPLE)
def test_cell_gate_equivalent_against_sliced(outcomes, text):
    """A variant that misses is left out of the library and listed in signoff/pending."""
    outcome = outcomes[text]
    library = outcome.library.read_text()
    listed = pending_keys(f"project:cell_gate:{outcome.name}")
    report = outcome.report.read_text()
    assert "largest shift" in report and "tolerance" in report
    if outcome.gates["pass"]:
        assert f"cell ({outcome.name})" in library
        assert not listed
    else:
        assert f"cell ({outcome.name})" not in library
        assert listed, f"{outcome.name} misses the cell gate and is not listed"


@pytest.mark.parametrize("text", ["MN11=short_three_fin.json", "all=neck:7"])
def test_leakage_shift_exceeds_tolerance(outcomes, text):
    """These cases can fail the leakage gate: the distortion moves leakage past the tolerance."""
    shift = outcomes[text].gates["shift"]["leakage"]
    assert shift["shift"] > shift["tolerance"], shift


def test_drawn_length_fault_case():
    """The equivalent MN11 must follow the sliced one where the drawn one cannot."""
    shape = cells.parse_distortion("MN11=short_three_fin.json", CASES)
    _, _, variants = cells.build_variants(CELL, [shape], out=str(BUILD))
    states = cell_states.leakage_states(CELL)
    work = [(variants[kind].netlist, s.when, "TT")
            for kind in ("drawn", "sliced", "equivalent") for s in states]
    values = jobs.run(cells._leakage_job, work, jobs=jobs_count(), out=str(BUILD))
    count = len(states)
    drawn, sliced, equivalent = (dict(zip([s.when for s in states], values[i * count:(i + 1) * count]))
                                 for i in range(3))

    # the case can fail: sliced and drawn differ by more than the tolerance somewhere
    assert any(not cells.leakage_error(drawn[w], sliced[w])[1] for w in sliced)

    misses = {w: cells.leakage_error(equivalent[w], sliced[w])[0] for w in sliced
              if not cells.leakage_error(equivalent[w], sliced[w])[1]}
    assert not misses, f"equivalent misses sliced leakage: {misses}"


def drawn_leakage():
    """Leakage of every undistorted cell of the build: characterised whole, or measured by spot."""
    cells_found = {}
    for path in sorted((BUILD / "cells" / "TT" / "rvt").glob("*.json")):
        record = json.loads(path.read_text())
        drawn = record["results"]["drawn"]
        cells_found[drawn["cell"]] = (drawn["leakage_measured_in_run"], drawn["leakage_pw"])
    for path in sorted((BUILD / "spot" / "TT" / "rvt").glob("*.json")):
        spot = json.loads(path.read_text())
        if spot["name"] == spot["cell"]:
            cells_found.setdefault(spot["cell"], (spot["run_id"], spot["leakage_pw"]))
    return cells_found


def test_kit_leakage_rule_per_cell(outcomes):
    """Accuracy gate, per cell: drawn leakage against the kit's tables, median at most 25% over
    the cell's states. A cell that misses has no leakage groups in the built library, in its
    drawn cell or any variant, is named in the library's header and stands in signoff/pending."""
    from utmost_fin.cell.liberty import LEFT_OUT_FILE, kit_cell, left_out_line
    from utmost_fin.cell.leakage_check import library_cells

    # the other flavours' sample cells are judged against their own libraries (tests/test_libraries.py)
    cells_found = {cell: found for cell, found in drawn_leakage().items() if kit.cell_flavour(cell) == "rvt"}
    missing = set(cell_states.CELLS) - set(cells_found)
    assert not missing, f"cells without leakage: {sorted(missing)}"
    verdicts = {cell: kit_compare.cell_verdict(cell, ours, kit.seq_liberty("TT"), run_id)
                for cell, (run_id, ours) in cells_found.items()}
    (BUILD / "reports").mkdir(exist_ok=True)
    (BUILD / "reports" / "kit_leakage.json").write_text(json.dumps(verdicts, indent=1))
    worst = kit_compare.worst_cell(verdicts)
    print(f"worst cell {worst}: {verdicts[worst]['median_pct']:.1f}%")

    misses = {cell for cell, verdict in verdicts.items() if not verdict["keeps"]}
    library = BUILD / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"
    written = json.loads((library.parent / LEFT_OUT_FILE).read_text())
    assert set(written["left_out"]) == misses
    text = library.read_text()
    header, body = text.split("*/", 1)
    assert "default_cell_leakage_power" not in text
    assert left_out_line(verdicts) in header
    for name in library_cells(library):
        block = body.split(f"  cell ({name}) {{", 1)[1].split("\n  cell (", 1)[0]
        assert ("leakage_power" in block) is (kit_cell(name) not in misses), name
    listed = {key.split(":")[2] for key in pending_keys("project:leakage_groups:")
              if kit.cell_flavour(key.split(":")[2].split("/")[0]) == "rvt"}
    assert listed == {f"{cell}/tt" for cell in misses}


@pytest.mark.parametrize("pin,side,tells_swap", [("D", {"CLK": 0}, True), ("CLK", {"D": 0}, False)])
def test_pin_capacitance_against_resistor_charge(outcomes, pin, side, tells_swap):
    """Liberty's rise and fall against charging through 5 kOhm, within 1%: a factor of 2 fails.

    D's rise and fall differ by about 3%, so a swapped edge fails too. CLK's differ by
    0.23%, which this bound cannot separate (pending row project:capacitance_clk_swap).
    """
    record = json.loads((BUILD / "cells" / "TT" / "rvt" / f"{CELL}__bulge_end.json").read_text())
    drawn = record["results"]["drawn"]["capacitance_ff"][pin]["sides"][json.dumps(side)]
    _, _, variants = cells.build_variants(CELL, [], out=str(BUILD))
    rise, fall = measure.pin_capacitance_rc(variants["drawn"].netlist, pin, side)
    assert drawn[0] == pytest.approx(rise, rel=0.01)
    assert drawn[1] == pytest.approx(fall, rel=0.01)
    assert (abs(drawn[0] / fall - 1) > 0.01) is tells_swap


def test_slowest_point_measures_settled_edges():
    """At 80 ps and 11.52 fF the table edges come after a full cycle, not the first edge."""
    _, _, variants = cells.build_variants(CELL, [], out=str(BUILD))
    period = measure.period_for(max(cells.SLEWS_PS), max(cells.LOADS_FF))
    row = measure.clock_to_output(variants["drawn"].netlist, 80.0, [11.52], period, first_edge=True)[0]
    assert row["fall_delay_ps"] > 0 and row["rise_delay_ps"] > 0
    # the first edge after the start is measured too, and reported, but never tabled
    record = json.loads((BUILD / "cells" / "TT" / "rvt" / f"{CELL}__bulge_end.json").read_text())
    tabled = [r for r in record["results"]["drawn"]["arcs"] if r["slew_ps"] == 80.0 and r["load_ff"] == 11.52
              and r["group"] == "CLK>QN:rising_edge"]
    assert tabled and "first_fall_delay_ps" not in tabled[0]
    assert tabled[0]["fall_delay_ps"] == pytest.approx(row["fall_delay_ps"], rel=1e-3)
    print(f"first fall {row['first_fall_delay_ps']:.2f} ps, settled fall {row['fall_delay_ps']:.2f} ps")


@pytest.mark.parametrize("name,kind", [(CELL, "drawn"), (f"{CELL}__bulge_end", "equivalent"),
                                       (f"{CELL}__short_three_fin", "equivalent"),
                                       (f"{CELL}__all_neck7", "equivalent")])
def test_interpolation_at_grid_cell_middles(outcomes, name, kind):
    """Liberty interpolation against the netlist's own runs, within 1.5%, or listed."""
    from utmost_fin.cell import interpolation

    record_name = name if kind == "equivalent" else f"{CELL}__bulge_end"
    record = json.loads((BUILD / "cells" / "TT" / "rvt" / f"{record_name}.json").read_text())
    measured = record["results"][kind]
    netlist = measure.Netlist(CELL, measured["name"],
                              (BUILD / "netlists" / "TT" / "rvt" / (f"{name}.{kind}.sp" if kind != "drawn"
                                                            else f"{CELL}.sp")).read_text())
    slews, loads = list(cells.SLEWS_PS), list(cells.LOADS_FF)
    middle = interpolation.middles(slews)
    runs = dict(zip(middle, jobs.run(cells._arc_middle_job,
                                     [(netlist, s, interpolation.middles(loads)) for s in middle],
                                     jobs=jobs_count(), out=str(BUILD))))
    rows = interpolation.check(measured, slews, loads, run=lambda s: runs[s])
    worst = max(rows, key=lambda r: abs(r["error_pct"]))
    listed = pending_keys(f"project:interpolation_check:{name}")
    if abs(worst["error_pct"]) > interpolation.LIMIT_PCT:
        assert listed, f"{name} misses 1.5% at a grid-cell middle and is not listed: {worst}"
    else:
        assert not listed, f"{name} meets 1.5% ({worst['error_pct']:+.2f}%): remove its pending row"


def test_setup_table_entry_against_trials(outcomes):
    """At one grid point the flop stores D at the tabled setup and loses it 1 ps earlier."""
    from utmost_fin.cell import constraints

    record = json.loads((BUILD / "cells" / "TT" / "rvt" / f"{CELL}__bulge_end.json").read_text())
    rows = record["results"]["drawn"]["checks"]
    entry = next(r for r in rows if r["kind"] == "setup" and r["pin"] == "D" and r["edge"] == "rise"
                 and r["data_slew_ps"] == 20.0 and r["clock_slew_ps"] == 20.0)
    _, _, variants = cells.build_variants(CELL, [], out=str(BUILD))
    netlist = variants["drawn"].netlist
    trial = constraints.Check("setup", "D", True, (), 20.0, 20.0)
    reference = constraints.check_trial(netlist, trial, constraints.WIDE_PS)
    at_table = constraints.check_trial(netlist, trial, entry["value_ps"])
    early = constraints.check_trial(netlist, trial, entry["value_ps"] - 1.0)
    assert at_table is not None and at_table <= reference * (1 + constraints.PUSHOUT)
    assert early is None or early > reference * (1 + constraints.PUSHOUT)
