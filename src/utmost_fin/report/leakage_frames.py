"""Leakage of sliced variants in both supply frames, beside signoff's quoted figures."""

import argparse
import json
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import jobs, kit
from ..cell import leakage_check, measure
from ..cell import states as cell_states
from ..cell.cell_report import REPORTS, Figures
from ..device.tables import run_id as new_run_id
from ..device.tables import write_json
from ..files import filed, write_text
from ..spice.deck import render
from ..spice.engine import SpiceError

CASES = Path("tests") / "cases" / "leakage" / "frames.json"
REPORT = Path("reports") / "leakage_frames.md"


@dataclass(frozen=True)
class Reading:
    frame: str          # ground or supply
    gmin: str           # ours or default
    solver: str         # sparse or klu

    @property
    def options(self):
        text = "gmin=1e-18 " if self.gmin == "ours" else ""
        text += "abstol=1e-13 "
        return ("klu " if self.solver == "klu" else "") + text

    @property
    def key(self):
        return f"{self.frame}/{self.gmin}/{self.solver}"


READINGS = tuple(Reading(frame, gmin, solver) for solver in ("sparse", "klu")
                 for frame in ("ground", "supply") for gmin in ("ours", "default"))
OURS = Reading("ground", "ours", "sparse")

# Storage nodes by the kit schematic's net names, each read at one device terminal of the
# extracted netlist. The kit's .sp numbers its devices apart from its .cdl, so each terminal
# was found from what it connects: MH gates the MS inverter, SH gates SS and the output stage.
STORAGE_NODES = {
    "DFFHQNx1_ASAP7_75t_R": {"MH": "xdut.n_m6_g", "MS": "xdut.n_m5_g", "SH": "xdut.n_m11_g",
                             "SS": "xdut.n_m9_g", "QN": "qn"},
    "SDFHx1_ASAP7_75t_R": {"MH": "xdut.n_m9_g", "MS": "xdut.n_m8_g", "SH": "xdut.n_m15_g",
                           "SS": "xdut.n_m12_g", "QN": "qn"},
    "DFFASRHQNx1_ASAP7_75t_R": {"MH": "xdut.n_m8_g", "MS": "xdut.n_m5_g", "SH": "xdut.n_m15_g",
                                "SS": "xdut.n_m11_g", "QN": "qn"},
}

# Signoff's judged figure (every source), its VDD-only figure, and both again from its own
# deck with every source and .nodeset moved by -Vdd, run in ngspice
SIGNOFF_FIGURES = ("all_pw", "vdd_pw", "ground_all_pw", "ground_vdd_pw")

# A node that moved by this much between two readings of one state has flipped or floats.
FLIP_V = 0.1 * 0.7


class FramesError(ValueError):
    pass


# Cases file

def _field(record, name, kind, where):
    if not isinstance(record, dict) or name not in record:
        raise FramesError(f"{where}: no field '{name}'")
    value = record[name]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value == value \
                or value <= 0:
            raise FramesError(f"{where}: field '{name}' is {value!r}, not a positive number")
        return float(value)
    if not isinstance(value, kind) or (kind is str and not value.strip()):
        raise FramesError(f"{where}: field '{name}' is {value!r}, not a {kind.__name__}")
    return value


def read_cases(path):
    """The signoff run and its cases; a missing or garbled field names the file and field."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise FramesError(f"{path}: no such cases file") from None
    except json.JSONDecodeError as error:
        raise FramesError(f"{path}: not JSON ({error})") from None
    run = _field(record, "signoff_run", dict, str(path))
    for name in ("started", "version", "configuration"):
        _field(run, name, str, f"{path}: signoff_run")
    cases = _field(record, "cases", list, str(path))
    if not cases:
        raise FramesError(f"{path}: field 'cases' is empty")
    out = []
    for index, case in enumerate(cases):
        where = f"{path}: cases[{index}]"
        variant = _field(case, "variant", str, where)
        when = _field(case, "when", str, where)
        cell = variant.split("__")[0]
        if cell not in cell_states.CELLS:
            raise FramesError(f"{where}: field 'variant' names {variant}, whose cell {cell} is unknown")
        if when not in {s.when for s in cell_states.leakage_states(cell)}:
            raise FramesError(f"{where}: field 'when' is {when!r}, not a state of {cell}")
        signoff = _field(case, "signoff", dict, where)
        for name in SIGNOFF_FIGURES:
            _field(signoff, name, float, f"{where}: signoff")
        roles = set(STORAGE_NODES.get(cell, {}))
        if not roles:
            raise FramesError(f"{where}: field 'variant' names {variant}, whose cell has no storage nodes named")
        for name in ("seed_v", "settled_v", "ground_settled_v"):
            levels = _field(signoff, name, dict, f"{where}: signoff")
            if set(levels) != roles:
                raise FramesError(f"{where}: signoff: field '{name}' gives {sorted(levels)}, "
                                  f"not {sorted(roles)}")
            for node, level in levels.items():
                if isinstance(level, bool) or not isinstance(level, (int, float)):
                    raise FramesError(f"{where}: signoff: field '{name}' gives {node} as {level!r}")
        out.append(case)
    return run, out


def worst_case(cases, liberty):
    """The case whose signoff figure strays furthest from our Liberty figure."""
    if not cases:
        raise FramesError("no cases to pick the worst of")
    return max(cases, key=lambda case: abs(case["signoff"]["all_pw"] / liberty[_case_key(case)] - 1.0))


def largest_move(levels, reference):
    """(node, volts) of the largest difference between two node readings, over the nodes of both."""
    shared = sorted(set(levels) & set(reference))
    if not shared:
        raise FramesError("no node in common between the two readings")
    node = max(shared, key=lambda name: abs(levels[name] - reference[name]))
    return node, levels[node] - reference[node]


def _case_key(case):
    return (case["variant"], case["when"])


# Simulation

def frame_deck(netlist, state, written, reading, corner="TT"):
    """Our leakage op of one state in the reading's frame, seeded as measure.leakage_state does."""
    point = kit.corner(corner)
    vdd = point.vdd
    offset = -vdd if reading.frame == "ground" else 0.0
    inputs, _ = cell_states.cell_pins(netlist.cell)
    held = [f"v{pin.lower()} {pin} 0 {state.inputs[pin] * vdd + offset:.9g}" for pin in inputs]
    nodesets = [f".nodeset v({name})={level + offset:.9g}" for name, level in written.items()]
    return render("leakage_frame", title=f"{netlist.name} leakage {state.when} {reading.key}",
                  models=kit.model_file(corner), temp=point.temp, options=reading.options,
                  netlist=netlist.text, ports=measure._ports(netlist.cell), cell=netlist.name,
                  vdd=f"{vdd + offset:.9g}", vss=f"{offset:.9g}", sources="\n".join(held),
                  nodesets="\n".join(nodesets))


def _node_levels(engine, offset, index):
    return {name: engine.vector(name)[index] - offset for name in engine.vectors()
            if "#" not in name and name != "time" and not name.startswith("v")}


def source_power(vdd_current, input_currents, state, vdd):
    """Power in pW delivered by VDD alone and by every source, the inputs held high included.

    A source's power takes its supply-frame level, which KCL makes right in either frame.
    """
    try:
        every = measure.source_power(vdd_current, input_currents, state.inputs, vdd)
    except measure.MeasureError as error:
        raise FramesError(str(error)) from None
    return vdd * vdd_current * 1e12, every


def measure_case(netlist, when, corner="TT"):
    """Every reading of one state: power in pW and node voltages in the supply frame."""
    state = cell_states.state_named(netlist.cell, when)
    if state is None:
        raise FramesError(f"{netlist.name}: no state {when}")
    vdd = kit.corner(corner).vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    engine = jobs.engine()
    written = measure.written_nodes(netlist, list(state.writes) + [state.inputs], corner, when)
    readings = {}
    for reading in READINGS:
        engine.load(frame_deck(netlist, state, written, reading, corner))
        try:
            engine.op()
        except SpiceError as error:
            if reading == OURS:
                raise
            readings[reading.key] = {"failed": str(error).splitlines()[0]}
            continue
        offset = -vdd if reading.frame == "ground" else 0.0
        currents = {pin: -engine.vector(f"v{pin.lower()}#branch")[0] for pin in inputs}
        ours, every = source_power(-engine.vector("vvdd#branch")[0], currents, state, vdd)
        readings[reading.key] = {"vdd_pw": ours, "all_pw": every, "nodes": _node_levels(engine, offset, 0)}

    held = leakage_check.held_leakage(netlist, when, corner)
    time = engine.vector("time")
    currents = {pin: leakage_check.tail_mean(time, -np.asarray(engine.vector(f"v{pin.lower()}#branch")),
                                             leakage_check.HOLD_S)[0] for pin in inputs}
    vdd_current = leakage_check.tail_mean(time, -np.asarray(engine.vector("vvdd#branch")),
                                          leakage_check.HOLD_S)[0]
    ours, every = source_power(vdd_current, currents, state, vdd)
    if abs(every - held) > 1e-9 * abs(held):
        raise FramesError(f"{netlist.name} {when}: the held figure {held!r} pW is not the hold's own "
                          f"tail mean {every!r} pW")
    readings["held"] = {"vdd_pw": ours, "all_pw": every, "nodes": _node_levels(engine, -vdd, -1)}
    return readings


def _netlist(out, corner, variant, flavour="rvt"):
    path = filed(out, "netlists", corner, flavour) / f"{variant}.sliced.sp"
    if not path.is_file():
        raise FramesError(f"{path}: no sliced netlist of {variant}; write it with 'utmost-fin cell "
                          f"{variant.split('__')[0]} --distort ... --netlists-only'")
    return measure.Netlist(variant.split("__")[0], variant, path.read_text(), "sliced")


def _job(netlist, when, corner):
    return measure_case(netlist, when, corner)


# Report

def _pct(value, reference):
    return 100.0 * (value / reference - 1.0)


def storage_levels(cell, nodes):
    """The named storage nodes of a cell in one reading; a missing node is an error."""
    names = STORAGE_NODES.get(cell)
    if names is None:
        raise FramesError(f"no storage nodes named for {cell}")
    missing = [node for node in names.values() if node not in nodes]
    if missing:
        raise FramesError(f"{cell}: nodes {', '.join(missing)} are not in the reading")
    return {role: nodes[node] for role, node in names.items()}


def _gmin_text(gmin):
    return "1e-18" if gmin == "ours" else "default"


def _row(label, frame, gmin, solver, vdd_pw, all_pw, liberty, failed=None):
    if failed:
        return f"| {label} | {frame} | {gmin} | {solver} | failed | | failed | |"
    return (f"| {label} | {frame} | {gmin} | {solver} | {vdd_pw:.2f} | {_pct(vdd_pw, liberty):+.2f}% | "
            f"{all_pw:.2f} | {_pct(all_pw, liberty):+.2f}% |")


def spread_sentences(record):
    """What the readings of every case show, as the largest figures over the cases."""
    ground, inputs = 0.0, 0.0
    spread = {"ground": 0.0, "supply": 0.0}
    for case in record["cases"]:
        liberty = case["liberty_pw"]
        readings = case["readings"]
        for value in (readings[OURS.key]["vdd_pw"], readings["held"]["vdd_pw"],
                      case["signoff"]["ground_vdd_pw"]):
            ground = max(ground, abs(_pct(value, liberty)))
        for frame in spread:
            for gmin in ("ours", "default"):
                pair = [readings[Reading(frame, gmin, solver).key] for solver in ("sparse", "klu")]
                if all("vdd_pw" in value for value in pair):
                    moved = abs(pair[0]["vdd_pw"] - pair[1]["vdd_pw"]) / liberty * 100.0
                    spread[frame] = max(spread[frame], moved)
        inputs = max(inputs, _pct(readings[OURS.key]["all_pw"], readings[OURS.key]["vdd_pw"]))
    return [f"In the ground frame our op, the held transient and signoff's own deck read VDD within "
            f"{ground:.2f}% of the Liberty in every case. Changing only the linear solver moves our op "
            f"by up to {spread['ground']:.2f}% in the ground frame and {spread['supply']:.1f}% in the "
            "supply frame, so a supply-frame reading of a sliced netlist is no better than that. The "
            f"inputs held high add up to {inputs:.1f}% to the VDD figure, which signoff counts and our "
            "Liberty does not."]


def markdown(record):
    run = record["signoff_run"]
    worst = record["worst"]
    lines = ["# Leakage of sliced variants in the two supply frames", "",
             "Signoff reads the leakage of a sliced whole-cell variant with VDD at 0.7 V, while our "
             "decks hold VDD at 0 V and VSS at -0.7 V. Here each state is read by our leakage op "
             "(the characterisation's write transient and near-rail `.nodeset`) in both frames, at our "
             "gmin of 1e-18 S and at ngspice's default, with ngspice's sparse solver and with KLU, which "
             "signoff's deck selects. The held transient of the second leakage simulation reads the same "
             "state in the ground frame. Power is given for VDD alone, as our Liberty takes it, and for "
             "every source with the inputs held high, as signoff takes it.", "",
             f"The readings are from run {record['run_id']} (`{record['command']}`). Signoff's figures "
             f"are quoted from its `arcs` run started at {run['started']} ({run['version']}, "
             f"{run['configuration']}). Its ground-frame figures come from its own leakage deck of that "
             "run with every source and `.nodeset` moved by -0.7 V and run in ngspice. Neither was "
             "simulated again here.", "",
             "| variant | state | Liberty | signoff | our op, ground | our op, supply | held |",
             "|---|---|---|---|---|---|---|"]
    for case in record["cases"]:
        liberty = case["liberty_pw"]
        ground = case["readings"][OURS.key]["vdd_pw"]
        supply = [case["readings"][r.key]["vdd_pw"] for r in READINGS
                  if r.frame == "supply" and "failed" not in case["readings"][r.key]]
        held = case["readings"]["held"]["vdd_pw"]
        lines.append(f"| {case['variant']} | {case['when']} | {liberty:.2f} | "
                     f"{case['signoff']['all_pw']:.2f} ({_pct(case['signoff']['all_pw'], liberty):+.1f}%) | "
                     f"{ground:.2f} ({_pct(ground, liberty):+.2f}%) | {min(supply):.2f} to {max(supply):.2f} | "
                     f"{held:.2f} ({_pct(held, liberty):+.2f}%) |")
    lines += ["", "Liberty is our equivalent cell's figure, the other columns read the sliced netlist. The "
              "signoff column counts every source, the others VDD alone. Signoff strays furthest on "
              f"{worst['variant']} {worst['when']}.", "", *spread_sentences(record), ""]

    for case in record["cases"]:
        liberty = case["liberty_pw"]
        signoff = case["signoff"]
        readings = case["readings"]
        lines += [f"## {case['variant']} {case['when']}", "",
                  f"Liberty (equivalent) {liberty:.2f} pW, cell report of the sliced netlist "
                  f"{case['sliced_pw']:.2f} pW.", "",
                  "| reading | frame | gmin | solver | VDD (pW) | against Liberty | every source (pW) | "
                  "against Liberty |", "|---|---|---|---|---|---|---|---|",
                  _row("signoff, arcs run", "supply", "default and 1e-15", "klu", signoff["vdd_pw"],
                       signoff["all_pw"], liberty),
                  _row("signoff's deck", "ground", "default and 1e-15", "klu", signoff["ground_vdd_pw"],
                       signoff["ground_all_pw"], liberty)]
        for reading in READINGS:
            value = readings[reading.key]
            lines.append(_row("our op", reading.frame, _gmin_text(reading.gmin), reading.solver,
                              value.get("vdd_pw"), value.get("all_pw"), liberty, value.get("failed")))
        held = readings["held"]
        failed = [key for key, value in readings.items() if "failed" in value]
        lines += [_row("held transient", "ground", "default", "sparse", held["vdd_pw"], held["all_pw"], liberty),
                  ""]
        if failed:
            lines += [f"ngspice stopped on {', '.join(failed)} ({readings[failed[0]]['failed']}), so "
                      f"{'that reading has' if len(failed) == 1 else 'those readings have'} no figure.", ""]
        lines += ["| node | our op, ground | our op, supply | held | signoff seed | signoff, supply | "
                  "signoff's deck, ground |", "|---|---|---|---|---|---|---|"]
        storage = case["storage"]
        supply = storage.get("supply/ours/sparse")
        for role, node in STORAGE_NODES[case["variant"].split("__")[0]].items():
            lines.append(f"| {role} (`{node}`) | {storage[OURS.key][role]:.4f} | "
                         + ("failed" if supply is None else f"{supply[role]:.4f}")
                         + f" | {storage['held'][role]:.4f} | "
                         f"{signoff['seed_v'][role]:.4f} | {signoff['settled_v'][role]:.4f} | "
                         f"{signoff['ground_settled_v'][role]:.4f} |")
        node, move = case["largest_move"]
        lines += ["", "Node voltages are in volts against VSS. Over every node of the cell, our ground-frame "
                  f"op and the held transient differ by at most {abs(move) * 1e3:.2f} mV (`{node}`), so "
                  + ("no node flipped." if abs(move) < FLIP_V else "a node flipped or floats."), ""]
    return "\n".join(lines)


def build(cases_path=CASES, out="build", corner="TT", reports=REPORTS, report=REPORT, jobs_count=None,
          run_id=None, command=None, flavour="rvt"):
    run, cases = read_cases(cases_path)
    figures = Figures(out, corner, flavour, reports)
    liberty, sliced = {}, {}
    for case in cases:
        for kind, table in (("equivalent", liberty), ("sliced", sliced)):
            values, _, source = figures.get(case["variant"], kind)
            if case["when"] not in values:
                raise FramesError(f"{source}: {case['variant']} ({kind}) has no state {case['when']}")
            table[_case_key(case)] = values[case["when"]]
    work = [(_netlist(out, corner, case["variant"], flavour), case["when"], corner) for case in cases]
    results = jobs.run(_job, work, jobs=jobs_count, out=out)

    rows = []
    for case, readings in zip(cases, results):
        cell = case["variant"].split("__")[0]
        key = _case_key(case)
        rows.append({
            "variant": case["variant"], "when": case["when"], "liberty_pw": liberty[key],
            "sliced_pw": sliced[key], "signoff": case["signoff"],
            "readings": {name: {key: value[key] for key in ("vdd_pw", "all_pw", "failed") if key in value}
                         for name, value in readings.items()},
            "storage": {name: storage_levels(cell, value["nodes"]) for name, value in readings.items()
                        if "nodes" in value},
            "largest_move": largest_move(readings[OURS.key]["nodes"], readings["held"]["nodes"]),
        })
    worst = worst_case(cases, liberty)
    record = {"run_id": run_id, "command": command, "corner": corner, "cases_file": str(cases_path),
              "signoff_run": run, "worst": {"variant": worst["variant"], "when": worst["when"]},
              "cases": rows}
    report = Path(report)
    write_json(report.with_suffix(".json"), record)
    write_text(report, markdown(record) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.report.leakage_frames")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="read each case in both frames and write the report")
    command.add_argument("--cases", default=str(CASES))
    command.add_argument("--report", default=str(REPORT))
    command.add_argument("--out", default="build")
    command.add_argument("--corner", default="TT")
    command.add_argument("--reports", default=str(REPORTS))
    command.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    run = new_run_id()
    line = "python -m utmost_fin.report.leakage_frames " + " ".join(
        shlex.quote(a) for a in (sys.argv[1:] if argv is None else argv))
    try:
        path = build(args.cases, args.out, args.corner, args.reports, args.report, args.jobs, run, line)
    except FramesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path} and {Path(path).with_suffix('.json')} (run {run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
