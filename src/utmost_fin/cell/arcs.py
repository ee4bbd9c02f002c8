"""Delay arcs of a cell, derived from its function, and their measurement.

An arc edge is one input moving with every other input held, from a written
state, where the cell's function says the output must switch. Edges group into
Liberty timing groups by related pin, output and timing type; a table takes the
slowest side state of its group at each grid point.
"""

from dataclasses import dataclass
from itertools import product

import numpy as np

from .. import jobs, kit
from ..spice.deck import render
from ..spice.engine import SpiceError
from . import constraints
from . import measure
from . import states as cell_states


class ArcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    related: str
    output: str
    related_rises: bool
    output_rises: bool
    side: tuple          # (pin, level) of the other inputs
    stored: object       # stored bit before the edge, None where forced
    writes: tuple        # vectors that set the state, the last one held

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        bit = "" if self.stored is None else f" stored={self.stored}"
        return (f"{self.related} {'rise' if self.related_rises else 'fall'} -> "
                f"{self.output} {'rise' if self.output_rises else 'fall'} ({side}{bit})")


def _control_pins(spec):
    return {spec[name][0] for name in ("clear", "preset") if name in spec}


def timing_type(cell, related, output_rises):
    spec = cell_states.CELLS[cell]
    if related in _control_pins(spec):
        return "preset" if output_rises else "clear"
    if related == spec["clock"]:
        if spec["kind"] == "ff":
            return "rising_edge" if spec["edge"] == "rise" else "falling_edge"
        if spec["kind"] == "latch":
            return "rising_edge" if spec["transparent"] == 1 else "falling_edge"
        return "combinational"
    return "combinational"


def edges(cell):
    """Every input edge that switches an output, in every side state and stored bit."""
    spec = cell_states.CELLS[cell]
    inputs, outputs = cell_states.cell_pins(cell)
    found = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        for levels in product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            for start in (0, 1):
                before = {**side, related: start}
                after = {**side, related: 1 - start}
                forced = cell_states.forced_bit(cell, before)
                for bit in ((forced,) if forced is not None else (0, 1)):
                    writes = cell_states._writes(spec, before, None if forced is not None else bit)
                    old = cell_states.simulate(cell, list(writes))
                    new = cell_states.simulate(cell, list(writes) + [after])
                    for output in outputs:
                        if old[output] is None or new[output] is None or old[output] == new[output]:
                            continue
                        found.append(Edge(related, output, start == 0, new[output] == 1,
                                          tuple(sorted(side.items())),
                                          None if forced is not None else bit, tuple(writes)))
    return found


@dataclass(frozen=True)
class Group:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    edges: tuple

    @property
    def key(self):
        return f"{self.related}>{self.output}:{self.timing_type}"

    def senses(self):
        found = {"rise" if e.output_rises else "fall" for e in self.edges}
        return [sense for sense in ("rise", "fall") if sense in found]


def groups(cell):
    """Liberty timing groups of the cell's delay arcs."""
    by_key = {}
    for edge in edges(cell):
        kind = timing_type(cell, edge.related, edge.output_rises)
        by_key.setdefault((edge.related, edge.output, kind), []).append(edge)
    out = []
    for (related, output, kind), members in by_key.items():
        pairs = {(e.related_rises, e.output_rises) for e in members}
        if kind.endswith("_edge"):
            sense = "non_unate"
        elif all(a == b for a, b in pairs):
            sense = "positive_unate"
        elif all(a != b for a, b in pairs):
            sense = "negative_unate"
        else:
            sense = "non_unate"
        out.append(Group(related, output, kind, sense, tuple(members)))
    return sorted(out, key=lambda g: g.key)


# Measurement

def window_for(slew_ps, load_ff):
    """Time after the input's ramp that lets a point of the grid settle."""
    return measure.period_for(slew_ps, load_ff) / 2 + 100e-12


# A delay run starts where its edge's write ended, not in an op: the write leaves some nodes
# where no op would put them (a node inside an off stack that takes microseconds to settle),
# and the edge must meet them as a running cell does. One write serves every point of the
# edge. Every node of the cell and the output takes its written voltage by .ic, so the run's
# op holds them there, and the related input's ramp begins RESTART_LEAD after the start.
# tests/test_arcs.py holds the restart to one transient through the write and on through
# the edge within 0.02 ps, at 5 ps and 11.52 fF and at 80 ps and 0.72 fF, with the write at
# WRITE_LOAD_FF for both.
RESTART_LEAD = 20e-12
WRITE_LOAD_FF = 0.72        # output load during the write; the output has settled at its end


def written_edge(netlist, edge, corner="TT"):
    """Voltage of every node of the cell and of its output at the end of the edge's write."""
    vdd = kit.corner(corner).vdd
    engine = measure.write(netlist, edge.writes, corner, f"before {edge.label}",
                           loads=f"cload {edge.output} 0 {WRITE_LOAD_FF * 1e-15!r}")
    nodes = {}
    for name in engine.vectors():
        if "#" not in name and (name.startswith("xdut.") or name == edge.output.lower()):
            nodes[name] = engine.vector(name)[-1]
    level = nodes.get(edge.output.lower())
    before = 0.0 if edge.output_rises else vdd
    if level is None or abs(level - before) > 0.1 * vdd:
        shown = "no level" if level is None else f"{level:.3f} V"
        raise ArcError(f"{netlist.label}: the write before {edge.label} leaves {edge.output} at "
                       f"{shown}, not {before:.1f} V")
    return nodes


# A run ends once its output has settled, from where the points before it settled. Its
# settling time runs from the start of the input's ramp to where the output stays within
# SETTLED of its rail. A point after the first slew takes the settling time of its load at
# the slew before, plus the ramps' difference; a later load at the first slew takes twice the
# settling time of the load before; the edge's first point has none. The run stops HOLD after
# that, and is run again to window_for(slew, load) after the ramp when its output has not
# settled and held for HOLD by then, as the first point always is. Where a run stops moves
# no crossing before it, so the table does not depend on these figures, only the time taken
# does (tests/test_arcs.py).
SETTLED = 0.02
HOLD = 20e-12


def settled_after(time, values, level, band, after):
    """The time after 'after' from which values stay within band of level; None when the
    last value lies outside it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) == 0 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise ArcError(f"a run's output of {len(values)} points against {len(time)} times, "
                       f"{np.count_nonzero(~np.isfinite(values))} of them not finite")
    outside = np.nonzero((np.abs(values - level) > band) & (time >= after))[0]
    if abs(values[-1] - level) > band:
        return None
    return float(time[outside[-1] + 1]) if len(outside) else float(max(after, time[0]))


def measure_edge(netlist, edge, points, corner="TT"):
    """Delay and output slew of one edge at each (slew ps, load fF) point, from one write."""
    point = kit.corner(corner)
    vdd = point.vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    nodes = written_edge(netlist, edge, corner)
    held = edge.writes[-1]
    initial = "\n".join(f".ic v({name})={level:.9g}" for name, level in nodes.items())
    by_slew = {}
    for slew_ps, load in points:
        by_slew.setdefault(slew_ps, []).append(load)
    engine = jobs.engine()
    rows = []
    at = RESTART_LEAD
    rail = vdd if edge.output_rises else 0.0
    settling, before = {}, None
    for slew_ps, loads_ff in by_slew.items():
        ramp = slew_ps * 1e-12 / 0.8
        sources = []
        for pin in inputs:
            level = held[pin] * vdd
            if pin == edge.related:
                sources.append(f"v{pin.lower()} {pin} 0 "
                               f"{measure._pwl([(0.0, level), (at, level), (at + ramp, vdd - level)])}")
            else:
                sources.append(f"v{pin.lower()} {pin} 0 {level:.9g}")
        deck = render("cell_tran", title=f"{netlist.name} {edge.label} at {slew_ps:g} ps",
                      models=kit.model_file(corner), temp=point.temp, netlist=netlist.text,
                      ports=measure._ports(netlist.cell), cell=netlist.name, vdd=vdd,
                      sources="\n".join(sources), loads=f"cload {edge.output} 0 1f\n{initial}")
        engine.load(deck)
        last, fresh = None, False
        for load in loads_ff:
            if fresh:
                engine.load(deck)
                fresh = False
            engine.command(f"alter cload={load * 1e-15!r}")
            longest = at + ramp + window_for(slew_ps, load)
            if before is not None and (before[0], load) in settling:
                expected = settling[(before[0], load)] + ramp - before[1]
            else:
                expected = None if last is None else 2 * last
            stop = longest if expected is None else min(longest, at + expected + HOLD)
            while True:
                if _edge_tran(engine, deck, load, stop, min(2e-12, ramp / 4)):
                    fresh = True
                time = engine.vector("time")
                settled = settled_after(time, engine.vector(edge.output.lower()), rail, SETTLED * vdd, at)
                if (settled is not None and time[-1] - settled >= HOLD) or stop >= longest:
                    break
                stop = longest
            if settled is not None:
                settling[(slew_ps, load)] = last = settled - at
            rows.append(_edge_row(netlist, edge, slew_ps, load, vdd, at, engine))
        before = (slew_ps, ramp)
    return rows


# At FF, DFFASRHQNx1's SETN rise -> QN rise with CLK, D and RESETN low stops at 5 ps with a
# time step too small as SETN starts to rise. A delay run that stops so runs again from a fresh
# load in the order that constraint trials take (constraints.RUNS); the points after it load the
# deck afresh, so that no option of the retry carries over to them.
def _edge_tran(engine, deck, load, stop, max_step):
    """One delay run; True when it needed a retry."""
    for attempt, (option, step) in enumerate(constraints.RUNS):
        if attempt:
            engine.load(deck)
            engine.command(f"alter cload={load * 1e-15!r}")
            if option:
                engine.command(option)
        try:
            engine.tran(1e-12, stop, 0.0, max_step * step / constraints.MAX_STEP)
            return attempt > 0
        except SpiceError as error:
            if "timestep too small" not in (error.log or "").lower() or attempt == len(constraints.RUNS) - 1:
                raise


def _edge_row(netlist, edge, slew_ps, load, vdd, at, engine):
    time = engine.vector("time")
    related = engine.vector(edge.related.lower())
    out = engine.vector(edge.output.lower())
    rises = edge.output_rises
    where = f"{netlist.label}: {edge.label} at {slew_ps:g} ps, {load:g} fF"
    if abs(out[0] - (0.0 if rises else vdd)) > 0.1 * vdd:
        raise ArcError(f"{where}: output starts at {out[0]:.3f} V")
    low, high = (0.1 * vdd, 0.9 * vdd) if rises else (0.9 * vdd, 0.1 * vdd)
    t_in = measure.crossing(time, related, vdd / 2, at - 1e-12, edge.related_rises)
    t_half = measure.crossing(time, out, vdd / 2, at, rises)
    t_first = measure.crossing(time, out, low, at, rises)
    t_second = measure.crossing(time, out, high, at, rises)
    if abs(out[-1] - (vdd if rises else 0.0)) > 0.1 * vdd:
        raise ArcError(f"{where}: output ends at {out[-1]:.3f} V")
    return {"slew_ps": slew_ps, "load_ff": load,
            "delay_ps": (t_half - t_in) * 1e12, "transition_ps": (t_second - t_first) * 1e12}


def grid(slews_ps, loads_ff):
    """(slew, load) points of a table, slew by slew."""
    return [(slew, load) for slew in slews_ps for load in loads_ff]


def slowest(measured_edges):
    """Per (slew, load): the largest delay and the largest transition over the edges given."""
    out = {}
    for rows in measured_edges:
        for row in rows:
            key = (row["slew_ps"], row["load_ff"])
            delay, transition = out.get(key, (float("-inf"), float("-inf")))
            out[key] = (max(delay, row["delay_ps"]), max(transition, row["transition_ps"]))
    if not out:
        raise ArcError("no measured edges to take the slowest of")
    return out


def table_rows(cell, measured):
    """Table rows per group, slew and load from the measured edges (edge label -> rows).

    Each row holds the slowest delay and transition of each output sense of its group.
    """
    rows = {}
    for group in groups(cell):
        for sense in group.senses():
            members = [e for e in group.edges if e.output_rises == (sense == "rise")]
            missing = [e.label for e in members if e.label not in measured]
            if missing:
                raise ArcError(f"{cell}: {group.key} has no measurement of {missing[0]}")
            for key, (delay, transition) in slowest([measured[e.label] for e in members]).items():
                row = rows.setdefault((group.key,) + key, {"group": group.key, "slew_ps": key[0],
                                                           "load_ff": key[1]})
                row[f"{sense}_delay_ps"] = delay
                row[f"{sense}_slew_ps"] = transition
    return [rows[key] for key in sorted(rows)]


def group_table(cell):
    """Group key -> what the Liberty writer needs to name the timing group."""
    return {g.key: {"related": g.related, "output": g.output, "timing_type": g.timing_type,
                    "timing_sense": g.timing_sense, "senses": g.senses()} for g in groups(cell)}


def measure_rows(netlist, slew_ps, loads_ff, corner="TT"):
    """Every group's table rows at one input slew, from fresh runs of every edge."""
    measured = {edge.label: measure_edge(netlist, edge, grid([slew_ps], loads_ff), corner)
                for edge in edges(netlist.cell)}
    return table_rows(netlist.cell, measured)
