"""Runs that FF needed: the write and leakage ops that stop after ngspice's 100 Newton
iterations, and device ops kept off ngspice's transient way to an op."""

import json
import re
import shutil

import pytest

from conftest import BUILD, CASES, jobs_count
from utmost_fin.cell import arcs, measure, states
from utmost_fin.cell.characterise import build_variants, parse_distortion
from utmost_fin.device import iv
from utmost_fin.spice.engine import SpiceError


class _Engine:
    """Fails its analysis the given number of times, then passes; records the commands."""

    def __init__(self, failures):
        self.failures = failures
        self.commands = []

    def load(self, deck):
        self.commands.append("load")

    def command(self, text):
        self.commands.append(text)

    def run(self):
        self.commands.append("run")
        if self.failures:
            self.failures -= 1
            raise SpiceError("Transient op failed", "", "")


def test_a_run_that_passes_is_not_run_again():
    engine = _Engine(0)
    measure.load_and_run(engine, "deck", engine.run)
    assert engine.commands == ["load", "run"]


def test_a_failed_run_is_loaded_again_with_more_iterations():
    engine = _Engine(1)
    measure.load_and_run(engine, "deck", engine.run)
    assert engine.commands == ["load", "run", "load", f"option itl1={measure.RETRY_ITERATIONS}", "run"]
    assert measure.RETRY_ITERATIONS == 1000


def test_a_run_that_fails_twice_is_an_error():
    engine = _Engine(2)
    with pytest.raises(SpiceError, match="Transient op failed"):
        measure.load_and_run(engine, "deck", engine.run)


@pytest.fixture(scope="module")
def ff_variants(tmp_path_factory):
    out = tmp_path_factory.mktemp("ff")
    found = {}
    for cell in ("DFFLQNx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"):
        _, _, variants = build_variants(cell, [parse_distortion("all=neck:7")], "FF", "rvt", str(out))
        found[cell] = variants
    return found


def test_the_sliced_flop_is_written_at_ff(ff_variants):
    """The write before CLK fall -> QN rise stopped in its op at FF; it must end with QN low."""
    sliced = ff_variants["DFFLQNx2_ASAP7_75t_R"]["sliced"]
    edge = next(e for e in arcs.edges("DFFLQNx2_ASAP7_75t_R") if e.output_rises)
    nodes = arcs.written_edge(sliced.netlist, edge, "FF")
    assert abs(nodes["qn"]) < 0.01


def test_the_sliced_clock_gate_holds_its_state_at_ff(ff_variants):
    """(CLK * ENA * SE * !GCLK) of the sliced ICGx2 at FF stopped in its leakage op or left GCLK
    high; held, it leaks within the cell gate of its equivalent, measured in the same way."""
    state = next(s for s in states.leakage_states("ICGx2_ASAP7_75t_R") if s.when == "(CLK * ENA * SE * !GCLK)")
    sliced, levels = measure.leakage_state(ff_variants["ICGx2_ASAP7_75t_R"]["sliced"].netlist, state, "FF")
    equivalent, _ = measure.leakage_state(ff_variants["ICGx2_ASAP7_75t_R"]["equivalent"].netlist, state, "FF")
    assert levels["GCLK"] < 0.077
    assert sliced == pytest.approx(equivalent, rel=0.05)
    assert 100 < sliced < 250


class _Missing:
    """An engine whose every leakage op leaves the output at the wrong rail."""

    def __init__(self, levels):
        self.levels = list(levels)
        self.decks = []
        self.commands = []

    def load(self, deck):
        self.decks.append(deck)

    def command(self, text):
        self.commands.append(text)

    def op(self):
        self.level = self.levels.pop(0)

    def vector(self, name):
        if name == "gclk":
            if self.level is None:
                raise SpiceError("vector 'gclk' is not real", "", "")
            return [self.level]
        return [0.0]


@pytest.mark.parametrize("levels, seeded", [
    ([-0.0, -0.77], False),          # KLU holds it
    ([-0.0, -0.0, -0.77], True),     # every written node holds it
    ([None, -0.77], False),          # KLU holds it after a failed op
])
def test_the_leakage_op_tries_each_start_in_turn(monkeypatch, levels, seeded):
    engine = _Missing(levels)
    written = {"xdut.near": 0.01, "xdut.middle": 0.35}
    monkeypatch.setattr(measure.jobs, "engine", lambda: engine)
    monkeypatch.setattr(measure, "written_nodes", lambda *args: written)
    state = next(s for s in states.leakage_states("ICGx2_ASAP7_75t_R") if s.when == "(CLK * ENA * SE * !GCLK)")
    netlist = measure.Netlist("ICGx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R", "")
    measure.leakage_state(netlist, state, "FF")
    assert "option klu" in engine.commands
    assert "v(xdut.middle)" not in engine.decks[0]
    assert ("v(xdut.middle)" in engine.decks[-1]) is seeded


def test_a_state_that_no_op_holds_goes_to_the_hold(monkeypatch):
    engine = _Missing([-0.0, -0.0, -0.0])
    monkeypatch.setattr(measure.jobs, "engine", lambda: engine)
    monkeypatch.setattr(measure, "written_nodes", lambda *args: {"xdut.near": 0.01})
    monkeypatch.setattr(measure, "_held_state", lambda *args: (190.0, {"GCLK": 0.0}))
    state = next(s for s in states.leakage_states("ICGx2_ASAP7_75t_R") if s.when == "(CLK * ENA * SE * !GCLK)")
    netlist = measure.Netlist("ICGx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R", "")
    assert measure.leakage_state(netlist, state, "FF") == (190.0, {"GCLK": 0.0})
    assert len(engine.decks) == 2 and "option klu" in engine.commands


def test_a_hold_whose_output_leaves_its_rail_is_an_error(tmp_path):
    """DHLx1 closed with Q written high, held and read as the state with Q low."""
    cell = "DHLx1_ASAP7_75t_R"
    _, _, variants = build_variants(cell, [], "FF", "rvt", str(tmp_path))
    state = states.state_named(cell, "(!CLK * D * Q)")
    written = measure.written_nodes(variants["drawn"].netlist, list(state.writes) + [state.inputs], "FF",
                                    state.when, measure.EVERY_NODE)
    wrong = states.state_named(cell, "(!CLK * D * !Q)")
    with pytest.raises(measure.MeasureError, match="does not hold in any op or in a hold: Q ends at"):
        measure._held_state(measure.jobs.engine(), variants["drawn"].netlist, wrong, "FF", written)


# device ops

def test_ff_table_point_lies_on_the_line_of_more_fins():
    """nmos_rvt at FF, 24.5 nm, off: NFIN 2 read 0.25% above half of NFIN 4 when ngspice took
    its transient way to the op; each of NFIN 2, 4 and 200 must give the same current per fin."""
    currents = iv.rectangle_currents("nmos", "rvt", "FF", [(24.4e-9, 2), (24.5e-9, 2), (24.5e-9, 4), (24.5e-9, 200)])
    per_fin = [current[1] / nfin for current, nfin in zip(currents[1:], (2, 4, 200))]
    assert per_fin[0] == pytest.approx(per_fin[1], rel=1e-5)
    assert per_fin[0] == pytest.approx(per_fin[2], rel=1e-5)
    assert 1.0e-11 < per_fin[0] < 2.0e-11


def test_the_transient_way_is_put_back_after_device_ops():
    class Engine:
        def __init__(self):
            self.commands = []

        def command(self, text):
            self.commands.append(text)

    engine = Engine()
    with pytest.raises(RuntimeError):
        with iv._without_transient_op(engine):
            raise RuntimeError("op failed")
    assert engine.commands == [iv.TRANSIENT_OP_OFF, iv.TRANSIENT_OP_ON]


WINDOW = CASES / "ff" / "pmos_op_window.json"


def _window_op(length_nm, centred):
    """|Id| of pmos_rvt at FF, NFIN 1, off, from a fresh circuit: the plain op or the centred one."""
    engine, vdd = iv._load_parallel("pmos", "rvt", "FF", [(length_nm * 1e-9, 1.0)])
    with iv._without_transient_op(engine):
        gate, source = iv._set_bias(engine, "pmos", "off", vdd)
        if centred:
            return iv.centred_current(engine, ["n0"], gate, source)
        iv._op(engine)
        return abs(engine.vector("vd#branch")[0])


def test_an_op_in_the_window_is_solved_with_the_terminals_centred():
    """At 20.874, 20.875 and 20.8751 nm no plain op converges, with Sparse or KLU. Centred, each
    does, and the currents fall with L between those of 20.870 and 20.876 nm, where the centred
    read gives the plain op's current."""
    read = {}
    for length in (20.870, 20.874, 20.875, 20.8751, 20.876):
        if length in (20.870, 20.876):
            plain = _window_op(length, centred=False)
            read[length] = _window_op(length, centred=True)
            assert read[length] == pytest.approx(plain, rel=1e-13)
        else:
            with pytest.raises(SpiceError, match="ngspice command 'op' failed"):
                _window_op(length, centred=False)
            read[length] = _window_op(length, centred=True)
    assert list(read.values()) == sorted(read.values(), reverse=True)
    assert read[20.870] == pytest.approx(4.9734e-12, rel=1e-4)
    assert read[20.876] == pytest.approx(4.9694e-12, rel=1e-4)


def test_the_window_contour_at_ff(tmp_path, capsys):
    """Two 20.875 nm slices: their equivalent device lies in the window, its off op is solved
    centred and reads the current of the slices, and both sweeps at Vds 0.77 V run through."""
    from utmost_fin import cli
    from utmost_fin.device.tables import load_tables
    load_tables("pmos", "FF", "rvt", out=str(BUILD), jobs_count=jobs_count())
    shutil.copytree(BUILD / "tables" / "FF" / "rvt", tmp_path / "tables" / "FF" / "rvt")
    code = cli.main(["equiv", str(WINDOW), "--corner", "FF", "--out", str(tmp_path), "--jobs", "1"])
    assert code == 0, capsys.readouterr().err
    record = json.loads((tmp_path / "equiv" / "FF" / "rvt" / "pmos_op_window.json").read_text())
    assert 20.874e-9 <= record["le_m"] <= 20.8751e-9
    assert record["equivalent_off_a"] == pytest.approx(record["sliced_off_a"], rel=1e-9)
    assert "sweep_worst_error_pct_vds_0.77" in record


class _Ops:
    """Stands in for ngspice on device circuits: every op of a circuit with a device that fails
    says fails; reads give each device's ideff and the sum on vd#branch."""

    deck = "* scripted device circuit"

    def __init__(self, fails, ideff=(-2e-12, -3e-12)):
        self.fails, self.ideff = fails, list(ideff)
        self.devices, self.commands = [], []

    def load(self, devices):
        self.devices = list(devices)
        self.commands.append("load")

    def command(self, text):
        self.commands.append(text)

    def op(self):
        self.commands.append("op")
        if any(self.fails(device, self.commands) for device in self.devices):
            raise SpiceError("ngspice command 'op' failed: stderr Error: no convergence", self.deck, "log")

    def vector(self, name):
        if name.startswith("@n"):
            index = int(name[2:name.index("[")])
            if index >= len(self.ideff):
                raise SpiceError(f"no vector '{name}' in the current plot", self.deck, "log")
            return [self.ideff[index]]
        return [-sum(self.ideff)]

    def log(self):
        return "log"


def _scripted(monkeypatch, engine):
    def load(device_type, flavour, corner, devices):
        engine.load(devices)
        return engine, 0.77
    monkeypatch.setattr(iv, "_load_parallel", load)


def _plain(device, commands):
    """Fails while the drain is at 0 V: the plain op, never the centred one."""
    drains = [text for text in commands if text.startswith("alter vd dc=")]
    return not drains or drains[-1] == "alter vd dc=0.0"


def test_a_failed_op_is_run_again_centred_and_put_back(monkeypatch):
    engine = _Ops(_plain)
    _scripted(monkeypatch, engine)
    on, off = iv.device_currents("pmos", "rvt", "FF", [(20.875e-9, 0.5), (20.875e-9, 0.5)])
    assert on == off == pytest.approx(5e-12, rel=1e-15)
    tried = engine.commands[engine.commands.index("alter vb dc=0.77") + 1:]
    assert tried[:13] == ["op", "option klu", "op", "option sparse",
                          "alter vd dc=-0.385", "alter vg dc=-0.385", "alter vs dc=0.385", "alter vb dc=0.385",
                          "op", "alter vd dc=0.0", "alter vg dc=0.0", "alter vs dc=0.77", "alter vb dc=0.77"]


def test_a_centred_read_of_nan_is_an_error(monkeypatch):
    _scripted(monkeypatch, _Ops(_plain, (float("nan"), -3e-12)))
    with pytest.raises(iv.OpError, match="centred on 0 V: ideff gave Id = nan"):
        iv.device_currents("pmos", "rvt", "FF", [(20.875e-9, 0.5), (20.875e-9, 0.5)])


def test_a_centred_read_without_ideff_is_an_error(monkeypatch):
    engine = _Ops(_plain, ())
    _scripted(monkeypatch, engine)
    with pytest.raises(iv.OpError, match=r"centred on 0 V: no vector '@n0\[ideff\]'"):
        iv.device_currents("pmos", "rvt", "FF", [(20.875e-9, 1.0)])


@pytest.mark.parametrize("fins, named", [([[20.875, 21.0]], "fins[0][0]"), ([[21.0, 20.875]], "fins[0][1]")])
def test_an_op_that_no_way_solves_names_the_contour_slice_and_length(monkeypatch, tmp_path, capsys, fins, named):
    """Every op of a circuit with a 20.875 nm device fails: equiv at FF stops with one line that
    names the contour file, the failing slice by its field and its length."""
    from utmost_fin import cli
    from utmost_fin.device.tables import load_tables
    load_tables("pmos", "FF", "rvt", out=str(BUILD), jobs_count=jobs_count())
    shutil.copytree(BUILD / "tables" / "FF" / "rvt", tmp_path / "tables" / "FF" / "rvt")
    contour = tmp_path / "two_lengths.json"
    contour.write_text(json.dumps({"name": "two_lengths", "type": "pmos", "flavour": "rvt", "unit": "nm",
                                   "fins": fins}))
    _scripted(monkeypatch, _Ops(lambda device, commands: abs(device[0] - 20.875e-9) < 1e-15))
    assert cli.main(["equiv", str(contour), "--corner", "FF", "--out", str(tmp_path), "--jobs", "1"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and err.startswith("utmost-fin: "), err
    assert f"{contour} (two_lengths): sliced device: no on op at FF (Vgs -0.77 V, Vds -0.77 V)" in err
    assert f"of which alone slice {named} at L 20.8750 nm fails too: " in err
    assert "no convergence; with the terminals centred on 0 V: " in err


def test_the_equivalent_device_that_no_way_solves_is_named_by_its_length(monkeypatch, tmp_path, capsys):
    from utmost_fin import cli
    from utmost_fin.device.tables import load_tables
    load_tables("pmos", "FF", "rvt", out=str(BUILD), jobs_count=jobs_count())
    shutil.copytree(BUILD / "tables" / "FF" / "rvt", tmp_path / "tables" / "FF" / "rvt")
    _scripted(monkeypatch, _Ops(lambda device, commands: device[1] > 0.9))
    assert cli.main(["equiv", str(WINDOW), "--corner", "FF", "--out", str(tmp_path), "--jobs", "1"]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1, err
    assert re.search(r"^utmost-fin: \S+pmos_op_window\.json \(pmos_op_window\): equivalent device: no on op at FF "
                     r"\(Vgs -0\.77 V, Vds -0\.77 V\) for equivalent device at L 20\.87\d\d nm, NFIN 1: ", err), err


def test_a_table_point_that_no_way_solves_names_its_length(monkeypatch):
    engine = _Ops(lambda device, commands: "alter n1 l=2.1e-08" in commands)
    engine.devices = [None]
    monkeypatch.setattr(iv.jobs, "engine", lambda: engine)
    monkeypatch.setattr(iv, "_deck", lambda *args: [None])
    with pytest.raises(iv.OpError, match=r"^nmos_rvt at TT, L 21\.0000 nm, NFIN 2: no on op "
                                         r"\(Vgs 0\.7 V, Vds 0\.7 V\): ngspice command 'op' failed"):
        iv.rectangle_currents("nmos", "rvt", "TT", [(20e-9, 2), (21e-9, 2)])


# delay runs

class _StepEngine:
    """Stops its first 'fails' transients with the given log; records what it is sent."""

    def __init__(self, fails, log="doAnalyses: TRAN:  Timestep too small; time = 2.39e-11"):
        self.fails, self.log, self.sent = fails, log, []

    def load(self, deck):
        self.sent.append("load")

    def command(self, text):
        self.sent.append(text)

    def tran(self, step, stop, start, max_step):
        self.sent.append(f"tran {max_step:g}")
        if self.fails:
            self.fails -= 1
            raise SpiceError("ngspice command 'tran' failed", "deck", self.log)


def test_a_delay_run_that_passes_needs_no_retry():
    engine = _StepEngine(0)
    assert arcs._edge_tran(engine, "deck", 2.88, 1e-10, 1.25e-12) is False
    assert engine.sent == ["tran 1.25e-12"]


ALTER = f"alter cload={2.88 * 1e-15!r}"


def test_a_delay_run_with_a_time_step_too_small_runs_again_from_a_fresh_load():
    from utmost_fin.cell import constraints
    engine = _StepEngine(3)
    assert arcs._edge_tran(engine, "deck", 2.88, 1e-10, 1.25e-12) is True
    assert engine.sent == ["tran 1.25e-12",
                           "load", ALTER, constraints.GEAR, "tran 1.25e-12",
                           "load", ALTER, "tran 6.25e-13",
                           "load", ALTER, constraints.MORE_ITERATIONS, "tran 1.25e-12"]


@pytest.mark.parametrize("fails, log", [(4, "Timestep too small"), (1, "Error: singular matrix")])
def test_a_delay_run_that_fails_on_is_an_error(fails, log):
    with pytest.raises(SpiceError):
        arcs._edge_tran(_StepEngine(fails, log), "deck", 2.88, 1e-10, 1.25e-12)


def test_a_state_that_no_op_reaches_is_read_from_a_hold(tmp_path):
    """The sliced DFFASRHQNx1 with all=neck:7 at FF in (CLK * D * RESETN * !SETN * !QN) stops in
    every op start (the release run's case). Held from its written nodes it leaks within the
    cell gate of its equivalent's op."""
    cell = "DFFASRHQNx1_ASAP7_75t_R"
    _, _, variants = build_variants(cell, [parse_distortion("all=neck:7")], "FF", "rvt", str(tmp_path))
    state = states.state_named(cell, "(CLK * D * RESETN * !SETN * !QN)")
    sliced = variants["sliced"].netlist
    written = measure.written_nodes(sliced, list(state.writes) + [state.inputs], "FF", state.when,
                                    measure.EVERY_NODE)
    held, levels = measure._held_state(measure.jobs.engine(), sliced, state, "FF", written)
    equivalent, _ = measure.leakage_state(variants["equivalent"].netlist, state, "FF")
    assert levels["QN"] < 0.077
    assert held == pytest.approx(equivalent, rel=0.05)
    assert 100 < held < 200


class _Failing:
    def __init__(self):
        self.decks, self.commands = [], []

    def load(self, deck):
        self.decks.append(deck)

    def command(self, text):
        self.commands.append(text)

    def op(self):
        raise SpiceError("Transient op failed", "", "")

    def tran(self, *args):
        raise SpiceError("Transient op failed", "", "")


def test_a_state_is_held_only_where_every_op_fails(monkeypatch):
    engine = _Failing()
    monkeypatch.setattr(measure.jobs, "engine", lambda: engine)
    monkeypatch.setattr(measure, "written_nodes", lambda *args: {"xdut.near": 0.01, "xdut.middle": 0.35})
    monkeypatch.setattr(measure, "_held_state", lambda *args: (123.0, {"GCLK": 0.0}))
    state = next(s for s in states.leakage_states("ICGx2_ASAP7_75t_R") if s.when == "(CLK * ENA * SE * !GCLK)")
    netlist = measure.Netlist("ICGx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R", "")
    assert measure.leakage_state(netlist, state, "FF") == (123.0, {"GCLK": 0.0})
    assert len(engine.decks) == 4 and "option klu" in engine.commands
    assert "v(xdut.middle)" not in engine.decks[0] and "v(xdut.middle)" in engine.decks[-1]


def test_the_second_simulation_writes_with_vss_at_0_v_where_its_write_fails(monkeypatch):
    from utmost_fin.cell import leakage_check
    engine = _Failing()
    monkeypatch.setattr(leakage_check.jobs, "engine", lambda: engine)
    netlist = measure.Netlist("DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "")
    with pytest.raises(SpiceError):
        leakage_check.held_leakage(netlist, states.leakage_states("DHLx1_ASAP7_75t_R")[0].when, "FF")
    assert [deck.splitlines()[0].endswith("VSS at 0 V") for deck in engine.decks] == [False, False, True, True]
    assert "vvdd VDD 0 0.77" in engine.decks[-1]


def test_a_write_with_no_op_starts_without_one(tmp_path):
    """The sliced SDFHx1 with all=neck:7 at FF found no op at the start of this write, with more
    iterations too; started without one it leaves QN low, as the edge needs."""
    cell = "SDFHx1_ASAP7_75t_R"
    _, _, variants = build_variants(cell, [parse_distortion("all=neck:7")], "FF", "rvt", str(tmp_path))
    edge = next(e for e in arcs.edges(cell) if e.label == "CLK rise -> QN rise (D=0 SE=0 SI=0 stored=1)")
    assert abs(arcs.written_edge(variants["sliced"].netlist, edge, "FF")["qn"]) < 0.01


def test_a_write_that_fails_twice_starts_without_an_op(monkeypatch):
    class Engine(_Failing):
        def tran(self, step, stop, start=0.0, maxstep=None, uic=False):
            self.commands.append(f"tran uic={uic}")
            if not uic:
                raise SpiceError("Transient op failed", "", "")
    engine = Engine()
    monkeypatch.setattr(measure.jobs, "engine", lambda: engine)
    netlist = measure.Netlist("DHLx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "")
    assert measure.write(netlist, [{"CLK": 1, "D": 0}, {"CLK": 0, "D": 0}], "FF") is engine
    assert engine.commands == ["tran uic=False", f"option itl1={measure.RETRY_ITERATIONS}", "tran uic=False",
                               "tran uic=True"]
    assert len(engine.decks) == 3
