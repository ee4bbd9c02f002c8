"""Short accuracy summary of a build folder, for reports/ (python -m utmost_fin.report.summary)."""

import argparse
import sys
from pathlib import Path

from .. import kit, paths
from ..files import RecordError, filed, read_json, write_text
from ..cell import cell_report
from ..cell.liberty import library_name
from ..device import contour, equivalent, iv
from ..device import tables as device_tables
from ..report import beta, kit_compare, kit_offset


class SummaryError(ValueError):
    pass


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


def _read(path, what):
    try:
        return read_json(path, what)
    except RecordError as error:
        raise SummaryError(f"{path}: not a {what} ({error})") from None


def _records(out, corner, flavour):
    """(path, record) of every cell record of the corner and flavour, by name."""
    records = []
    for path in sorted(filed(out, "cells", corner, flavour).glob("*.json")):
        record = _read(path, "cell record")
        try:
            cell_report.check_record(path, record, corner, flavour)
        except cell_report.ReportError as error:
            raise SummaryError(str(error)) from None
        records.append((path, record))
    return records


def _field(path, step):
    """step() on one record, where a missing or misshapen field is an error naming the record."""
    try:
        return step()
    except KeyError as error:
        raise SummaryError(f"{path}: no field {error} for the summary") from None
    except (IndexError, TypeError) as error:
        raise SummaryError(f"{path}: a field of the wrong shape for the summary ({error})") from None
    except cell_report.ReportError as error:
        raise SummaryError(f"{path}: {error}") from None


def _header(out, corner, flavour, run_id_here):
    option = ("" if flavour == "rvt" else f" --flavour {flavour}") + ("" if corner == "TT" else f" --corner {corner}")
    return [f"# Accuracy summary at {corner}, {kit.LIBERTY_FLAVOUR[flavour]}", "",
            f"Written by `python -m utmost_fin.report.summary {out}{option}` (run {run_id_here}) from "
            f"the build folder `{out}/`.", ""]


def _device_lines(tables, out, corner, flavour):
    lines = ["## Device tables", "", "| type | run | unseen points, worst error |", "|---|---|---|"]
    for name, table in tables.items():
        rows = device_tables.playback(table, corner, flavour=flavour, jobs_count=1, out=str(out))
        worst = max(rows, key=lambda r: abs(r["error_pct"]))
        lines.append(f"| {name} | {table.record['run_id']} | {worst['error_pct']:+.2e}% "
                     f"({worst['quantity']}, {worst['l_nm']:.3f} nm, NFIN {worst['nfin']}) |")
    return lines


def _equivalent_lines(cases, tables, corner):
    gate = _device_gate(cases, tables, corner)
    on = max(gate, key=lambda r: abs(r[1]))
    off = max(gate, key=lambda r: abs(r[2]))
    lon = max(gate, key=lambda r: abs(r[3]))
    loff = max(gate, key=lambda r: abs(r[4]))
    return ["", "## Equivalent device against sliced", "",
            f"{len(gate)} committed cases, tables of runs {tables['nmos'].record['run_id']} and "
            f"{tables['pmos'].record['run_id']}.", "",
            "| figure | worst | case |", "|---|---|---|",
            f"| Ion, equivalent against sliced | {on[1]:+.4f}% | {on[0]} |",
            f"| Ioff, equivalent against sliced | {off[2]:+.4f}% | {off[0]} |",
            f"| Ioff with Lon (EGL) against Iest | {lon[3]:+.2f}% | {lon[0]} |",
            f"| Ion with Loff (EGL) against Iest | {loff[4]:+.2f}% | {loff[0]} |"]


def _beta_lines(corner, flavour):
    return ["", "## Beta as measured at 20 nm", ""] + beta.markdown(
        [beta.beta_report(t, 20e-9, flavour, corner) for t in ("nmos", "pmos")],
        "of this summary").splitlines()[2:]


def _gate_row(record):
    gates = record["gates"]
    shift = gates["shift"]
    return (f"| {record['name']} | {_measured(record, 'equivalent', 'sliced')} | {gates['worst_leakage'][4]:+.3f}% | "
            f"{shift['leakage']['shift']:.3g} pW, {shift['leakage']['tolerance']:.3g} pW | "
            f"{gates['worst_arcs'][4]:+.3f}% | {shift['arcs']['shift']:.3g} ps, "
            f"{shift['arcs']['tolerance']:.3g} ps |")


def _gate_lines(records):
    lines = ["", "## Cell gates (equivalent against sliced, same deck)", "",
             "| cell | measured in run | leakage worst | shift, tolerance | arcs worst | shift, tolerance |",
             "|---|---|---|---|---|---|"]
    for path, record in records:
        if "__" in path.stem:
            lines.append(_field(path, lambda: _gate_row(record)))
    return lines


def _drawn_leakage(records, out, corner, flavour):
    """cell -> (run, leakage by state) of every drawn cell, from its record or else its spot run."""
    found = {}
    for path, record in records:
        drawn = _field(path, lambda: record["results"]["drawn"])
        found[_field(path, lambda: drawn["cell"])] = _field(
            path, lambda: (_leakage_measured(record, "drawn"), drawn["leakage_pw"]))

    for path in sorted(filed(out, "spot", corner, flavour).glob("*.json")):
        spot = _read(path, "spot record")
        try:
            if kit.cell_flavour(spot["cell"]) != flavour or spot.get("corner") != corner:
                raise SummaryError(f"{path}: cell {spot['cell']} at {spot.get('corner')!r} is not of "
                                   f"the folder's {corner} {flavour}")
            if spot["name"] == spot["cell"]:
                found.setdefault(spot["cell"], (f"{spot['run_id']} (spot)", spot["leakage_pw"]))
        except (KeyError, TypeError, kit.KitError) as error:
            raise SummaryError(f"{path}: not a spot record ({error!r})") from None
    return found


def _kit_leakage_lines(cells_found, corner, flavour, run_id_here):
    lines = ["", "## Undistorted leakage against the kit", "",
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
    return lines


def _leakcheck_lines(out, corner, flavour):
    check = filed(out, "leakcheck", corner, flavour) / f"{library_name(corner, flavour)}.json"
    if not check.is_file():
        return []
    record = _read(check, "second leakage simulation")
    try:
        worst = record["worst"]
        return ["", "## Second leakage simulation", "",
                f"The lowest and the highest state of every cell of the library and of each variant's "
                f"sliced netlist, held by a {record['hold_s'] * 1e6:g} us transient and read by an op "
                f"from every node of its end, or by the hold's means where that op does not converge "
                f"({sum(row['read_by'] == 'op' for row in record['rows'])} by op; "
                f"run {record['run_id']}): {len(record['rows']) - record['misses']} of "
                f"{len(record['rows'])} states within {record['limit_pct']:g}% or {record['limit_pw']:g} pW, "
                f"worst {worst['error_pct']:+.3f}% ({worst['netlist']}, {worst['when']})."]
    except (KeyError, TypeError, ValueError) as error:
        raise SummaryError(f"{check}: not a second leakage simulation ({error!r})") from None


def _path_lines(out, corner, flavour, run_id_here):
    path = paths.compare_path(corner=corner, out=str(out), flavour=flavour)
    lines = ["", "## Timed path (two DFFHQNx1 and the kit's INVx1)", "",
             f"Simulated and timed in the run of this summary ({run_id_here}), launch flop "
             f"{paths.path_cells(flavour, corner)[0]}.", "",
             "| edge at capture D | OpenSTA (ps) | ngspice (ps) | error |", "|---|---|---|---|"]
    for edge in paths.EDGES:
        lines.append(f"| {edge} | {path['sta'][f'arrival_{edge}_ps']:.2f} | "
                     f"{path['spice'][f'arrival_{edge}_ps']:.2f} | {path['error_pct'][edge]:+.2f}% |")
    return lines


def summary(out="build", cases="tests/cases", flavour="rvt", corner="TT"):
    out = Path(out)
    if flavour != "rvt":
        cases = Path(cases) / flavour
    tables = {t: device_tables.load_tables(t, corner, flavour, out=str(out), build=False) for t in ("nmos", "pmos")}
    run_id_here = device_tables.run_id()

    # records first, so that a bad one stops the summary before any simulation
    records = _records(out, corner, flavour)
    gates = _gate_lines(records)
    cells_found = _drawn_leakage(records, out, corner, flavour)
    checked = _leakcheck_lines(out, corner, flavour)

    # device figures
    lines = _header(out, corner, flavour, run_id_here)
    lines += _device_lines(tables, out, corner, flavour)
    lines += _equivalent_lines(cases, tables, corner)
    lines += _beta_lines(corner, flavour)

    # cell figures
    lines += gates
    if cells_found:
        lines += _kit_leakage_lines(cells_found, corner, flavour, run_id_here)
    lines += checked

    lines += _path_lines(out, corner, flavour, run_id_here)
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
    try:
        flavour = kit.flavour_key(args.flavour)
        kit.corner(args.corner, flavour)
        text = summary(out, flavour=flavour, corner=args.corner)
        print(f"wrote {write_text(target, text)}")
    except (SummaryError, kit.KitError, device_tables.TableError, contour.ContourError,
            kit_compare.KitCompareError, OSError) as error:
        print(f"utmost-fin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
