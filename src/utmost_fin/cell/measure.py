"""Leakage, clock-to-output delay and slew, and pin capacitance of one cell netlist."""

from dataclasses import dataclass

import numpy as np

from .. import jobs, kit
from ..spice.deck import render
from ..spice.engine import SpiceError
from . import states as cell_states

STEP = 200e-12          # one write vector
EDGE = 10e-12           # input edges of the state-writing transient

# Only nodes near a rail seed the leakage op. The middle node of an off stack sits
# wherever the write left it, and seeding it made two SDFHx1 states flip in the op.
RAIL_BAND = 0.05
EVERY_NODE = 0.5


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Netlist:
    """A cell netlist variant: subcircuit text and the name it defines."""
    cell: str           # kit cell (function, ports)
    name: str           # subcircuit name in text
    text: str
    kind: str | None = None     # drawn, equivalent, sliced, egl_on or egl_off, where known

    @property
    def label(self):
        """The name in errors. Every variant of a distorted cell defines the same subcircuit
        name, so the kind goes beside it."""
        return f"{self.name} ({self.kind})" if self.kind else self.name


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def vector_points(pin, vectors, vdd, offset=0.0, step=STEP, edge=EDGE):
    """PWL points of one input stepping through the vectors, one per step."""
    points = [(0.0, vectors[0][pin] * vdd + offset)]
    for index in range(1, len(vectors)):
        before, after = vectors[index - 1][pin], vectors[index][pin]
        if before != after:
            start = index * step
            points += [(start, before * vdd + offset), (start + edge, after * vdd + offset)]
    return points


def _vector_sources(pins, vectors, vdd, offset=0.0, step=STEP, edge=EDGE):
    """PWL sources stepping through input vectors, one per step."""
    return [f"v{pin.lower()} {pin} 0 {_pwl(vector_points(pin, vectors, vdd, offset, step, edge))}"
            for pin in pins]


def _ports(cell):
    return " ".join(cell_states.CELL_PORTS[cell])


def crossing(times, values, level, after, rising):
    """First time after 'after' that values cross level in the given direction."""
    times = np.asarray(times)
    values = np.asarray(values)
    start = np.searchsorted(times, after)
    for i in range(max(start, 1), len(times)):
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            moment = times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a)
            if moment >= after:
                return moment
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                       f"after {after * 1e12:.1f} ps")


# Written states

def write(netlist, vectors, corner="TT", what="state", loads=""):
    """The engine after a transient that steps through the vectors, one per STEP, with a
    2 ps maximum step."""
    point = kit.corner(corner)
    engine = jobs.engine()
    inputs, _ = cell_states.cell_pins(netlist.cell)
    deck = render("cell_tran", title=f"{netlist.name} write {what}",
                  models=kit.model_file(corner), temp=point.temp, netlist=netlist.text,
                  ports=_ports(netlist.cell), cell=netlist.name, vdd=point.vdd,
                  sources="\n".join(_vector_sources(inputs, list(vectors), point.vdd)), loads=loads)
    try:
        load_and_run(engine, deck, lambda: engine.tran(1e-12, len(vectors) * STEP, 0.0, 2e-12))
    except SpiceError:
        # The sliced SDFHx1 with all=neck:7 at FF found no op at the start of the write before
        # CLK rise -> QN rise (D=0 SE=0 SI=0 stored=1), with more iterations too. Such a write
        # starts without an op (uic): every node at 0 V and the sources at their first levels.
        # The write runs a full clock cycle, and each user checks the state it leaves.
        engine.load(deck)
        engine.tran(1e-12, len(vectors) * STEP, 0.0, 2e-12, uic=True)
    return engine


# Ops at FF stop after ngspice's 100 Newton iterations (itl1) and the gmin and source stepping
# that follow: the op at the start of the write of the sliced DFFLQNx2 with all=neck:7 before
# CLK fall -> QN rise ("Transient op failed"), the leakage op of the sliced ICGx2 with
# all=neck:7 in (CLK * ENA * SE * !GCLK) ("singular matrix") and the op of one of its
# capacitance runs. KLU and Gear fail there too, and 1000 iterations converge
# (tests/test_corner_runs.py). A run that fails is therefore loaded again and run once more with
# that limit; a run that passed before does not move.
RETRY_ITERATIONS = 1000


def load_and_run(engine, deck, analysis):
    """Load the deck and run the analysis; when it fails, once more from a fresh load with the
    Newton iteration limit at RETRY_ITERATIONS."""
    engine.load(deck)
    try:
        analysis()
    except SpiceError:
        engine.load(deck)
        engine.command(f"option itl1={RETRY_ITERATIONS}")
        analysis()


# Leakage

def written_nodes(netlist, vectors, corner="TT", what="state", band=RAIL_BAND):
    """Node voltages at the end of a transient that steps through the vectors, for nodes
    of the cell within band of a rail: the .nodeset of an op that holds the state."""
    vdd = kit.corner(corner).vdd
    engine = write(netlist, vectors, corner, what)
    nodes = {name: engine.vector(name)[-1] for name in engine.vectors()
             if "#" not in name and name.startswith("xdut.")}
    return near_rail(nodes, vdd, band)


def near_rail(nodes, vdd, band=RAIL_BAND):
    """The nodes within band of a rail."""
    return {name: level for name, level in nodes.items()
            if min(abs(level), abs(level - vdd)) <= band * vdd}


def leakage_deck(netlist, state, nodes, corner="TT"):
    """Deck of a leakage op with the inputs held, VDD at 0 V, VSS at -Vdd and every given node
    seeded by .nodeset."""
    point = kit.corner(corner)
    vdd = point.vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    held = [f"v{pin.lower()} {pin} 0 {state.inputs[pin] * vdd - vdd:.9g}" for pin in inputs]
    nodesets = [f".nodeset v({name})={level - vdd:.9g}" for name, level in nodes.items()]
    return render("cell_leakage", title=f"{netlist.name} leakage {state.when}",
                  models=kit.model_file(corner), temp=point.temp, netlist=netlist.text,
                  ports=_ports(netlist.cell), cell=netlist.name, vss=-vdd,
                  sources="\n".join(held), nodesets="\n".join(nodesets))


def leakage_state(netlist, state, corner="TT"):
    """Leakage of one state in pW, VDD and the inputs held high counted, with the settled
    output levels."""
    vdd = kit.corner(corner).vdd
    engine = jobs.engine()
    inputs, _ = cell_states.cell_pins(netlist.cell)
    vectors = list(state.writes) + [state.inputs]

    # The op starts from the nodes near a rail, then with KLU, then from every written node,
    # and last the state is held by a transient (_held_state), which fails if it does not
    # hold either. Each later start runs only where the ones before failed or missed the
    # state, so no state that held before moves.
    # The sliced ICGx2 with all=neck:7 at FF needed every node in (CLK * ENA * SE * !GCLK),
    # where the first two starts left GCLK high, and so did the sliced DFFHQNx1 with the
    # long_taper contours at TT in (CLK * !D * !QN), where they left QN high.
    written = written_nodes(netlist, vectors, corner, state.when, EVERY_NODE)
    solved = solved_op(engine, leakage_deck(netlist, state, near_rail(written, vdd), corner))
    if not solved or _missed_outputs(engine, state, vdd):
        solved = op_with_klu(engine)
    if not solved or _missed_outputs(engine, state, vdd):
        solved = solved_op(engine, leakage_deck(netlist, state, written, corner))
    if not solved or _missed_outputs(engine, state, vdd):
        return _held_state(engine, netlist, state, corner, written)
    levels = {pin: engine.vector(pin.lower())[0] + vdd for pin in state.outputs}
    currents = {pin: -engine.vector(f"v{pin.lower()}#branch")[0] for pin in inputs}
    power = source_power(-engine.vector("vvdd#branch")[0], currents, state.inputs, vdd,
                         f"{netlist.label}: state {state.when}")
    return power, levels


def solved_op(engine, deck):
    """Whether the op of the deck converges, with more iterations where it first fails."""
    try:
        load_and_run(engine, deck, engine.op)
        return True
    except SpiceError:
        return False


# The sliced DFFASRHQNx1 with all=neck:7 at FF in (CLK * D * RESETN * !SETN * !QN) stops in every
# op start above, with KLU and more iterations too, and so does a transient written with VDD at
# 0 V; the sliced SDFHx1 with all=neck:7 at FF in (!CLK * !D * !SE * SI * QN) converges in every
# start to the other stored level, although its write leaves QN high. Where no op holds the
# state, it is read as the second leakage simulation reads one: a Gear transient from every
# written node (uic, so no op) holds the inputs for HOLD_S, the outputs must stay at their rails
# and the currents are the means over its last tenth. The first case read 131.08 pW, and its
# equivalent netlist 131.54 pW in the op and 131.61 pW held.
HOLD_S = 100e-6
HOLD_MAX_STEP_S = 1e-6
HOLD_FIRST_STEP_S = 10e-12
HOLD_SETTLED_PCT = 0.25


def hold_deck(netlist, state, nodes, corner="TT"):
    """Deck of a hold: inputs at their held levels, every node started where it is given, with
    VDD at 0 V and VSS at -Vdd."""
    point = kit.corner(corner)
    vdd = point.vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    sources = [f"v{pin.lower()} {pin} 0 {state.inputs[pin] * vdd - vdd:.9g}" for pin in inputs]
    initial = [f".ic v({name})={level:.9g}" for name, level in sorted(nodes.items())]
    return render("leakage_hold", title=f"{netlist.name} hold {state.when}", models=kit.model_file(corner),
                  temp=point.temp, netlist=netlist.text, ports=_ports(netlist.cell), cell=netlist.name,
                  vss=-vdd, sources="\n".join(sources), initial="\n".join(initial))


def hold_state(engine, netlist, state, nodes, corner="TT"):
    """Hold the state for HOLD_S from the given node voltages (uic, so no op): the outputs'
    levels at the end, the mean VDD current over the last tenth with its drift in %, and the
    inputs' mean currents."""
    vdd = kit.corner(corner).vdd
    inputs, _ = cell_states.cell_pins(netlist.cell)
    engine.load(hold_deck(netlist, state, nodes, corner))
    engine.command(f"tran {HOLD_FIRST_STEP_S:.6g} {HOLD_S:.6g} 0 {HOLD_MAX_STEP_S:.6g} uic")
    levels = {pin: engine.vector(pin.lower())[-1] + vdd for pin in state.outputs}
    time = engine.vector("time")
    vdd_current = tail_mean(time, -np.asarray(engine.vector("vvdd#branch")), HOLD_S)
    currents = {pin: tail_mean(time, -np.asarray(engine.vector(f"v{pin.lower()}#branch")), HOLD_S)[0]
                for pin in inputs}
    return levels, vdd_current, currents


def _held_state(engine, netlist, state, corner, written):
    vdd = kit.corner(corner).vdd
    where = f"{netlist.label}: state {state.when}"
    nodes = {**written, **{pin.lower(): bit * vdd for pin, bit in state.outputs.items()}}
    levels, (vdd_current, drift), currents = hold_state(
        engine, netlist, state, {name: level - vdd for name, level in nodes.items()}, corner)
    for pin, bit in state.outputs.items():
        if abs(levels[pin] - bit * vdd) > 0.1 * vdd:
            raise MeasureError(f"{where} does not hold in any op or in a hold: {pin} ends at "
                               f"{levels[pin]:.3f} V, not {bit * vdd:.1f} V")
    if abs(drift) > HOLD_SETTLED_PCT:
        raise MeasureError(f"{where} has not settled in its hold: the current moved {drift:+.3f}%")
    return source_power(vdd_current, currents, state.inputs, vdd, where), levels


def tail_mean(time, current, stop):
    """Mean of a current over the last tenth of a transient, and its drift from the tenth
    before, in %."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if len(time) < 2 or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the hold must run to {stop:g} s; it ends at "
                           f"{time[-1] if len(time) else None!r}")

    def mean(begin, end):
        mask = (time >= begin) & (time <= end)
        if mask.sum() < 2:
            raise MeasureError(f"the hold has {mask.sum()} points between {begin:g} and {end:g} s")
        return float(np.trapezoid(current[mask], time[mask]) / (time[mask][-1] - time[mask][0]))

    last, before = mean(0.9 * stop, stop), mean(0.8 * stop, 0.9 * stop)
    return last, 100.0 * (last / before - 1.0)


def _missed_outputs(engine, state, vdd):
    """(pin, level, target) of each output that the op leaves more than 10% from its rail;
    every output, at no level, when the op failed."""
    missed = []
    for pin, expected in state.outputs.items():
        try:
            level = engine.vector(pin.lower())[0] + vdd
        except SpiceError:
            missed.append((pin, float("nan"), expected * vdd))
            continue
        if abs(level - expected * vdd) > 0.1 * vdd:
            missed.append((pin, level, expected * vdd))
    return missed


# The sliced SDFHx1_ASAP7_75t_SL__all_neck7 in (CLK * !D * !SE * SI * QN) converged with the
# Sparse 1.3 solver to an op with QN at 0.40 V, from the same seeds under which the equivalent
# netlist holds QN at the rail. KLU, with the same circuit and tolerances, holds the state,
# so an op that misses its state is solved once more with KLU before it is an error.
def op_with_klu(engine):
    """The loaded circuit's op once more with KLU; whether it converged."""
    engine.command("option klu")
    try:
        engine.op()
        return True
    except SpiceError:
        return False
    finally:
        engine.command("option sparse")


def source_power(vdd_current, input_currents, held, vdd, where="leakage"):
    """Leakage in pW: Vdd times the current that VDD and the inputs held high deliver.

    Currents are taken out of each source into the cell. An input held low sits at VSS and
    delivers no power, and the kit's leakage tables count the inputs held high (the note
    "The kit's leakage tables and the BSIM-CMG version").
    """
    missing = sorted(set(held) - set(input_currents))
    if missing:
        raise MeasureError(f"{where}: no current of input {', '.join(missing)}")
    total = vdd_current + sum(input_currents[pin] for pin, level in held.items() if level)
    if not np.isfinite(total):
        raise MeasureError(f"{where}: the source currents are not finite: VDD {vdd_current!r} A, "
                           f"inputs {input_currents!r}")
    return vdd * total * 1e12


# Clock to output

@dataclass(frozen=True)
class ArcGrid:
    slews: tuple        # ps, 10-90 %
    loads: tuple        # fF


def period_for(slew_ps, load_ff):
    """Clock period that lets the slowest point of a grid settle."""
    return (300.0 + 3.0 * slew_ps / 0.8 + 25.0 * load_ff) * 1e-12


def clock_to_output(netlist, slew_ps, loads_ff, period, corner="TT", first_edge=False):
    """CLK-to-output delay and slew at one input slew, each load set by alter.

    Three active clock edges capture 1, 0 and 1. The output starts (by .ic) at
    the stored-0 level, so every edge switches it. Edge 0 is the first after the
    start and is measured only with first_edge; edges 1 and 2 give the table.
    """
    spec = cell_states.CELLS[netlist.cell]
    if spec["kind"] != "ff":
        raise MeasureError(f"{netlist.cell}: clock-to-output is built for flip-flops only")
    point = kit.corner(corner)
    vdd = point.vdd
    clock = spec["clock"]
    output = spec["output"]
    inverted = spec["inverted"]
    rise_clock = spec["edge"] == "rise"
    inputs, _ = cell_states.cell_pins(netlist.cell)
    ramp = slew_ps * 1e-12 / 0.8
    start = 100e-12

    # clock: active edges at start + k * period
    low, high = (0.0, vdd) if rise_clock else (vdd, 0.0)
    points = [(0.0, low)]
    for k in range(3):
        edge = start + k * period
        points += [(edge, low), (edge + ramp, high),
                   (edge + period / 2, high), (edge + period / 2 + ramp, low)]
    sources = [f"v{clock.lower()} {clock} 0 {_pwl(points)}"]

    # data: 1, 0, 1 at the three edges, moved a quarter period before each
    captured = (1, 0, 1)
    data_points = [(0.0, vdd)]
    for k in (1, 2):
        moment = start + (k - 0.25) * period
        data_points += [(moment, captured[k - 1] * vdd), (moment + EDGE, captured[k] * vdd)]
    for pin in inputs:
        if pin == clock:
            continue
        if pin == "D":
            sources.append(f"vd D 0 {_pwl(data_points)}")
        else:
            raise MeasureError(f"{netlist.cell}: no stimulus for pin {pin} yet")
    initial = vdd if inverted else 0.0
    stop = start + 2 * period + period * 0.75
    deck = render("cell_tran", title=f"{netlist.name} clock to {output} at {slew_ps} ps",
                  models=kit.model_file(corner), temp=point.temp, netlist=netlist.text,
                  ports=_ports(netlist.cell), cell=netlist.name, vdd=vdd,
                  sources="\n".join(sources),
                  loads=f"cload {output} 0 1f\n.ic v({output})={initial}")
    engine = jobs.engine()
    engine.load(deck)
    rows = []
    for load in loads_ff:
        engine.command(f"alter cload={load * 1e-15!r}")
        engine.tran(1e-12, stop, 0.0, min(2e-12, ramp / 4))
        time = engine.vector("time")
        clk = engine.vector(clock.lower())
        out = engine.vector(output.lower())
        result = {"slew_ps": slew_ps, "load_ff": load}
        for k in ((0, 1, 2) if first_edge else (1, 2)):
            output_rises = bool(captured[k]) != inverted
            at = start + k * period
            t_clock = crossing(time, clk, vdd / 2, at - 1e-12, rise_clock)
            t_half = crossing(time, out, vdd / 2, at, output_rises)
            t10 = crossing(time, out, 0.1 * vdd if output_rises else 0.9 * vdd, at, output_rises)
            t90 = crossing(time, out, 0.9 * vdd if output_rises else 0.1 * vdd, at, output_rises)
            if t_half - at > 0.7 * period:
                raise MeasureError(f"{netlist.label}: output edge {k} is late; period too short")
            sense = "rise" if output_rises else "fall"
            key = f"first_{sense}" if k == 0 else sense
            result[f"{key}_delay_ps"] = (t_half - t_clock) * 1e12
            result[f"{key}_slew_ps"] = (t90 - t10) * 1e12
        rows.append(result)
    return rows


# Pin capacitance

def _run_pin(netlist, pin, side, drive, title, stop, corner):
    """Transient with one input driven as given and the others held at side levels."""
    point = kit.corner(corner)
    inputs, _ = cell_states.cell_pins(netlist.cell)
    sources = [drive if name == pin else f"v{name.lower()} {name} 0 {side[name] * point.vdd}"
               for name in inputs]
    deck = render("cell_tran", title=f"{netlist.name} {title}",
                  models=kit.model_file(corner), temp=point.temp, netlist=netlist.text,
                  ports=_ports(netlist.cell), cell=netlist.name, vdd=point.vdd,
                  sources="\n".join(sources), loads="")
    engine = jobs.engine()
    load_and_run(engine, deck, lambda: engine.tran(0.5e-12, stop, 0.0, 1e-12))
    return engine


def pin_capacitance(netlist, pin, side, corner="TT", slew_ps=10.0):
    """Charge over swing on one input, each edge, with the other inputs at side levels.

    Returns (rise fF, fall fF). The charge is integrated from the start of the ramp
    until the current has died out.
    """
    vdd = kit.corner(corner).vdd
    ramp = slew_ps * 1e-12 / 0.8
    # the run starts in the op of the held side levels, so nothing needs to settle before
    # the first ramp (at 200 ps before measurement version 13, with the same values)
    rise_at, fall_at, stop = 20e-12, 420e-12, 820e-12
    drive = (f"v{pin.lower()} {pin} 0 " + _pwl([(0, 0), (rise_at, 0), (rise_at + ramp, vdd),
                                                 (fall_at, vdd), (fall_at + ramp, 0)]))
    engine = _run_pin(netlist, pin, side, drive, f"capacitance of {pin}", stop, corner)
    time = np.array(engine.vector("time"))
    current = -np.array(engine.vector(f"v{pin.lower()}#branch"))

    def charge(begin, end):
        mask = (time >= begin) & (time <= end)
        return float(np.trapezoid(current[mask], time[mask]))

    rise = charge(rise_at, fall_at - 1e-12) / vdd
    fall = -charge(fall_at, stop) / vdd
    return rise * 1e15, fall * 1e15


def pin_capacitance_rc(netlist, pin, side, corner="TT", resistance=5e3):
    """Second estimate: the pin charged through a resistor from a step.

    The charge is the resistor current integrated over each edge, the swing is the
    pin's own, so neither the source branch nor the ramp of pin_capacitance is used.
    """
    vdd = kit.corner(corner).vdd
    rise_at, fall_at, stop = 200e-12, 700e-12, 1200e-12
    step = _pwl([(0, 0), (rise_at, 0), (rise_at + 1e-12, vdd), (fall_at, vdd), (fall_at + 1e-12, 0)])
    drive = f"vdrive drive 0 {step}\nrdrive drive {pin} {resistance!r}"
    engine = _run_pin(netlist, pin, side, drive,
                      f"capacitance of {pin} through {resistance:g} Ohm", stop, corner)
    time = np.array(engine.vector("time"))
    drive = np.array(engine.vector("drive"))
    node = np.array(engine.vector(pin.lower()))
    current = (drive - node) / resistance

    def edge(begin, end):
        mask = (time >= begin) & (time <= end)
        charge = float(np.trapezoid(current[mask], time[mask]))
        swing = float(node[mask][-1] - node[mask][0])
        if abs(swing) < 0.98 * vdd:
            raise MeasureError(f"{netlist.label}: {pin} swung only {swing:.3f} V through "
                               f"{resistance:g} Ohm; the window is too short")
        return charge / swing

    return edge(rise_at, fall_at - 1e-12) * 1e15, edge(fall_at, stop) * 1e15
