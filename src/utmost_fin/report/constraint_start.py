"""Constraint trials started after a written transient against trials started from the
op of the written state.

python -m utmost_fin.report.constraint_start [OUT] [REPORT] measures the SETN removal
point of DFFASRHQNx1 with all=neck:7 both ways, on the equivalent and the sliced
netlist from OUT/netlists/TT, and writes a short report. The trials that go into the
library start from the op (cell/constraints.py). The other start is rebuilt here for
comparison only: the trial starts from every node where the write transient left it
(.ic and uic, no op), after an optional hold at the held inputs.
"""

import sys
from pathlib import Path

import numpy as np

from .. import jobs, kit
from ..cell import constraints
from ..cell import measure
from ..cell import states as cell_states
from ..device.tables import run_id, write_json
from ..files import filed, write_text
from ..spice.deck import render
from ..spice.engine import RECOVERED_IN_TRAN, reached

CELL = "DFFASRHQNx1_ASAP7_75t_R"
VARIANT = "all_neck7"
POINT = constraints.Check("removal", "SETN", True, (("D", 0), ("RESETN", 1)), 5.0, 20.0)
KINDS = ("equivalent", "sliced")

# extra time at the held inputs between the write and the trial; the node between M22,
# M21 and M20 of DFFASRHQNx1 takes about 10 us to reach its level in the op
HOLDS_S = (0.0, 1e-9, 100e-9, 10e-6)
HOLD_MAX_STEP_S = 1e-8

# nodes listed in the report
NODE_FLOOR_V = 0.01
NODE_ROWS = 8


class StartError(ValueError):
    pass


def after_write_nodes(netlist, writes, corner="TT", hold_s=0.0):
    """Every node of the circuit where the write vectors, and hold_s more at the held inputs,
    leave it. The hold is a second transient from those nodes, so its step can grow."""
    point = kit.corner(corner)
    vdd = point.vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    output = cell_states.CELLS[netlist.cell]["output"].lower()
    engine = jobs.engine()
    sources = [f"v{pin.lower()} {pin} 0 {measure._pwl(measure.vector_points(pin, list(writes), vdd))}"
               for pin in inputs]
    engine.load(_deck(netlist, "write", sources, [], corner, load=False))
    engine.tran(1e-12, len(writes) * measure.STEP, 0.0, 2e-12)
    nodes = _nodes(engine, output)
    if hold_s:
        held = [f"v{pin.lower()} {pin} 0 {writes[-1][pin] * vdd:.9g}" for pin in inputs]
        engine.load(_deck(netlist, f"hold {hold_s * 1e9:g} ns", held, _initial(nodes), corner,
                          load=False))
        _uic(engine, hold_s, HOLD_MAX_STEP_S)
        nodes = _nodes(engine, output)
    return nodes


def _nodes(engine, output, at=-1):
    return {name: engine.vector(name)[at] for name in engine.vectors()
            if "#" not in name and (name.startswith("xdut.") or name == output)}


def _initial(nodes):
    return [f".ic v({name})={level:.9g}" for name, level in sorted(nodes.items())]


def _deck(netlist, title, sources, initial, corner, load=True):
    """A transient deck; the write and the hold go unloaded, as in measure.written_nodes, and
    the trial carries the trials' load."""
    point = kit.corner(corner)
    output = cell_states.CELLS[netlist.cell]["output"]
    loads = [f"cload {output} 0 {0.72e-15!r}"] if load else []
    return render("cell_tran", title=f"{netlist.name} {title}", models=kit.model_file(corner),
                  temp=point.temp, netlist=netlist.text, ports=measure._ports(netlist.cell),
                  cell=netlist.name, vdd=point.vdd, sources="\n".join(sources),
                  loads="\n".join(loads + initial))


def _uic(engine, stop, max_step):
    line = f"tran 1e-12 {stop:.6g} 0 {max_step:.6g} uic"
    engine.command(line, recovered=RECOVERED_IN_TRAN)
    reached(engine.vector("time"), float(f"{stop:.6g}"), f"'{line}'")


_AFTER = {}


def _after_write(netlist, writes, corner, hold_s):
    """Only the last state is kept, so the trials of one bisection share one write."""
    key = (netlist, corner, tuple(tuple(sorted(vector.items())) for vector in writes), hold_s)
    if key not in _AFTER:
        _AFTER.clear()
        _AFTER[key] = after_write_nodes(netlist, list(writes), corner, hold_s)
    return _AFTER[key]


def after_write_deck(netlist, check, interval_ps, corner="TT", hold_s=0.0, nodes=None):
    """The trial of constraints.check_trial, started from every node where the write left it
    (.ic and uic) in place of the op seeded by the near-rail nodes; or from the given nodes."""
    vdd = kit.corner(corner).vdd
    stimulus = constraints.check_stimulus(netlist, check, interval_ps, corner)
    inputs, _ = cell_states.cell_pins(netlist.cell)
    sources = []
    for pin in inputs:
        points = [(0.0, stimulus.writes[-1][pin] * vdd)] + stimulus.moves.get(pin, [])
        sources.append(f"v{pin.lower()} {pin} 0 {measure._pwl(constraints._monotonic(points))}")
    if nodes is None:
        nodes = _after_write(netlist, stimulus.writes, corner, hold_s)
    title = f"{check.kind} of {check.pin} at {interval_ps:.3f} ps after the write and {hold_s * 1e9:g} ns"
    return _deck(netlist, title, sources, _initial(nodes), corner), stimulus


def after_write_trial(netlist, check, interval_ps, corner="TT", hold_s=0.0, nodes=None):
    """As constraints.check_trial, from the other start."""
    vdd = kit.corner(corner).vdd
    deck, stimulus = after_write_deck(netlist, check, interval_ps, corner, hold_s, nodes)
    engine = jobs.engine()
    engine.load(deck)
    _uic(engine, stimulus.stop, 2e-12)
    time = np.asarray(engine.vector("time"))
    out = np.asarray(engine.vector(cell_states.CELLS[netlist.cell]["output"].lower()))
    return judge_after_write(time, out, vdd, stimulus, netlist.name)


def judge_after_write(time, out, vdd, stimulus, name="cell"):
    """The trial's outcome; an output that is not at its written level when the trial starts
    is an error, as in the trials from the op."""
    if abs(out[0] - stimulus.initial * vdd) > 0.1 * vdd:
        raise StartError(f"{name}: the write leaves the output at {out[0]:.3f} V, "
                         f"not {stimulus.initial * vdd:.1f} V")
    if abs(out[-1] - stimulus.final * vdd) > 0.1 * vdd:
        return None
    return constraints.judge(time, out, vdd, stimulus.final, stimulus.switches, stimulus.begin,
                             stimulus.cause)


def after_write_value(netlist, check, corner="TT", hold_s=0.0, nodes=None):
    return constraints.constraint(
        netlist, check,
        lambda cell, trial, interval, corner_: after_write_trial(cell, trial, interval, corner_, hold_s, nodes),
        corner)


def op_value(netlist, check, corner="TT"):
    return constraints.check_value(netlist, check, corner)


# Nodes at the start of the trial

def start_nodes(netlist, check, corner="TT", hold_s=0.0):
    """Every cell node where the write (and hold_s more) leaves it, and in the op of the
    written state that the library's trials start from."""
    stimulus = constraints.check_stimulus(netlist, check, 0.0, corner)
    after = after_write_nodes(netlist, list(stimulus.writes), corner, hold_s)
    return after, op_nodes(netlist, stimulus.writes, corner)


def op_nodes(netlist, writes, corner="TT"):
    """Every node in the op of the written state."""
    engine = jobs.engine()
    engine.load(constraints._written_deck(netlist, writes, {}, "op of the written state", corner))
    engine.op()
    return _nodes(engine, cell_states.CELLS[netlist.cell]["output"].lower(), 0)


def differing(after, op, floor=NODE_FLOOR_V):
    """(node, after the write, op, difference) for nodes that differ by more than floor,
    largest difference first; a node missing on either side is an error."""
    if set(after) != set(op):
        raise StartError(f"the two starts hold different nodes: {sorted(set(after) ^ set(op))[:5]}")
    rows = [(name, after[name], op[name], after[name] - op[name]) for name in sorted(after)]
    rows = [row for row in rows if abs(row[3]) > floor]
    return sorted(rows, key=lambda row: -abs(row[3]))


# Report

def _netlist(out, kind, corner="TT"):
    name = f"{CELL}__{VARIANT}"
    path = filed(out, "netlists", corner, "rvt") / f"{name}.{kind}.sp"
    if not path.is_file():
        raise StartError(f"{path}: no netlist; run utmost-fin cell {CELL} --distort all=neck:7 --netlists-only")
    return measure.Netlist(CELL, name, path.read_text())


def _job(what, kind, out, hold_s):
    netlist = _netlist(out, kind)
    if what == "op":
        return op_value(netlist, POINT)
    if what == "after":
        return after_write_value(netlist, POINT, hold_s=hold_s)
    if what == "uic_op":
        writes = constraints.check_stimulus(netlist, POINT, 0.0).writes
        return after_write_value(netlist, POINT, nodes=op_nodes(netlist, writes))
    return start_nodes(netlist, POINT, hold_s=hold_s)


def measure_starts(out="build", jobs_count=None):
    work = [(what, kind, 0.0) for kind in KINDS for what in ("op", "uic_op")]
    work += [("after", kind, hold) for kind in KINDS for hold in HOLDS_S]
    work += [("nodes", "equivalent", hold) for hold in (0.0, HOLDS_S[-1])]
    values = jobs.run(_job, [(what, kind, str(Path(out).resolve()), hold) for what, kind, hold in work],
                      jobs=jobs_count, out=out)
    result = {"op": {}, "uic_op": {}, "after": {}, "nodes": {}}
    for (what, kind, hold), value in zip(work, values):
        if what in ("op", "uic_op"):
            result[what][kind] = value
        elif what == "after":
            result["after"].setdefault(kind, {})[f"{hold:g}"] = value
        else:
            result["nodes"][f"{hold:g}"] = differing(*value)
    return result


def markdown(result, run):
    point = POINT
    side = ", ".join(f"{pin} {level}" for pin, level in point.side)
    lines = [
        "# Constraint trials: start after the write against start from the op", "",
        f"Run {run}: `python -m utmost_fin.report.constraint_start`. The point is the "
        f"{point.kind} of {point.pin} on {CELL}__{VARIANT} with {side}, "
        f"{point.pin} at {point.data_slew_ps:g} ps and CLK at {point.clock_slew_ps:g} ps. "
        "The library's trials start from the op of the written state, seeded by the nodes within "
        "5% of a rail at the end of the write transient. The other start takes every node where "
        "the write transient left it (`.ic` and `uic`, no op), after the inputs were held for the "
        "given time more, and is measured here for comparison only. The last column starts from "
        "the op's own node voltages with `.ic` and `uic`, which shows what the start without an op "
        "moves by itself.", "",
        "| netlist | from the op (ps) | after the write, held 0 ns | 1 ns | 100 ns | 10 us | "
        "op's nodes, `uic` |",
        "|---|---|---|---|---|---|---|"]
    for kind in KINDS:
        after = result["after"][kind]
        cells = " | ".join(f"{after[f'{hold:g}']:.1f}" for hold in HOLDS_S)
        lines.append(f"| {kind} | {result['op'][kind]:.1f} | {cells} | {result['uic_op'][kind]:.1f} |")
    for hold in ("0", f"{HOLDS_S[-1]:g}"):
        rows = result["nodes"][hold]
        lines += ["", f"Equivalent netlist, nodes that differ by more than {NODE_FLOOR_V * 1e3:g} mV "
                      f"between the two starts, the write held {float(hold) * 1e9:g} ns more "
                      f"({len(rows)} nodes, largest {NODE_ROWS} shown):", ""]
        if rows:
            lines += ["| node | after the write (V) | op (V) | difference (mV) |", "|---|---|---|---|"]
            lines += [f"| {name} | {a:.4f} | {b:.4f} | {1e3 * d:+.1f} |" for name, a, b, d in rows[:NODE_ROWS]]
        else:
            lines.append("None.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = argv[0] if argv else "build"
    target = Path(argv[1]) if len(argv) > 1 else Path(out) / "reports" / "constraint_start.md"
    run = run_id()
    result = measure_starts(out)
    write_json(target.with_suffix(".json"), {"run_id": run, **result})
    write_text(target, markdown(result, run))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
