"""Command line of utmost-fin."""

import argparse
import json
import shlex
import sys
from pathlib import Path


def _span(text):
    from .device.tables import span_problem
    try:
        low, high = (float(v) for v in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"--l-span '{text}': expected LOW:HIGH, e.g. 0.8:1.4") from None
    problem = span_problem((low, high))
    if problem:
        raise argparse.ArgumentTypeError(f"--l-span '{text}': {problem}")
    return low, high


def _nfins(text):
    try:
        values = tuple(int(v) for v in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"--nfin '{text}': expected counts such as 2,4") from None
    if len(set(values)) < 2 or min(values) < 1:
        raise argparse.ArgumentTypeError(f"--nfin '{text}': needs two or more different positive counts")
    return values


def _count(text):
    if not text.isdecimal() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"expected a positive count of workers, got '{text}'")
    return int(text)


def _parser():
    parser = argparse.ArgumentParser(prog="utmost-fin")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--jobs", type=_count, default=None, help="workers (default: cores)")
    common.add_argument("--out", default="build", help="output folder (default: build)")
    common.add_argument("--corner", default="TT")
    common.add_argument("--flavour", default="rvt")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", parents=[common], help="rectangular device tables")
    tables.add_argument("--type", required=True, choices=("nmos", "pmos"))
    tables.add_argument("--l-span", type=_span, default=(0.8, 1.4), metavar="LOW:HIGH",
                        help="lengths swept, as multiples of the drawn L (default 0.8:1.4, "
                             "within 0.5:3)")
    tables.add_argument("--nfin", type=_nfins, default=(2, 4))

    equiv = commands.add_parser("equiv", parents=[common], help="equivalent device of a contour")
    equiv.add_argument("contour")

    cell = commands.add_parser("cell", parents=[common], help="characterise a cell")
    cell.add_argument("cell")
    cell.add_argument("--distort", action="append", default=[], metavar="DEVICE=CONTOUR")
    cell.add_argument("--name", default=None, help="tag of the distorted cell")
    cell.add_argument("--carry", default=None, metavar="LIB",
                      help="put the cells of this committed library that were not built here into the library")
    cell.add_argument("--no-egl", action="store_true",
                      help="write the EGL variants' netlists but leave them unmeasured")
    cell.add_argument("--netlists-only", action="store_true",
                      help="write the variants' netlists and measure nothing")
    cell.add_argument("--reports", default="reports/cells", metavar="DIR",
                      help="committed cell reports of the release run, for carried cells "
                           "(default: reports/cells)")

    library = commands.add_parser("library", parents=[common],
                                  help="write the library of the cells measured in the output folder")
    library.add_argument("--leave-out", action="append", default=[], metavar="CELL",
                         help="a cell that signoff found to miss (listed in signoff/pending)")
    library.add_argument("--reports", default="reports/cells", metavar="DIR")

    check = commands.add_parser("leakcheck", parents=[common],
                                help="second leakage simulation of a library's cells and sliced variants")
    check.add_argument("--library", required=True, metavar="LIB", help="the written library")
    check.add_argument("--reports", default="reports/cells", metavar="DIR")

    spot = commands.add_parser("spot", parents=[common],
                               help="measure sample points of a committed cell again")
    spot.add_argument("cell")
    spot.add_argument("--against", required=True, metavar="LIB", help="the committed library")
    spot.add_argument("--distort", default=None, metavar="DEVICE=CONTOUR",
                      help="measure this distorted variant's equivalent and sliced netlists")
    spot.add_argument("--reports", default="reports/cells", metavar="DIR",
                      help="committed cell reports of the release run (leakage)")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = _parser().parse_args(argv)
    command = "utmost-fin " + " ".join(shlex.quote(a) for a in argv)
    try:
        _check(args)
        _prepare(args)
        if args.command == "tables":
            return _tables(args, command)
        if args.command == "equiv":
            return _equiv(args, command)
        if args.command == "spot":
            return _spot(args, command)
        if args.command == "library":
            from .cell.liberty import write_library
            from .device.tables import run_id
            path, line = write_library(args.corner, args.flavour, args.out, run_id(),
                                       leave_out=args.leave_out, reports=args.reports)
            print(line)
            print(f"wrote {path}")
            return 0
        if args.command == "leakcheck":
            return _leakcheck(args, command)
        return _cell(args, command)
    except KeyboardInterrupt:
        print("utmost-fin: interrupted; the jobs not started were cancelled and nothing "
              "half-written was kept", file=sys.stderr)
        return 130
    except Exception as error:  # every failure ends the command with its message
        from .cell.characterise import CellError
        from .cell.liberty import LibertyError
        from .cell.arcs import ArcError
        from .cell.constraints import ConstraintError
        from .cell.measure import MeasureError
        from .cell.spot import SpotError
        from .cell.cell_report import ReportError
        from .cell.leakage_check import LeakageCheckError
        from .report.kit_compare import KitCompareError
        from .device.contour import ContourError
        from .device.equivalent import EquivalentError
        from .device.tables import TableError
        from .files import RecordError
        from .kit import KitError
        from .spice.engine import SpiceError
        from .spice.netlist import NetlistError
        known = (CellError, LibertyError, MeasureError, ContourError, EquivalentError,
                 TableError, KitError, SpiceError, NetlistError, ArcError, ConstraintError, SpotError,
                 ReportError, LeakageCheckError, KitCompareError, RecordError)
        if isinstance(error, known):
            print(f"utmost-fin: {error}", file=sys.stderr)
            return 1
        if isinstance(error, OSError):
            where = f"{error.filename}: " if error.filename else ""
            print(f"utmost-fin: {where}{error.strerror or error}", file=sys.stderr)
            return 1
        raise


def _check(args):
    """Options that name files or folders, checked before anything is written."""
    from .kit import cell_flavour, corner, flavour_key

    args.flavour = flavour_key(args.flavour)
    corner(args.corner, args.flavour)
    if args.command in ("cell", "spot"):
        from .cell import characterise
        from .cell.states import CELLS
        if args.cell not in CELLS:
            raise characterise.CellError(f"cell '{args.cell}' is not characterised yet "
                                         f"(known: {', '.join(CELLS)}, and the same in each flavour)")
        if cell_flavour(args.cell) != args.flavour:
            raise characterise.CellError(f"cell '{args.cell}' is not of flavour {args.flavour}; "
                                         f"give --flavour {cell_flavour(args.cell)}")
        if args.command == "cell" and args.name:
            characterise._tag((), args.name)
    if args.command == "equiv":
        _equiv_contour(args)
    if args.command == "cell":
        from .cell.characterise import parse_distortion, variant_name
        from .cell.liberty import collect
        args.distortions = [parse_distortion(text) for text in args.distort]
        if not args.netlists_only:
            collect(args.corner, args.flavour, args.out,
                    skip={variant_name(args.cell, args.distortions, args.name)})
        if args.carry:
            _carried_figures(args)
    if args.command == "spot":
        _spot_committed(args)
    if args.command == "leakcheck":
        from .cell.leakage_check import library_cells
        library_cells(args.library, args.corner, args.flavour)


# Folders that each command writes under --out, made and tried before the first job
OUT_FOLDERS = {
    "tables": ("tables/{corner}/{flavour}", "runs"),
    "equiv": ("equiv/{corner}/{flavour}", "tables/{corner}/{flavour}", "runs"),
    "cell": ("netlists/{corner}/{flavour}", "cells/{corner}/{flavour}/cache", "cells/{corner}/{flavour}/leakage",
             "lib/{corner}/{flavour}", "tables/{corner}/{flavour}", "runs"),
    "library": ("lib/{corner}/{flavour}",),
    "leakcheck": ("leakcheck/{corner}/{flavour}", "netlists/{corner}/{flavour}", "runs"),
    "spot": ("spot/{corner}/{flavour}", "netlists/{corner}/{flavour}", "tables/{corner}/{flavour}", "runs"),
}


def _prepare(args):
    from .files import writable_folder
    writable_folder(args.out)
    for folder in OUT_FOLDERS[args.command]:
        writable_folder(Path(args.out) / folder.format(corner=args.corner, flavour=args.flavour))


def _equiv_contour(args):
    from .device.contour import ContourError, read_contour
    args.contour_read = read_contour(args.contour)
    if args.contour_read.flavour != args.flavour:
        raise ContourError(f"{args.contour}: flavour: the contour is drawn in {args.contour_read.flavour} "
                           f"and --flavour is {args.flavour}; give --flavour {args.contour_read.flavour}")


def _carried_figures(args):
    """The library to carry cells from, parsed whole, and the release run's leakage figures of
    each of its kit cells, which the written library's header and leakage rule need."""
    from .cell.cell_report import Figures
    from .cell.liberty import carried_cells, kit_cell, read_library
    names = read_library(args.carry, args.corner, args.flavour, "--carry", numbers=True)
    carried_cells(args.carry, set())
    figures = Figures(None, args.corner, args.flavour, args.reports)
    for cell in sorted({kit_cell(name) for name in names} - {args.cell}):
        figures.get(cell, "drawn")


def _spot_committed(args):
    """The committed figures that the fresh points are compared with, read before any is measured."""
    from .cell import spot
    from .cell.characterise import parse_distortion, variant_name
    from .cell.liberty import read_library
    read_library(args.against, args.corner, args.flavour, "--against")
    args.distortion = parse_distortion(args.distort) if args.distort else None
    args.name = variant_name(args.cell, [args.distortion] if args.distortion else [])
    args.committed = spot.committed_points(args.against, args.cell, args.name, args.reports, args.corner)


def _tables(args, command):
    from .device.tables import build_tables, folder
    result = build_tables(args.corner, args.type, args.flavour, args.l_span, args.nfin,
                          args.jobs, args.out, command=command)
    record = result.record
    target = folder(args.out, args.corner, args.flavour)
    print(f"{record['model']} {args.corner}: {record['points']} lengths x {len(args.nfin)} fin counts, "
          f"{record['ops']} ops in {record['seconds']} s (run {record['run_id']})")
    print(f"  beta/alpha median: on {record['beta_over_alpha']['on']:.3g}, "
          f"off {record['beta_over_alpha']['off']:.3g}")
    print(f"  alpha_on/alpha_off monotonic in L: {record['ratio_on_off_monotonic']}")
    print(f"  wrote {target}/{args.type}_on.csv, {args.type}_off.csv, {args.type}.json, {args.type}.png")
    return 0


def _equiv(args, command):
    from .device.equivalent import equivalent
    from .device.iv import device_currents, device_label, transfer_sweep
    from .device.tables import load_tables, run_id, write_json
    from .files import filed

    contour = args.contour_read
    tables = load_tables(contour.type, args.corner, contour.flavour, out=args.out, jobs_count=args.jobs)
    result = equivalent(contour, tables)
    slices = [(length, share) for _, length, share in contour.slices()]

    # names for a failed op: the file, each slice by its field and the equivalent device
    where = f"{args.contour} ({contour.name})"
    labels = {"sliced": [f"slice fins[{i}][{j}] at L {length * 1e9:.4f} nm"
                         for i, fin in enumerate(contour.fins) for j, length in enumerate(fin)],
              "equivalent": [f"equivalent device at {device_label(result.le_m, result.nfin_e)}"]}
    sliced = device_currents(contour.type, contour.flavour, args.corner, slices,
                             f"{where}: sliced device", labels["sliced"])
    single = device_currents(contour.type, contour.flavour, args.corner, [(result.le_m, result.nfin_e)],
                             f"{where}: equivalent device", labels["equivalent"])
    record = {"run_id": run_id(), "command": command, "contour": str(args.contour),
              "flavour": contour.flavour, "corner": args.corner, **result.as_dict()}
    record["sliced_on_a"], record["sliced_off_a"] = sliced
    record["equivalent_on_a"], record["equivalent_off_a"] = single
    record["gate_on_error_pct"] = 100.0 * (single[0] / sliced[0] - 1.0)
    record["gate_off_error_pct"] = 100.0 * (single[1] / sliced[1] - 1.0)

    # Print Le and the device gate before the sweeps, so they stay on screen when a sweep fails
    print(result.text(), end="")
    print(f"  device gate: on {record['gate_on_error_pct']:+.3f}%, off {record['gate_off_error_pct']:+.3f}% "
          f"(equivalent against sliced)", flush=True)

    from .kit import corner as corner_of
    vdd = corner_of(args.corner).vdd
    for vds in (vdd, 0.05):
        _, truth = transfer_sweep(contour.type, contour.flavour, args.corner, slices, vds,
                                  what=f"{where}: Ids-Vgs sweep of the sliced device", labels=labels["sliced"])
        _, model = transfer_sweep(contour.type, contour.flavour, args.corner,
                                  [(result.le_m, result.nfin_e)], vds,
                                  what=f"{where}: Ids-Vgs sweep of the equivalent device",
                                  labels=labels["equivalent"])
        worst = max(abs(m / t - 1.0) for m, t in zip(model, truth))
        record[f"sweep_worst_error_pct_vds_{vds:g}"] = 100.0 * worst
    target = filed(args.out, "equiv", args.corner, contour.flavour)
    write_json(target / f"{contour.name}.json", record)
    print(f"  Ids-Vgs sweep, worst: {record[f'sweep_worst_error_pct_vds_{vdd:g}']:.3f}% at Vds {vdd:g} V, "
          f"{record['sweep_worst_error_pct_vds_0.05']:.3f}% at 50 mV")
    print(f"  wrote {target / (contour.name + '.json')}")
    return 0


def _cell(args, command):
    from .cell.characterise import build_variants, characterise
    distortions = args.distortions
    if args.netlists_only:
        _, _, variants = build_variants(args.cell, distortions, args.corner, args.flavour, args.out, args.name)
        for variant in variants.values():
            print(f"wrote {variant.path}")
        return 0
    outcome = characterise(args.cell, distortions, args.corner, args.flavour, args.out, args.jobs,
                           args.name, command=command, carry=args.carry, reports=args.reports,
                           egl=not args.no_egl)
    print(outcome.report.read_text(), end="")
    print(outcome.leakage_line)
    print(f"wrote {outcome.library}")
    if outcome.gates and not outcome.gates["pass"]:
        print(f"{outcome.name} missed the cell gate and is left out of the library")
    return 0


def _leakcheck(args, command):
    from .cell import leakage_check
    from .device.tables import run_id
    path, misses = leakage_check.check_library(args.library, args.corner, args.flavour, args.out,
                                               args.jobs, args.reports, run_id(), command)
    print(path.with_suffix(".md").read_text(), end="")
    print(f"wrote {path}")
    return 1 if misses else 0


def _spot(args, command):
    from .cell import spot
    from .device.tables import run_id
    distortion = args.distortion
    path = spot.measure_spot(args.cell, args.corner, args.flavour, args.out, args.jobs, run_id(),
                             distortion)
    measured = json.loads(path.read_text())
    fresh = measured if distortion is None else measured["equivalent"]
    rows = spot.compare(fresh, args.committed)
    misses = [row for row in rows if not row[4]]
    print(f"{measured['name']}: {len(rows) - len(misses)} of {len(rows)} sample points agree with "
          f"{args.against}")
    for what, where, value, committed, _ in misses:
        print(f"  MISS {what} {where}: {value} against {committed}")
    if distortion is not None:
        gate = spot.cell_gate(measured)
        worst = max(gate, key=lambda row: abs(row[4]))
        print(f"  cell gate at these points: {sum(not row[5] for row in gate)} of {len(gate)} miss; "
              f"worst {worst[4]:+.3f}% ({worst[0]} {worst[1]})")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
