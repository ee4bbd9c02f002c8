"""Corner transfer: how far Le and NFINe move between TT, FF and SS, and whether the TT
equivalent of a device still stands in for its sliced device, and for a whole cell, at FF and SS
(python -m utmost_fin.report.corners)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .. import kit
from ..files import write_text
from ..cell import characterise
from ..device import contour, equivalent, iv
from ..device import tables as device_tables
from ..device.iv import QUANTITIES

OTHER_CORNERS = ("FF", "SS")
CELL = "DFFHQNx1_ASAP7_75t_R"
WHOLE_CELL = "all=neck:7"

# device gate, as tests/test_gates.py holds it at TT
ION_PCT, IOFF_PCT, IOFF_A = 5.0, 5.0, 1e-12


class CornerError(ValueError):
    pass


def device_error(current, reference, quantity):
    """Signed error in %, and whether it is within the device gate."""
    delta = current - reference
    if quantity == "on":
        allowed = abs(reference) * ION_PCT / 100
    else:
        allowed = max(abs(reference) * IOFF_PCT / 100, IOFF_A)
    return 100.0 * delta / reference, abs(delta) <= allowed


def roots(tables, current_on, current_off, per_step=10):
    """Lengths in the table span where some NFIN meets both currents: where the off current
    of the fin count that meets the on current crosses its target. More than one is a second
    solution of the equivalent device."""
    low = max(tables["on"].span[0], tables["off"].span[0])
    high = min(tables["on"].span[1], tables["off"].span[1])
    steps = max(2, int(round((high - low) / device_tables.GRID_STEP)) * per_step + 1)
    lengths = np.linspace(low, high, steps)
    found = []
    previous = None
    for length in lengths:
        slope = float(tables["on"].a(length))
        nfin = (current_on - float(tables["on"].b(length))) / slope
        value = math.log(max(float(tables["off"].current(length, nfin)), 1e-300)) - math.log(current_off)
        if value == 0.0:
            found.append(float(length))
        elif previous is not None and previous[1] != 0.0 and (value > 0) != (previous[1] > 0):
            found.append(float(previous[0] + (length - previous[0]) * previous[1] / (previous[1] - value)))
        previous = (length, value)
    return found


def ratio_peak(tables):
    """Length of the largest alpha_on/alpha_off inside the span, or None at either end."""
    ratio = tables["on"].alpha / tables["off"].alpha
    index = int(np.argmax(ratio))
    return None if index in (0, len(ratio) - 1) else float(tables["on"].lengths[index])


def case_rows(cases, flavour, tables):
    """Per committed case: Le and NFINe at every corner, and the TT equivalent and the corner's
    own equivalent against the sliced device at FF and SS."""
    rows = []
    for path in sorted(Path(cases).glob("*.json")):
        shape = contour.read_contour(path)
        if shape.flavour != flavour:
            raise CornerError(f"{path}: drawn in {shape.flavour}, the report is of {flavour}")
        slices = [(length, share) for _, length, share in shape.slices()]
        row = {"case": shape.name, "type": shape.type, "fins": shape.nfin, "corners": {}}
        for corner in kit.CORNERS:
            table = tables[(corner, shape.type)]
            result = equivalent.equivalent(shape, table)
            currents = equivalent.estimate(shape, table)
            row["corners"][corner] = {"le_nm": result.le_m * 1e9, "nfin_e": result.nfin_e,
                                      "roots_nm": [x * 1e9 for x in roots(table, currents["on"], currents["off"])],
                                      "result": result}
        first = row["corners"]["TT"]["result"]
        for corner in OTHER_CORNERS:
            own = row["corners"][corner]["result"]
            sliced = iv.device_currents(shape.type, flavour, corner, slices)
            carried = iv.device_currents(shape.type, flavour, corner, [(first.le_m, first.nfin_e)])
            single = iv.device_currents(shape.type, flavour, corner, [(own.le_m, own.nfin_e)])
            entry = row["corners"][corner]
            entry["sliced_a"] = dict(zip(QUANTITIES, sliced))
            entry["tt_equivalent"] = {q: device_error(c, s, q) for q, c, s in zip(QUANTITIES, carried, sliced)}
            entry["own_equivalent"] = {q: device_error(c, s, q) for q, c, s in zip(QUANTITIES, single, sliced)}
        rows.append(row)
    if not rows:
        raise CornerError(f"{cases}: no contour cases")
    return rows


def _transfer_variants(cell, distortion, corner, flavour, out):
    """Netlists of the cell at TT and at the corner (the sliced one does not depend on it)."""
    parsed = characterise.parse_distortion(distortion)
    _, _, at_tt = characterise.build_variants(cell, [parsed], "TT", flavour, out)
    resolved, name, here = characterise.build_variants(cell, [parsed], corner, flavour, out)
    tt = at_tt["equivalent"]
    if at_tt["sliced"].netlist.text != here["sliced"].netlist.text:
        raise CornerError(f"{name}: the sliced netlist differs between TT and {corner}")
    return resolved, name, {"sliced": here["sliced"], "corner_equivalent": here["equivalent"],
                            "tt_equivalent": characterise.Variant("tt_equivalent", tt.name, tt.netlist, tt.path)}


def cell_transfer(cell, distortion, flavour, out, jobs_count, run_id):
    """The TT equivalent netlist measured at FF and SS against the sliced netlist there, in every
    leakage state and grid point, beside the corner's own equivalent."""
    found = {}
    for corner in OTHER_CORNERS:
        for device_type in ("nmos", "pmos"):
            device_tables.load_tables(device_type, "TT", flavour, out=out, jobs_count=jobs_count)
            device_tables.load_tables(device_type, corner, flavour, out=out, jobs_count=jobs_count)
        _, name, variants = _transfer_variants(cell, distortion, corner, flavour, out)
        results = characterise.measure_variants(variants, corner, out, jobs_count, run_id)
        found[corner] = {"name": name, "runs": sorted({r["measured_in_run"] for r in results.values()})}
        for kind in ("tt_equivalent", "corner_equivalent"):
            rows = characterise.compare(results[kind], results["sliced"])
            found[corner][kind] = {"rows": len(rows), "pass": all(r[5] for r in rows),
                                   "leakage": characterise.worst(rows, "leakage"),
                                   "arcs": characterise.worst(rows, "arcs"),
                                   "misses": [r for r in rows if not r[5]]}
    return found


def _gate(entry):
    on, off = entry["on"], entry["off"]
    return f"{on[0]:+.2f}% / {off[0]:+.2f}%" + ("" if on[1] and off[1] else " MISS")


def flavour_part(rows, cell, table_runs, peaks, flavour):
    """The verdict paragraph of one flavour, whether its TT equivalents pass everywhere, and its
    own sections (tables, devices, cell)."""
    name = kit.LIBERTY_FLAVOUR[flavour]
    carried_misses = [(r["case"], c) for r in rows for c in OTHER_CORNERS
                      if not all(ok for _, ok in r["corners"][c]["tt_equivalent"].values())]
    own_misses = [(r["case"], c) for r in rows for c in OTHER_CORNERS
                  if not all(ok for _, ok in r["corners"][c]["own_equivalent"].values())]
    doubles = [(r["case"], c, r["corners"][c]["roots_nm"]) for r in rows for c in kit.CORNERS
               if len(r["corners"][c]["roots_nm"]) > 1]
    worst = {}
    for corner in OTHER_CORNERS:
        for quantity in QUANTITIES:
            pick = max(rows, key=lambda r: abs(r["corners"][corner]["tt_equivalent"][quantity][0]))
            worst[(corner, quantity)] = (pick["case"], pick["corners"][corner]["tt_equivalent"][quantity][0])
    le_moves = [abs(r["corners"][c]["le_nm"] - r["corners"]["TT"]["le_nm"]) for r in rows for c in OTHER_CORNERS]
    nfin_moves = [abs(r["corners"][c]["nfin_e"] / r["corners"]["TT"]["nfin_e"] - 1) * 100
                  for r in rows for c in OTHER_CORNERS]

    verdict = (f"{name}: over the {len(rows)} committed cases, Le moves by at most {max(le_moves):.3f} nm and "
               f"NFINe by at most {max(nfin_moves):.2f}% from TT to FF or SS. ")
    if carried_misses:
        verdict += (f"The TT equivalent misses the device gate in {len(carried_misses)} of "
                    f"{len(rows) * len(OTHER_CORNERS)} case-corners: "
                    + ", ".join(f"{case} at {corner}" for case, corner in carried_misses) + ". ")
    else:
        verdict += (f"The TT equivalent meets the device gate at FF and at SS in every case, the worst "
                    + ", ".join(f"{corner} {quantity} {value:+.2f}% ({case})"
                                for (corner, quantity), (case, value) in sorted(worst.items())) + ". ")
    if own_misses:
        verdict += ("The corner's own equivalent misses in "
                    + ", ".join(f"{case} at {corner}" for case, corner in own_misses) + ". ")
    for corner, entry in sorted(cell.items()):
        carried = entry["tt_equivalent"]
        state = "pass" if carried["pass"] else f"miss at {len(carried['misses'])} of {carried['rows']} points"
        verdict += (f"At {corner} the TT equivalents of {entry['name']} {state} the cell gate, worst "
                    f"leakage {carried['leakage'][4]:+.3f}% ({carried['leakage'][1]}) and worst arc "
                    f"{carried['arcs'][4]:+.3f}% ({carried['arcs'][1]}). ")
    every = not carried_misses and all(entry["tt_equivalent"]["pass"] for entry in cell.values())

    lines = ["", f"## {name}", "",
             "The device tables are those of runs "
             + ", ".join(f"{key} {value}" for key, value in sorted(table_runs.items())) + ".",
             "", "### Tables", ""]
    for (corner, device_type), peak in sorted(peaks.items()):
        if peak is not None:
            lines.append(f"- {device_type} at {corner}: alpha_on/alpha_off is not monotonic in L and peaks "
                         f"at {peak * 1e9:.2f} nm inside the span, so a contour whose current ratio lies above "
                         f"the ratio at the span's end has two solutions.")
    if not any(peak is not None for peak in peaks.values()):
        lines.append("- alpha_on/alpha_off is monotonic in L for both types at every corner.")
    if doubles:
        lines.append("- Cases with more than one solution: " + ", ".join(
            f"{case} at {corner} ({', '.join(f'{x:.2f}' for x in found)} nm)" for case, corner, found in doubles)
            + ".")
    else:
        lines.append("- No committed case has a second solution at any corner (every solve has one root "
                     "in the span).")

    lines += ["", "### Devices", "",
              "| case | type | fins | Le TT / FF / SS (nm) | NFINe TT / FF / SS | TT equivalent at FF | "
              "TT equivalent at SS | own equivalent at FF | own equivalent at SS |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        c = row["corners"]
        lines.append(
            f"| {row['case']} | {row['type']} | {row['fins']} | "
            + " / ".join(f"{c[k]['le_nm']:.3f}" for k in kit.CORNERS) + " | "
            + " / ".join(f"{c[k]['nfin_e']:.4f}" for k in kit.CORNERS) + " | "
            + " | ".join(_gate(c[k]["tt_equivalent"]) for k in OTHER_CORNERS) + " | "
            + " | ".join(_gate(c[k]["own_equivalent"]) for k in OTHER_CORNERS) + " |")

    if cell:
        lines += ["", "### Cell", "",
                  "The same deck on each netlist at the corner: every leakage state and every point of the "
                  "delay and slew grid. The cell gate is leakage 5% or 1 pW, delay and slew 5% or 2 ps.", "",
                  "| corner | variant | measured in runs | points | worst leakage | worst arc | result |",
                  "|---|---|---|---|---|---|---|"]
        for corner, entry in sorted(cell.items()):
            for kind, label in (("tt_equivalent", "TT equivalent"), ("corner_equivalent", f"{corner} equivalent")):
                found = entry[kind]
                lines.append(
                    f"| {corner} | {label} | {', '.join(entry['runs'])} | {found['rows']} | "
                    f"{found['leakage'][4]:+.3f}% ({found['leakage'][1]}) | "
                    f"{found['arcs'][4]:+.3f}% ({found['arcs'][1]}) | {'pass' if found['pass'] else 'MISS'} |")
    return verdict.rstrip(), every, lines


def markdown(results, run_id, command):
    """The report over every flavour: results maps a flavour to (rows, cell, table_runs, peaks)."""
    if not results:
        raise CornerError("no flavour to report")
    names = [kit.LIBERTY_FLAVOUR[flavour] for flavour in results]
    lines = [f"# Corner transfer, {', '.join(names)}", "",
             f"Written by `{command}` (run {run_id}).", "",
             "Le and NFINe are solved at each corner from that corner's tables. The TT equivalent is "
             "the device solved at TT and simulated unchanged at FF or SS, which is what one "
             "equivalent per device would give a library of every corner. Its errors, Ion / Ioff, "
             f"are against the sliced device at that corner, and the device gate is Ion {ION_PCT:g}%, "
             f"Ioff {IOFF_PCT:g}% or {IOFF_A * 1e12:g} pA.", "", "## Verdict", ""]
    sections, failing = [], []
    for flavour, (rows, cell, table_runs, peaks) in results.items():
        verdict, every, body = flavour_part(rows, cell, table_runs, peaks, flavour)
        lines += [verdict, ""]
        sections += body
        if not every:
            failing.append(kit.LIBERTY_FLAVOUR[flavour])
    if failing:
        lines.append("So one equivalent per device, solved at TT, would not pass the claim gate at every "
                     f"corner in {', '.join(failing)}; the cases and points above are where it fails.")
    else:
        lines.append("So one equivalent per device, solved at TT, would pass the claim gate at every corner "
                     f"for these cases, in {', '.join(names)}.")
    lines.append("Each library is still built from equivalents solved at its own corner.")
    return "\n".join(lines + sections) + "\n"


def flavour_results(flavour, out, cases_folder, jobs_count, run_id, with_cell=True):
    """(rows, cell, table_runs, peaks) of one flavour."""
    cases = Path(cases_folder) if flavour == "rvt" else Path(cases_folder) / flavour
    tables, table_runs, peaks = {}, {}, {}
    for corner in kit.CORNERS:
        for device_type in ("nmos", "pmos"):
            loaded = device_tables.load_tables(device_type, corner, flavour, out=out, jobs_count=jobs_count)
            tables[(corner, device_type)] = {"on": loaded.on, "off": loaded.off}
            run = loaded.record.get("run_id")
            if not isinstance(run, str) or not run:
                record = device_tables.folder(out, corner, flavour) / f"{device_type}.json"
                raise CornerError(f"{record}: no run_id; the report names the run of every table")
            table_runs[f"{device_type} {corner}"] = run
            peaks[(corner, device_type)] = ratio_peak(tables[(corner, device_type)])
    rows = case_rows(cases, flavour, tables)
    cell = cell_transfer(kit.flavour_cell(CELL, flavour), WHOLE_CELL, flavour, out, jobs_count,
                         run_id) if with_cell else {}
    return rows, cell, table_runs, peaks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.report.corners")
    parser.add_argument("out", nargs="?", default="build")
    parser.add_argument("target", nargs="?", help="default OUT/reports/corners.md")
    parser.add_argument("--flavour", default="rvt,lvt,slvt", help="one flavour or several, comma-separated")
    parser.add_argument("--cases", default="tests/cases", help="rvt cases; a flavour's are in its own folder")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--no-cell", action="store_true", help="the devices only")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    target = Path(args.target) if args.target else Path(args.out) / "reports" / "corners.md"
    command = "python -m utmost_fin.report.corners " + " ".join(sys.argv[1:] if argv is None else argv)
    run_id = device_tables.run_id()
    try:
        flavours = [kit.flavour_key(name) for name in args.flavour.split(",")]
        if len(set(flavours)) != len(flavours):
            raise CornerError(f"--flavour {args.flavour}: a flavour is named twice")
        results = {flavour: flavour_results(flavour, args.out, args.cases, args.jobs, run_id, not args.no_cell)
                   for flavour in flavours}
        text = markdown(results, run_id, command)
    except (CornerError, kit.KitError, device_tables.TableError, contour.ContourError,
            equivalent.EquivalentError, characterise.CellError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2
    write_text(target, text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
