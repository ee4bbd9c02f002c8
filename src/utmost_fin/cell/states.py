"""Leakage states of the sequential cells, from each cell's function."""

from dataclasses import dataclass
from itertools import product

from .. import kit

SUPPLIES = ("VSS", "VDD")

CELL_PORTS = kit.ByCell({
    "DFFHQNx1_ASAP7_75t_R": ("VSS", "VDD", "CLK", "D", "QN"),
    "DFFLQNx2_ASAP7_75t_R": ("VSS", "VDD", "CLK", "D", "QN"),
    "DHLx1_ASAP7_75t_R": ("VSS", "VDD", "CLK", "D", "Q"),
    "ICGx2_ASAP7_75t_R": ("VSS", "VDD", "ENA", "SE", "CLK", "GCLK"),
    "SDFHx1_ASAP7_75t_R": ("VSS", "VDD", "CLK", "SE", "D", "SI", "QN"),
    "DFFASRHQNx1_ASAP7_75t_R": ("VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"),
})

# The stored bit is always the captured data (the Q side), so the QN cells
# show its complement. The kit's preset on IQN is our clear on the stored bit.
CELLS = kit.ByCell({
    "DFFHQNx1_ASAP7_75t_R": {
        "kind": "ff", "clock": "CLK", "edge": "rise",
        "data": lambda pins: pins["D"],
        "output": "QN", "inverted": True,
    },
    "DFFLQNx2_ASAP7_75t_R": {
        "kind": "ff", "clock": "CLK", "edge": "fall",
        "data": lambda pins: pins["D"],
        "output": "QN", "inverted": True,
    },
    "DHLx1_ASAP7_75t_R": {
        "kind": "latch", "clock": "CLK", "transparent": 1,
        "data": lambda pins: pins["D"],
        "output": "Q", "inverted": False,
    },
    "ICGx2_ASAP7_75t_R": {
        "kind": "icg", "clock": "CLK", "transparent": 0,
        "data": lambda pins: pins["ENA"] | pins["SE"],
        "output": "GCLK", "inverted": False,
    },
    "SDFHx1_ASAP7_75t_R": {
        "kind": "ff", "clock": "CLK", "edge": "rise",
        "data": lambda pins: pins["SI"] if pins["SE"] else pins["D"],
        "output": "QN", "inverted": True,
    },
    "DFFASRHQNx1_ASAP7_75t_R": {
        "kind": "ff", "clock": "CLK", "edge": "rise",
        "data": lambda pins: pins["D"],
        "clear": ("RESETN", 0), "preset": ("SETN", 0), "clear_and_preset": 1,
        "output": "QN", "inverted": True,
    },
})


@dataclass(frozen=True)
class LeakageState:
    when: str
    inputs: dict
    outputs: dict
    writes: tuple


def _spec(cell):
    try:
        return CELLS[cell]
    except KeyError:
        raise KeyError(f"unknown cell {cell!r}") from None


def cell_pins(cell):
    spec = _spec(cell)
    inputs = [pin for pin in CELL_PORTS[cell] if pin not in SUPPLIES and pin != spec["output"]]
    return inputs, [spec["output"]]


def _asserted(spec, name, inputs):
    return name in spec and inputs[spec[name][0]] == spec[name][1]


def forced_bit(cell, inputs):
    spec = _spec(cell)
    clear = _asserted(spec, "clear", inputs)
    preset = _asserted(spec, "preset", inputs)
    if clear and preset:
        return spec["clear_and_preset"]
    if clear or preset:
        return int(preset)
    if spec["kind"] != "ff" and inputs[spec["clock"]] == spec["transparent"]:
        return spec["data"](inputs)
    return None


def function_output(cell, inputs, stored):
    spec = _spec(cell)
    forced = forced_bit(cell, inputs)
    bit = stored if forced is None else forced
    if bit is None:
        return {spec["output"]: None}
    value = 1 - bit if spec["inverted"] else bit
    if spec["kind"] == "icg":
        value &= inputs[spec["clock"]]
    return {spec["output"]: value}


def _settle_level(spec):
    if spec["kind"] == "ff":
        return {"rise": 1, "fall": 0}[spec["edge"]]
    return 1 - spec["transparent"]


def simulate(cell, writes):
    spec = _spec(cell)
    clock = spec["clock"]
    stored = None
    previous = None
    for pins in writes:
        forced = forced_bit(cell, pins)
        if forced is not None:
            stored = forced
        elif spec["kind"] == "ff" and previous is not None:
            if previous[clock] != pins[clock] == _settle_level(spec):
                stored = spec["data"](previous)
        previous = pins
    return function_output(cell, writes[-1], stored)


def _load_vector(spec, held, bit):
    control = {spec["clock"]} | {spec[name][0] for name in ("clear", "preset") if name in spec}
    pins = [pin for pin in held if pin not in control]
    candidates = [{**held, **dict(zip(pins, levels))} for levels in product((0, 1), repeat=len(pins))]
    matching = [vector for vector in candidates if spec["data"](vector) == bit]
    return min(matching, key=lambda vector: sum(vector[pin] != held[pin] for pin in pins))


def _writes(spec, held, bit):
    clock = spec["clock"]
    settle = _settle_level(spec)
    load = dict(held) if bit is None else _load_vector(spec, held, bit)

    # two captures, each ending where the bit is safe
    writes = [{**load, clock: level} for level in (1 - settle, settle, 1 - settle, settle)]

    # clock first, then data while the stored bit is shielded
    if held[clock] != settle:
        writes.append({**load, clock: held[clock]})
    if load != held:
        writes.append(dict(held))
    return tuple(writes)


def _when(levels):
    return "(" + " * ".join(("" if level else "!") + pin for pin, level in levels) + ")"


def leakage_states(cell):
    spec = _spec(cell)
    inputs, _ = cell_pins(cell)
    terms = sorted(inputs)
    states = []
    for levels in product((1, 0), repeat=len(terms)):
        held = {pin: dict(zip(terms, levels))[pin] for pin in inputs}
        forced = forced_bit(cell, held)
        for bit in (0, 1) if forced is None else (forced,):
            outputs = function_output(cell, held, bit)
            when = _when([(pin, held[pin]) for pin in terms] + list(outputs.items()))
            writes = _writes(spec, held, None if forced is not None else bit)
            states.append(LeakageState(when, held, outputs, writes))
    return states


def state_named(cell, when):
    """The leakage state of cell with this when string, or None."""
    return next((state for state in leakage_states(cell) if state.when == when), None)
