"""Flavour names of the kit's cells."""

import pytest

from utmost_fin import kit
from utmost_fin.cell import states


@pytest.mark.parametrize("name,key", [("rvt", "rvt"), ("R", "rvt"), ("lvt", "lvt"), ("L", "lvt"),
                                      ("slvt", "slvt"), ("SL", "slvt")])
def test_flavour_by_key_or_suffix(name, key):
    assert kit.flavour_key(name) == key


@pytest.mark.parametrize("name", ["nokit", "l", "", "RVT"])
def test_unknown_flavour_fails(name):
    with pytest.raises(kit.KitError, match=f"unknown flavour '{name}'"):
        kit.flavour_key(name)


def test_cell_in_another_flavour():
    assert kit.flavour_cell("DFFHQNx1_ASAP7_75t_R", "slvt") == "DFFHQNx1_ASAP7_75t_SL"
    assert kit.flavour_cell("DFFHQNx1_ASAP7_75t_SL", "lvt") == "DFFHQNx1_ASAP7_75t_L"
    assert kit.cell_flavour("ICGx2_ASAP7_75t_SL") == "slvt"
    with pytest.raises(kit.KitError, match="does not end in a flavour suffix"):
        kit.cell_flavour("DFFHQNx1_ASAP7_75t_X")
    with pytest.raises(kit.KitError, match="unknown flavour 'nokit'"):
        kit.flavour_cell("DFFHQNx1_ASAP7_75t_R", "nokit")


def test_cell_tables_answer_every_flavour_and_list_rvt():
    assert states.CELLS["SDFHx1_ASAP7_75t_L"] is states.CELLS["SDFHx1_ASAP7_75t_R"]
    assert "DHLx1_ASAP7_75t_SL" in states.CELLS and "DHLx1_ASAP7_75t_X" not in states.CELLS
    assert "INVx1_ASAP7_75t_L" not in states.CELLS and 3 not in states.CELLS
    assert states.CELLS.get("INVx1_ASAP7_75t_L") is None
    assert all(name.endswith("_ASAP7_75t_R") for name in states.CELLS) and len(states.CELLS) == 6
    with pytest.raises(KeyError):
        states.CELLS["DFFHQNx1_ASAP7_75t_X"]
    assert states.cell_pins("DFFASRHQNx1_ASAP7_75t_SL") == states.cell_pins("DFFASRHQNx1_ASAP7_75t_R")
