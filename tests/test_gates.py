"""Device-level gates: unseen points (accuracy gate), device gate over every case, beta."""

import json

import pytest

from conftest import BUILD, CASES, pending_keys
from utmost_fin.device import contour, equivalent, iv, tables
from utmost_fin.report import beta

DEVICE_ON_PCT = 5.0
DEVICE_OFF_PCT, DEVICE_OFF_A = 5.0, 1e-12


def device_gate(case, tables_by_type):
    """Equivalent against sliced, from the core solve so a wrong solver fails on values."""
    shape = contour.read_contour(case)
    device_tables = tables_by_type[shape.type]
    estimate = equivalent.estimate(shape, device_tables)
    solve = equivalent.solve_core(device_tables, estimate["on"], estimate["off"])
    slices = [(length, share) for _, length, share in shape.slices()]
    sliced = iv.device_currents(shape.type, shape.flavour, "TT", slices)
    single = iv.device_currents(shape.type, shape.flavour, "TT", [(solve.length, solve.nfin)])
    on_error = 100.0 * (single[0] / sliced[0] - 1.0)
    off_error = 100.0 * (single[1] / sliced[1] - 1.0)
    on_ok = abs(on_error) <= DEVICE_ON_PCT
    off_ok = abs(single[1] - sliced[1]) <= max(DEVICE_OFF_PCT / 100 * sliced[1], DEVICE_OFF_A)
    return on_error, off_error, on_ok and off_ok


@pytest.mark.parametrize("device_type", ["nmos", "pmos"])
def test_unseen_points_within_5_percent(device_tables, device_type):
    rows = tables.playback(device_tables[device_type], jobs_count=1, out=str(BUILD))
    assert {round(r["nfin"]) for r in rows} == {1, 3}
    lengths = sorted({r["l_nm"] for r in rows})
    grid = device_tables[device_type].on.lengths * 1e9
    assert all(min(abs(grid - l)) > 1e-3 for l in lengths), "a point sits on a grid node"
    assert lengths[-1] > grid[-2], "the last interval is not played back"
    worst = max(rows, key=lambda r: abs(r["error_pct"]))
    (BUILD / "tables" / "TT" / "rvt" / f"{device_type}_unseen.json").write_text(json.dumps(rows, indent=1))
    assert abs(worst["error_pct"]) <= tables.UNSEEN_LIMIT_PCT, worst


def test_device_gate_over_every_case(device_tables):
    """A case that misses stays in and must be listed in signoff/pending with its error."""
    listed = pending_keys("project:device_gate:")
    misses = {}
    for case in sorted(CASES.glob("*.json")):
        on_error, off_error, ok = device_gate(case, device_tables)
        if not ok:
            misses[f"project:device_gate:{case.stem}"] = (on_error, off_error)
    assert set(misses) == set(listed), (misses, listed)


def test_device_gate_catches_a_wrong_length(device_tables):
    """A device 3% long on the neck_right case misses Ioff by more than the gate."""
    shape = contour.read_contour(CASES / "neck_right.json")
    result = equivalent.equivalent(shape, device_tables["nmos"])
    slices = [(length, share) for _, length, share in shape.slices()]
    sliced = iv.device_currents("nmos", "rvt", "TT", slices)
    wrong = iv.device_currents("nmos", "rvt", "TT", [(result.le_m * 1.03, result.nfin_e)])
    assert device_gate(CASES / "neck_right.json", device_tables)[2]
    assert abs(wrong[1] / sliced[1] - 1.0) * 100 > DEVICE_OFF_PCT


def test_beta_pairs_follow_curvature(device_tables):
    """The intercept of a fin pair is -N1 N2 times the curvature, so (2,4) over (1,3) is 8/3."""
    report = beta.beta_report("nmos", 20e-9)
    pairs = report["pairs"]["on"]
    ratio = pairs["2,4"]["beta_a"] / pairs["1,3"]["beta_a"]
    assert ratio == pytest.approx(8 / 3, rel=0.05)
    quadratic = report["quadratic"]["on"]
    assert abs(quadratic["beta_a"]) < 0.01 * abs(pairs["1,3"]["beta_a"])

    # second simulation: the table sweep at the same L gives the same (2,4) intercept
    table = device_tables["nmos"].on
    assert float(table.b(20e-9)) == pytest.approx(pairs["2,4"]["beta_a"], rel=0.01)


def test_egl_lengths_against_a_second_simulation(device_tables):
    """A rectangle at Lon (Loff) with the printed fins gives Iest on (off) in ngspice."""
    shape = contour.read_contour(CASES / "neck_right.json")
    result = equivalent.equivalent(shape, device_tables["nmos"])
    at_lon = iv.device_currents("nmos", "rvt", "TT", [(result.lon_m, shape.nfin)])
    at_loff = iv.device_currents("nmos", "rvt", "TT", [(result.loff_m, shape.nfin)])
    assert at_lon[0] == pytest.approx(result.iest_on_a, rel=5e-4)
    assert at_loff[1] == pytest.approx(result.iest_off_a, rel=5e-4)

    # the cross errors as reported, from the same runs
    assert 100 * (at_lon[1] / result.iest_off_a - 1) == pytest.approx(result.lon_ioff_error_pct, abs=0.05)
    assert 100 * (at_loff[0] / result.iest_on_a - 1) == pytest.approx(result.loff_ion_error_pct, abs=0.05)


def test_device_deck_abstol_does_not_move_the_currents():
    """The device op runs at abstol 1e-13; at 1e-16, where that converges, the currents agree.

    At 1e-16 the pmos_rvt op at 22 nm and NFIN 4 (off) did not end, so the deck uses 1e-13.
    """
    from utmost_fin import jobs, kit
    from utmost_fin.device.iv import _deck, _set_bias, rectangle_currents

    points = [(16e-9, 1), (20e-9, 4), (28e-9, 2)]
    ours = rectangle_currents("nmos", "rvt", "TT", points)
    deck = _deck("nmos", "TT", ["n1 d g s b nmos_rvt l=20n nfin=1"])
    assert "abstol=1e-13" in deck
    engine = jobs.engine()
    engine.load(deck.replace("abstol=1e-13", "abstol=1e-16"))
    vdd = kit.corner("TT").vdd
    for index, quantity in enumerate(("on", "off")):
        _set_bias(engine, "nmos", quantity, vdd)
        for (length, nfin), currents in zip(points, ours):
            engine.command(f"alter n1 l={length!r}")
            engine.command(f"alter n1 nfin={float(nfin)!r}")
            engine.op()
            assert abs(engine.vector("vd#branch")[0]) == pytest.approx(currents[index], rel=1e-9)


# lvt and slvt

FLAVOURS = ("lvt", "slvt")


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("device_type", ["nmos", "pmos"])
def test_unseen_points_of_flavour(flavour_tables, flavour, device_type):
    device_tables = flavour_tables(flavour)[device_type]
    assert device_tables.record["flavour"] == flavour
    rows = tables.playback(device_tables, flavour=flavour, jobs_count=1, out=str(BUILD))
    assert {round(r["nfin"]) for r in rows} == {1, 3}
    lengths = sorted({r["l_nm"] for r in rows})
    grid = device_tables.on.lengths * 1e9
    assert all(min(abs(grid - l)) > 1e-3 for l in lengths), "a point sits on a grid node"
    assert lengths[-1] > grid[-2], "the last interval is not played back"
    worst = max(rows, key=lambda r: abs(r["error_pct"]))
    (BUILD / "tables" / "TT" / flavour / f"{device_type}_unseen.json").write_text(json.dumps(rows, indent=1))
    assert abs(worst["error_pct"]) <= tables.UNSEEN_LIMIT_PCT, worst


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_device_gate_over_every_case_of_flavour(flavour_tables, flavour):
    """As for RVT, a miss stays in and is listed as project:device_gate:<flavour>:<case>."""
    listed = pending_keys(f"project:device_gate:{flavour}:")
    cases = sorted((CASES / flavour).glob("*.json"))
    assert len(cases) == 36
    misses = {}
    for case in cases:
        assert contour.read_contour(case).flavour == flavour, case.name
        on_error, off_error, ok = device_gate(case, flavour_tables(flavour))
        if not ok:
            misses[f"project:device_gate:{flavour}:{case.stem}"] = (on_error, off_error)
    assert set(misses) == set(listed), (misses, listed)


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("device_type", ["nmos", "pmos"])
def test_beta_pairs_of_flavour(flavour_tables, flavour, device_type):
    """Measured again in each flavour, not carried over from RVT."""
    report = beta.beta_report(device_type, 20e-9, flavour)
    assert report["model"] == f"{device_type}_{flavour}"
    pairs = report["pairs"]["on"]
    ratio = pairs["2,4"]["beta_a"] / pairs["1,3"]["beta_a"]
    assert ratio == pytest.approx(8 / 3, rel=0.05)
    quadratic = report["quadratic"]["on"]
    assert abs(quadratic["beta_a"]) < 0.01 * abs(pairs["1,3"]["beta_a"])

    # second simulation: the flavour's table sweep at the same L
    table = flavour_tables(flavour)[device_type].on
    assert float(table.b(20e-9)) == pytest.approx(pairs["2,4"]["beta_a"], rel=0.01)


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_egl_lengths_of_flavour(flavour_tables, flavour):
    shape = contour.read_contour(CASES / flavour / "neck_nmos_f3_s5.json")
    result = equivalent.equivalent(shape, flavour_tables(flavour)["nmos"])
    at_lon = iv.device_currents("nmos", flavour, "TT", [(result.lon_m, shape.nfin)])
    at_loff = iv.device_currents("nmos", flavour, "TT", [(result.loff_m, shape.nfin)])
    assert at_lon[0] == pytest.approx(result.iest_on_a, rel=5e-4)
    assert at_loff[1] == pytest.approx(result.iest_off_a, rel=5e-4)
    assert 100 * (at_lon[1] / result.iest_off_a - 1) == pytest.approx(result.lon_ioff_error_pct, abs=0.05)
    assert 100 * (at_loff[0] / result.iest_on_a - 1) == pytest.approx(result.loff_ion_error_pct, abs=0.05)


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("device_type", ["nmos", "pmos"])
def test_off_per_fin_against_200_fins(flavour_tables, flavour, device_type):
    """alpha off of the fit through NFIN 2 and 4 against one op at NFIN 200, on a node and between."""
    table = flavour_tables(flavour)[device_type].off
    points = [(20e-9, 200), (23.1e-9, 200)]
    direct = iv.rectangle_currents(device_type, flavour, "TT", points)
    for (length, nfin), (_, off) in zip(points, direct):
        assert float(table.a(length)) == pytest.approx(off / nfin, rel=1e-3), length


@pytest.mark.parametrize("device_type", ["nmos", "pmos"])
def test_off_per_fin_rises_with_lower_threshold(device_tables, flavour_tables, device_type):
    """Each step from rvt to lvt to slvt more than doubles Ioff per fin at the drawn L."""
    per_fin = [float(device_tables[device_type].off.a(20e-9))]
    per_fin += [float(flavour_tables(f)[device_type].off.a(20e-9)) for f in FLAVOURS]
    assert per_fin[1] > 2 * per_fin[0] and per_fin[2] > 2 * per_fin[1], per_fin
