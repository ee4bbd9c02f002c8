import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"


def jobs_count():
    return int(os.environ.get("JOBS", "2"))


def pending_keys(prefix):
    """Keys of signoff/pending that start with prefix."""
    keys = {}
    for line in PENDING.read_text().splitlines():
        match = re.match(r"^(\S+)\s+(\S.*)$", line.strip())
        if match and match.group(1).startswith(prefix):
            keys[match.group(1)] = match.group(2)
    return keys


@pytest.fixture(scope="session")
def device_tables():
    from utmost_fin.device.tables import load_tables
    return {t: load_tables(t, out=str(BUILD), jobs_count=jobs_count()) for t in ("nmos", "pmos")}


@pytest.fixture(scope="session")
def flavour_tables():
    """Tables of lvt or slvt by flavour, from build/tables/TT/<flavour>, built there when absent."""
    from utmost_fin.device.tables import load_tables
    loaded = {}

    def tables(flavour):
        if flavour not in loaded:
            loaded[flavour] = {t: load_tables(t, flavour=flavour, out=str(BUILD), jobs_count=jobs_count())
                               for t in ("nmos", "pmos")}
        return loaded[flavour]
    return tables


def fake_measured(cell, slews, loads, check_value=None, pulse_value=None, constraint_slews=None):
    """A measured record of a cell with made-up values whose grid corners all differ; with
    check_value and pulse_value, its constraints and pulse widths at constraint_slews (by
    default the slews)."""
    from utmost_fin.cell.arcs import group_table
    from utmost_fin.cell.constraints import checks, pin_pulses
    from utmost_fin.cell.states import cell_pins, leakage_states

    groups = group_table(cell)
    arcs = []
    for g, key in enumerate(sorted(groups)):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                row = {"group": key, "slew_ps": slew, "load_ff": load}
                if "rise" in groups[key]["senses"]:
                    row.update(rise_delay_ps=40.0 + 3 * i + 7 * j + g, rise_slew_ps=12.0 + i + 5 * j)
                if "fall" in groups[key]["senses"]:
                    row.update(fall_delay_ps=38.0 + 2 * i + 9 * j + g, fall_slew_ps=11.0 + 2 * i + 4 * j)
                arcs.append(row)
    measured = {"cell": cell, "name": f"{cell}_eq", "arcs": arcs, "groups": groups,
                "leakage_pw": {s.when: 100.0 + 10 * k for k, s in enumerate(leakage_states(cell))},
                "capacitance_ff": {pin: {"rise": 0.51, "fall": 0.49} for pin in cell_pins(cell)[0]}}
    if check_value is not None:
        measured["checks"] = [{"kind": c.kind, "pin": c.pin, "edge": "rise" if c.pin_rises else "fall",
                               "side": dict(c.side), "data_slew_ps": c.data_slew_ps,
                               "clock_slew_ps": c.clock_slew_ps, "value_ps": check_value}
                              for c in checks(cell, constraint_slews or slews)]
    if pulse_value is not None:
        measured["pin_pulses"] = [{"pin": p.pin, "high": p.high, "side": dict(p.side), "slew_ps": p.slew_ps,
                                   "value_ps": pulse_value} for p in pin_pulses(cell, constraint_slews or slews)]
    return measured
