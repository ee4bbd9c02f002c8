"""Setup, hold, recovery, removal and minimum pulse width, by bisection on the interval.

A trial passes when the cell takes the intended level and its output's delay stays
within PUSHOUT of the delay with a wide margin. Every trial starts from the op of its
written state.
"""

from dataclasses import dataclass
from itertools import product

from .. import jobs, kit
from ..spice.deck import render
from ..spice.engine import SpiceError
from . import measure
from . import states as cell_states

PUSHOUT = 0.10
RESOLUTION_PS = 1.0
BRACKET_PS = (-100.0, 156.0)
PULSE_BRACKET_PS = (1.0, 129.0)
WIDE_PS = 200.0
TAIL = 260e-12


class ConstraintError(RuntimeError):
    pass


def _monotonic(points):
    """PWL times must rise: drop a point that falls on or before the previous one."""
    out = [points[0]]
    for time, value in points[1:]:
        if time <= out[-1][0]:
            time = out[-1][0] + 1e-15
        out.append((time, value))
    return out


def _output_after(netlist, deck, stop, final, corner, initial=None):
    """Time and output of the trial, or None when the output does not end at its final level.

    With 'initial', the output at the start (the op) must lie within 10% of that level:
    a state that does not hold is an error, not a failed trial.
    """
    spec = cell_states.CELLS[netlist.cell]
    vdd = kit.corner(corner).vdd
    engine = _transient(deck, stop)
    time = engine.vector("time")
    out = engine.vector(spec["output"].lower())
    if initial is not None and abs(out[0] - initial * vdd) > 0.1 * vdd:
        raise ConstraintError(f"{netlist.label}: the start of '{deck.splitlines()[0].lstrip('* ')}' holds "
                              f"{spec['output']} at {out[0]:.3f} V, not {initial * vdd:.1f} V")
    if abs(out[-1] - final * vdd) > 0.1 * vdd:
        return None
    return time, out


# Under trapezoidal integration one trial met a time step too small at CLK's input node:
# SDFHx1 drawn, hold of SE, SE rising at 5 ps against CLK at 20 ps, 7 ps before the edge.
# Gear integration ran the same deck to its end. The option holds for the loaded circuit only.
# At 9 ps before the edge the same point stopped under both, and ran with a 1 ps maximum step.
GEAR = "option method=gear"
MAX_STEP = 2e-12
# The op at the start of a trial can stop after ngspice's 100 Newton iterations at FF, as the
# write of a state can (measure.RETRY_ITERATIONS); the last run raises that limit.
MORE_ITERATIONS = f"option itl1={measure.RETRY_ITERATIONS}"
RUNS = ((None, MAX_STEP), (GEAR, MAX_STEP), (None, MAX_STEP / 2), (MORE_ITERATIONS, MAX_STEP))


def _transient(deck, stop):
    """Run the trial; a time step too small gets one more run with Gear integration, and
    then one with half the maximum step."""
    engine = jobs.engine()
    for attempt, (option, max_step) in enumerate(RUNS):
        engine.load(deck)
        if option:
            engine.command(option)
        try:
            engine.tran(1e-12, stop, 0.0, max_step)
            return engine
        except SpiceError as error:
            if "timestep too small" not in error.log.lower() or attempt == len(RUNS) - 1:
                raise


def constraint(netlist, spec_trial, run, corner="TT", bracket=BRACKET_PS, resolution=RESOLUTION_PS,
               guess=None):
    """Smallest interval (ps) at which the trial passes within the pushout.

    Every interval tried lies on the grid bracket[0] + k * resolution, so where passing is
    monotonic in the interval the answer does not depend on the guess, only the number of
    trials does.
    """
    reference = run(netlist, spec_trial, WIDE_PS, corner)
    if reference is None:
        raise ConstraintError(f"{netlist.label}: {spec_trial} fails even at {WIDE_PS} ps")
    limit = reference * (1 + PUSHOUT)

    def passes(interval):
        delay = run(netlist, spec_trial, interval, corner)
        return delay is not None and delay <= limit

    low, high = bracket
    if guess is None:
        if not passes(high):
            raise ConstraintError(f"{netlist.label}: {spec_trial} fails at {high} ps")
        if passes(low):
            raise ConstraintError(f"{netlist.label}: {spec_trial} passes at {low} ps; widen the bracket")
    else:
        low, high = _bracket_from(passes, guess, bracket, resolution, f"{netlist.label}: {spec_trial}")
    steps = 0
    while round((high - low) / resolution) > 1:
        middle = low + resolution * (round((high - low) / resolution) // 2)
        if passes(middle):
            high = middle
        else:
            low = middle
        steps += 1
        if steps > 20:
            raise ConstraintError(f"{netlist.label}: {spec_trial} did not converge in 20 steps")
    return high


def _bracket_from(passes, guess, bracket, resolution, what):
    """A failing and a passing interval on the bracket's grid, found by steps that double
    away from the guess and end at the bracket's own limits."""
    low, high = bracket
    start = low + resolution * round((min(max(guess, low), high) - low) / resolution)
    step = resolution
    if passes(start):
        top = start
        while True:
            below = max(top - step, low)
            failed = not passes(below)
            if failed:
                return below, top
            if below == low:
                raise ConstraintError(f"{what} passes at {low} ps; widen the bracket")
            top, step = below, 2 * step
    bottom = start
    while True:
        above = min(bottom + step, high)
        if passes(above):
            return bottom, above
        if above == high:
            raise ConstraintError(f"{what} fails at {high} ps")
        bottom, step = above, 2 * step


def series(value, netlist, points, corner="TT", guesses=None):
    """value(netlist, point, corner, guess) of points that differ only in their slews, in
    order, each search started where predicted() puts it."""
    if guesses is not None and len(guesses) != len(points):
        raise ValueError(f"{len(guesses)} guesses for {len(points)} points")
    out = []
    for point in points:
        out.append(value(netlist, point, corner, guess=predicted(points, out, guesses)))
    return out


def slews_of(point):
    """(data slew, clock slew) of a check; a pulse's one slew stands as its clock slew."""
    if isinstance(point, Check):
        return point.data_slew_ps, point.clock_slew_ps
    return 0.0, point.slew_ps


def predicted(points, values, guesses=None):
    """Where the search of points[len(values)] starts, from the values found before it.

    With a guess for the point (the drawn cell's value there), the guess moved by this
    variant's shift from its guess at the point before. Otherwise a clock slew step repeats
    the same step of the nearest data slew row that has it, and else the values run on in a
    straight line in slew, in the row of a clock slew step or the column of a data slew
    step; with one value known, the search starts from it. Only the number of trials
    depends on this where passing is monotonic in the interval (constraint()).
    """
    index = len(values)
    if guesses is not None and guesses[index] is not None:
        before = guesses[index - 1] if index else None
        return guesses[index] + (values[-1] - before if before is not None else 0.0)
    if not values:
        return None
    known = {slews_of(point): value for point, value in zip(points, values)}
    data, clock = slews_of(points[index])
    last_data, last_clock = slews_of(points[index - 1])
    if last_data == data:
        for row in sorted({d for d, _ in known if d != data}, key=lambda d: (abs(d - data), d)):
            if (row, clock) in known and (row, last_clock) in known:
                return values[-1] + known[(row, clock)] - known[(row, last_clock)]
        line, to = [(c, v) for (d, c), v in known.items() if d == data], clock
    else:
        line, to = [(d, v) for (d, c), v in known.items() if c == clock], data
    if len(line) < 2:
        return values[-1]
    (x1, v1), (x2, v2) = sorted(line, key=lambda item: (abs(item[0] - to), item[0]))[:2]
    return v1 + (v2 - v1) * (to - x1) / (x2 - x1)


def pulse_points(start, width, ramp, low, high):
    """A clock pulse of 50% width 'width' from 'low' to 'high'; a triangle when narrower than the ramp."""
    if width >= ramp:
        return [(start, low), (start + ramp, high), (start + width, high), (start + width + ramp, low)]
    peak = low + (high - low) * (0.5 + 0.5 * width / ramp)
    return [(start, low), (start + 0.5 * (ramp + width), peak), (start + ramp + width, low)]


# Constraint checks, from the DC state of a written state
#
# A transient writes the state once; nodes near a rail at its end seed the op at the
# start of every trial, and the trial's inputs move from there. Started from every node
# where the write left it, SETN's removal on DFFASRHQNx1 with all=neck:7 read 3 ps less:
# the node between M22, M21 and M20 sits at 0.30 V after the write and takes about
# 10 us to reach the 0.70 V of the op (reports/constraint_start.md).

# A trial starts in the op of its written state, so nothing needs to settle before its first
# move: the stimulus is placed so that its earliest edge begins TRIAL_LEAD after the start.
TRIAL_LEAD = 20e-12


@dataclass(frozen=True)
class Check:
    kind: str               # setup, hold, recovery or removal
    pin: str                # the constrained pin
    pin_rises: bool
    side: tuple             # (pin, level) of the pins that do not move
    data_slew_ps: float
    clock_slew_ps: float

    @property
    def captures(self):
        """Setup and recovery trials expect the new level to take effect at the edge."""
        return self.kind in ("setup", "recovery")


# Constrained pins with the side levels under which each is checked; the largest
# value over the sides goes into the table.
CHECKS = kit.ByCell({
    "DFFHQNx1_ASAP7_75t_R": [("D", {})],
    "DFFLQNx2_ASAP7_75t_R": [("D", {})],
    "DHLx1_ASAP7_75t_R": [("D", {})],
    "ICGx2_ASAP7_75t_R": [("ENA", {"SE": 0}), ("SE", {"ENA": 0})],
    "SDFHx1_ASAP7_75t_R": [("D", {"SE": 0, "SI": 0}), ("D", {"SE": 0, "SI": 1}),
                           ("SI", {"SE": 1, "D": 0}), ("SI", {"SE": 1, "D": 1}),
                           ("SE", {"D": 0, "SI": 1}), ("SE", {"D": 1, "SI": 0})],
    "DFFASRHQNx1_ASAP7_75t_R": [("D", {"SETN": 1, "RESETN": 1}),
                                ("RESETN", {"SETN": 1, "D": 1}), ("SETN", {"RESETN": 1, "D": 0})],
})


def active_edge(cell):
    """The clock edge that the constraints refer to: a flop's capturing edge, a latch's closing edge."""
    spec = cell_states.CELLS[cell]
    if spec["kind"] == "ff":
        return spec["edge"] == "rise"
    return spec["transparent"] == 0


def check_kinds(cell, pin):
    spec = cell_states.CELLS[cell]
    if any(spec.get(name, (None,))[0] == pin for name in ("clear", "preset")):
        return ("recovery", "removal"), (True,)     # only the release is constrained
    return ("setup", "hold"), (True, False)


def checks(cell, slews):
    out = []
    for pin, side in CHECKS[cell]:
        kinds, edges = check_kinds(cell, pin)
        for kind in kinds:
            for rises in edges:
                for data_slew in slews:
                    for clock_slew in slews:
                        out.append(Check(kind, pin, rises, tuple(sorted(side.items())), data_slew, clock_slew))
    return out


def _plan(cell, check):
    """Write vectors, expected output levels and whether the output switches at the trial."""
    spec = cell_states.CELLS[cell]
    clock = spec["clock"]
    output = spec["output"]
    clock_rises = active_edge(cell)
    c0, c1 = (0, 1) if clock_rises else (1, 0)
    x1 = 1 if check.pin_rises else 0
    x0 = 1 - x1
    before = {**dict(check.side), clock: c0, check.pin: x0}
    forced = cell_states.forced_bit(cell, before)
    options = []
    for bit in ((forced,) if forced is not None else (1, 0)):
        writes = list(cell_states._writes(spec, before, None if forced is not None else bit))
        initial = cell_states.simulate(cell, writes)[output]
        if check.captures:
            steps = [{**before, check.pin: x1}, {**before, check.pin: x1, clock: c1}]
        else:
            steps = [{**before, clock: c1}, {**before, clock: c1, check.pin: x1}]
        final = cell_states.simulate(cell, writes + steps)[output]
        by_data = check.captures and cell_states.simulate(cell, writes + steps[:1])[output] != initial
        options.append((final != initial, writes, initial, final, by_data))
    switching = [o for o in options if o[0]]
    return (switching or options)[0]


@dataclass(frozen=True)
class CheckStimulus:
    """What one check trial does after its start, times from the start of the trial."""
    switches: bool
    writes: tuple
    initial: int
    final: int
    by_data: bool
    moves: dict             # pin -> PWL points after the held level
    begin: float            # the first move
    stop: float
    cause: float            # the clock's or the pin's 50% point that the delay runs from


def check_stimulus(netlist, check, interval_ps, corner="TT"):
    vdd = kit.corner(corner).vdd
    clock = cell_states.CELLS[netlist.cell]["clock"]
    inputs, _ = cell_states.cell_pins(netlist.cell)
    switches, writes, initial, final, by_data = _plan(netlist.cell, check)
    clock_ramp = check.clock_slew_ps * 1e-12 / 0.8
    data_ramp = check.data_slew_ps * 1e-12 / 0.8
    offset = clock_ramp / 2 + (-1 if check.captures else 1) * interval_ps * 1e-12
    edge = TRIAL_LEAD - min(0.0, offset - data_ramp)
    data_half = edge + offset
    moves = {}
    for pin in inputs:
        level = writes[-1][pin] * vdd
        if pin == clock:
            moves[pin] = [(edge, level), (edge + clock_ramp, vdd - level)]
        elif pin == check.pin:
            moves[pin] = [(data_half - data_ramp / 2, level), (data_half + data_ramp / 2, vdd - level)]
    cause = data_half if by_data else edge + clock_ramp / 2
    return CheckStimulus(switches, tuple(writes), initial, final, by_data, moves,
                         min(edge, data_half - data_ramp), max(edge, data_half) + TAIL, cause)


def _check_deck(netlist, check, interval_ps, corner):
    stimulus = check_stimulus(netlist, check, interval_ps, corner)
    deck = _written_deck(netlist, stimulus.writes, stimulus.moves,
                         f"{check.kind} of {check.pin} at {interval_ps:.3f} ps", corner)
    return deck, stimulus


_WRITTEN = {}


def _start_nodes(netlist, writes, corner):
    """Nodesets of the written state. Only the last state is kept, so the trials of one
    bisection share one write transient."""
    key = (netlist, corner, tuple(tuple(sorted(vector.items())) for vector in writes))
    if key not in _WRITTEN:
        _WRITTEN.clear()
        _WRITTEN[key] = measure.written_nodes(netlist, writes, corner, "trial state")
    return _WRITTEN[key]


def _written_deck(netlist, writes, moves, title, corner):
    """A trial deck: inputs held at the last write vector, the op seeded by the written
    state, then the given PWL points appended to some inputs."""
    spec = cell_states.CELLS[netlist.cell]
    point = kit.corner(corner)
    inputs, _ = cell_states.cell_pins(netlist.cell)
    sources = []
    for pin in inputs:
        points = [(0.0, writes[-1][pin] * point.vdd)] + moves.get(pin, [])
        sources.append(f"v{pin.lower()} {pin} 0 {measure._pwl(_monotonic(points))}")
    nodes = _start_nodes(netlist, writes, corner)
    nodesets = [f".nodeset v({name})={level:.9g}" for name, level in sorted(nodes.items())]
    return render("cell_check", title=f"{netlist.name} {title}",
                  models=kit.model_file(corner), temp=point.temp, netlist=netlist.text,
                  ports=measure._ports(netlist.cell), cell=netlist.name, vdd=point.vdd,
                  sources="\n".join(sources), loads=f"cload {spec['output']} 0 {0.72e-15!r}",
                  nodesets="\n".join(nodesets))


def check_trial(netlist, check, interval_ps, corner="TT"):
    """Delay of the output's switch (ps), 0.0 where it must hold still and does, None on a failure.

    The delay runs from the clock edge, or from the pin's edge where the cell is
    transparent and the pin moves the output.
    """
    vdd = kit.corner(corner).vdd
    deck, stimulus = _check_deck(netlist, check, interval_ps, corner)
    trace = _output_after(netlist, deck, stimulus.stop, stimulus.final, corner, stimulus.initial)
    if trace is None:
        return None
    return judge(*trace, vdd, stimulus.final, stimulus.switches, stimulus.begin, stimulus.cause)


def judge(time, out, vdd, final, switches, begin, cause):
    """A trial's outcome from the output after 'begin' (it already ends within 10% of final).

    Where it must switch: the delay (ps) from 'cause' to its half-supply crossing, or None
    when it never crosses or crosses back. Where it must hold still: 0.0, or None when it
    strays past half the supply.
    """
    if not switches:
        for value, moment in zip(out, time):
            if moment > begin and abs(value - final * vdd) > 0.5 * vdd:
                return None
        return 0.0
    try:
        t_out = measure.crossing(time, out, vdd / 2, begin, final == 1)
    except measure.MeasureError:
        return None
    for value, moment in zip(out, time):
        if moment > t_out and abs(value - final * vdd) > 0.5 * vdd:
            return None
    return (t_out - cause) * 1e12


def check_value(netlist, check, corner="TT", bracket=BRACKET_PS, resolution=RESOLUTION_PS, guess=None):
    """Smallest interval (ps) at which the check's trial passes; see constraint()."""
    return constraint(netlist, check, check_trial, corner, bracket, resolution, guess=guess)


# Minimum pulse width of any cell, from written states

@dataclass(frozen=True)
class PinPulse:
    pin: str
    high: bool              # a high pulse (rise, then fall) or a low one
    side: tuple             # (pin, level) of the pins that do not move
    slew_ps: float


# Pulsed pins, the level each pulses to and the side levels; every level of the pins not
# named is tried and the widest pulse goes into the table. SETN's and RESETN's pulses
# once held CLK low, and signoff found SETN's low pulse on DFFASRHQNx1_ASAP7_75t_L 2 ps too
# short with CLK high.
PULSES = kit.ByCell({
    "DFFHQNx1_ASAP7_75t_R": [("CLK", 1, {}), ("CLK", 0, {})],
    "DFFLQNx2_ASAP7_75t_R": [("CLK", 1, {}), ("CLK", 0, {})],
    "DHLx1_ASAP7_75t_R": [("CLK", 1, {})],
    "ICGx2_ASAP7_75t_R": [("CLK", 0, {"SE": 0}), ("CLK", 1, {"ENA": 1, "SE": 0}),
                          ("CLK", 1, {"ENA": 0, "SE": 1})],
    "SDFHx1_ASAP7_75t_R": [("CLK", 1, {"SE": 0, "SI": 0}), ("CLK", 0, {"SE": 0, "SI": 0})],
    "DFFASRHQNx1_ASAP7_75t_R": [("CLK", 1, {"SETN": 1, "RESETN": 1}), ("CLK", 0, {"SETN": 1, "RESETN": 1}),
                                ("SETN", 0, {"RESETN": 1}), ("RESETN", 0, {"SETN": 1})],
})


def pin_pulses(cell, slews):
    """Every pulse to measure: the data pin (if any is free) at both levels."""
    inputs, _ = cell_states.cell_pins(cell)
    out = []
    for pin, level, side in PULSES[cell]:
        free = [p for p in inputs if p != pin and p not in side]
        for levels in product((0, 1), repeat=len(free)):
            full = {**side, **dict(zip(free, levels))}
            for slew in slews:
                out.append(PinPulse(pin, level == 1, tuple(sorted(full.items())), slew))
    return out


def _pulse_plan(cell, pulse):
    """Write vectors, the output before and after the pulse, whether it moves at the pulse's
    first edge, and whether it only follows the pulse (moves with it and comes back).

    A pulse that stores a new level is preferred; a clock gate's enabled CLK high pulse
    stores nothing and its GCLK follows the pulse.
    """
    spec = cell_states.CELLS[cell]
    output = spec["output"]
    rest, peak = (0, 1) if pulse.high else (1, 0)
    before = {**dict(pulse.side), pulse.pin: rest}
    forced = cell_states.forced_bit(cell, before)
    following = None
    for bit in ((forced,) if forced is not None else (1, 0)):
        writes = list(cell_states._writes(spec, before, None if forced is not None else bit))
        initial = cell_states.simulate(cell, writes)[output]
        opened = cell_states.simulate(cell, writes + [{**before, pulse.pin: peak}])[output]
        final = cell_states.simulate(cell, writes + [{**before, pulse.pin: peak}, before])[output]
        if final != initial:
            return writes, initial, final, opened != initial, False
        if opened != initial and following is None:
            following = writes, initial, opened, True, True
    return following


def pin_pulse_trial(netlist, pulse, width_ps, corner="TT"):
    """Output delay after the pulse edge that moves it (ps), or None when the new level is not taken.

    Where the output only follows the pulse, it must also reach within 10% of the rail it
    moves to and come back; the delay runs from the pulse's first edge.
    """
    vdd = kit.corner(corner).vdd
    planned = _pulse_plan(netlist.cell, pulse)
    if planned is None:
        raise ConstraintError(f"{netlist.cell}: a pulse on {pulse.pin} at {dict(pulse.side)} "
                              f"moves no output")
    writes, initial, moved, at_start, follows = planned
    ramp = pulse.slew_ps * 1e-12 / 0.8
    width = width_ps * 1e-12
    start = TRIAL_LEAD
    low, high = (0.0, vdd) if pulse.high else (vdd, 0.0)
    deck = _written_deck(netlist, writes, {pulse.pin: pulse_points(start, width, ramp, low, high)},
                         f"pulse on {pulse.pin} at {width_ps:.3f} ps", corner)
    final = initial if follows else moved
    trace = _output_after(netlist, deck, start + width + ramp + TAIL, final, corner, initial)
    if trace is None:
        return None
    time, out = trace
    if follows and not reaches(time, out, moved * vdd, 0.1 * vdd, start):
        return None
    try:
        t_out = measure.crossing(time, out, vdd / 2, start, moved == 1)
    except measure.MeasureError:
        return None
    cause = start + ramp / 2 if at_start else start + width + ramp / 2
    return (t_out - cause) * 1e12


def reaches(time, out, level, band, after):
    """Whether the output comes within 'band' of 'level' after 'after'."""
    return any(abs(value - level) <= band for value, moment in zip(out, time) if moment > after)


def pin_pulse_width(netlist, pulse, corner="TT", bracket=PULSE_BRACKET_PS, resolution=RESOLUTION_PS,
                    guess=None):
    """Narrowest pulse (ps, 50% to 50%) after which the output takes its new level within the pushout."""
    return constraint(netlist, pulse, pin_pulse_trial, corner, bracket, resolution, guess=guess)
