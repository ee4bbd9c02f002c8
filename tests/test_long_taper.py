"""DFFHQNx1 with every device long and tapered: its contours, its leakage op start and its
arc gate."""

import json

import pytest

from conftest import BUILD, CASES, jobs_count
from utmost_fin import jobs, kit
from utmost_fin.cell import characterise as cells
from utmost_fin.cell import measure
from utmost_fin.cell import states as cell_states
from utmost_fin.device import taper
from utmost_fin.device.contour import ContourError, read_contour

CELL = taper.CELL
FOLDER = CASES / taper.NAME
OUT = BUILD / taper.NAME        # its own folder, so the cell stays out of build/lib/TT/rvt
FLIPPING = "(CLK * !D * !QN)"


def distortions():
    return [cells.parse_distortion(text) for text in taper.distortions(FOLDER)]


@pytest.fixture(scope="module")
def variants():
    _, _, built = cells.build_variants(CELL, distortions(), out=str(OUT), name=taper.NAME)
    return built


@pytest.fixture(scope="module")
def sample():
    """The record and report that scripts/sample.sh left, or a fresh characterisation."""
    path = OUT / "cells" / "TT" / "rvt" / f"{CELL}__{taper.NAME}.json"
    if path.is_file():
        record = json.loads(path.read_text())
        if record.get("measure_version") == cells.MEASURE_VERSION:
            return record, path.with_suffix(".md")
    cells.characterise(CELL, distortions(), out=str(OUT), jobs_count=jobs_count(), name=taper.NAME,
                       egl=False, command=f"pytest: cell {CELL} --name {taper.NAME} --no-egl")
    return json.loads(path.read_text()), path.with_suffix(".md")


# contours

def test_committed_contours_are_the_generator_output(tmp_path):
    written = taper.write_cases(tmp_path)
    assert sorted(p.name for p in FOLDER.glob("*.json")) == sorted(p.name for p in written)
    for path in written:
        assert path.read_bytes() == (FOLDER / path.name).read_bytes(), path.name
        assert json.loads(path.read_text())["generated_by"] == taper.GENERATED_BY


def test_every_device_tapers_from_5_to_30_percent_over_drawn():
    devices = {device.name: device for device in taper.devices()}
    texts = taper.distortions(FOLDER)
    assert [text.split("=")[0] for text in texts] == list(devices)
    directions = set()
    for text in texts:
        key, path = text.split("=")
        contour, device = read_contour(path), devices[key]
        assert (contour.type, contour.nfin) == (device.type, round(device.nfin))
        assert all(len(fin) == taper.SLICES_PER_FIN for fin in contour.fins)
        offsets = [length / device.length - 1 for fin in contour.fins for length in fin]
        ends = sorted((offsets[0], offsets[-1]))
        assert ends == pytest.approx([taper.LOWEST, taper.HIGHEST], abs=1e-5), key
        steps = [b - a for a, b in zip(offsets, offsets[1:])]
        assert all(step > 0 for step in steps) or all(step < 0 for step in steps), key
        directions.add(offsets[-1] > offsets[0])
    assert directions == {True, False}


@pytest.mark.parametrize("nfin, slices", [(1, 1), (0, 3), (-1, -3)])
def test_a_taper_of_fewer_than_two_slices_is_refused(nfin, slices):
    with pytest.raises(ValueError, match="two slices or more"):
        taper.taper(1, nfin, slices, "nmos", 20e-9, "short")


def test_two_slices_run_from_one_end_to_the_other():
    lengths = taper.taper(1, 1, 2, "nmos", 20e-9, "two").fins[0]
    assert sorted(lengths) == pytest.approx([21e-9, 26e-9])


def test_the_distortions_of_an_empty_folder_are_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        taper.main([str(tmp_path), "--distortions"])
    assert caught.value.code != 0
    assert f"{tmp_path}: no {taper.NAME}_M*.json contours" in capsys.readouterr().err


def test_a_garbled_contour_of_the_case_names_its_file_and_field(tmp_path):
    data = json.loads((FOLDER / f"{taper.NAME}_M4.json").read_text())
    data["fins"][0][1] = -23.5
    path = tmp_path / f"{taper.NAME}_M4.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ContourError, match=r"long_taper_M4\.json \(long_taper_M4\): fins\[0\]\[1\]"):
        cells.parse_distortion(f"M4={path}")


def test_variants_carry_their_kind(variants):
    assert {kind: variant.netlist.kind for kind, variant in variants.items()} == \
        {kind: kind for kind in cells.VARIANTS}
    assert variants["sliced"].netlist.label == f"{CELL}__{taper.NAME} (sliced)"


# leakage op start

def test_sliced_cell_holds_the_state_that_the_first_starts_flip(variants):
    """From the nodes near a rail, and again with KLU, the sliced op finds QN high in a state
    whose write leaves it low. The start from every written node holds it, and the leakage
    agrees with the equivalent netlist's."""
    state = cell_states.state_named(CELL, FLIPPING)
    vdd = kit.corner("TT").vdd
    sliced, equivalent = variants["sliced"].netlist, variants["equivalent"].netlist

    # the case reaches the start from every written node
    written = measure.written_nodes(sliced, list(state.writes) + [state.inputs], "TT", state.when,
                                    measure.EVERY_NODE)
    engine = jobs.engine()
    gone = "the case no longer reaches the start from every written node"
    assert measure.solved_op(engine, measure.leakage_deck(sliced, state, measure.near_rail(written, vdd)))
    assert [pin for pin, *_ in measure._missed_outputs(engine, state, vdd)] == ["QN"], gone
    assert measure.op_with_klu(engine)
    assert [pin for pin, *_ in measure._missed_outputs(engine, state, vdd)] == ["QN"], gone

    sliced_pw, levels = measure.leakage_state(sliced, state)
    equivalent_pw, _ = measure.leakage_state(equivalent, state)
    assert abs(levels["QN"]) < 1e-3
    error, ok = cells.leakage_error(equivalent_pw, sliced_pw)
    assert ok, f"equivalent {equivalent_pw:.2f} pW against sliced {sliced_pw:.2f} pW ({error:+.2f}%)"
    print(f"{FLIPPING}: sliced {sliced_pw:.2f} pW, equivalent {equivalent_pw:.2f} pW")


# arc gate

def test_long_taper_moves_arcs_past_their_tolerance(sample):
    """The arc gate can fail on this case: the distortion moves an arc by more than the gate
    allows, and the report gives the shift beside that tolerance."""
    record, report = sample
    shift = record["gates"]["shift"]["arcs"]
    assert shift["shift"] > shift["tolerance"], shift
    row = next(line for line in report.read_text().splitlines() if line.startswith("| arcs |"))
    assert f"{shift['shift']:.3g} ps at {shift['at']} | {shift['tolerance']:.3g} ps |" in row


@pytest.mark.parametrize("group", ["arcs", "leakage"])
def test_long_taper_passes_the_cell_gate(sample, group):
    record, _ = sample
    shift = record["gates"]["shift"][group]
    assert shift["shift"] > shift["tolerance"], shift
    misses = [row for row in record["gates"]["rows"] if row[0] == group and not row[5]]
    assert not misses, f"equivalent misses sliced: {misses[:3]}"
    library = (OUT / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib").read_text()
    assert f"cell ({record['name']})" in library


def test_drawn_length_arcs_fault_case(sample, variants):
    """At the grid point of the largest arc shift, the equivalent cell must follow the sliced
    one where the drawn cell cannot."""
    record, _ = sample
    at = record["gates"]["shift"]["arcs"]["at"]
    group, slew, load, quantity = next(key for key in cells.arc_points(record["results"]["sliced"])
                                       if cells._point_name(key) == at)
    kinds = ("drawn", "sliced", "equivalent")
    runs = jobs.run(cells._arc_middle_job, [(variants[kind].netlist, slew, [load]) for kind in kinds],
                    jobs=jobs_count(), out=str(OUT))
    values = {kind: next(row for row in rows if row["group"] == group) for kind, rows in zip(kinds, runs)}
    print(f"{at}: " + ", ".join(f"{kind} {values[kind][quantity]:.2f} ps" for kind in kinds))

    # the case can fail: drawn and sliced differ by more than the tolerance there
    assert not cells.time_error(values["drawn"][quantity], values["sliced"][quantity])[1], values

    misses = {name: round(float(cells.time_error(values["equivalent"][name], reference)[0]), 2)
              for name, reference in values["sliced"].items() if name in cells.QUANTITIES
              and not cells.time_error(values["equivalent"][name], reference)[1]}
    assert not misses, f"equivalent misses sliced at {at}: {misses}"
