"""Sample points of a committed library, measured again.

CI builds the sample cells whole and carries the rest of the release library over
from its committed file. For a carried cell we measure every leakage state, every
arc at two grid points (one of them the largest slew and load) and the setup or
recovery of each constrained pin at one slew pair, and compare them with the
committed tables. For a carried variant the equivalent and the sliced netlist are
measured at the same points, which gives the cell gate there.
"""

import json
from pathlib import Path

from .. import kit
from ..files import filed, write_text
from . import arcs as cell_arcs
from . import constraints
from . import measure
from . import states as cell_states

# (slew ps, load fF); the last is the corner of the grid where interpolation is not needed
# and delays are longest
GRID_POINTS = ((20.0, 2.88), (80.0, 11.52))
# unequal, so that a constraint measured with the two transitions traded does not agree
DATA_SLEW_PS, CLOCK_SLEW_PS = 5.0, 80.0
LIMIT_PCT, LIMIT_PS, LIMIT_PW = 1.0, 0.5, 0.5     # as signoff's rebuilt check


class SpotError(ValueError):
    pass


def spot_checks(cell):
    """The first constraint kind of each pin, on its first edge, over every side, at one slew pair."""
    picked = []
    for check in constraints.checks(cell, (DATA_SLEW_PS, CLOCK_SLEW_PS)):
        kinds, edges = constraints.check_kinds(cell, check.pin)
        if (check.kind == kinds[0] and check.pin_rises == edges[0]
                and (check.data_slew_ps, check.clock_slew_ps) == (DATA_SLEW_PS, CLOCK_SLEW_PS)):
            picked.append(check)
    return picked


def _points(netlist, corner, checks=True):
    """Jobs and their owners for one netlist's sample points."""
    from . import characterise as cells

    work, owners = [], []
    for state in cell_states.leakage_states(netlist.cell):
        work.append((cells._leakage_job, (netlist, state.when, corner)))
        owners.append(("leakage", state.when))
    for edge in cell_arcs.edges(netlist.cell):
        work.append((cells._edge_job, (netlist, edge, list(GRID_POINTS), corner)))
        owners.append(("edge", edge.label))
    if checks and netlist.cell in constraints.CHECKS:
        for check in spot_checks(netlist.cell):
            work.append((cells._check_job, (netlist, check, corner)))
            owners.append(("check", check))
    return work, owners


def _collect(cell, owners, values):
    spot = {"leakage_pw": {}, "arcs": [], "checks": []}
    edges = {}
    for (what, key), value in zip(owners, values):
        if what == "leakage":
            spot["leakage_pw"][key] = value
        elif what == "edge":
            edges.setdefault(key, []).extend(value)
        else:
            spot["checks"].append({"kind": key.kind, "pin": key.pin, "edge": "rise" if key.pin_rises else "fall",
                                   "side": dict(key.side), "value_ps": value})
    spot["arcs"] = cell_arcs.table_rows(cell, edges)
    return spot


def measure_spot(cell, corner="TT", flavour="rvt", out="build", jobs_count=None, run_id=None,
                 distortion=None):
    """Sample points of the drawn cell, or of a distorted variant's equivalent and sliced netlists.

    The sliced netlist gives the cell gate at these points; constraints are measured on
    the drawn cell only.
    """
    from . import characterise as cells

    if distortion is None:
        netlists = {"drawn": measure.Netlist(cell, cell, _drawn_text(cell, flavour), "drawn")}
        name = cell
    else:
        _, name, variants = cells.build_variants(cell, [distortion], corner, flavour, out)
        if name != cells.variant_name(cell, [distortion]):
            raise SpotError(f"{cell}: the variant is named {name}, not {cells.variant_name(cell, [distortion])}")
        netlists = {kind: variants[kind].netlist for kind in ("equivalent", "sliced")}
    work, owners, spans = [], [], {}
    for kind, netlist in netlists.items():
        jobs_here, owners_here = _points(netlist, corner, checks=distortion is None)
        spans[kind] = (len(work), len(work) + len(jobs_here))
        work += jobs_here
        owners += owners_here
    values = cells._longest_first(work, owners, jobs_count, out, f"spot {name}")

    spot = {"cell": cell, "name": name, "corner": corner, "flavour": flavour, "run_id": run_id,
            "grid_points": [list(point) for point in GRID_POINTS],
            "data_slew_ps": DATA_SLEW_PS, "clock_slew_ps": CLOCK_SLEW_PS}
    for kind, (start, end) in spans.items():
        spot[kind] = _collect(cell, owners[start:end], values[start:end])
    if distortion is None:
        spot.update(spot.pop("drawn"))
    return write_text(filed(out, "spot", corner, flavour) / f"{name}.json",
                      json.dumps(spot, indent=1, default=float))


def _drawn_text(cell, flavour):
    from ..spice import netlist as netlists
    return netlists.extract_cell(kit.cell_netlist(flavour), cell).text(cell, {})


# Committed tables

def _cell_group(path, cell):
    from .liberty import LibertyError, parse_library
    try:
        library = parse_library(path, what="--against")
    except LibertyError as error:
        raise SpotError(str(error)) from None
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == cell:
            return group
    raise SpotError(f"{path}: no cell {cell}")


def _text(value):
    return str(value).strip('"')


def _point(table, x, y, path, what):
    """Value of a two-index table at a grid point of both indices."""
    values = table.get_array("values")
    at = []
    for name, value in (("index_1", x), ("index_2", y)):
        axis = [float(v) for v in table.get_array(name)[0]]
        if value not in axis:
            raise SpotError(f"{path}: {what}: {value:g} is not on {name} {axis}")
        at.append(axis.index(value))
    return float(values[at[0]][at[1]])


def committed_points(path, cell, name=None, reports=None, corner="TT"):
    """Arcs at the spot grid points and constraints at the spot slews from the library, and
    leakage from the release run's committed cell report.

    name is the cell group's name where it differs from the kit cell (a distorted variant).
    Where the library holds leakage groups too, they must agree with the report.
    """
    from .cell_report import REPORTS, Figures, ReportError

    group = _cell_group(path, name or cell)
    kind = "drawn" if name in (None, cell) else "equivalent"
    try:
        figures = Figures(None, corner, kit.cell_flavour(cell), reports or REPORTS)
        leakage, _, source = figures.get(name or cell, kind)
    except ReportError as error:
        raise SpotError(str(error)) from None
    out = {"leakage_pw": dict(leakage), "arcs": {}, "checks": {}}
    for group_leakage in group.get_groups("leakage_power"):
        when, value = _text(group_leakage["when"]), float(group_leakage["value"])
        if when not in leakage or abs(value - leakage[when]) > 1e-5 * abs(leakage[when]):
            raise SpotError(f"{path}: {name or cell} leakage in {when} is {value}, but {source} "
                            f"has {leakage.get(when)}")
    suffix = "rising" if constraints.active_edge(cell) else "falling"
    for pin in group.get_groups("pin"):
        name = _text(pin.args[0])
        for timing in pin.get_groups("timing"):
            related, kind = _text(timing["related_pin"]), _text(timing["timing_type"])
            if kind == "min_pulse_width":
                continue
            if kind.endswith(f"_{suffix}") and kind.split("_")[0] in ("setup", "hold", "recovery", "removal"):
                for sense in ("rise", "fall"):
                    for table in timing.get_groups(f"{sense}_constraint"):
                        out["checks"][(kind.split("_")[0], name, sense)] = _point(
                            table, DATA_SLEW_PS, CLOCK_SLEW_PS, path, f"{cell} {name} {kind}")
                continue
            key = f"{related}>{name}:{kind}"
            for sense in ("rise", "fall"):
                for table_name, quantity in ((f"cell_{sense}", f"{sense}_delay_ps"),
                                             (f"{sense}_transition", f"{sense}_slew_ps")):
                    for table in timing.get_groups(table_name):
                        for slew, load in GRID_POINTS:
                            out["arcs"][(key, quantity, slew, load)] = _point(
                                table, slew, load, path, f"{cell} {key} {table_name}")
    return out


def _within(fresh, committed, floor):
    delta = fresh - committed
    return abs(delta) <= max(abs(committed) * LIMIT_PCT / 100.0, floor)


def compare(spot, committed):
    """Rows (what, where, fresh, committed, ok); a point missing on either side is a row that fails."""
    rows = []
    for when in sorted(set(spot["leakage_pw"]) | set(committed["leakage_pw"])):
        fresh, theirs = spot["leakage_pw"].get(when), committed["leakage_pw"].get(when)
        ok = fresh is not None and theirs is not None and _within(fresh, theirs, LIMIT_PW)
        rows.append(("leakage", when, fresh, theirs, ok))
    fresh_arcs = {}
    for row in spot["arcs"]:
        for quantity in ("rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps"):
            if quantity in row:
                fresh_arcs[(row["group"], quantity, row["slew_ps"], row["load_ff"])] = row[quantity]
    for key in sorted(set(fresh_arcs) | set(committed["arcs"])):
        fresh, theirs = fresh_arcs.get(key), committed["arcs"].get(key)
        ok = fresh is not None and theirs is not None and _within(fresh, theirs, LIMIT_PS)
        rows.append(("arc", f"{key[0]} {key[1]} at {key[2]:g} ps, {key[3]:g} fF", fresh, theirs, ok))
    largest = {}
    for row in spot["checks"]:
        key = (row["kind"], row["pin"], row["edge"])
        largest[key] = max(largest.get(key, float("-inf")), row["value_ps"])
    for key, fresh in sorted(largest.items()):
        theirs = committed["checks"].get(key)
        ok = theirs is not None and _within(fresh, theirs, LIMIT_PS)
        rows.append(("constraint", " ".join(key), fresh, theirs, ok))
    return rows


def cell_gate(spot):
    """The cell gate at the sample points: equivalent against sliced, as in characterise."""
    from .characterise import compare
    return compare(spot["equivalent"], spot["sliced"])
