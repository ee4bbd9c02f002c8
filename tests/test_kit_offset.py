"""Reading the kit's combinational cells for the leakage offset report."""

import pytest

from utmost_fin import kit
from utmost_fin.report.kit_offset import OffsetError, cell_leakage, combinational_cells, input_levels


def test_input_levels_skip_output_terms():
    assert input_levels("(A * !B * !Y)", ["A", "B"]) == {"A": 1, "B": 0}


@pytest.mark.parametrize("when,message", [("(A * B + C)", "cannot read term"),
                                          ("(A * !Y)", r"leaves inputs \['B'\] open")])
def test_garbled_or_short_when_fails(when, message):
    with pytest.raises(OffsetError, match=message):
        input_levels(when, ["A", "B"])


def test_inverter_states_and_sequential_cells_left_out():
    cells = combinational_cells(kit.invbuf_liberty("TT"))
    inputs, states = cells["INVx1_ASAP7_75t_R"]
    assert inputs == ["A"] and set(states) == {"(!A * Y)", "(A * !Y)"}
    assert not any(name.startswith(("DFF", "DHL", "ICG")) for name in combinational_cells(kit.simple_liberty("TT")))


def test_inverter_leakage_against_its_off_device():
    """Hand sum: with A low the leakage is the three-fin nmos off at the full supply, times 0.7 V,
    and the input held low adds nothing. The on pmos adds its gate leakage, under 2% here. With
    A high the input's gate current adds about 3%, so that state is held to the note below."""
    from utmost_fin.device.iv import device_currents
    ours = cell_leakage("INVx1_ASAP7_75t_R", {"(!A * Y)": {"A": 0}})
    off = device_currents("nmos", "rvt", "TT", [(20e-9, 3)])[1]
    assert ours["(!A * Y)"] == pytest.approx(off * 0.7 * 1e12, rel=0.02)


def test_inverter_leakage_meets_the_note():
    """The note "The kit's leakage tables and the BSIM-CMG version" gives INVx1 with the kit's
    OSDI library (111) at 35.41 pW with A low and 38.80 pW with A high and its input counted
    (37.62 pW from VDD alone)."""
    from utmost_fin.report.kit_offset import inverter_leakage
    ours = inverter_leakage()
    assert ours["(!A * Y)"] == pytest.approx(35.41, abs=0.05)
    assert ours["(A * !Y)"] == pytest.approx(38.80, abs=0.05)


@pytest.mark.parametrize("flavour,low,high", [("lvt", 291.4, 385.2), ("slvt", 2884.0, 4033.0)])
def test_inverter_of_each_flavour_meets_the_note(flavour, low, high):
    """The same note gives the LVT and SLVT INVx1 with the kit's OSDI library, inputs counted."""
    cell = kit.flavour_cell("INVx1_ASAP7_75t_R", flavour)
    ours = cell_leakage(cell, {"(!A * Y)": {"A": 0}, "(A * !Y)": {"A": 1}})
    assert ours["(!A * Y)"] == pytest.approx(low, rel=0.001)
    assert ours["(A * !Y)"] == pytest.approx(high, rel=0.001)


@pytest.mark.parametrize("corner,when,value", [
    ("FF", "(A * !Y)", 14.57), ("SS", "(A * !Y)", 806.7), ("FF", "(!A * Y)", 37.17), ("SS", "(!A * Y)", 268.3),
])
def test_inverter_at_the_other_corners_meets_the_note(corner, when, value):
    """The same note gives the RVT INVx1 at FF and SS from each corner's model file, inputs counted."""
    from utmost_fin.report.kit_offset import inverter_leakage
    assert inverter_leakage(corner)[when] == pytest.approx(value, rel=0.002)


@pytest.mark.parametrize("corner", ["FF", "SS"])
def test_inverter_at_the_other_corners_against_its_off_device(corner):
    """As the hand sum at TT, at the corner's own supply: a factor of 0.7 / 0.77 or 0.63 / 0.7 fails."""
    from utmost_fin.device.iv import device_currents
    from utmost_fin.report.kit_offset import inverter_leakage
    off = device_currents("nmos", "rvt", corner, [(20e-9, 3)])[1]
    assert inverter_leakage(corner)["(!A * Y)"] == pytest.approx(off * kit.corner(corner).vdd * 1e12, rel=0.02)


def test_offsets_read_each_flavour_and_corner_of_the_kit(monkeypatch):
    """Every pair's INVBUF and SIMPLE libraries are read, each cell from its own flavour and at
    its own corner."""
    from utmost_fin.report import kit_offset
    seen = []
    monkeypatch.setattr(kit_offset.jobs, "run", lambda function, work, **_: [
        (seen.append((name, corner)), {when: 1.0 for when in states})[1] for name, states, corner in work])
    pairs = (("lvt", "TT"), ("slvt", "TT"), ("rvt", "SS"))
    rows = kit_offset.offsets(pairs=pairs)
    libraries = {row[0] for row in rows}
    assert libraries == {kit.invbuf_liberty(c, f).name for f, c in pairs} | {
        kit.simple_liberty(c, f).name for f, c in pairs}
    assert {(kit.cell_flavour(name), corner) for name, corner in seen} == set(pairs)
    text = kit_offset.markdown(rows, "run")
    assert "| RVT | SS | 618 |" in text and "| LVT | TT | 618 |" in text and "| RVT | TT |" not in text


@pytest.mark.parametrize("count", ["0", "-1", "two"])
def test_a_bad_job_count_stops_before_any_op(count, tmp_path, capsys):
    from utmost_fin.report import kit_offset
    with pytest.raises(SystemExit) as stop:
        kit_offset.main([str(tmp_path), "--jobs", count])
    assert stop.value.code == 2 and "--jobs" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
