"""Bookkeeping of the release run: the sources a library was built from and its summary.

scripts/release.sh builds one library per corner and flavour, each in its own build folder. It
asks `stamp` for a hash of everything the library is made from and skips the library when its
committed summary holds the same hash and a passing verdict (`current`). The folder keeps its own
record of the stamp and the command that built it (`begin`, `built`, `state`), and the summary
written after signoff (`summary`) takes the stamp and command from that record.
"""

import argparse
import ast
import hashlib
import json
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

from . import kit
from .files import RecordError, filed, read_json, write_text
from .cell import cell_report, liberty

ROOT = Path(__file__).resolve().parents[2]
SUMMARIES = Path("reports") / "releases"
PASS = "SIGNOFF PASS"

# what a library is made from, besides the kit's files and the Python modules of `built_from`
SOURCES = ("src/utmost_fin/spice/decks/*.sp", "tests/cases/*.json", "scripts/release.sh",
           "signoff/utmost-fin.limits.toml")
# the modules the release run starts from: the command line (utmost-fin) and this one
RELEASE_MODULES = ("utmost_fin.cli", "utmost_fin.release")


class ReleaseError(ValueError):
    pass


def release_names(corner, flavour):
    """The kit's corner (TT) and our flavour (rvt) of a release run, from either case or from
    the flavour's cell suffix (R, L, SL)."""
    name = corner.upper()
    if name not in kit.CORNERS:
        raise ReleaseError(f"corner '{corner}' is none of the kit's "
                           f"({', '.join(c.lower() for c in kit.CORNERS)})")
    known = {key: key for key in kit.FLAVOURS} | {suffix.lower(): key for key, suffix in kit.FLAVOURS.items()}
    if flavour.lower() not in known:
        raise ReleaseError(f"flavour '{flavour}' is none of the kit's ({', '.join(kit.FLAVOURS)})")
    key = known[flavour.lower()]
    kit.corner(name, key)
    return name, key


def _module_imports(name, path, known):
    """The utmost_fin modules that one module imports, anywhere in its text (a function's own
    imports count)."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1])
                module = f"{base}.{node.module}" if node.module else base
            else:
                module = node.module or ""
            for alias in node.names:
                if f"{module}.{alias.name}" in known:
                    found.add(f"{module}.{alias.name}")
                elif module in known:
                    found.add(module)
    return found


def built_from(root=ROOT):
    """The Python files a release library is made from: the modules that the command line and
    this module import, and those they import, with the packages that hold them. Modules that only
    write reports from build folders (report.corners, paths, mapping) are not among them, so a
    change there leaves a committed library current."""
    package = Path(root) / "src" / "utmost_fin"
    known = {}
    for path in package.rglob("*.py"):
        parts = ("utmost_fin",) + path.relative_to(package).with_suffix("").parts
        known[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    missing = [name for name in RELEASE_MODULES if name not in known]
    if missing:
        raise ReleaseError(f"{package}: no module {', '.join(missing)}")
    reached, todo = set(), list(RELEASE_MODULES)
    while todo:
        name = todo.pop()
        if name in reached:
            continue
        reached.add(name)
        try:
            todo.extend(_module_imports(name, known[name], known))
        except SyntaxError as error:
            raise ReleaseError(f"{known[name]}: not Python ({error.msg}, line {error.lineno})") from None
        # a module is loaded with every package above it
        parts = name.split(".")
        todo.extend(".".join(parts[:end]) for end in range(1, len(parts)) if ".".join(parts[:end]) in known)
    return {known[name] for name in reached}


def source_files(config, root=ROOT):
    if not (Path(root) / config).is_file():
        raise ReleaseError(f"{Path(root) / config}: missing")
    files = {path for pattern in SOURCES for path in Path(root).glob(pattern) if path.is_file()}
    files |= built_from(root)
    files.add(Path(root) / config)
    return sorted(files)


def stamp(corner, flavour, config, root=ROOT):
    """sha256 over the sources, the library's signoff configuration, the kit files it reads and
    the ngspice library."""
    digest = hashlib.sha256()
    kit_files = [kit.model_file(corner), kit.cell_netlist(flavour), kit.seq_liberty(corner, flavour),
                 kit.cell_lef(flavour), kit.osdi(), kit.libngspice()]
    for path in source_files(config, root):
        if not path.is_file():
            raise ReleaseError(f"{path}: missing")
        # a configuration outside the tree is named by its whole path
        name = path.relative_to(root) if path.is_relative_to(root) else path
        digest.update(f"{name}\0".encode())
        digest.update(hashlib.sha256(path.read_bytes()).hexdigest().encode())
    if corner not in config_corners(Path(root) / config):
        raise ReleaseError(f"{config}: no [[corner]] named '{corner.lower()}'")
    for path in kit_files:
        digest.update(f"{path.name}\0{kit.sha256(path)}".encode())
    return digest.hexdigest()[:16]


def config_corners(config):
    """The kit corners of a release configuration, in its order (TT, FF, SS)."""
    try:
        entries = tomllib.loads(Path(config).read_text())["corner"]
        names = [entry["name"].upper() for entry in entries]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ReleaseError(f"{config}: no [[corner]] names to read ({error!r})") from None
    for name in names:
        if name not in kit.CORNERS:
            raise ReleaseError(f"{config}: corner '{name.lower()}' is none of the kit's "
                               f"({', '.join(c.lower() for c in kit.CORNERS)})")
    if not names or len(set(names)) != len(names):
        raise ReleaseError(f"{config}: corners {names} are empty or repeated")
    return names


def summary_path(corner, flavour, root=ROOT):
    return Path(root) / SUMMARIES / f"{corner}_{flavour}.md"


def current(path, source_stamp):
    """Whether a summary records a passing signoff of this very stamp."""
    path = Path(path)
    if not path.is_file():
        return False
    text = path.read_text()
    found = re.search(r"^Sources: `(\w+)`", text, re.M)
    verdict = re.search(r"^Verdict: `(.*)`$", text, re.M)
    if not found or not verdict:
        raise ReleaseError(f"{path}: not a release summary (no Sources or Verdict line)")
    return found.group(1) == source_stamp and verdict.group(1).startswith(PASS)


# The build folder's own record

BUILD_RECORD = "build.json"
# what a build writes into its folder, besides its record and signoff's log
BUILD_FOLDERS = ("tables", "equiv", "netlists", "cells", "lib", "leakcheck", "spot", "runs")


def build_record_path(folder):
    return Path(folder) / BUILD_RECORD


def read_build_record(folder, corner, flavour):
    """The record of a build folder, which must be of the corner and flavour asked for; None
    where the folder has none."""
    path = build_record_path(folder)
    if not path.exists():
        return None
    record = _read(path, "build record", ("corner", "flavour", "stamp", "command", "state"))
    for field_name, value in (("corner", corner), ("flavour", flavour)):
        if record[field_name] != value:
            raise ReleaseError(f"{path}: {field_name} is {record[field_name]!r}, not {value!r}")
    if record["state"] not in ("building", "built"):
        raise ReleaseError(f"{path}: state is {record['state']!r}, neither building nor built")
    return record


def folder_state(corner, flavour, folder, config, root=ROOT):
    """(state, record, today's stamp) of a build folder: 'built' or 'building' from today's
    sources, 'stale' when its record names other sources or a folder with content has no record,
    or 'empty'."""
    today = stamp(corner, flavour, config, root)
    folder = Path(folder)
    record = read_build_record(folder, corner, flavour)
    if record is None:
        used = any((folder / name).exists() for name in BUILD_FOLDERS)
        return ("stale" if used else "empty"), None, today
    if record["stamp"] != today:
        return "stale", record, today
    return record["state"], record, today


def stale_message(folder, record, today):
    if record is None:
        return f"{folder}: holds no build record, so its sources are not known (today's are {today})"
    return (f"{folder}: built from sources {record['stamp']} by `{record['command']}`, and today's "
            f"sources are {today}")


def begin(corner, flavour, folder, config, command, empty=False, root=ROOT):
    """Record that a build of today's sources starts in the folder. A folder built from other
    sources is refused, or with empty its build outputs are removed first, so that nothing of it
    is stamped afresh. Returns the record's path and what was removed."""
    folder = Path(folder)
    state, record, today = folder_state(corner, flavour, folder, config, root)
    removed = []
    if state == "stale":
        if not empty:
            raise ReleaseError(f"{stale_message(folder, record, today)}; empty it to build it again")
        for name in BUILD_FOLDERS:
            if (folder / name).exists():
                shutil.rmtree(folder / name)
                removed.append(name)
        build_record_path(folder).unlink(missing_ok=True)
        record = None
    started = record["started"] if record and "started" in record else _now()
    path = write_text(build_record_path(folder), json.dumps({
        "corner": corner, "flavour": flavour, "stamp": today, "command": command, "state": "building",
        "started": started}, indent=2) + "\n")
    return path, removed


def built(corner, flavour, folder, config, root=ROOT):
    """Record that the folder's library is built: the sources must still be the ones the build
    started from, and the library and its second leakage simulation must be there."""
    folder = Path(folder)
    state, record, today = folder_state(corner, flavour, folder, config, root)
    if record is None or record["state"] != "building":
        raise ReleaseError(f"{build_record_path(folder)}: no build under way to finish (state {state})")
    if state == "stale":
        raise ReleaseError(f"{folder}: the sources changed during the build (it began with "
                           f"{record['stamp']}, today's are {today}); build it again")
    library, _ = library_files(corner, flavour, folder)
    return write_text(build_record_path(folder), json.dumps({
        **record, "state": "built", "finished": _now(), "library": str(library),
        "library_run": library_runs(library)[0]}, indent=2) + "\n")


def _now():
    return time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime())


def library_files(corner, flavour, folder):
    """The library of a build folder and its second leakage simulation, both of which must exist."""
    name = liberty.library_name(corner, flavour)
    library = filed(folder, "lib", corner, flavour) / f"{name}.lib"
    check = filed(folder, "leakcheck", corner, flavour) / f"{name}.json"
    if not library.is_file():
        raise ReleaseError(f"{library}: missing; the release run writes it with utmost-fin library")
    if not check.is_file():
        raise ReleaseError(f"{check}: missing; the release run ends with utmost-fin leakcheck")
    return library, check


def library_runs(library):
    """The library's own run and {cell record: run} from its header comment."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise ReleaseError(f"{library}: cannot read the library ({error.strerror})") from None
    head = text[:text.find("library (")] if "library (" in text else ""
    own = re.search(r"^/\* Written by utmost-fin .*, run (\S+)\.$", head, re.M)
    if not own or liberty.RECORDS_LINE not in head:
        raise ReleaseError(f"{library}: the header names no run of its own or no cell records "
                           f"('{liberty.RECORDS_LINE}')")
    records = {}
    for line in head[head.index(liberty.RECORDS_LINE) + len(liberty.RECORDS_LINE):].splitlines()[1:]:
        found = re.fullmatch(r"\s+(\w+) (\S+)", line)
        if not found:
            break
        records[found.group(1)] = found.group(2)
    if not records:
        raise ReleaseError(f"{library}: the header lists no cell record under '{liberty.RECORDS_LINE}'")
    return own.group(1), records


def verdict_line(log):
    """The last line of a signoff run, which must be its verdict."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ReleaseError(f"{log}: cannot read the signoff log ({error.strerror})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise ReleaseError(f"{log}: the last line is not a signoff verdict: "
                           f"{lines[-1] if lines else 'empty'!r}")
    return lines[-1]


def _read(path, what, keys=()):
    try:
        return read_json(path, what, keys)
    except RecordError as error:
        raise ReleaseError(f"{path}: not a {what} ({error})") from None


def read_record(path):
    record = _read(path, "cell record", ("run_id", "command", "results"))
    if not isinstance(record["results"], dict):
        raise ReleaseError(f"{path}: not a cell record (results is not an object)")
    return record


def measured_runs(records):
    """{(variant, measured_in_run, leakage run): [kinds]} over (path, record) pairs. A record
    can carry results that an earlier run measured and this one read from the cache, so its
    own run_id does not say who measured them."""
    runs = {}
    for path, record in records:
        for kind, measured in record["results"].items():
            field = f"{path}: results.{kind}"
            if not isinstance(measured, dict):
                raise ReleaseError(f"{field} is not a set of results")
            name, run = measured.get("name"), measured.get("measured_in_run")
            if not isinstance(name, str) or not name:
                raise ReleaseError(f"{field}.name is {name!r}")
            if not isinstance(run, str) or not run:
                raise ReleaseError(f"{field}.measured_in_run is {run!r}")
            try:
                leakage = cell_report.leakage_run(measured, field)
            except cell_report.ReportError as error:
                raise ReleaseError(str(error)) from None
            kinds = runs.setdefault((name, run, leakage), [])
            if kind not in kinds:
                kinds.append(kind)
    return runs


def measured_table(records):
    lines = ["| cell or variant | results | measured in run | leakage measured in run |", "|---|---|---|---|"]
    for (name, run, leakage), kinds in sorted(measured_runs(records).items()):
        lines.append(f"| {name} | {', '.join(kinds)} | {run} | {'same' if leakage == run else leakage} |")
    return lines


def summary(corner, flavour, out, signoff_log, config, signed_by=None, root=ROOT):
    """Markdown of one release library: the build that wrote it, its runs, the second leakage
    simulation and the verdict. The stamp and command are the folder's own record, which must be
    of today's sources, and the cell records must be exactly those that the library's header names."""
    out = Path(out)
    name = liberty.library_name(corner, flavour)
    state, build, today = folder_state(corner, flavour, out, config, root)
    if state == "stale":
        raise ReleaseError(f"{stale_message(out, build, today)}; build it again with "
                           f"scripts/release.sh {corner} {flavour}")
    if state != "built":
        raise ReleaseError(f"{build_record_path(out)}: the build is {state}, not built")
    library, check = library_files(corner, flavour, out)
    library_run, named = library_runs(library)
    folder = filed(out, "cells", corner, flavour)
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise ReleaseError(f"{folder}: no cell records")
    records = [(path, read_record(path)) for path in paths]
    found = {path.stem: record["run_id"] for path, record in records}
    strays = [f"{stem} (run {run})" for stem, run in sorted(found.items()) if named.get(stem) != run]
    unheld = [f"{stem} (run {run})" for stem, run in sorted(named.items()) if found.get(stem) != run]
    if strays or unheld:
        raise ReleaseError(f"{folder}: the cell records are not those that {library.name} was written from"
                           + (f"; records the header does not name: {', '.join(strays)}" if strays else "")
                           + (f"; named in the header with no such record: {', '.join(unheld)}" if unheld else ""))
    leakage = _read(check, "second leakage simulation")
    try:
        worst = leakage["worst"]
        checked = (f"Second leakage simulation (run {leakage['run_id']}): "
                   f"{len(leakage['rows']) - leakage['misses']} of {len(leakage['rows'])} states within "
                   f"{leakage['limit_pct']:g}% or {leakage['limit_pw']:g} pW, worst {worst['error_pct']:+.3f}% "
                   f"({worst['netlist']}, {worst['when']}).")
    except (KeyError, TypeError, ValueError) as error:
        raise ReleaseError(f"{check}: not a second leakage simulation ({error!r})") from None

    lines = [f"# Release library {name}", "",
             f"Built by `{build['command']}` in the build folder `{out.name}/` ({build['started']} to "
             f"{build['finished']}), library run {library_run}.", "",
             f"Sources: `{build['stamp']}`", f"Verdict: `{verdict_line(signoff_log)}`", "",
             f"Signoff ran `{config}`" + (f", started by `{signed_by}`" if signed_by else "")
             + ". The cell records and the runs that wrote them:", "",
             "| cell record | run | command |", "|---|---|---|"]
    for path, record in records:
        lines.append(f"| {path.stem} | {record['run_id']} | `{record['command']}` |")
    lines += ["", "A cell run reads a variant from the cache when an earlier run measured it, so the "
              "run of a record need not be the one that measured it. The runs that measured each "
              "cell and variant:", ""]
    lines += measured_table(records)
    lines += ["", checked]
    return "\n".join(lines) + "\n"


def left_out(source, target):
    """The set of cells whose leakage groups a release build left out, copied for CI with the
    name of what wrote it."""
    record = _read(source, "set of left-out cells", ("corner", "left_out"))
    record = {"written_by": f"scripts/release.sh, from {source}", **record}
    return write_text(target, json.dumps(record, indent=2) + "\n")


def _parser():
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.release")
    commands = parser.add_subparsers(dest="command", required=True)
    names = commands.add_parser("names", help="the corner and flavour of a release run as the kit spells them")
    names.add_argument("corner")
    names.add_argument("flavour")
    source = commands.add_parser("stamp", help="hash of the sources of one library")
    source.add_argument("corner")
    source.add_argument("flavour")
    source.add_argument("config")
    corners = commands.add_parser("corners", help="the corners of a signoff configuration")
    corners.add_argument("config")
    state = commands.add_parser("current", help="whether a summary records a pass of these sources")
    state.add_argument("summary")
    state.add_argument("stamp")
    for verb, text in (("state", "built, building, stale or empty: the state of a build folder"),
                       ("begin", "record that a build of today's sources starts in a folder"),
                       ("built", "record that a folder's library is built from today's sources")):
        folder = commands.add_parser(verb, help=text)
        for name in ("corner", "flavour", "folder", "config"):
            folder.add_argument(name)
        if verb == "begin":
            folder.add_argument("build_command", metavar="command")
            folder.add_argument("--empty-stale", action="store_true",
                                help="remove the build outputs of a folder built from other sources")
    written = commands.add_parser("summary", help="the release summary of one library")
    for name in ("corner", "flavour", "out", "signoff_log", "config", "target"):
        written.add_argument(name)
    written.add_argument("--signed-by", default=None, metavar="COMMAND",
                         help="the command that ran signoff, where it is not the one that built the folder")
    sample = commands.add_parser("sample", help="a few cells of a committed library, for CI")
    sample.add_argument("library")
    sample.add_argument("target")
    sample.add_argument("cells", nargs="+", metavar="cell")
    groups = commands.add_parser("left-out", help="copy a build's set of left-out cells")
    groups.add_argument("source")
    groups.add_argument("target")
    return parser


def main(argv=None):
    args = _parser().parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if args.command == "names":
            print(" ".join(release_names(args.corner, args.flavour)))
        elif args.command == "stamp":
            print(stamp(*release_names(args.corner, args.flavour), args.config))
        elif args.command == "corners":
            print(" ".join(config_corners(args.config)))
        elif args.command == "current":
            # a missing summary is a library not yet released, not an error
            found = Path(args.summary).is_file()
            print("current" if current(args.summary, args.stamp) else "outdated" if found else "missing")
        elif args.command == "state":
            state, record, today = folder_state(*release_names(args.corner, args.flavour), args.folder,
                                                args.config)
            print(state if state != "stale" else f"stale {stale_message(args.folder, record, today)}")
        elif args.command == "begin":
            path, removed = begin(*release_names(args.corner, args.flavour), args.folder, args.config,
                                  args.build_command, args.empty_stale)
            if removed:
                print(f"emptied {', '.join(removed)} of {args.folder}, which were built from other sources")
            print(f"wrote {path}")
        elif args.command == "built":
            print(f"wrote {built(*release_names(args.corner, args.flavour), args.folder, args.config)}")
        elif args.command == "summary":
            corner, flavour = release_names(args.corner, args.flavour)
            text = summary(corner, flavour, args.out, args.signoff_log, args.config, args.signed_by)
            print(f"wrote {write_text(args.target, text)}")
        elif args.command == "sample":
            print(f"wrote {liberty.sample_library(args.library, args.cells, args.target)}")
        else:
            print(f"wrote {left_out(args.source, args.target)}")
    except (ReleaseError, RecordError, kit.KitError, liberty.LibertyError, OSError) as error:
        print(f"utmost-fin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
