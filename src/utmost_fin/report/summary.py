"""Short accuracy summary of a build folder, for reports/ (python -m utmost_fin.report.summary)."""

import argparse
import json
import sys
from pathlib import Path

from .. import kit
from ..cell import cell_report
from ..device import contour, equivalent, iv
from ..device import tables as device_tables
from ..report import beta, kit_compare, kit_offset


def _device_gate(cases, tables, corner="TT"):
    rows = []
    for case in sorted(Path(cases).glob("*.json")):
        shape = contour.read_contour(case)
        result = equivalent.equivalent(shape, tables[shape.type])
        slices = [(length, share) for _, length, share in shape.slices()]
        sliced = iv.device_currents(shape.type, shape.flavour, corner, slices)
        single = iv.device_currents(shape.type, shape.flavour, corner, [(result.le_m, result.nfin_e)])
        rows.append((shape.name, 100 * (single[0] / sliced[0] - 1), 100 * (single[1] / sliced[1] - 1),
                     result.lon_ioff_error_pct, result.loff_ion_error_pct))
    return rows


def _measured(record, *kinds):
    """The runs that measured these variants of a record, and their leakage where another run
    measured it again."""
    runs = sorted({record["results"][kind]["measured_in_run"] for kind in kinds})
    again = sorted({cell_report.leakage_run(record["results"][kind]) for kind in kinds} - set(runs))
    return ", ".join(runs) + (f" (leakage {', '.join(again)})" if again else "")


def _leakage_measured(record, kind):
    return cell_report.leakage_run(record["results"][kind])


def summary(out="build", cases="tests/cases", flavour="rvt", corner="TT"):
    out = Path(out)
    if flavour != "rvt":
        cases = Path(cases) / flavour
    tables = {t: device_tables.load_tables(t, corner, flavour, out=str(out), build=False) for t in ("nmos", "pmos")}
    run_id_here = device_tables.run_id()
    option = ("" if flavour == "rvt" else f" --flavour {flavour}") + ("" if corner == "TT" else f" --corner {corner}")
    lines = [f"# Accuracy summary at {corner}, {kit.LIBERTY_FLAVOUR[flavour]}", "",
             f"Written by `python -m utmost_fin.report.summary {out}{option}` (run {run_id_here}) from "
             f"the build folder `{out}/`.", ""]

    lines += ["## Device tables", "", "| type | run | unseen points, worst error |", "|---|---|---|"]
    for name, table in tables.items():
        rows = device_tables.playback(table, corner, flavour=flavour, jobs_count=1, out=str(out))
        worst = max(rows, key=lambda r: abs(r["error_pct"]))
        lines.append(f"| {name} | {table.record['run_id']} | {worst['error_pct']:+.2e}% "
                     f"({worst['quantity']}, {worst['l_nm']:.3f} nm, NFIN {worst['nfin']}) |")

    gate = _device_gate(cases, tables, corner)
    on = max(gate, key=lambda r: abs(r[1]))
    off = max(gate, key=lambda r: abs(r[2]))
    lon = max(gate, key=lambda r: abs(r[3]))
    loff = max(gate, key=lambda r: abs(r[4]))
    lines += ["", "## Equivalent device against sliced", "",
              f"{len(gate)} committed cases, tables of runs {tables['nmos'].record['run_id']} and "
              f"{tables['pmos'].record['run_id']}.", "",
              "| figure | worst | case |", "|---|---|---|",
              f"| Ion, equivalent against sliced | {on[1]:+.4f}% | {on[0]} |",
              f"| Ioff, equivalent against sliced | {off[2]:+.4f}% | {off[0]} |",
              f"| Ioff with Lon (EGL) against Iest | {lon[3]:+.2f}% | {lon[0]} |",
              f"| Ion with Loff (EGL) against Iest | {loff[4]:+.2f}% | {loff[0]} |"]

    lines += ["", "## Beta as measured at 20 nm", ""]
    lines += beta.markdown([beta.beta_report(t, 20e-9, flavour, corner) for t in ("nmos", "pmos")],
                           "of this summary").splitlines()[2:]

    lines += ["", "## Cell gates (equivalent against sliced, same deck)", "",
              "| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |",
              "|---|---|---|---|---|---|"]
    for path in sorted((out / "cells" / corner).glob("*__*.json")):
        record = json.loads(path.read_text())
        if kit.cell_flavour(record["cell"]) != flavour:
            continue
        gates = record["gates"]
        shift = gates["shift"]
        lines.append(
            f"| {record['name']} | {_measured(record, 'equivalent', 'sliced')} | {gates['worst_leakage'][4]:+.3f}% | "
            f"{shift['leakage']['shift']:.3g} pW, {shift['leakage']['tolerance']:.3g} pW | "
            f"{gates['worst_arcs'][4]:+.3f}% | {shift['arcs']['shift']:.3g} ps, "
            f"{shift['arcs']['tolerance']:.3g} ps |")

    # a build of one flavour can hold spot runs of the others (the CI sample does)
    cells_found = {}
    for path in sorted((out / "cells" / corner).glob("*.json")):
        record = json.loads(path.read_text())
        if kit.cell_flavour(record["cell"]) == flavour:
            cells_found[record["results"]["drawn"]["cell"]] = (_leakage_measured(record, "drawn"),
                                                              record["results"]["drawn"]["leakage_pw"])
    for path in sorted((out / "spot" / corner).glob("*.json")):
        spot = json.loads(path.read_text())
        if spot["name"] == spot["cell"] and kit.cell_flavour(spot["cell"]) == flavour:
            cells_found.setdefault(spot["cell"], (f"{spot['run_id']} (spot)", spot["leakage_pw"]))
    if cells_found:
        lines += ["", "## Undistorted leakage against the kit", "",
                  f"Each cell's median error over its drawn states is held to "
                  f"{kit_compare.LEAKAGE_LIMIT_PCT:g}%. A cell over it keeps its timing, and its leakage "
                  "groups are left out of the library, in the drawn cell and every variant.", "",
                  "| cell | measured in run | states | median error | range | leakage groups |",
                  "|---|---|---|---|---|---|"]
        for cell, (run_id, ours) in sorted(cells_found.items()):
            theirs = kit_compare.kit_leakage(kit.seq_liberty(corner, flavour), cell)
            here = kit_compare.leakage_errors(ours, theirs)
            verdict = kit_compare.cell_verdict(cell, ours, kit.seq_liberty(corner, flavour), run_id, corner)
            signed = sorted(here.values())
            lines.append(f"| {cell} | {run_id} | {len(here)} | {verdict['median_pct']:.1f}% | "
                         f"{signed[0]:+.1f}% to {signed[-1]:+.1f}% | "
                         f"{'kept' if verdict['keeps'] else 'left out'} |")
        inverter_cell = kit.flavour_cell("INVx1_ASAP7_75t_R", flavour)
        inverter = kit_offset.cell_leakage(inverter_cell, {"(!A * Y)": {"A": 0}, "(A * !Y)": {"A": 1}}, corner)
        theirs = kit_compare.kit_leakage(kit.invbuf_liberty(corner, flavour), inverter_cell)
        lines += ["", f"The kit's INVx1 in the same op, in the run of this summary ({run_id_here}):", "",
                  "| state | ours (pW) | kit (pW) | error |", "|---|---|---|---|"]
        for when, value in inverter.items():
            lines.append(f"| {when} | {value:.1f} | {theirs[when]:.1f} | {100 * (value / theirs[when] - 1):+.1f}% |")

    from ..cell.liberty import library_name
    check = out / "leakcheck" / corner / f"{library_name(corner, flavour)}.json"
    if check.is_file():
        record = json.loads(check.read_text())
        worst = record["worst"]
        lines += ["", "## Second leakage simulation", "",
                  f"The lowest and the highest state of every cell of the library and of each variant's "
                  f"sliced netlist, held by a {record['hold_s'] * 1e6:g} us transient and read at its end "
                  f"(run {record['run_id']}): {len(record['rows']) - record['misses']} of "
                  f"{len(record['rows'])} states within {record['limit_pct']:g}% or {record['limit_pw']:g} pW, "
                  f"worst {worst['error_pct']:+.3f}% ({worst['netlist']}, {worst['when']})."]

    from .. import paths
    path = paths.compare_path(corner=corner, out=str(out), flavour=flavour)
    lines += ["", "## Timed path (two DFFHQNx1 and the kit's INVx1)", "",
              f"Simulated and timed in the run of this summary ({run_id_here}), launch flop "
              f"{paths.path_cells(flavour, corner)[0]}.", "",
              "| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |", "|---|---|---|---|"]
    for edge in paths.EDGES:
        lines.append(f"| {edge} | {path['sta'][f'arrival_{edge}_ps']:.2f} | "
                     f"{path['spice'][f'arrival_{edge}_ps']:.2f} | {path['error_pct'][edge]:+.2f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.report.summary")
    parser.add_argument("out", nargs="?", default="build")
    parser.add_argument("target", nargs="?", help="default OUT/reports/summary.md")
    parser.add_argument("--flavour", default="rvt")
    parser.add_argument("--corner", default="TT")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    out = args.out
    target = Path(args.target) if args.target else Path(out) / "reports" / "summary.md"
    flavour = kit.flavour_key(args.flavour)
    kit.corner(args.corner, flavour)
    text = summary(out, flavour=flavour, corner=args.corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
