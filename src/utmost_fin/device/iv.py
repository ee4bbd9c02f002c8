"""Drain currents of rectangular and sliced devices, read at a drain held at 0 V."""

import math
from contextlib import contextmanager

from .. import jobs, kit
from ..spice.deck import render
from ..spice.engine import SpiceError

QUANTITIES = ("on", "off")


def bias(device_type, quantity, vdd):
    """Gate and source voltages for a drain at 0 V (bulk follows the source)."""
    sign = -1.0 if device_type == "nmos" else 1.0
    source = sign * vdd
    gate = 0.0 if quantity == "on" else source
    return gate, source


def _deck(device_type, corner, lines):
    point = kit.corner(corner)
    gate, source = bias(device_type, "on", point.vdd)
    return render("device_iv", models=kit.model_file(corner), temp=point.temp,
                  gate=gate, source=source, devices="\n".join(lines))


def _set_bias(engine, device_type, quantity, vdd):
    gate, source = bias(device_type, quantity, vdd)
    engine.command(f"alter vg dc={float(gate)!r}")
    engine.command(f"alter vs dc={float(source)!r}")
    engine.command(f"alter vb dc={float(source)!r}")


def _load_parallel(device_type, flavour, corner, devices):
    """Load parallel devices, each (length, nfin), on shared nodes."""
    engine = jobs.engine()
    model = kit.model_name(device_type, flavour)
    lines = [f"n{i} d g s b {model} l={float(length)!r} nfin={float(nfin)!r}"
             for i, (length, nfin) in enumerate(devices)]
    engine.load(_deck(device_type, corner, lines))
    return engine, kit.corner(corner).vdd


def rectangle_currents(device_type, flavour, corner, points):
    """|Id| on and off for each (length, nfin): one circuit, points set by alter."""
    engine = jobs.engine()
    model = kit.model_name(device_type, flavour)
    vdd = kit.corner(corner).vdd
    engine.load(_deck(device_type, corner, [f"n1 d g s b {model} l=20n nfin=1"]))
    out = []
    with _without_transient_op(engine):
        for quantity in QUANTITIES:
            _set_bias(engine, device_type, quantity, vdd)
            values = []
            for length, nfin in points:
                engine.command(f"alter n1 l={float(length)!r}")
                engine.command(f"alter n1 nfin={float(nfin)!r}")
                _op(engine)
                values.append(abs(engine.vector("vd#branch")[0]))
            out.append(values)
    return list(zip(*out))


def device_currents(device_type, flavour, corner, devices):
    """|Id| on and off of parallel devices given as (length, nfin) on shared nodes."""
    engine, vdd = _load_parallel(device_type, flavour, corner, devices)
    result = []
    with _without_transient_op(engine):
        for quantity in QUANTITIES:
            _set_bias(engine, device_type, quantity, vdd)
            _op(engine)
            result.append(abs(engine.vector("vd#branch")[0]))
    return tuple(result)


# ngspice's last way to an op, a transient to 10 us, ends nmos_rvt at FF, 24.5 nm and NFIN 2
# (off) either at a current 0.25% above the line through NFIN 4 and 200 or not within minutes,
# depending on the point before, after Newton, gmin and source stepping have failed. Device ops
# therefore run without it (optran with no transient), and a failed op goes to KLU below, which
# meets that line there. The transient way is put back for the cell decks that follow.
TRANSIENT_OP_OFF = "optran 1 1 1 0 0 0"
TRANSIENT_OP_ON = "optran 1 1 1 100n 10u 0"     # ngspice's default


@contextmanager
def _without_transient_op(engine):
    engine.command(TRANSIENT_OP_OFF)
    try:
        yield
    finally:
        engine.command(TRANSIENT_OP_ON)


# The sliced double_bulge_three_fin (nine slices on one source) has one bias, Vds 0.7 V and
# Vgs 0.06 V, where the op does not converge with the Sparse 1.3 solver, from a cold start and
# from the point before alike, while 1 uV away it does. KLU solves the same circuit with the
# same tolerances there, so a failed op is solved once more with KLU before it is an error.
def _op(engine):
    try:
        engine.op()
    except SpiceError:
        engine.command("option klu")
        try:
            engine.op()
        finally:
            engine.command("option sparse")


def transfer_sweep(device_type, flavour, corner, devices, vds, points=36):
    """Ids against Vgs at one Vds, for the Figure 7 style comparison."""
    engine, vdd = _load_parallel(device_type, flavour, corner, devices)
    sign = -1.0 if device_type == "nmos" else 1.0
    source = sign * vds
    engine.command(f"alter vs dc={float(source)!r}")
    engine.command(f"alter vb dc={float(source)!r}")
    what = "Ids-Vgs sweep of " + (f"{len(devices)} parallel devices" if len(devices) > 1
                                  else "one device")
    gates, currents = [], []
    for step in range(points):
        vgs = vdd * step / (points - 1)
        gate = source - sign * vgs
        engine.command(f"alter vg dc={float(gate)!r}")
        try:
            _op(engine)
            current = abs(engine.vector("vd#branch")[0])
        except SpiceError as error:
            raise SpiceError(f"{what} failed at Vds {vds:g} V, Vgs {vgs:g} V: {error.message}",
                             error.deck, error.log) from None
        if not math.isfinite(current):
            raise SpiceError(f"{what} gave Id = {current} at Vds {vds:g} V, Vgs {vgs:g} V",
                             engine.deck, engine.log())
        gates.append(vgs)
        currents.append(current)
    return gates, currents
