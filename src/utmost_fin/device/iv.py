"""Drain currents of rectangular and sliced devices, read at a drain held at 0 V."""

import math
from contextlib import contextmanager

from .. import jobs, kit
from ..spice.deck import render
from ..spice.engine import SpiceError

QUANTITIES = ("on", "off")


class OpError(SpiceError):
    """A device op that no way solved. Its text is one line; the deck and log stay on the error."""

    def __str__(self):
        return self.message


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
    return gate, source


def _load_parallel(device_type, flavour, corner, devices):
    """Load parallel devices, each (length, nfin), on shared nodes."""
    engine = jobs.engine()
    model = kit.model_name(device_type, flavour)
    lines = [f"n{i} d g s b {model} l={float(length)!r} nfin={float(nfin)!r}"
             for i, (length, nfin) in enumerate(devices)]
    engine.load(_deck(device_type, corner, lines))
    return engine, kit.corner(corner).vdd


def device_label(length, nfin):
    return f"L {length * 1e9:.4f} nm, NFIN {nfin:.6g}"


def _bias_text(gate, source):
    return f"Vgs {gate - source:.6g} V, Vds {-source:.6g} V"


def rectangle_currents(device_type, flavour, corner, points):
    """|Id| on and off for each (length, nfin): one circuit, points set by alter."""
    engine = jobs.engine()
    model = kit.model_name(device_type, flavour)
    vdd = kit.corner(corner).vdd
    engine.load(_deck(device_type, corner, [f"n1 d g s b {model} l=20n nfin=1"]))
    out = []
    with _without_transient_op(engine):
        for quantity in QUANTITIES:
            gate, source = _set_bias(engine, device_type, quantity, vdd)
            values = []
            for length, nfin in points:
                engine.command(f"alter n1 l={float(length)!r}")
                engine.command(f"alter n1 nfin={float(nfin)!r}")
                try:
                    values.append(_drain_current(engine, ["n1"], gate, source))
                except SpiceError as error:
                    raise OpError(f"{model} at {corner}, {device_label(length, nfin)}: no {quantity} op "
                                  f"({_bias_text(gate, source)}): {error.message}",
                                  error.deck, error.log) from None
            out.append(values)
    return list(zip(*out))


def device_currents(device_type, flavour, corner, devices, what="parallel devices", labels=None):
    """|Id| on and off of parallel devices given as (length, nfin) on shared nodes.

    An op that fails names what and the devices by labels (default: L and NFIN)."""
    engine, vdd = _load_parallel(device_type, flavour, corner, devices)
    names = [f"n{i}" for i in range(len(devices))]
    result = []
    failed = None
    with _without_transient_op(engine):
        for quantity in QUANTITIES:
            gate, source = _set_bias(engine, device_type, quantity, vdd)
            try:
                result.append(_drain_current(engine, names, gate, source))
            except SpiceError as error:
                failed = quantity, gate, source, error
                break
    if failed:
        quantity, gate, source, error = failed
        raise _failure(f"{what}: no {quantity} op at {corner} ({_bias_text(gate, source)})", error,
                       device_type, flavour, corner, devices, labels, gate, source)
    return tuple(result)


# ngspice's last way to an op, a transient to 10 us, ends nmos_rvt at FF, 24.5 nm and NFIN 2
# (off) either at a current 0.25% above the line through NFIN 4 and 200 or not within minutes,
# depending on the point before, after Newton, gmin and source stepping have failed. On the sweep
# of one pmos_rvt device at FF, 20.875 nm, NFIN 1 and Vds 0.77 V it had not ended after 10 minutes.
# Device ops and sweeps therefore run without it (optran with no transient), and a failed op goes
# to KLU below, which meets that line there. The transient way is put back for the cell decks that
# follow.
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


def _frame(engine, gate, source, shift):
    """Every terminal, the drain too, set lower by shift."""
    for name, value in (("vd", 0.0), ("vg", gate), ("vs", source), ("vb", source)):
        engine.command(f"alter {name} dc={float(value - shift)!r}")


# The model joins each device's source and drain to its channel through about 1 mOhm, so the
# current through vs moves in steps of 1 kS times one unit in the last place of the internal
# source node. At 0.77 V that is 1.1e-13 A, above what abstol 1e-13 and reltol allow at 5 pA, and
# where Newton ends flipping that node between two neighbouring doubles, no solver or stepping
# converges (pmos_rvt at FF, NFIN 1, off, at places between 20.8715 and 20.8753 nm). A failed op
# is then run again with every terminal lowered by half the source voltage. Both internal nodes
# sit near +-0.385 V there, where the step is 5.6e-14 A. vd#branch moves in the same steps in
# that frame, so the current is read from the model's own drain current (ideff).
def _drain_current(engine, names, gate, source):
    """|Id| of the named devices at the bias set, the drain at 0 V."""
    try:
        _op(engine)
        return abs(engine.vector("vd#branch")[0])
    except SpiceError as error:
        first = error
    try:
        return centred_current(engine, names, gate, source)
    except SpiceError as error:
        raise SpiceError(f"{first.message}; with the terminals centred on 0 V: {error.message}",
                         first.deck, first.log) from None


def centred_current(engine, names, gate, source):
    """|Id| of the named devices from an op with every terminal lowered by half the source voltage."""
    _frame(engine, gate, source, source / 2)
    try:
        _op(engine)
        current = abs(sum(engine.vector(f"@{name}[ideff]")[0] for name in names))
    finally:
        _frame(engine, gate, source, 0.0)
    if not math.isfinite(current):
        raise SpiceError(f"ideff gave Id = {current}", engine.deck, engine.log())
    return current


def _failure(head, error, device_type, flavour, corner, devices, labels, gate, source):
    """The OpError of a failed op of devices, naming those whose op fails alone at that bias too."""
    labels = labels or [device_label(length, nfin) for length, nfin in devices]
    if len(devices) == 1:
        where = labels[0]
    else:
        alone = []
        for device, label in zip(devices, labels):
            engine, _ = _load_parallel(device_type, flavour, corner, [device])
            with _without_transient_op(engine):
                _frame(engine, gate, source, 0.0)
                try:
                    _drain_current(engine, ["n0"], gate, source)
                except SpiceError:
                    alone.append(label)
        together = "; ".join(labels)
        if alone:
            where = f"{len(devices)} in parallel ({together}), of which alone {'; '.join(alone)} fails too"
        else:
            where = f"{len(devices)} in parallel ({together}), each of which alone has an op"
    return OpError(f"{head} for {where}: {error.message}", error.deck, error.log)


def transfer_sweep(device_type, flavour, corner, devices, vds, points=36, what=None, labels=None):
    """Ids against Vgs at one Vds, for the Figure 7 style comparison."""
    engine, vdd = _load_parallel(device_type, flavour, corner, devices)
    sign = -1.0 if device_type == "nmos" else 1.0
    source = sign * vds
    engine.command(f"alter vs dc={float(source)!r}")
    engine.command(f"alter vb dc={float(source)!r}")
    names = [f"n{i}" for i in range(len(devices))]
    what = what or ("Ids-Vgs sweep of " + (f"{len(devices)} parallel devices" if len(devices) > 1
                                           else "one device"))
    gates, currents = [], []
    failed = None
    with _without_transient_op(engine):
        for step in range(points):
            vgs = vdd * step / (points - 1)
            gate = source - sign * vgs
            engine.command(f"alter vg dc={float(gate)!r}")
            try:
                current = _drain_current(engine, names, gate, source)
            except SpiceError as error:
                failed = vgs, gate, error
                break
            if not math.isfinite(current):
                raise SpiceError(f"{what} gave Id = {current} at Vds {vds:g} V, Vgs {vgs:g} V",
                                 engine.deck, engine.log())
            gates.append(vgs)
            currents.append(current)
    if failed:
        vgs, gate, error = failed
        raise _failure(f"{what} failed at Vds {vds:g} V, Vgs {vgs:g} V", error, device_type,
                       flavour, corner, devices, labels, gate, source)
    return gates, currents
