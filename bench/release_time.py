"""Wall time of one library's release run, each cell's share, and where each cell's jobs go.

Run with `.venv/bin/python bench/release_time.py [--jobs N] [--out DIR]`. The out folder must not
exist, so that nothing comes from a cache. It prints figures and gates nothing.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from utmost_fin.files import filed

ROOT = Path(__file__).resolve().parents[1]

# progress kinds of the jobs, as the benchmark groups them
GROUPS = {"leakage states": "leakage states", "delay edges": "delay grid",
          "constraint tables": "constraint trials", "constraint points": "constraint trials",
          "pulse tables": "pulse trials", "capacitance runs": "capacitance", "held states": "held states"}
COLUMNS = ("leakage states", "delay grid", "constraint trials", "pulse trials", "capacitance", "held states")


class BenchError(ValueError):
    pass


def read_timing(path):
    """The JSON lines that jobs.Progress appends, one per run of jobs."""
    records = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        try:
            record = json.loads(line)
            begun, ended, kinds = float(record["begun"]), float(record["ended"]), record["kinds"]
            for kind, figures in kinds.items():
                if kind not in GROUPS:
                    raise KeyError(f"unknown kind {kind!r}")
                float(figures["seconds"])
                dict(figures["analyses"])
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}:{number}: not a timing record ({error})") from None
        if ended < begun:
            raise BenchError(f"{path}:{number}: ends before it begins")
        records.append(record)
    if not records:
        raise BenchError(f"{path}: no timing records")
    return records


def owner(title):
    """The cell of a run of jobs: a variant's title names it before the first '__'."""
    name = title.split(",")[0].removeprefix("spot ")
    return name.split("__", 1)[0]


def summarise(records, wall):
    """cell -> wall seconds of its runs of jobs, and per group the worker seconds and transients."""
    cells = {}
    for record in records:
        entry = cells.setdefault(owner(record["title"]), {"wall": 0.0, "groups": {}})
        entry["wall"] += record["ended"] - record["begun"]
        for kind, figures in record["kinds"].items():
            group = entry["groups"].setdefault(GROUPS[kind], {"seconds": 0.0, "transients": 0, "jobs": 0})
            group["seconds"] += figures["seconds"]
            group["transients"] += figures["analyses"].get("tran", 0)
            group["jobs"] += figures["jobs"]
    spent = sum(entry["wall"] for entry in cells.values())
    if spent > wall * 1.001:
        raise BenchError(f"the runs of jobs add up to {spent:.0f} s, more than the {wall:.0f} s wall time")
    return cells


def signoff_seconds(log):
    """The signoff time that scripts/release.sh prints, or None for a run without signoff."""
    found = re.findall(r"^release\.sh: signoff took (\d+) s$", Path(log).read_text(), re.M)
    return float(found[-1]) if found else None


def table(cells, wall, signoff=None):
    lines = [f"release run: {wall:.0f} s ({wall / 60:.1f} min) wall", "",
             "| cell | wall (s) | share | " + " | ".join(COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 3) + "|"]
    for cell, entry in sorted(cells.items(), key=lambda item: -item[1]["wall"]):
        busy = sum(group["seconds"] for group in entry["groups"].values()) or 1.0
        parts = []
        for column in COLUMNS:
            group = entry["groups"].get(column)
            parts.append(f"{100 * group['seconds'] / busy:.0f}% ({group['transients']} tran)" if group else "")
        lines.append(f"| {cell} | {entry['wall']:.0f} | {100 * entry['wall'] / wall:.1f}% | "
                     + " | ".join(parts) + " |")
    other = wall - sum(entry["wall"] for entry in cells.values())
    if signoff is not None:
        other -= signoff
        lines.append(f"| signoff | {signoff:.0f} | {100 * signoff / wall:.1f}% |" + " |" * len(COLUMNS))
    lines.append(f"| other (tables, netlists, Liberty, start-up) | {other:.0f} | {100 * other / wall:.1f}% |"
                 + " |" * len(COLUMNS))
    return "\n".join(lines)


def run_ids(out, corner="TT", flavour="rvt"):
    return {path.stem: json.loads(path.read_text())["run_id"]
            for path in sorted(filed(out, "cells", corner, flavour).glob("*.json"))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="release_time")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default="build-bench", help="relative to the project's root, or absolute")
    parser.add_argument("--script", default=str(ROOT / "scripts" / "release.sh"))
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--flavour", default="rvt")
    args = parser.parse_args(argv)

    # a relative out folder is taken from the project's root, where the script runs, and stays
    # relative in the commands that the records and reports keep
    out = Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out
    if out.exists():
        raise SystemExit(f"release_time: {out} exists; the benchmark starts from an empty folder")
    out.mkdir(parents=True)
    timing = out / "timing.jsonl"
    environment = {**os.environ, "OUT": args.out, "JOBS": str(args.jobs), "UTMOST_FIN_TIMING": str(timing),
                   "FORCE": "1", "COMMIT": "0"}
    started = time.time()
    with open(out / "release.log", "w") as log:
        status = subprocess.run(["bash", args.script, args.corner, args.flavour], cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    wall = time.time() - started
    if status:
        raise SystemExit(f"release_time: {args.script} exited {status} after {wall:.0f} s; see {out}/release.log")
    print(table(summarise(read_timing(timing), wall), wall, signoff_seconds(out / "release.log")))
    print(f"\n{args.jobs} workers; cell runs: " + ", ".join(f"{name} {run}"
                                                           for name, run in run_ids(out, args.corner, args.flavour).items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
