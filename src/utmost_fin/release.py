"""Bookkeeping of the release run: the sources a library was built from and its summary.

scripts/release.sh builds one library per corner and flavour. It asks `stamp` for a hash of
everything the library is made from, skips the library when its committed summary holds the
same hash and a passing verdict (`current`), and writes the summary after signoff (`summary`).
"""

import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

from . import kit
from .cell import liberty

ROOT = Path(__file__).resolve().parents[2]
SUMMARIES = Path("reports") / "releases"
PASS = "SIGNOFF PASS"

# what a library is made from, besides the kit's files
SOURCES = ("src/utmost_fin/**/*.py", "src/utmost_fin/spice/decks/*.sp", "tests/cases/*.json",
           "scripts/release.sh", "signoff/utmost-fin.limits.toml")


class ReleaseError(ValueError):
    pass


def source_files(config, root=ROOT):
    files = {path for pattern in SOURCES for path in Path(root).glob(pattern) if path.is_file()}
    files.add(Path(root) / config)
    return sorted(files)


def stamp(corner, flavour, config, root=ROOT):
    """sha256 over the sources, the library's signoff configuration and the kit files it reads."""
    digest = hashlib.sha256()
    kit_files = [kit.model_file(corner), kit.cell_netlist(flavour), kit.seq_liberty(corner, flavour),
                 kit.cell_lef(flavour), kit.osdi()]
    for path in source_files(config, root):
        if not path.is_file():
            raise ReleaseError(f"{path}: missing")
        digest.update(f"{path.relative_to(root)}\0".encode())
        digest.update(hashlib.sha256(path.read_bytes()).hexdigest().encode())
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


def verdict_line(log):
    """The last line of a signoff run, which must be its verdict."""
    lines = [line.strip() for line in Path(log).read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise ReleaseError(f"{log}: the last line is not a signoff verdict: "
                           f"{lines[-1] if lines else 'empty'!r}")
    return lines[-1]


def summary(corner, flavour, out, source_stamp, signoff_log, config):
    """Markdown of one release library: its runs, the second leakage simulation and the verdict."""
    out = Path(out)
    name = liberty.library_name(corner, flavour)
    records = sorted((out / "cells" / corner).glob("*.json"))
    if not records:
        raise ReleaseError(f"{out}/cells/{corner}: no cell records")
    check = out / "leakcheck" / corner / f"{name}.json"
    if not check.is_file():
        raise ReleaseError(f"{check}: missing; the release run ends with utmost-fin leakcheck")
    leakage = json.loads(check.read_text())
    lines = [f"# Release library {name}", "",
             f"Written by `scripts/release.sh {corner} {flavour}` from the build folder `{out.name}/`.", "",
             f"Sources: `{source_stamp}`", f"Verdict: `{verdict_line(signoff_log)}`", "",
             f"Signoff ran `{config}`. The cells and the runs that built them:", "",
             "| cell record | run | command |", "|---|---|---|"]
    for path in records:
        record = json.loads(path.read_text())
        lines.append(f"| {path.stem} | {record['run_id']} | `{record['command']}` |")
    worst = leakage["worst"]
    lines += ["", f"Second leakage simulation (run {leakage['run_id']}): {len(leakage['rows']) - leakage['misses']} "
              f"of {len(leakage['rows'])} states within {leakage['limit_pct']:g}% or {leakage['limit_pw']:g} pW, "
              f"worst {worst['error_pct']:+.3f}% ({worst['netlist']}, {worst['when']})."]
    return "\n".join(lines) + "\n"


def left_out(source, target):
    """The set of cells whose leakage groups a release build left out, copied for CI with the
    name of what wrote it."""
    source, target = Path(source), Path(target)
    try:
        record = json.loads(source.read_text())
        record["corner"], record["left_out"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReleaseError(f"{source}: not a set of left-out cells ({error})") from None
    record = {"written_by": f"scripts/release.sh, from {source}", **record}
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".tmp")
    temporary.write_text(json.dumps(record, indent=2) + "\n")
    temporary.replace(target)
    return target


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["stamp"] and len(argv) == 4:
            print(stamp(*argv[1:]))
            return 0
        if argv[:1] == ["corners"] and len(argv) == 2:
            print(" ".join(config_corners(argv[1])))
            return 0
        if argv[:1] == ["current"] and len(argv) == 3:
            return 0 if current(argv[1], argv[2]) else 1
        if argv[:1] == ["summary"] and len(argv) == 8:
            corner, flavour, out, source_stamp, log, config, target = argv[1:]
            text = summary(corner, flavour, out, source_stamp, log, config)
            target = Path(target)
            target.parent.mkdir(parents=True, exist_ok=True)
            temporary = target.with_suffix(".tmp")
            temporary.write_text(text)
            temporary.replace(target)
            print(f"wrote {target}")
            return 0
        if argv[:1] == ["sample"] and len(argv) >= 4:
            print(f"wrote {liberty.sample_library(argv[1], argv[3:], argv[2])}")
            return 0
        if argv[:1] == ["left-out"] and len(argv) == 3:
            print(f"wrote {left_out(*argv[1:])}")
            return 0
    except (ReleaseError, kit.KitError, liberty.LibertyError, OSError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    print("usage: python -m utmost_fin.release stamp CORNER FLAVOUR CONFIG | corners CONFIG | current SUMMARY STAMP | "
          "summary CORNER FLAVOUR OUT STAMP SIGNOFF_LOG CONFIG TARGET | left-out SOURCE TARGET | "
          "sample LIBRARY TARGET CELL...",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
