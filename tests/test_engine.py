"""ngspice engine: log scan and failures through a real run."""

import pytest

from utmost_fin import jobs
from utmost_fin.spice.engine import RECOVERED_IN_TRAN, SpiceError, reached, scan_log

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.end"
VOLTAGE_LOOP = "* two sources on one node\nv1 a 0 1\nv2 a 0 2\n.end"
UNKNOWN_MODEL = "* unknown model\nvd d 0 0.7\nn1 d d 0 0 nokit_nmos l=20n nfin=1\n.end"


# log scan

@pytest.mark.parametrize("line", [
    "stderr Error: no such device or model name nosuch",
    "ERROR: TSTEP is invalid",
    "error on line 3",
    "stderr tran simulation(s) aborted",
    "TRAN SIMULATION(S) ABORTED",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint",
    "TIMESTEP TOO SMALL",
    "Warning: singular matrix:  check node v1#branch",
    "Singular Matrix",
    "Warning: Dynamic gmin stepping failed; no convergence",
    "NO CONVERGENCE in dc operating point",
    "stderr could not find a valid modelname",
    "Could Not open file",
])
def test_scan_catches_failure(line):
    assert scan_log(["stdout Circuit: * deck", line, "stdout done"]) == line


@pytest.mark.parametrize("line", [
    "Note: No compatibility mode selected!",
    "stdout Note: No compatibility mode selected!",
    "Reference value :  1.0e-09",
    "stdout Reference value :  1.00000e-09",
    "No. of Data Rows : 12",
    "stdout Using SPARSE 1.3 as Direct Linear Solver",
    "stdout Doing analysis at TEMP = 25.000000 and TNOM = 25.000000",
    "",
    "   ",
])
def test_scan_passes_benign(line):
    assert scan_log([line]) is None


def test_transient_lets_a_recovered_singular_matrix_pass():
    warning = "stderr Warning: singular matrix:  check node n.xdut.nm28_s1#di"
    assert scan_log([warning], RECOVERED_IN_TRAN) is None
    assert scan_log([warning]) == warning
    # only the warning: an aborted transient still voids the run
    assert scan_log([warning, "stderr tran simulation(s) aborted"], RECOVERED_IN_TRAN) == \
        "stderr tran simulation(s) aborted"
    assert scan_log(["stderr Error: singular matrix"], RECOVERED_IN_TRAN) == "stderr Error: singular matrix"


@pytest.mark.parametrize("times,stop,passes", [
    ([0.0, 1e-9], 1e-9, True), ([0.0, 0.9999999999e-9], 1e-9, True),
    ([0.0, 0.999e-9], 1e-9, False), ([], 1e-9, False)])
def test_transient_must_reach_its_stop(times, stop, passes):
    if passes:
        reached(times, stop)
    else:
        with pytest.raises(SpiceError, match="before its stop time"):
            reached(times, stop)


def test_scan_of_empty_log():
    assert scan_log([]) is None


def test_scan_returns_first_failure_in_both_orders():
    first, second = "stderr Error on line 3", "stderr tran simulation(s) aborted"
    assert scan_log([first, second]) == first
    assert scan_log([second, first]) == second


def test_scan_of_aborted_transient():
    log = ["stdout No. of Data Rows : 0",
           "stderr doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
           "stderr tran simulation(s) aborted"]
    assert scan_log(log) == log[1]
    assert scan_log(log[2:]) == log[2]


def test_scan_strips_the_line():
    assert scan_log(["  stderr Error: bad  \n"]) == "stderr Error: bad"


# real engine

@pytest.fixture(scope="module")
def engine():
    return jobs.engine()


def test_engine_is_one_per_process(engine):
    assert jobs.engine() is engine


def test_good_deck_solves(engine):
    engine.load(DIVIDER)
    engine.op()
    assert engine.vector("b")[0] == pytest.approx(0.25, rel=1e-9)
    assert "b" in engine.vectors()


def test_unknown_model_fails_load(engine):
    with pytest.raises(SpiceError) as caught:
        engine.load(UNKNOWN_MODEL)
    assert caught.value.deck == UNKNOWN_MODEL
    assert "nokit_nmos" in caught.value.log
    assert "nokit_nmos" in str(caught.value)


def test_aborted_transient_raises(engine):
    engine.load(VOLTAGE_LOOP)
    with pytest.raises(SpiceError) as caught:
        engine.tran(1e-12, 1e-9)
    assert caught.value.deck == VOLTAGE_LOOP
    assert "tran simulation(s) aborted" in caught.value.log
    assert "timestep too small" in caught.value.log.lower()
    assert "tran simulation(s) aborted" in str(caught.value)
    title = VOLTAGE_LOOP.splitlines()[0].lstrip("* ")
    assert f"(deck '{title}')" in str(caught.value).splitlines()[0]


def test_engine_recovers_after_failure(engine):
    with pytest.raises(SpiceError):
        engine.load(UNKNOWN_MODEL)
    engine.load(DIVIDER)
    engine.op()
    assert engine.vector("b")[0] == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("command", ["tran", "tran 1p", "alter nosuch=1", "alter r1 nosuch=1",
                                     "let x = nosuchvector + 1"])
def test_bad_command_raises(engine, command):
    engine.load(DIVIDER)
    with pytest.raises(SpiceError) as caught:
        engine.command(command)
    assert caught.value.deck == DIVIDER
    assert command in str(caught.value)


def test_unknown_command_raises(engine):
    engine.load(DIVIDER)
    with pytest.raises(SpiceError):
        engine.command("nosuchcommand 1 2")


def test_missing_vector_raises(engine):
    engine.load(DIVIDER)
    engine.op()
    with pytest.raises(SpiceError, match="nosuch"):
        engine.vector("nosuch")
