"""The eight committed libraries that CI does not build (RVT at FF and SS, LVT and SLVT at TT, FF
and SS): sample points measured again in this build, the sample libraries that signoff judges,
the counter and the two-flop path on each, and the release summaries of every committed library."""

import json
import re

import pytest

from conftest import BUILD, ROOT, pending_keys
from utmost_fin import kit, paths, release
from utmost_fin.cell import spot
from utmost_fin.cell.cell_report import Figures
from utmost_fin.cell.leakage_check import library_cells
from utmost_fin.cell.liberty import LibertyError, library_name, sample_library
from utmost_fin.cell.states import CELLS, leakage_states
from utmost_fin.mapping import liberty_cells, map_counter, netlist_cells, time_counter
from utmost_fin.report import kit_compare

LIBRARIES = [(corner, flavour) for flavour in kit.FLAVOURS for corner in kit.CORNERS
             if (corner, flavour) != ("TT", "rvt")]
IDS = [f"{corner}_{flavour}" for corner, flavour in LIBRARIES]
REPORTS = ROOT / "reports" / "cells"
SAMPLE = "DFFHQNx1_ASAP7_75t_R"
STATE_BITS = 4


def release_library(corner, flavour):
    return ROOT / "liberty" / f"{library_name(corner, flavour)}.lib"


def sample_cells(flavour):
    drawn = kit.flavour_cell(SAMPLE, flavour)
    return drawn, f"{drawn}__all_neck7"


def spot_record(corner, name):
    path = BUILD / "spot" / corner / kit.cell_flavour(name.split("__")[0]) / f"{name}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; scripts/sample.sh measures it")
    return json.loads(path.read_text())


def test_the_eight_libraries_are_every_corner_and_flavour_but_the_built_one():
    assert len(LIBRARIES) == 8 and len(set(LIBRARIES)) == 8
    assert {(c, f) for c in ("TT", "FF", "SS") for f in ("rvt", "lvt", "slvt")} - set(LIBRARIES) == {("TT", "rvt")}


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_every_cell_is_in_its_library_or_listed(corner, flavour):
    """Drawn and whole-cell variant of the six cells (in RVT also DFFHQNx1's two single-device
    cases), or a pending row of the release signoff."""
    written = set(library_cells(release_library(corner, flavour)))
    drawn = kit.flavour_cell(SAMPLE, flavour)
    names = [f"{drawn}__bulge_end", f"{drawn}__short_three_fin"] if flavour == "rvt" else []
    for cell in CELLS:
        names += [kit.flavour_cell(cell, flavour), f"{kit.flavour_cell(cell, flavour)}__all_neck7"]
    for name in names:
        listed = pending_keys(f"release_{flavour}:liberty:{name}/{corner.lower()}/present")
        assert (name in written) != bool(listed), (name, listed)
    assert written <= set(names)


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_drawn_flop_agrees_with_its_sample_points(corner, flavour):
    drawn, _ = sample_cells(flavour)
    measured = spot_record(corner, drawn)
    rows = spot.compare(measured, spot.committed_points(release_library(corner, flavour), drawn,
                                                        reports=REPORTS, corner=corner))
    assert {row[0] for row in rows} >= {"leakage", "arc", "constraint"}
    misses = [row for row in rows if not row[4]]
    assert not misses, f"{drawn} at {corner}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_whole_cell_variant_at_its_sample_points(corner, flavour):
    """The equivalent netlist against the committed tables, and the cell gate against the sliced one."""
    drawn, variant = sample_cells(flavour)
    measured = spot_record(corner, variant)
    assert {tuple(point) for point in measured["grid_points"]} == set(spot.GRID_POINTS)
    rows = spot.compare(measured["equivalent"], spot.committed_points(release_library(corner, flavour), drawn,
                                                                      variant, REPORTS, corner))
    misses = [row for row in rows if not row[4]]
    assert not misses, f"{variant} at {corner}: {len(misses)} of {len(rows)} sample points differ: {misses[:5]}"
    gate = spot.cell_gate(measured)
    assert {row[1] for row in gate if row[0] == "leakage"} == {s.when for s in leakage_states(drawn)}
    missed = [row for row in gate if not row[5]]
    assert not missed, f"{variant} at {corner} misses the cell gate at its sample points: {missed[:5]}"


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_committed_reports_hold_every_released_cell(corner, flavour):
    figures = Figures(None, corner, flavour, REPORTS)
    for name in library_cells(release_library(corner, flavour)):
        for kind in (("drawn",) if "__" not in name else ("equivalent", "sliced")):
            leakage, run, _ = figures.get(name, kind)
            assert set(leakage) == {state.when for state in leakage_states(name.split("__")[0])} and run


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_sample_library_holds_the_committed_groups_of_the_sample_cells(corner, flavour):
    """What signoff/sample_<flavour>.toml judges is the committed library's text of the two cells."""
    committed = release_library(corner, flavour).read_text()
    sample = BUILD / "sample" / corner / flavour / release_library(corner, flavour).name
    assert library_cells(sample) == list(sample_cells(flavour))
    text = sample.read_text()
    for name in sample_cells(flavour):
        group = re.search(rf"^  cell \({name}\) \{{$.*?^  \}}$", committed, re.M | re.S).group(0)
        assert group in text
    assert text.split("  cell (", 1)[0].split("*/", 1)[1] == committed.split("  cell (", 1)[0].split("*/", 1)[1]


@pytest.mark.parametrize("flavour", list(kit.FLAVOURS))
def test_each_sample_configuration_reads_the_sample_libraries_of_its_flavour(flavour):
    """One sample configuration per flavour, with the corners of the flavour's eight-library share,
    each reading the sample library that scripts/sample.sh writes (DR18, DR21)."""
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / f"sample_{flavour}.toml").read_text())
    corners = [corner for corner, f in LIBRARIES if f == flavour]
    assert [entry["name"] for entry in config["corner"]] == [c.lower() for c in corners]
    for entry, corner in zip(config["corner"], corners):
        assert entry["lib"] == [f"$sample/{corner}/{flavour}/{library_name(corner, flavour)}.lib"]
        point = kit.corner(corner, flavour)
        assert (entry["vdd"], entry["temp"]) == (point.vdd, point.temp)
    assert config["library"]["cells"] == list(sample_cells(flavour))


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_counter_maps_and_times_on_the_library(corner, flavour):
    """Yosys maps the counter onto our flops and the kit's cells of the corner and flavour, and
    OpenSTA times it without a warning."""
    library = release_library(corner, flavour)
    mapped = map_counter(library, out=str(BUILD / "mapped" / f"{corner}_{flavour}"), corner=corner,
                         flavour=flavour)
    ours = set(liberty_cells(library))
    cells = netlist_cells(mapped["netlist"])
    assert sum(1 for cell in cells.values() if cell in ours) == mapped["flops"] == STATE_BITS
    assert all(kit.cell_flavour(cell) == flavour for cell in cells.values())
    figures = time_counter(library, mapped["netlist"], 1000, corner=corner, flavour=flavour)
    assert figures["our_flops"] == STATE_BITS and figures["register_setup_slack_ps"] > 0
    assert figures["max_slew_violations"] == figures["max_capacitance_violations"] == 0


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_timed_path_within_10_percent(corner, flavour):
    """Accuracy gate: the two-flop path, launched by the whole-cell variant's sliced netlist that
    this build's spot run wrote."""
    launch, _, _ = paths.path_cells(flavour, corner)
    assert launch == sample_cells(flavour)[1]
    assert (BUILD / "netlists" / corner / flavour / f"{launch}.sliced.sp").is_file(), "the variant's spot writes it"
    comparison = paths.compare_path(release_library(corner, flavour), corner=corner, out=str(BUILD),
                                    flavour=flavour)
    print(paths.table(comparison))
    assert comparison["pass"], paths.table(comparison)


@pytest.mark.parametrize("corner,flavour", LIBRARIES, ids=IDS)
def test_kit_leakage_rule_of_the_sample_cell(corner, flavour):
    """Accuracy gate, per cell: the drawn flop measured here against the kit's tables of the corner
    and flavour gives the verdict that the release run wrote, and a cell that misses has no
    leakage groups in the committed library."""
    drawn, _ = sample_cells(flavour)
    measured = spot_record(corner, drawn)
    verdict = kit_compare.cell_verdict(drawn, measured["leakage_pw"], kit.seq_liberty(corner, flavour),
                                       measured["run_id"], corner)
    record = json.loads((ROOT / "reports" / "releases" / f"{corner}_{flavour}_leakage_groups.json").read_text())
    assert record["corner"] == corner
    left_out = record["left_out"]
    assert (drawn in left_out) is (not verdict["keeps"]), (drawn, verdict)
    if drawn in left_out:
        assert verdict["median_pct"] == pytest.approx(left_out[drawn]["median_pct"], abs=0.5)
    body = release_library(corner, flavour).read_text().split("*/", 1)[1]
    for name in library_cells(release_library(corner, flavour)):
        block = body.split(f"  cell ({name}) {{", 1)[1].split("\n  cell (", 1)[0]
        assert ("leakage_power" in block) is (name.split("__")[0] not in left_out), name


def test_two_flop_design_in_another_flavour(tmp_path):
    design = paths.two_flop_verilog("slvt", tmp_path).read_text()
    assert "DFFHQNx1_ASAP7_75t_SL__all_neck7 launch" in design
    assert "INVx1_ASAP7_75t_SL between" in design and "DFFHQNx1_ASAP7_75t_SL capture" in design
    assert "_ASAP7_75t_R" not in design
    with pytest.raises(kit.KitError, match="unknown flavour 'nokit'"):
        paths.path_cells("nokit")


def test_every_committed_library_has_a_passing_release_summary():
    """Each of the nine libraries is in liberty/ with its summary in reports/releases, whose
    verdict is a pass of the signoff configuration that it names, and which lists every cell of
    the library."""
    libraries = sorted((ROOT / "liberty").glob("utmost_fin_SEQ_*.lib"))
    assert {path.name for path in libraries} == {f"{library_name(c, f)}.lib" for c in kit.CORNERS
                                                 for f in kit.FLAVOURS}
    for path in libraries:
        match = re.fullmatch(r"utmost_fin_SEQ_([A-Z]+)_([A-Z]+)\.lib", path.name)
        flavour = kit.flavour_key({v: k for k, v in kit.LIBERTY_FLAVOUR.items()}[match.group(1)])
        summary = release.summary_path(match.group(2), flavour)
        text = summary.read_text()
        verdict = re.search(r"^Verdict: `(SIGNOFF \w+ ([\w-]+)[:`])", text, re.M)
        config = re.search(r"^Signoff ran `(signoff/[\w.]+\.toml)`", text, re.M)
        assert verdict and config, summary
        assert verdict.group(1).startswith("SIGNOFF PASS"), (summary, verdict.group(1))
        assert config.group(1) == f"signoff/release_{flavour}.toml", summary
        assert verdict.group(2) == f"release_{flavour}", summary
        for name in library_cells(path):
            assert f"| {name} |" in text or f"| {name.split('__')[0]}" in text, (summary, name)


def test_a_sample_of_a_missing_or_cut_library_fails(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(release_library("FF", "rvt").read_text()[:5000])
    for source, message in ((tmp_path / "none.lib", "cannot read"), (cut, "not closed")):
        with pytest.raises(LibertyError, match=message):
            sample_library(source, [SAMPLE], tmp_path / "out.lib")
    with pytest.raises(LibertyError, match="no cell nokit_cell"):
        sample_library(release_library("FF", "rvt"), [SAMPLE, "nokit_cell"], tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()
