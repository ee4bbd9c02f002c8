import pytest

from utmost_fin import kit
from utmost_fin.report.kit_compare import (KitCompareError, kit_leakage, leakage_errors,
                                           median_abs)

FAKE = """library (x) {
  cell (A) {
    leakage_power () { value : 10; when : "(P * !Q)"; related_pg_pin : VDD; }
    leakage_power () { value : 0; when : "(P * !Q)"; related_pg_pin : VSS; }
    leakage_power () { value : 30; when : "(!P * Q)"; related_pg_pin : VDD; }
    leakage_power () { value : 20; related_pg_pin : VDD; }
    pin (P) { direction : input; }
  }
  cell (B) {
    leakage_power () { when : "(P)"; related_pg_pin : VDD; }
  }
}
"""


def test_reads_vdd_states(tmp_path):
    path = tmp_path / "fake.lib"
    path.write_text(FAKE)
    assert kit_leakage(path, "A") == {"(P * !Q)": 10.0, "(!P * Q)": 30.0}


def test_kit_dffhqnx1_has_eight_states():
    values = kit_leakage(kit.seq_liberty("TT"), "DFFHQNx1_ASAP7_75t_R")
    assert len(values) == 8
    assert all(v > 0 for v in values.values())


def test_garbled_group_fails(tmp_path):
    path = tmp_path / "fake.lib"
    path.write_text(FAKE)
    with pytest.raises(KitCompareError, match="lacks value"):
        kit_leakage(path, "B")


def test_missing_cell_and_file_fail(tmp_path):
    path = tmp_path / "fake.lib"
    path.write_text(FAKE)
    with pytest.raises(KitCompareError, match="no cell 'nokit_cell'"):
        kit_leakage(path, "nokit_cell")
    with pytest.raises(KitCompareError, match="absent.lib: no such Liberty file"):
        kit_leakage(tmp_path / "absent.lib", "A")


def test_errors_and_median_both_orders():
    kit_values = {"a": 100.0, "b": 200.0, "c": 400.0}
    assert leakage_errors({"a": 75.0, "b": 250.0, "c": 400.0}, kit_values) == {
        "a": -25.0, "b": 25.0, "c": 0.0}
    assert median_abs({"a": -30.0, "b": 10.0, "c": 20.0}) == 20.0
    assert median_abs({"a": 20.0, "b": -30.0, "c": 10.0}) == 20.0
    with pytest.raises(KitCompareError):
        median_abs({})
    with pytest.raises(KitCompareError, match="states differ"):
        leakage_errors({"a": 1.0}, kit_values)
