"""Second leakage simulation: the lowest and the highest state of a cell, held by our own
transient and read by an op started from every node of the hold's end.

The characterisation writes a state with a short transient and reads it in an op seeded from
the near-rail nodes at that transient's end, or from the end of measure.hold_state where no op
holds the state. Here a transient with slower vectors writes the state, our own transient holds
it for SETTLE_S, and an op solved by Newton alone with KLU starts from every node of the hold's
end. Every node of the op must stay within NODE_LIMIT_V of the hold's end. Where that op does
not converge, the state is read from ngspice's own means over the last tenth of our hold. No
code is shared with measure.hold_state or measure.tail_mean, so a fault in the
characterisation's hold shows here. Both count the current that VDD and the inputs held high
deliver, with VDD at 0 V and VSS at -Vdd.
"""

from pathlib import Path

import numpy as np

from .. import jobs, kit
from ..device.iv import TRANSIENT_OP_ON
from ..device.tables import write_json
from ..files import filed, write_text
from ..spice.deck import render
from ..spice.engine import SpiceError
from . import characterise as cells
from . import measure
from . import states as cell_states
from .cell_report import Figures
from .liberty import LibertyError, kit_cell, read_library

WRITE_STEP_S = 500e-12
WRITE_EDGE_S = 20e-12
WRITE_MAX_STEP_S = 2e-12

# our own hold, at the tolerances of the characterisation's leakage op
SETTLE_S = 100e-6
SETTLE_FIRST_STEP_S = 10e-12
SETTLE_MAX_STEP_S = 1e-6
TOLERANCES = "gmin=1e-18 abstol=1e-13 "

# The op runs Newton alone from the hold's end. ngspice's gmin and source stepping start
# again from 0 V, where the sliced SDFHx1 with all=neck:7 at FF in (!CLK * !D * !SE * SI * QN)
# found QN low, and its transient way to an op would be one more transient. Newton needs 101
# to 200 iterations from the hold's end there and in the sliced DFFHQNx1 with all=bulge:8 at FF
# in (CLK * D * !QN), more than ngspice's 100.
OP_ITERATIONS = 1000
NEWTON_ONLY = "optran 1 0 0 0 0 0"

# Over the 88 states of the TT and FF RVT libraries no node of the op moved more than 5.0 mV
# from the hold's end (SDFHx1 sliced with all=neck:7 at FF), while a state that flips moves
# nodes by about Vdd.
NODE_LIMIT_V = 0.02

# The characterisation's hold, which the frames report reads beside its ops
HOLD_S = measure.HOLD_S
SETTLED_PCT = measure.HOLD_SETTLED_PCT

# A state that moves by a factor of 2, or trades places with the other extreme, must
# fail: the lowest and highest states of every released cell are 21% or more apart.
LIMIT_PCT, LIMIT_PW = 2.0, 0.5


class LeakageCheckError(ValueError):
    pass


def extremes(leakage_pw):
    """The lowest and the highest state by value; a tie goes to the first when in sort order."""
    if len(leakage_pw) < 2:
        raise LeakageCheckError(f"need two states or more, have {sorted(leakage_pw)}")
    for when, value in leakage_pw.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) \
                or value <= 0:
            raise LeakageCheckError(f"state {when}: leakage {value!r} is not a positive number")
    ordered = sorted(leakage_pw)
    lowest = min(ordered, key=lambda when: leakage_pw[when])
    highest = max(ordered, key=lambda when: leakage_pw[when])
    if leakage_pw[lowest] == leakage_pw[highest]:
        raise LeakageCheckError("every state has the same leakage; no lowest and highest to tell apart")
    return lowest, highest


def _deck(netlist, title, sources, initial, corner):
    point = kit.corner(corner)
    return render("leakage_hold", title=f"{netlist.name} {title}", models=kit.model_file(corner),
                  temp=point.temp, netlist=netlist.text, ports=measure._ports(netlist.cell),
                  cell=netlist.name, vss=-point.vdd, sources="\n".join(sources),
                  initial="\n".join(initial))


def write_deck(netlist, state, corner="TT"):
    """Deck and stop time of the transient that steps through the state's write vectors."""
    vdd = kit.corner(corner).vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    vectors = list(state.writes) + [state.inputs]
    sources = [f"v{pin.lower()} {pin} 0 " + measure._pwl(measure.vector_points(
        pin, vectors, vdd, offset=-vdd, step=WRITE_STEP_S, edge=WRITE_EDGE_S)) for pin in inputs]
    return _deck(netlist, f"write {state.when}", sources, [], corner), len(vectors) * WRITE_STEP_S


# The sliced DFFASRHQNx1 with all=neck:7 at FF stops in the op at the start of this write in
# (CLK * D * RESETN * !SETN * !QN), with more iterations too, while the same write with VSS at
# 0 V runs; where the first fails, the state is written so and its nodes moved down by Vdd.
def ground_write_deck(netlist, state, corner="TT"):
    """The write of write_deck with VSS at 0 V and VDD at the supply."""
    point = kit.corner(corner)
    inputs, _ = cell_states.cell_pins(netlist.cell)
    vectors = list(state.writes) + [state.inputs]
    sources = measure._vector_sources(inputs, vectors, point.vdd, step=WRITE_STEP_S, edge=WRITE_EDGE_S)
    return render("cell_tran", title=f"{netlist.name} write {state.when}, VSS at 0 V", models=kit.model_file(corner),
                  temp=point.temp, netlist=netlist.text, ports=measure._ports(netlist.cell), cell=netlist.name,
                  vdd=point.vdd, sources="\n".join(sources), loads="")


def _state(netlist, when):
    state = cell_states.state_named(netlist.cell, when)
    if state is None:
        raise LeakageCheckError(f"{netlist.label}: no state {when}")
    return state


def written(engine, netlist, state, corner="TT"):
    """Every node of the cell and its outputs at the end of the write, with VDD at 0 V."""
    vdd = kit.corner(corner).vdd
    _, outputs = cell_states.cell_pins(netlist.cell)
    deck, stop = write_deck(netlist, state, corner)
    shift = 0.0
    try:
        measure.load_and_run(engine, deck, lambda: engine.tran(1e-12, stop, 0.0, WRITE_MAX_STEP_S))
    except SpiceError:
        deck, shift = ground_write_deck(netlist, state, corner), -vdd
        measure.load_and_run(engine, deck, lambda: engine.tran(1e-12, stop, 0.0, WRITE_MAX_STEP_S))
    return {name: engine.vector(name)[-1] + shift for name in engine.vectors()
            if "#" not in name and (name.startswith("xdut.") or name in {p.lower() for p in outputs})}


# Reading by an op from our own hold

def _frame_deck(netlist, title, state, lines, options, corner):
    """Deck with the inputs at their held levels, VDD at 0 V and VSS at -Vdd."""
    point = kit.corner(corner)
    vdd = point.vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    sources = [f"v{pin.lower()} {pin} 0 {state.inputs[pin] * vdd - vdd:.9g}" for pin in inputs]
    return render("leakage_frame", title=f"{netlist.name} {title} {state.when}", models=kit.model_file(corner),
                  temp=point.temp, netlist=netlist.text, ports=measure._ports(netlist.cell), cell=netlist.name,
                  vdd=0, vss=-vdd, options=options, sources="\n".join(sources), nodesets="\n".join(lines))


def settle_deck(netlist, state, nodes, corner="TT"):
    """Our own hold: every given node started by .ic, Gear, the op's tolerances."""
    lines = [f".ic v({name})={level:.9g}" for name, level in sorted(nodes.items())]
    return _frame_deck(netlist, "settle", state, lines, "method=gear " + TOLERANCES, corner)


def op_deck(netlist, state, nodes, corner="TT"):
    """The op from every given node by .nodeset, with KLU and up to OP_ITERATIONS iterations."""
    lines = [f".nodeset v({name})={level:.9g}" for name, level in sorted(nodes.items())]
    return _frame_deck(netlist, "op from the hold", state, lines,
                       f"klu itl1={OP_ITERATIONS} " + TOLERANCES, corner)


def settle(engine, netlist, state, nodes, corner="TT"):
    """Hold the state for SETTLE_S from the given nodes (uic, so no op); each node at the end."""
    engine.load(settle_deck(netlist, state, nodes, corner))
    engine.tran(SETTLE_FIRST_STEP_S, SETTLE_S, 0.0, SETTLE_MAX_STEP_S, uic=True)
    return {name: engine.vector(name)[-1] for name in nodes}


def op_from(engine, netlist, state, nodes, corner="TT"):
    """The op from the given nodes: each node's level, and the currents out of VDD and out of
    each input into the cell."""
    inputs, _ = cell_states.cell_pins(netlist.cell)
    engine.load(op_deck(netlist, state, nodes, corner))
    engine.command(NEWTON_ONLY)
    try:
        engine.op()
    finally:
        engine.command(TRANSIENT_OP_ON)
    levels = {name: engine.vector(name)[0] for name in nodes}
    currents = {pin: -engine.vector(f"v{pin.lower()}#branch")[0] for pin in inputs}
    return levels, -engine.vector("vvdd#branch")[0], currents


def unmoved(where, solved, held, limit=NODE_LIMIT_V):
    """Raise unless every node of the hold's end is in the op, within limit of its level."""
    if not held:
        raise LeakageCheckError(f"{where}: no node of the hold to compare the op with")
    for name in sorted(held):
        level = solved.get(name)
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not np.isfinite(level):
            raise LeakageCheckError(f"{where}: the op has no level of node {name} ({level!r})")
        if abs(level - held[name]) > limit:
            raise LeakageCheckError(f"{where}: node {name} moved {1e3 * (level - held[name]):+.2f} mV "
                                    f"from the end of the hold in the op (limit {1e3 * limit:g} mV)")


def hold_means(engine, inputs, stop=SETTLE_S):
    """ngspice's own means (meas avg) over the last tenth of the loaded hold: the current out
    of VDD, its drift in % from the tenth before, and the current out of each input."""
    def mean(name, source, begin):
        engine.command(f"meas tran {name} avg i({source}) from={begin:.6g} to={begin + stop / 10:.6g}")
        return -engine.vector(name)[0]

    last, before = mean("vdd_last", "vvdd", 0.9 * stop), mean("vdd_before", "vvdd", 0.8 * stop)
    currents = {pin: mean(f"{pin.lower()}_last", f"v{pin.lower()}", 0.9 * stop) for pin in inputs}
    return last, 100.0 * (last / before - 1.0), currents


def drift_within(where, drift, limit=SETTLED_PCT):
    """Raise when the hold's current still moved by more than limit over its last tenth."""
    if not np.isfinite(drift) or abs(drift) > limit:
        raise LeakageCheckError(f"{where} has not settled: its current moved {drift:+.3f}% over the "
                                f"last tenth of the {SETTLE_S:g} s hold (limit {limit:g}%)")


# Newton does not converge from the hold's end in every state. In the sliced DFFASRHQNx1 with
# all=neck:7 at FF in (CLK * D * RESETN * !SETN * !QN) it fails with KLU and 30000 iterations,
# with the Sparse solver and 1000, and with gmin stepping, and its last iterations still move
# nodes inside the nmos stacks (n_m11_s and n_m20_d among them) by 1 to 5 mV. The sliced
# DFFHQNx1 with all=neck:7 at FF in (CLK * D * !QN) fails with KLU and 1000 too. Such a state is
# read from our own hold, by ngspice's own means, and its row says so.
def op_leakage(netlist, when, corner="TT"):
    """Leakage in pW of one state and how it was read: 'op' from the end of our own hold, or
    'hold' where that op does not converge."""
    state = _state(netlist, when)
    vdd = kit.corner(corner).vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    engine = jobs.engine()
    where = f"{netlist.label}: state {when}"

    held = settle(engine, netlist, state, written(engine, netlist, state, corner), corner)
    outputs = {pin: held[pin.lower()] + vdd for pin in state.outputs}
    held_outputs(where, state.outputs, outputs, vdd)
    vdd_current, drift, currents = hold_means(engine, inputs)
    try:
        levels, op_current, op_currents = op_from(engine, netlist, state, held, corner)
    except SpiceError:
        drift_within(where, drift)
        return measure.source_power(vdd_current, currents, state.inputs, vdd, where), "hold"
    unmoved(where, levels, held)
    return measure.source_power(op_current, op_currents, state.inputs, vdd, where), "op"


def held_outputs(where, expected, levels, vdd):
    """Raise unless each output ends within 10% of the supply of its rail."""
    for pin, bit in expected.items():
        if abs(levels[pin] - bit * vdd) > 0.1 * vdd:
            raise LeakageCheckError(f"{where} is not held: {pin} ends at {levels[pin]:.3f} V, "
                                    f"not {bit * vdd:.1f} V")


# The characterisation's hold, for the frames report

def tail_mean(time, current, stop):
    """Mean of a current over the last tenth of a transient, and its drift from the tenth
    before, in %."""
    try:
        return measure.tail_mean(time, current, stop)
    except measure.MeasureError as error:
        raise LeakageCheckError(str(error)) from None


def held_leakage(netlist, when, corner="TT"):
    """Leakage in pW of one state at the end of measure.hold_state, written as op_leakage
    writes it."""
    state = _state(netlist, when)
    vdd = kit.corner(corner).vdd
    engine = jobs.engine()
    nodes = written(engine, netlist, state, corner)
    where = f"{netlist.label}: state {when}"
    try:
        levels, (current, drift), currents = measure.hold_state(engine, netlist, state, nodes, corner)
    except measure.MeasureError as error:
        raise LeakageCheckError(f"{where}: {error}") from None
    held_outputs(where, state.outputs, levels, vdd)
    settled(where, drift)
    return measure.source_power(current, currents, state.inputs, vdd, where)


def settled(where, drift):
    """Raise when the current still moved by more than SETTLED_PCT over the last tenth."""
    if abs(drift) > SETTLED_PCT:
        raise LeakageCheckError(f"{where} has not settled: its current moved {drift:+.3f}% over the "
                                f"last tenth of the {HOLD_S:g} s hold")


def within(value, reference, pct=LIMIT_PCT, pw=LIMIT_PW):
    delta = value - reference
    return 100.0 * delta / reference, abs(delta) <= max(abs(reference) * pct / 100.0, pw)


def compare(ours, held):
    """Rows (when, ours, held, error %, ok) for the states in held; a missing one fails."""
    if not held:
        raise LeakageCheckError("no held leakage to compare")
    rows = []
    for when in sorted(held):
        value = held[when]
        if when not in ours or value is None or not np.isfinite(value):
            rows.append((when, ours.get(when), value, None, False))
            continue
        error, ok = within(value, ours[when])
        rows.append((when, ours[when], value, error, ok))
    return rows


def _job(netlist, when, corner):
    return op_leakage(netlist, when, corner)


def check(netlists, figures, corner="TT", out="build", jobs_count=None):
    """The lowest and highest state of each netlist, held, against our figures.

    netlists and figures map a name to its Netlist and to its leakage (when -> pW).
    Returns name -> rows of compare(), each with how op_leakage read it at the end.
    """
    missing = sorted(set(netlists) - set(figures))
    if missing:
        raise LeakageCheckError(f"no leakage figures for {', '.join(missing)}")
    work, owners = [], []
    for name in sorted(netlists):
        for when in extremes(figures[name]):
            work.append((netlists[name], when, corner))
            owners.append((name, when))
    values = jobs.run(_job, work, jobs=jobs_count, out=out,
                      progress=jobs.Progress("leakcheck", [("held states", 1)] * len(work)))
    held, readings = {}, {}
    for (name, when), (value, reading) in zip(owners, values):
        held.setdefault(name, {})[when] = value
        readings[(name, when)] = reading
    return {name: [row + (readings[(name, row[0])],) for row in compare(figures[name], held[name])]
            for name in sorted(netlists)}


# Every cell of a written library

def library_cells(path, corner=None, flavour=None):
    """Cell names of a written library, in file order; the library is parsed whole."""
    try:
        return read_library(path, corner, flavour, "--library")
    except LibertyError as error:
        raise LeakageCheckError(str(error)) from None


def _netlist(out, corner, name, kind, flavour):
    cell = kit_cell(name)
    if kind == "drawn":
        _, _, variants = cells.build_variants(cell, [], corner, flavour, out)
        return variants["drawn"].netlist
    path = filed(out, "netlists", corner, flavour) / f"{name}.{kind}.sp"
    if not path.is_file():
        raise LeakageCheckError(f"{path}: no {kind} netlist of {name}; write it with "
                                f"'utmost-fin cell {cell} --distort ... --netlists-only'")
    return measure.Netlist(cell, name, path.read_text(), kind)


def worst_row(rows):
    """The row with the largest error; one without a result counts as the worst."""
    if not rows:
        raise LeakageCheckError("no rows to pick the worst of")
    return max(rows, key=lambda row: float("inf") if row["error_pct"] is None else abs(row["error_pct"]))


def check_library(library, corner="TT", flavour="rvt", out="build", jobs_count=None,
                  reports="reports/cells", run_id=None, command=None):
    """Every cell of a library, and the sliced netlist of each distorted one, against our figures.

    Writes out/leakcheck/<corner>/<library>.json and .md; returns the JSON path and the misses.
    """
    figures = Figures(out, corner, flavour, reports)
    netlists, ours, sources = {}, {}, {}
    for name in library_cells(library, corner, flavour):
        for kind in (("drawn",) if "__" not in name else ("equivalent", "sliced")):
            key = f"{name} ({kind})"
            netlists[key] = _netlist(out, corner, name, kind, flavour)
            ours[key], _, sources[key] = figures.get(name, kind)
    results = check(netlists, ours, corner, out, jobs_count)
    rows = [{"netlist": key, "when": when, "ours_pw": theirs, "held_pw": held, "error_pct": error,
             "ok": ok, "read_by": reading, "figures_from": sources[key]}
            for key, table in results.items() for when, theirs, held, error, ok, reading in table]
    misses = [row for row in rows if not row["ok"]]
    worst = worst_row(rows)
    folder = filed(out, "leakcheck", corner, flavour)
    stem = Path(library).stem
    record = {"run_id": run_id, "command": command, "library": str(library), "corner": corner,
              "flavour": flavour,
              "limit_pct": LIMIT_PCT, "limit_pw": LIMIT_PW, "hold_s": SETTLE_S,
              "node_limit_v": NODE_LIMIT_V, "drift_limit_pct": SETTLED_PCT, "rows": rows,
              "worst": worst, "misses": len(misses)}
    path = folder / f"{stem}.json"
    write_json(path, record)
    lines = [f"# Second leakage simulation of {Path(library).name}", "",
             f"Run {run_id}: `{command}`. The lowest and the highest state of each netlist, written by "
             f"a transient, held for {SETTLE_S * 1e6:g} us and read by an op from every node of the "
             f"hold's end (or, where that op does not converge, by the means over the hold's last "
             f"tenth), against our figures (limit {LIMIT_PCT:g}% or {LIMIT_PW:g} pW).", "",
             "| netlist | state | ours (pW) | held (pW) | read by | error | result |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        error = "none" if row["error_pct"] is None else f"{row['error_pct']:+.3f}%"
        held = "none" if row["held_pw"] is None else f"{row['held_pw']:.3f}"
        ours_text = "none" if row["ours_pw"] is None else f"{row['ours_pw']:.3f}"
        lines.append(f"| {row['netlist']} | {row['when']} | {ours_text} | {held} | {row['read_by']} | "
                     f"{error} | {'pass' if row['ok'] else 'MISS'} |")
    worst_error = "none" if worst["error_pct"] is None else f"{worst['error_pct']:+.3f}%"
    lines += ["", f"Worst: {worst_error} ({worst['netlist']}, {worst['when']}); "
              f"{len(misses)} of {len(rows)} states miss."]
    write_text(path.with_suffix(".md"), "\n".join(lines) + "\n")
    return path, misses
