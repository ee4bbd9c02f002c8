"""Leakage of sliced variants in the two supply frames."""

import json

import pytest

from conftest import BUILD, ROOT
from utmost_fin import jobs
from utmost_fin.cell import measure
from utmost_fin.cell import states as cell_states
from utmost_fin.cell.cell_report import Figures
from utmost_fin.report import leakage_frames as frames
from utmost_fin.report.leakage_frames import FramesError, Reading

CELL = "DFFHQNx1_ASAP7_75t_R"
VARIANT = f"{CELL}__all_neck7"
WHEN = "(CLK * !D * QN)"
ROLES = ("MH", "MS", "SH", "SS", "QN")


def _case(variant=VARIANT, when=WHEN, all_pw=154.4):
    levels = {role: 0.7 if index % 2 else 0.0 for index, role in enumerate(ROLES)}
    return {"variant": variant, "when": when,
            "signoff": {"all_pw": all_pw, "vdd_pw": 153.6, "ground_all_pw": 161.9, "ground_vdd_pw": 161.1,
                        "seed_v": dict(levels), "settled_v": dict(levels), "ground_settled_v": dict(levels)}}


def _record():
    return {"signoff_run": {"started": "start", "version": "signoff x", "configuration": "scratch"},
            "cases": [_case()]}


def _write(tmp_path, record):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps(record))
    return path


# cases file

def test_cases_file_reads(tmp_path):
    run, cases = frames.read_cases(_write(tmp_path, _record()))
    assert run["version"] == "signoff x"
    assert [(case["variant"], case["when"]) for case in cases] == [(VARIANT, WHEN)]


def test_committed_cases_file_reads():
    _, cases = frames.read_cases(ROOT / frames.CASES)
    assert len(cases) >= 2


def test_missing_cases_file_names_it(tmp_path):
    with pytest.raises(FramesError, match="none.json: no such cases file"):
        frames.read_cases(tmp_path / "none.json")


def test_garbled_cases_file_names_it(tmp_path):
    path = tmp_path / "cases.json"
    path.write_text("{\"cases\": [")
    with pytest.raises(FramesError, match="cases.json: not JSON"):
        frames.read_cases(path)


@pytest.mark.parametrize("field", frames.SIGNOFF_FIGURES)
def test_missing_signoff_figure_names_file_and_field(tmp_path, field):
    record = _record()
    del record["cases"][0]["signoff"][field]
    with pytest.raises(FramesError, match=rf"cases.json: cases\[0\]: signoff: no field '{field}'"):
        frames.read_cases(_write(tmp_path, record))


@pytest.mark.parametrize("value", [0, -154.4, "154.4", None, True, float("nan")])
def test_garbled_signoff_figure_names_file_and_field(tmp_path, value):
    record = _record()
    record["cases"][0]["signoff"]["all_pw"] = value
    path = _write(tmp_path, record)
    with pytest.raises(FramesError, match=r"cases.json: cases\[0\]: signoff: field 'all_pw'"):
        frames.read_cases(path)


@pytest.mark.parametrize("path,field", [(("signoff_run",), "started"), ((), "signoff_run"), ((), "cases"),
                                        (("cases", 0), "variant"), (("cases", 0), "when")])
def test_missing_field_names_file_and_field(tmp_path, path, field):
    record = _record()
    holder = record
    for key in path:
        holder = holder[key]
    del holder[field]
    with pytest.raises(FramesError, match=f"cases.json.*no field '{field}'"):
        frames.read_cases(_write(tmp_path, record))


def test_unknown_state_and_cell_fail(tmp_path):
    record = _record()
    record["cases"][0]["when"] = "(CLK * D)"
    with pytest.raises(FramesError, match=r"cases\[0\]: field 'when' is '\(CLK \* D\)'"):
        frames.read_cases(_write(tmp_path, record))
    record = _record()
    record["cases"][0]["variant"] = "nokit_cell__all_neck7"
    with pytest.raises(FramesError, match=r"cases\[0\]: field 'variant' names nokit_cell__all_neck7"):
        frames.read_cases(_write(tmp_path, record))


def test_node_levels_must_name_every_storage_node(tmp_path):
    record = _record()
    del record["cases"][0]["signoff"]["settled_v"]["SH"]
    with pytest.raises(FramesError, match=r"cases\[0\]: signoff: field 'settled_v' gives"):
        frames.read_cases(_write(tmp_path, record))
    record = _record()
    record["cases"][0]["signoff"]["seed_v"]["SH"] = "high"
    with pytest.raises(FramesError, match=r"field 'seed_v' gives SH as 'high'"):
        frames.read_cases(_write(tmp_path, record))


def test_empty_cases_fail(tmp_path):
    record = _record()
    record["cases"] = []
    with pytest.raises(FramesError, match="cases.json: field 'cases' is empty"):
        frames.read_cases(_write(tmp_path, record))


# picks

def test_worst_case_in_both_orders():
    low = _case(when="(CLK * !D * QN)", all_pw=154.4)        # -4.5%
    high = _case(when="(!CLK * !D * !QN)", all_pw=221.3)     # +3.7%
    liberty = {(VARIANT, "(CLK * !D * QN)"): 161.6, (VARIANT, "(!CLK * !D * !QN)"): 213.4}
    assert frames.worst_case([low, high], liberty) is low
    assert frames.worst_case([high, low], liberty) is low
    liberty[(VARIANT, "(!CLK * !D * !QN)")] = 190.0
    assert frames.worst_case([low, high], liberty) is high
    assert frames.worst_case([high, low], liberty) is high
    with pytest.raises(FramesError):
        frames.worst_case([], liberty)


def test_largest_move_in_both_orders():
    reference = {"a": 0.0, "b": 0.7, "c": 0.35}
    levels = {"a": 0.001, "b": 0.62, "c": 0.35, "d": 1.0}
    assert frames.largest_move(levels, reference) == ("b", pytest.approx(-0.08))
    swapped = {"a": 0.08, "b": 0.699, "c": 0.35}
    assert frames.largest_move(swapped, reference) == ("a", pytest.approx(0.08))
    with pytest.raises(FramesError):
        frames.largest_move({"x": 0.0}, reference)


def _readings(ground, supply_sparse, supply_klu, every):
    readings = {}
    for reading in frames.READINGS:
        value = ground if reading.frame == "ground" else (supply_sparse if reading.solver == "sparse"
                                                          else supply_klu)
        readings[reading.key] = {"vdd_pw": value, "all_pw": value * every}
    readings["held"] = {"vdd_pw": ground, "all_pw": ground * every}
    return readings


def test_spread_takes_the_largest_case_in_both_orders():
    calm = {"liberty_pw": 100.0, "signoff": {"ground_vdd_pw": 100.1},
            "readings": _readings(100.2, 101.0, 99.0, 1.01)}
    wild = {"liberty_pw": 200.0, "signoff": {"ground_vdd_pw": 201.0},
            "readings": _readings(199.0, 220.0, 200.0, 1.03)}
    wild["readings"]["ground/ours/klu"] = {"failed": "singular matrix"}
    for cases in ([calm, wild], [wild, calm]):
        text = frames.spread_sentences({"cases": cases})[0]
        assert "within 0.50% of the Liberty" in text
        assert "up to 0.00% in the ground frame and 10.0% in the supply frame" in text
        assert "add up to 3.0% to the VDD figure" in text


# power and nodes

def test_source_power_counts_the_inputs_held_high_only():
    state = next(s for s in cell_states.leakage_states(CELL) if s.when == WHEN)
    vdd_pw, all_pw = frames.source_power(200e-12, {"CLK": 2e-12, "D": -5e-12}, state, 0.7)
    assert vdd_pw == pytest.approx(140.0)
    assert all_pw == pytest.approx(0.7 * 202.0)
    with pytest.raises(FramesError, match="no current of input D"):
        frames.source_power(200e-12, {"CLK": 2e-12}, state, 0.7)


def test_storage_levels_name_a_missing_node():
    nodes = {node: 0.0 for node in frames.STORAGE_NODES[CELL].values()}
    assert set(frames.storage_levels(CELL, nodes)) == set(ROLES)
    del nodes["xdut.n_m11_g"]
    with pytest.raises(FramesError, match="xdut.n_m11_g"):
        frames.storage_levels(CELL, nodes)
    with pytest.raises(FramesError, match="no storage nodes named for DHLx1"):
        frames.storage_levels("DHLx1_ASAP7_75t_R", nodes)


def _nets(text, cell):
    """Net of each node of the cell's own subcircuit, with every parasitic subcircuit's ports
    joined, and the devices as (drain, gate, source) nets."""
    parent = {}

    def find(node):
        node = node.lower()
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if line.startswith("x_PM"):
            ports = fields[2:-1]
            for port in ports[1:]:
                parent[find(port)] = find(ports[0])
        elif line.startswith("N"):
            devices.append(fields[1:4])
    return find, [tuple(find(node) for node in device) for device in devices]


@pytest.mark.parametrize("cell", sorted(frames.STORAGE_NODES))
def test_storage_nodes_fit_the_cell(tmp_path, cell):
    """MS and SS are driven by devices that MH and SH gate, SH drives QN, and the five nets differ."""
    from utmost_fin.cell import characterise as cells
    _, _, variants = cells.build_variants(cell, [], out=str(tmp_path))
    find, devices = _nets(variants["drawn"].netlist.text, cell)
    net = {role: find(node.split(".")[-1]) for role, node in frames.STORAGE_NODES[cell].items()}
    assert len(set(net.values())) == 5, net

    def driven_by(role):
        return {end for drain, gate, source in devices if gate == net[role] for end in (drain, source)}

    assert net["MS"] in driven_by("MH")
    assert net["SS"] in driven_by("SH")
    assert net["QN"] in driven_by("SH")


def test_reading_options():
    assert Reading("ground", "ours", "sparse").options == "gmin=1e-18 abstol=1e-13 "
    assert Reading("supply", "default", "klu").options == "klu abstol=1e-13 "
    assert len({reading.key for reading in frames.READINGS}) == 8


# the decks

class _Engine:
    def __init__(self, levels):
        self.levels = levels
        self.decks = []

    def load(self, deck):
        self.decks.append(deck)

    def op(self):
        pass

    def vector(self, name):
        return self.levels[name]


def test_ground_frame_deck_is_the_characterisation_deck(monkeypatch):
    """Our ground-frame reading at gmin 1e-18 with the sparse solver must be the deck that
    measure.leakage_state sends, title line aside."""
    netlist = measure.Netlist(CELL, VARIANT, f".subckt {VARIANT} VSS VDD CLK D QN\n.ends")
    state = next(s for s in cell_states.leakage_states(CELL) if s.when == WHEN)
    written = {"xdut.n_m6_g": 0.699, "xdut.n_m5_g": 0.001}
    engine = _Engine({"qn": [0.0], "vvdd#branch": [-1e-10], "vclk#branch": [0.0], "vd#branch": [0.0]})
    monkeypatch.setattr(jobs, "engine", lambda: engine)
    monkeypatch.setattr(measure, "written_nodes", lambda *args: written)
    measure.leakage_state(netlist, state)
    ours = frames.frame_deck(netlist, state, written, Reading("ground", "ours", "sparse"))
    assert ours.splitlines()[1:] == engine.decks[-1].splitlines()[1:]

    supply = frames.frame_deck(netlist, state, written, Reading("supply", "default", "klu"))
    assert "vvdd VDD 0 0.7\n" in supply and "vvss VSS 0 0\n" in supply
    assert "vclk CLK 0 0.7\n" in supply and "vd D 0 0\n" in supply
    assert ".nodeset v(xdut.n_m6_g)=0.699\n" in supply
    assert ".option klu abstol=1e-13 temp=25.0 tnom=25\n" in supply


def test_variant_without_its_sliced_netlist_fails(tmp_path):
    with pytest.raises(FramesError, match="no sliced netlist of DHLx1_ASAP7_75t_R__x"):
        frames._netlist(str(tmp_path), "TT", "DHLx1_ASAP7_75t_R__x")


# simulation, about 12 s on one core

def test_ground_frame_reads_the_cell_report_and_the_hold():
    """The sliced DFFHQNx1 whole-cell variant in one state: our ground-frame op reads the
    committed cell report's sliced figure, and the hold agrees with it."""
    path = BUILD / "netlists" / "TT" / "rvt" / f"{VARIANT}.sliced.sp"
    if not path.is_file():
        pytest.fail(f"{path}: missing; write it with 'utmost-fin cell {CELL} --distort all=neck:7 "
                    "--netlists-only'")
    readings = jobs.run(frames._job, [(frames._netlist(str(BUILD), "TT", VARIANT), WHEN, "TT")], jobs=1,
                        out=str(BUILD))[0]
    sliced, _, _ = Figures(None, "TT", "rvt", ROOT / "reports" / "cells").get(VARIANT, "sliced")
    assert readings["ground/ours/sparse"]["all_pw"] == pytest.approx(sliced[WHEN], rel=1e-3)
    assert readings["held"]["all_pw"] == pytest.approx(sliced[WHEN], rel=0.02)
    storage = frames.storage_levels(CELL, readings["held"]["nodes"])
    assert storage["QN"] > 0.63 and storage["SH"] < 0.07
