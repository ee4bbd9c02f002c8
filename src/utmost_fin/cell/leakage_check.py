"""Second leakage simulation: the lowest and the highest state of a cell, held by a long
transient and read at its end.

The characterisation writes a state with a short transient and reads it in an op seeded
from the near-rail nodes at that transient's end. Here a transient with slower vectors
writes the state, a second transient starts from every node of the first one's end and
holds the inputs for HOLD_S, and the current is the mean over its last tenth. No op and
no .nodeset is used. Both count the current that VDD and the inputs held high deliver,
with VDD at 0 V and VSS at -Vdd.
"""

from pathlib import Path

import numpy as np

from .. import jobs, kit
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
HOLD_S = measure.HOLD_S

# Nodes between two off devices settle over microseconds. In a probe of DFFHQNx1's eight
# states a 1 us hold still read up to 1.6% from the op, a 100 us hold within 0.06%.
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


def tail_mean(time, current, stop):
    """Mean of a current over the last tenth of a transient, and its drift from the tenth
    before, in %."""
    try:
        return measure.tail_mean(time, current, stop)
    except measure.MeasureError as error:
        raise LeakageCheckError(str(error)) from None


def held_leakage(netlist, when, corner="TT"):
    """Leakage in pW of one state at the end of the hold."""
    state = cell_states.state_named(netlist.cell, when)
    if state is None:
        raise LeakageCheckError(f"{netlist.label}: no state {when}")
    vdd = kit.corner(corner).vdd
    _, outputs = cell_states.cell_pins(netlist.cell)
    engine = jobs.engine()

    deck, stop = write_deck(netlist, state, corner)
    shift = 0.0
    try:
        measure.load_and_run(engine, deck, lambda: engine.tran(1e-12, stop, 0.0, WRITE_MAX_STEP_S))
    except SpiceError:
        deck, shift = ground_write_deck(netlist, state, corner), -vdd
        measure.load_and_run(engine, deck, lambda: engine.tran(1e-12, stop, 0.0, WRITE_MAX_STEP_S))
    nodes = {name: engine.vector(name)[-1] + shift for name in engine.vectors()
             if "#" not in name and (name.startswith("xdut.") or name in {p.lower() for p in outputs})}

    where = f"{netlist.label}: state {when}"
    try:
        levels, (current, drift), currents = measure.hold_state(engine, netlist, state, nodes, corner)
    except measure.MeasureError as error:
        raise LeakageCheckError(f"{where}: {error}") from None
    held_outputs(where, state.outputs, levels, vdd)
    settled(where, drift)
    return measure.source_power(current, currents, state.inputs, vdd, where)


def held_outputs(where, expected, levels, vdd):
    """Raise unless each output ends within 10% of the supply of its rail."""
    for pin, bit in expected.items():
        if abs(levels[pin] - bit * vdd) > 0.1 * vdd:
            raise LeakageCheckError(f"{where} is not held: {pin} ends at {levels[pin]:.3f} V, "
                                    f"not {bit * vdd:.1f} V")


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
    return held_leakage(netlist, when, corner)


def check(netlists, figures, corner="TT", out="build", jobs_count=None):
    """The lowest and highest state of each netlist, held, against our figures.

    netlists and figures map a name to its Netlist and to its leakage (when -> pW).
    Returns name -> rows of compare().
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
    held = {}
    for (name, when), value in zip(owners, values):
        held.setdefault(name, {})[when] = value
    return {name: compare(figures[name], held[name]) for name in sorted(netlists)}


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
             "ok": ok, "figures_from": sources[key]}
            for key, table in results.items() for when, theirs, held, error, ok in table]
    misses = [row for row in rows if not row["ok"]]
    worst = worst_row(rows)
    folder = filed(out, "leakcheck", corner, flavour)
    stem = Path(library).stem
    record = {"run_id": run_id, "command": command, "library": str(library), "corner": corner,
              "flavour": flavour,
              "limit_pct": LIMIT_PCT, "limit_pw": LIMIT_PW, "hold_s": HOLD_S, "rows": rows,
              "worst": worst, "misses": len(misses)}
    path = folder / f"{stem}.json"
    write_json(path, record)
    lines = [f"# Second leakage simulation of {Path(library).name}", "",
             f"Run {run_id}: `{command}`. The lowest and the highest state of each netlist, written by "
             f"a transient and held for {HOLD_S * 1e6:g} us, against our figures (limit "
             f"{LIMIT_PCT:g}% or {LIMIT_PW:g} pW).", "",
             "| netlist | state | ours (pW) | held (pW) | error | result |", "|---|---|---|---|---|---|"]
    for row in rows:
        error = "none" if row["error_pct"] is None else f"{row['error_pct']:+.3f}%"
        held = "none" if row["held_pw"] is None else f"{row['held_pw']:.3f}"
        ours_text = "none" if row["ours_pw"] is None else f"{row['ours_pw']:.3f}"
        lines.append(f"| {row['netlist']} | {row['when']} | {ours_text} | {held} | {error} | "
                     f"{'pass' if row['ok'] else 'MISS'} |")
    worst_error = "none" if worst["error_pct"] is None else f"{worst['error_pct']:+.3f}%"
    lines += ["", f"Worst: {worst_error} ({worst['netlist']}, {worst['when']}); "
              f"{len(misses)} of {len(rows)} states miss."]
    write_text(path.with_suffix(".md"), "\n".join(lines) + "\n")
    return path, misses
