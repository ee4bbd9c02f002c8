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
    """Hand sum: with A low the leakage is the three-fin nmos off at the full supply, times 0.7 V.

    The on pmos adds its gate leakage, under 2% here. Either state's own off device sits 6%
    from the other's, so a swap of the states fails too.
    """
    from utmost_fin.device.iv import device_currents
    ours = cell_leakage("INVx1_ASAP7_75t_R", {"(!A * Y)": {"A": 0}, "(A * !Y)": {"A": 1}})
    for when, device in (("(!A * Y)", "nmos"), ("(A * !Y)", "pmos")):
        off = device_currents(device, "rvt", "TT", [(20e-9, 3)])[1]
        assert ours[when] == pytest.approx(off * 0.7 * 1e12, rel=0.02), when
