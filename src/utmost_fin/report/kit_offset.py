"""Leakage of the kit's combinational cells in our op against the kit's own tables.

python -m utmost_fin.report.kit_offset [OUT] [REPORT] writes a short report. The
cells are the kit's, undistorted and untouched by our method, so the offset seen
here is between the kit's tables and its models as ngspice runs them.
"""

import argparse
import gzip
import re
import statistics
import sys
from pathlib import Path

from .. import jobs, kit
from ..files import write_text
from ..cell import measure
from ..spice import netlist as netlists
from . import kit_compare

_TERM = re.compile(r"^(!?)(\w+)$")


class OffsetError(ValueError):
    pass


def _library(path):
    from liberty.parser import parse_liberty
    opener = gzip.open if str(path).endswith(".gz") else open
    with opener(path, "rt") as handle:
        return parse_liberty(handle.read())


def combinational_cells(path):
    """name -> (input pins, {when: kit leakage pW}) for every cell without a sequential group."""
    cells = {}
    for group in _library(path).get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if any(group.get_groups(kind) for kind in ("ff", "latch", "statetable")):
            continue
        inputs = [str(pin.args[0]).strip('"') for pin in group.get_groups("pin")
                  if str(pin["direction"]).strip('"') == "input"]
        states = {}
        for leakage in group.get_groups("leakage_power"):
            if str(leakage["related_pg_pin"]).strip('"') != "VDD" or leakage["when"] is None:
                continue
            states[str(leakage["when"]).strip('"')] = float(leakage["value"])
        if inputs and states:
            cells[name] = (inputs, states)
    return cells


def input_levels(when, inputs):
    """Input levels of a when string; output terms are left out, a missing input is an error."""
    levels = {}
    for term in when.strip("()").split("*"):
        match = _TERM.match(term.strip())
        if not match:
            raise OffsetError(f"when '{when}': cannot read term '{term.strip()}'")
        if match.group(2) in inputs:
            levels[match.group(2)] = 0 if match.group(1) else 1
    missing = set(inputs) - set(levels)
    if missing:
        raise OffsetError(f"when '{when}' leaves inputs {sorted(missing)} open")
    return levels


def cell_leakage(cell, states, corner="TT"):
    """Our op leakage (pW) of a combinational kit cell in each state, VDD held at 0 V, with the
    current of the inputs held high counted as in our cell leakage."""
    flavour = kit.cell_flavour(cell)
    point = kit.corner(corner, flavour)
    vdd = point.vdd
    extracted = netlists.extract_cell(kit.cell_netlist(flavour), cell)
    ports = extracted.ports
    engine = jobs.engine()
    out = {}
    for when, levels in states.items():
        sources = [f"v{pin.lower()} {pin} 0 {levels[pin] * vdd - vdd:.6g}" for pin in levels]
        deck = "\n".join([f"* {cell} leakage {when}", f".include {kit.model_file(corner)}",
                          f".option gmin=1e-18 abstol=1e-13 temp={point.temp} tnom=25",
                          extracted.text(), f"xdut {' '.join(ports)} {cell}",
                          f"vvss VSS 0 {-vdd}", "vvdd VDD 0 0", *sources, ".end"])
        # HB4xp67 at FF in (!A * !Y) needs more Newton iterations, as cell ops there do
        if not measure.solved_op(engine, deck) and not measure.op_with_klu(engine):
            raise OffsetError(f"{cell}: the op of {when} at {corner} converges neither with "
                              f"{measure.RETRY_ITERATIONS} iterations nor with KLU")
        currents = {pin: -engine.vector(f"v{pin.lower()}#branch")[0] for pin in levels}
        out[when] = measure.source_power(-engine.vector("vvdd#branch")[0], currents, levels, vdd,
                                         f"{cell}: state {when}")
    return out


def inverter_leakage(corner="TT"):
    """INVx1 leakage in its two states (pW), with the same op as the cell decks."""
    return cell_leakage("INVx1_ASAP7_75t_R", {"(!A * Y)": {"A": 0}, "(A * !Y)": {"A": 1}}, corner)


def _job(cell, states, corner):
    return cell_leakage(cell, states, corner)


# every flavour at every corner: the nine release libraries
PAIRS = tuple((flavour, corner) for corner in kit.CORNERS for flavour in kit.FLAVOURS)


def offsets(out="build", jobs_count=None, pairs=PAIRS):
    """(library, cell, when, ours, kit's, error) of every state of the INVBUF and SIMPLE cells
    of each (flavour, corner)."""
    work, tables = [], []
    for flavour, corner in pairs:
        for path in (kit.invbuf_liberty(corner, flavour), kit.simple_liberty(corner, flavour)):
            cells = combinational_cells(path)
            for name, (inputs, states) in sorted(cells.items()):
                work.append((name, {when: input_levels(when, inputs) for when in states}, corner))
                tables.append((path.name, states))
    rows = []
    for (name, _, _), (library, theirs), ours in zip(work, tables, jobs.run(_job, work, jobs=jobs_count, out=out)):
        for when, error in kit_compare.leakage_errors(ours, theirs).items():
            rows.append((library, name, when, ours[when], theirs[when], error))
    return rows


def markdown(rows, run_id):
    by_library = {}
    for library, _, _, _, _, error in rows:
        by_library.setdefault(library, []).append(error)
    lines = ["# Kit leakage tables against the kit's models in ngspice", "",
             f"Written by `python -m utmost_fin.report.kit_offset` (run {run_id}). Each state of each "
             "combinational cell of the kit's INVBUF and SIMPLE Liberty (each flavour at TT, FF and SS) is "
             "an op of the kit's own netlist at the corner's supply and temperature, VDD held at 0 V "
             "and VSS at -Vdd, as in our cell leakage deck. The leakage is Vdd times the current that VDD and "
             "the inputs held high deliver, as the kit counts it.", "",
             "| library | states | median error | lowest | highest |", "|---|---|---|---|---|"]
    for library, errors in sorted(by_library.items()):
        lines.append(f"| {library} | {len(errors)} | {statistics.median(errors):+.1f}% | "
                     f"{min(errors):+.1f}% | {max(errors):+.1f}% |")
    lines += ["", "| flavour | corner | states | median error | median of the absolute errors |",
              "|---|---|---|---|---|"]
    for corner in kit.CORNERS:
        for name in kit.LIBERTY_FLAVOUR.values():
            errors = [row[5] for row in rows if f"_{name}_{corner}_" in row[0]]
            if errors:
                lines.append(f"| {name} | {corner} | {len(errors)} | {statistics.median(errors):+.1f}% | "
                             f"{statistics.median(abs(e) for e in errors):.1f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    from ..device.tables import run_id
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.report.kit_offset")
    parser.add_argument("out", nargs="?", default="build")
    parser.add_argument("target", nargs="?", help="default OUT/reports/kit_offset.md")
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: the cores)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: a positive count")
    target = Path(args.target) if args.target else Path(args.out) / "reports" / "kit_offset.md"
    rows = offsets(args.out, args.jobs)
    write_text(target, markdown(rows, run_id()))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
