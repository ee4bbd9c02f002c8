"""Ids-Vgs sweeps of the equiv command: bias mapping, failures that name their bias, every case."""

import math
import re

import pytest

from conftest import BUILD, CASES, pending_keys
from utmost_fin import cli, kit
from utmost_fin.device import contour, equivalent, iv
from utmost_fin.spice.engine import SpiceError

VDD = kit.corner("TT").vdd
POINTS = 36
PENDING = "project:equiv_sweep:"
BIAS = re.compile(r"Vds \S+ V, Vgs \S+ V")


class ScriptedEngine:
    """Stands in for ngspice: the op at one gate voltage against the drain fails (with KLU too
    unless klu_solves), or reads NaN."""

    deck = "* scripted engine"

    def __init__(self, gate, nan=False, klu_solves=False):
        self.gate = gate
        self.nan = nan
        self.klu_solves = klu_solves
        self.solver = "sparse"
        self.applied = None
        self.drain = 0.0

    def command(self, text):
        if text.startswith("alter vg dc="):
            self.applied = float(text.split("=", 1)[1])
        elif text.startswith("alter vd dc="):
            self.drain = float(text.split("=", 1)[1])
        elif text.startswith("option "):
            self.solver = text.split()[1]

    def _at_gate(self):
        return math.isclose(self.applied - self.drain, self.gate, abs_tol=1e-12)

    def op(self):
        if self._at_gate() and not self.nan and not (self.klu_solves and self.solver == "klu"):
            raise SpiceError("ngspice command 'op' failed: stderr Error: no convergence", self.deck)

    def vector(self, name):
        return [math.nan if self._at_gate() and self.nan else -1e-6]

    def log(self):
        return ""


def sweep_failures(shape, tables):
    """Messages of the sweeps of a case that fail: sliced and equivalent, at VDD and 50 mV."""
    result = equivalent.equivalent(shape, tables)
    slices = [(length, share) for _, length, share in shape.slices()]
    messages = []
    for vds in (VDD, 0.05):
        for devices in (slices, [(result.le_m, result.nfin_e)]):
            try:
                gates, currents = iv.transfer_sweep(shape.type, shape.flavour, "TT", devices, vds)
            except SpiceError as error:
                messages.append(error.message)
                continue
            assert len(currents) == POINTS
            assert all(math.isfinite(current) and current > 0 for current in currents)
            assert gates[0] == 0.0 and gates[-1] == pytest.approx(VDD, rel=1e-12)
    return messages


# scripted failures

@pytest.mark.parametrize("device_type, vds, step", [("nmos", VDD, 3), ("pmos", 0.05, POINTS - 1)])
def test_failing_point_names_its_bias(monkeypatch, device_type, vds, step):
    sign = -1.0 if device_type == "nmos" else 1.0
    vgs = VDD * step / (POINTS - 1)
    engine = ScriptedEngine(sign * vds - sign * vgs)
    monkeypatch.setattr(iv, "_load_parallel", lambda *args: (engine, VDD))
    with pytest.raises(SpiceError) as caught:
        iv.transfer_sweep(device_type, "rvt", "TT", [(20e-9, 1.0), (21e-9, 1.0)], vds)
    assert f"at Vds {vds:g} V, Vgs {vgs:g} V" in caught.value.message
    assert "no convergence" in caught.value.message


def test_a_point_that_klu_solves_is_read_and_the_solver_goes_back(monkeypatch):
    engine = ScriptedEngine(-VDD + 0.06, klu_solves=True)
    monkeypatch.setattr(iv, "_load_parallel", lambda *args: (engine, VDD))
    _, currents = iv.transfer_sweep("nmos", "rvt", "TT", [(20e-9, 1.0)], VDD)
    assert len(currents) == POINTS and engine.solver == "sparse"


def test_nan_current_is_an_error(monkeypatch):
    engine = ScriptedEngine(-VDD + 0.06, nan=True)
    monkeypatch.setattr(iv, "_load_parallel", lambda *args: (engine, VDD))
    with pytest.raises(SpiceError, match=r"Id = nan at Vds 0\.7 V, Vgs 0\.06 V"):
        iv.transfer_sweep("nmos", "rvt", "TT", [(20e-9, 1.0)], VDD)


# real sweeps

def test_klu_gives_the_sparse_solution_beside_the_point_it_solves():
    """Second simulation: at Vgs 0.04 and 0.08 V, where both solvers converge, the sliced
    double_bulge_three_fin reads the same drain current with KLU as with Sparse 1.3."""
    from utmost_fin import jobs
    shape = contour.read_contour(CASES / "double_bulge_three_fin.json")
    slices = [(length, share) for _, length, share in shape.slices()]

    def both():
        engine, _ = iv._load_parallel("nmos", "rvt", "TT", slices)
        iv._set_bias(engine, "nmos", "on", VDD)
        read = []
        for vgs in (0.04, 0.08):
            engine.command(f"alter vg dc={-VDD + vgs!r}")
            pair = []
            for solver in ("sparse", "klu", "sparse"):
                engine.command(f"option {solver}")
                engine.op()
                pair.append(engine.vector("vd#branch")[0])
            read.append(pair)
        return read

    for sparse, klu, again in jobs.run(both, [()], jobs=1, out=str(BUILD))[0]:
        assert klu == pytest.approx(sparse, rel=1e-6) and again == sparse

@pytest.mark.parametrize("name", ["neck_right", "pmos_neck_two_fin"])
def test_sweep_ends_are_the_gate_currents(name):
    """Second simulation: Vgs 0 and Vdd at Vds Vdd are the off and on points of the device gate."""
    shape = contour.read_contour(CASES / f"{name}.json")
    slices = [(length, share) for _, length, share in shape.slices()]
    _, currents = iv.transfer_sweep(shape.type, shape.flavour, "TT", slices, VDD)
    on, off = iv.device_currents(shape.type, shape.flavour, "TT", slices)
    assert currents[-1] == pytest.approx(on, rel=1e-9)
    assert currents[0] == pytest.approx(off, rel=1e-9)


def test_every_case_sweeps_or_is_pending(device_tables):
    """A case whose sweep fails stays in and must be listed in signoff/pending with its bias."""
    listed = pending_keys(PENDING)
    failed = {}
    for case in sorted(CASES.glob("*.json")):
        shape = contour.read_contour(case)
        messages = sweep_failures(shape, device_tables[shape.type])
        if messages:
            failed[PENDING + case.stem] = messages
    assert set(failed) == set(listed), (failed, listed)
    for key, messages in failed.items():
        for message in messages:
            assert BIAS.search(message).group(0) in listed[key], (key, message)


def test_equiv_prints_le_and_nfine_of_double_bulge(device_tables, capsys):
    key = PENDING + "double_bulge_three_fin"
    code = cli.main(["equiv", str(CASES / "double_bulge_three_fin.json"), "--out", str(BUILD),
                     "--jobs", "1"])
    out, err = capsys.readouterr()
    assert re.search(r"^  Le +\d+\.\d+ nm$", out, re.MULTILINE), out
    assert re.search(r"^  NFINe +\d+\.\d+$", out, re.MULTILINE), out
    assert "device gate: on" in out
    reason = pending_keys(key).get(key)
    if reason is None:
        assert code == 0, err
        assert "Ids-Vgs sweep, worst" in out
    else:
        assert code == 1
        assert BIAS.search(err).group(0) in reason, err
