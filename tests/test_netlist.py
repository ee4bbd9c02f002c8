"""Cell subcircuits from the kit netlist."""

import re

import pytest

from utmost_fin import kit
from utmost_fin.spice.netlist import (RESISTOR_FLOOR, NetlistError, _floor_resistor,
                                      drawn_length, extract_cell)

CELL = "DFFHQNx1_ASAP7_75t_R"
RELEASE_CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R",
                 "ICGx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R")


@pytest.fixture(scope="module")
def flop():
    return extract_cell(kit.cell_netlist(), CELL)


def fake_netlist(folder, second_length):
    path = folder / "fake.sp"
    path.write_text(
        "* two cells\n"
        ".subckt CELLA_ASAP7_75t_R VSS VDD A Y\n"
        "M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.1 $Y=0.2\n"
        "M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1\n"
        ".ends\n"
        ".subckt CELLB_ASAP7_75t_R VSS VDD A Y\n"
        f"M0 Y A VSS VSS nmos_rvt L={second_length} W=2.7e-08 nfin=1\n"
        f"M1 Y A VDD VDD pmos_rvt L={second_length}\n"
        "+ W=2.7e-08 nfin=1\n"
        ".ends\n")
    return path


# devices

def test_flop_devices(flop):
    assert len(flop.devices) == 24
    assert len(flop.parasitics) == 15
    assert flop.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    device = flop.devices["M7"]
    assert device.type == "nmos"
    assert device.model == "nmos_rvt"
    assert device.nfin == 1
    assert device.length == pytest.approx(20e-9, rel=1e-12)


def test_device_by_typed_name(flop):
    assert flop.device("MN7") is flop.devices["M7"]
    assert flop.device("M7") is flop.devices["M7"]
    assert flop.device("MP12") is flop.devices["M12"]


def test_device_of_wrong_type_raises(flop):
    with pytest.raises(NetlistError) as caught:
        flop.device("MP7")
    message = str(caught.value)
    assert "pmos" in message and "nmos" in message
    for name in flop.devices:
        assert re.search(rf"^\s+{name}\s", message, re.M)


@pytest.mark.parametrize("key", ["M99", "MN99", "X7", "m7"])
def test_unknown_device_raises(flop, key):
    with pytest.raises(NetlistError, match="devices of the cell"):
        flop.device(key)


# text

def test_text_devices(flop):
    lines = flop.text().splitlines()
    assert not [line for line in lines if line.startswith("M")]
    assert not [line for line in lines if "$" in line]
    assert not [line for line in lines if line.startswith("@")]
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 24
    assert "NM7 N_M7_d N_M7_g N_M7_s VSS nmos_rvt l=2e-08 nfin=1" in lines


def test_text_slices(flop):
    text = flop.text(devices={"M7": [("NM7_0", 19.3e-9, 0.5), ("NM7_1", 21.1e-9, 0.5)]})
    lines = [line for line in text.splitlines() if line.split()[:1] in (["NM7"], ["NM7_0"], ["NM7_1"])]
    assert lines == ["NM7_0 N_M7_d N_M7_g N_M7_s VSS nmos_rvt l=1.93e-08 nfin=0.5",
                     "NM7_1 N_M7_d N_M7_g N_M7_s VSS nmos_rvt l=2.11e-08 nfin=0.5"]
    assert len([line for line in text.splitlines() if line.startswith("N")]) == 25


def test_text_unknown_device_raises(flop):
    with pytest.raises(NetlistError, match="M99"):
        flop.text(devices={"M99": [("NM99", 20e-9, 1)]})


def test_rename_replaces_subckt(flop):
    text = flop.text(name="DFFHQNx1_eq")
    assert ".subckt DFFHQNx1_eq VSS VDD CLK D QN" in text.splitlines()
    assert not re.search(rf"^\.subckt {CELL}\b", text, re.M | re.I)


def test_rename_replaces_parasitic_names(flop):
    text = flop.text(name="DFFHQNx1_eq")
    assert CELL not in text
    assert "PM_DFFHQNx1_eq%CLK" in text


def test_text_is_unchanged_without_rename(flop):
    assert flop.text(name=CELL) == flop.text()


# resistor floor

def test_floor_raises_small_resistor():
    assert _floor_resistor("r1 a b 0.0499") == "r1 a b 0.05"
    assert _floor_resistor("R5 a b 1e-05") == "R5 a b 0.05"


def test_floor_keeps_resistor_above():
    assert _floor_resistor("r1 a b 0.0501") == "r1 a b 0.0501"
    assert _floor_resistor("r1 a b 0.05") == "r1 a b 0.05"


@pytest.mark.parametrize("line", ["c1 a vss 0.001f", "r1 a b", "r1 a b 10k", "M0 a b c d nmos_rvt"])
def test_floor_leaves_other_lines(line):
    assert _floor_resistor(line) == line


def test_flop_resistors_at_or_above_floor(flop):
    values = [float(line.split()[3]) for line in flop.text().splitlines()
              if re.match(r"r\S*\s+\S+\s+\S+\s+\S+\s*$", line, re.I)]
    assert len(values) > 100
    assert min(values) == pytest.approx(RESISTOR_FLOOR)


# drawn length

@pytest.mark.parametrize("cell", RELEASE_CELLS)
def test_drawn_length_of_cell(cell):
    assert drawn_length(kit.cell_netlist(), [cell]) == 2e-08


def test_drawn_length_of_release_cells():
    assert drawn_length(kit.cell_netlist(), RELEASE_CELLS) == 2e-08


def test_drawn_length_agreeing_fake(tmp_path):
    path = fake_netlist(tmp_path, "2e-08")
    assert drawn_length(path, ["CELLA_ASAP7_75t_R", "CELLB_ASAP7_75t_R"]) == 2e-08


def test_drawn_length_disagreement_raises(tmp_path):
    path = fake_netlist(tmp_path, "1.8e-08")
    with pytest.raises(NetlistError, match="disagree") as caught:
        drawn_length(path, ["CELLA_ASAP7_75t_R", "CELLB_ASAP7_75t_R"])
    message = str(caught.value)
    assert str(path) in message
    assert "20 nm" in message and "18 nm" in message


def test_device_without_nfin_raises(tmp_path):
    path = tmp_path / "bare.sp"
    path.write_text(".subckt BARE VSS A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08\n.ends\n")
    with pytest.raises(NetlistError, match="nfin") as caught:
        extract_cell(path, "BARE")
    assert str(path) in str(caught.value)


def test_missing_parasitic_raises(tmp_path):
    path = tmp_path / "orphan.sp"
    path.write_text(".subckt ORPHAN VSS A Y\nx_PM_ORPHAN%A vss A N_A_1 PM_ORPHAN%A\n"
                    "M0 Y N_A_1 VSS VSS nmos_rvt L=2e-08 nfin=1\n.ends\n")
    with pytest.raises(NetlistError, match="PM_ORPHAN%A") as caught:
        extract_cell(path, "ORPHAN")
    assert str(path) in str(caught.value)


def test_unknown_cell_raises():
    path = kit.cell_netlist()
    with pytest.raises(NetlistError, match="NOKITx1_ASAP7_75t_R") as caught:
        extract_cell(path, "NOKITx1_ASAP7_75t_R")
    assert str(path) in str(caught.value)
