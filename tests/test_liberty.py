"""Liberty header, cell area and cell group."""

import re

import pytest

from utmost_fin import kit
from utmost_fin.cell.liberty import HEADER_KEYS, LibertyError, cell_area, cell_group, read_header
from conftest import fake_measured
from utmost_fin.cell.states import leakage_states

CELL = "DFFHQNx1_ASAP7_75t_R"
SLEWS = (5.0, 10.0)
LOADS = (0.72, 1.44)
TEMPLATE = "delay_template_2x2"


def header_value(lines, key):
    for line in lines:
        match = re.match(rf"{key}\s*:\s*(.*?)\s*;$", line)
        if match:
            return match.group(1)
    raise AssertionError(f"no {key} in header")


def measured(cell=CELL):
    return fake_measured(cell, SLEWS, LOADS)


# header

@pytest.fixture(scope="module")
def header():
    return read_header(kit.seq_liberty("TT"))


def test_header_units_and_thresholds(header):
    assert header_value(header, "time_unit") == '"1ps"'
    assert header_value(header, "nom_voltage") == "0.7"
    assert header_value(header, "leakage_power_unit") == '"1pW"'
    for edge in ("rise", "fall"):
        assert header_value(header, f"slew_lower_threshold_pct_{edge}") == "10"
        assert header_value(header, f"slew_upper_threshold_pct_{edge}") == "90"
    assert "capacitive_load_unit (1,ff);" in header


def test_header_has_every_key(header):
    for key in HEADER_KEYS:
        assert any(line.startswith(key) for line in header), key


def fake_header(folder, drop=None):
    lines = ["library (fake) {"]
    for key in HEADER_KEYS:
        if key == drop:
            continue
        if key in ("capacitive_load_unit", "voltage_map"):
            lines.append(f"  {key} (1,ff);")
        else:
            lines.append(f"  {key} : 1;")
    lines += ["  lu_table_template (delay_template_7x7) {", "  }", "}"]
    path = folder / "fake.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fake_header_reads(tmp_path):
    assert len(read_header(fake_header(tmp_path))) == len(HEADER_KEYS)


@pytest.mark.parametrize("key", ["time_unit", "nom_voltage", "voltage_map"])
def test_header_missing_key_raises(tmp_path, key):
    path = fake_header(tmp_path, drop=key)
    with pytest.raises(LibertyError, match=f"'{key}'") as caught:
        read_header(path)
    assert str(path) in str(caught.value)


def test_key_only_after_templates_raises(tmp_path):
    path = fake_header(tmp_path, drop="time_unit")
    path.write_text(path.read_text().replace("  }\n}", '  }\n  time_unit : "1ps";\n}'))
    with pytest.raises(LibertyError, match="time_unit"):
        read_header(path)


def test_header_without_library_raises(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("/* nothing */\n")
    with pytest.raises(LibertyError, match="no library group"):
        read_header(path)


def test_header_file_missing_fails(tmp_path):
    with pytest.raises(OSError):
        read_header(tmp_path / "absent.lib")


# area

def test_flop_area():
    assert cell_area(kit.cell_lef(), CELL) == pytest.approx(1.08 * 0.27, abs=1e-12)


def test_unknown_macro_raises():
    lef = kit.cell_lef()
    with pytest.raises(LibertyError, match="NOKITx1_ASAP7_75t_R") as caught:
        cell_area(lef, "NOKITx1_ASAP7_75t_R")
    assert str(lef) in str(caught.value)


def test_macro_name_prefix_is_not_a_match(tmp_path):
    path = tmp_path / "fake.lef"
    path.write_text("MACRO CELLx1_ASAP7_75t_R_WIDE\n  SIZE 0.54 BY 0.27 ;\nEND CELLx1_ASAP7_75t_R_WIDE\n")
    with pytest.raises(LibertyError):
        cell_area(path, "CELLx1_ASAP7_75t_R")


def test_macro_without_size_raises(tmp_path):
    path = tmp_path / "fake.lef"
    path.write_text("MACRO CELLAx1\n  CLASS CORE ;\nEND CELLAx1\n"
                    "MACRO CELLBx1\n  SIZE 0.54 BY 0.27 ;\nEND CELLBx1\n")
    with pytest.raises(LibertyError):
        cell_area(path, "CELLAx1")


# cell group

def test_cell_group_writes_tables():
    text = cell_group(measured(), 0.2916, SLEWS, LOADS, TEMPLATE)
    assert text.startswith(f"  cell ({CELL}_eq) {{")
    assert "area : 0.2916;" in text
    assert text.count("leakage_power ()") == 8
    assert "cell_leakage_power : 135;" in text
    assert text.count(f"cell_rise ({TEMPLATE})") == 1
    assert '"40, 47", \\\n            "43, 50"' in text


def test_cell_group_missing_leakage_state_raises():
    data = measured()
    dropped = sorted(data["leakage_pw"])[3]
    del data["leakage_pw"][dropped]
    with pytest.raises(LibertyError, match="leakage states") as caught:
        cell_group(data, 0.2916, SLEWS, LOADS, TEMPLATE)
    assert dropped in str(caught.value)


def test_cell_group_unknown_leakage_state_raises():
    data = measured()
    data["leakage_pw"]["(CLK * D * NOPIN)"] = 1.0
    with pytest.raises(LibertyError, match="NOPIN"):
        cell_group(data, 0.2916, SLEWS, LOADS, TEMPLATE)


def test_cell_group_missing_grid_point_raises():
    data = measured()
    data["arcs"] = [r for r in data["arcs"] if (r["slew_ps"], r["load_ff"]) != (10.0, 1.44)]
    with pytest.raises(LibertyError, match="no value") as caught:
        cell_group(data, 0.2916, SLEWS, LOADS, TEMPLATE)
    assert "(10.0, 1.44)" in str(caught.value)


def test_cell_group_unknown_cell_raises():
    data = {**measured(), "cell": "INVx1_ASAP7_75t_R"}
    with pytest.raises(LibertyError, match="INVx1_ASAP7_75t_R"):
        cell_group(data, 0.2916, SLEWS, LOADS, TEMPLATE)


def test_cell_group_missing_arc_raises():
    data = measured("DHLx1_ASAP7_75t_R")
    del data["groups"]["D>Q:combinational"]
    with pytest.raises(LibertyError, match=r"arcs \['D>Q:combinational'\] are missing"):
        cell_group(data, 0.2916, SLEWS, LOADS, TEMPLATE)


def test_cell_group_missing_arc_table_raises():
    data = measured("DHLx1_ASAP7_75t_R")
    data["arcs"] = [r for r in data["arcs"] if r["group"] != "D>Q:combinational"]
    with pytest.raises(LibertyError, match="D>Q:combinational rise_delay_ps has no value"):
        cell_group(data, 0.2916, SLEWS, LOADS, TEMPLATE)


def timing_groups(text):
    return re.findall(r'timing \(\) \{\s*related_pin : "(\w+)";\s*timing_type : (\w+);\s*'
                      r'timing_sense : (\w+);(.*?)\n      \}', text, re.S)


def test_latch_has_enable_and_data_arcs():
    text = cell_group(measured("DHLx1_ASAP7_75t_R"), 0.2916, SLEWS, LOADS, TEMPLATE)
    assert 'latch (IQ,IQN) {\n      enable : "CLK";\n      data_in : "D";' in text
    found = {(pin, kind, sense) for pin, kind, sense, _ in timing_groups(text)}
    assert found == {("CLK", "rising_edge", "non_unate"), ("D", "combinational", "positive_unate")}


def test_set_reset_flop_writes_one_sense_per_async_arc():
    text = cell_group(measured("DFFASRHQNx1_ASAP7_75t_R"), 0.2916, SLEWS, LOADS, TEMPLATE)
    found = {(pin, kind, sense): body for pin, kind, sense, body in timing_groups(text)}
    assert set(found) == {("CLK", "rising_edge", "non_unate"), ("RESETN", "preset", "negative_unate"),
                          ("SETN", "clear", "positive_unate"), ("SETN", "preset", "positive_unate")}
    assert "cell_rise" in found[("RESETN", "preset", "negative_unate")]
    assert "cell_fall" not in found[("RESETN", "preset", "negative_unate")]
    assert "cell_rise" not in found[("SETN", "clear", "positive_unate")]


def test_clock_gate_attributes():
    text = cell_group(measured("ICGx2_ASAP7_75t_R"), 0.2916, SLEWS, LOADS, TEMPLATE)
    assert "clock_gating_integrated_cell : latch_posedge_precontrol;" in text
    assert 'state_function : "CLK & IQ";' in text
    for line in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
                 "clock_gate_out_pin"):
        assert f"{line} : true;" in text
    assert {(p, k, s) for p, k, s, _ in timing_groups(text)} == {("CLK", "combinational", "positive_unate")}


def test_origin_names_the_measuring_run():
    from utmost_fin.cell.liberty import _origin
    record = {"run_id": "r2", "command": "utmost-fin cell X"}
    assert _origin({"name": "X", "measured_in_run": "r2"}, record) == "r2 (utmost-fin cell X)"
    assert _origin({"name": "X", "measured_in_run": "r1"}, record).startswith("r1 (read again by r2")
    with pytest.raises(LibertyError, match="no measuring run"):
        _origin({"name": "X"}, record)
