#!/usr/bin/env python3
"""Fail when signoff/pending is unreadable or holds an accuracy gate, or when its
leakage_groups rows differ from the cells whose leakage groups a build left out."""

import argparse
import json
import re
import sys
from pathlib import Path

# Accuracy gates never stand on the pending list
GATES = {
    "reference": "kit median of delays and slews (signoff reference)",
    "kit_leakage": "undistorted leakage against the kit's tables, median 25%",
    "unseen_points": "table prediction at unseen L and NFIN, worst 5%",
    "timed_path": "two-flop path against ngspice, 10%",
}
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
LEAKAGE_ROW = re.compile(r"^project:leakage_groups:(\w+)/(\w+)$")


def rows(path):
    """(line number, key, reason) of each row, and the lines that are not rows."""
    found, garbled = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.match(text)
        if match:
            found.append((number, match.group(1), match.group(2)))
        else:
            garbled.append((number, text))
    return found, garbled


def check(path):
    path = Path(path)
    if not path.is_file():
        return [f"{path}: missing"]
    found, garbled = rows(path)
    problems = [f"{path}:{number}: a row needs a key and a reason: {text!r}" for number, text in garbled]
    for number, key, _ in found:
        fields = re.split(r"[:/]", key.lower())
        for gate, meaning in GATES.items():
            if gate in fields:
                problems.append(f"{path}:{number}: {key} is an accuracy gate ({meaning}) "
                                f"and may not be pending")
    return problems


def left_out_cells(path):
    """(cell, corner) -> its entry, from the set that a build wrote beside its library."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        corner = record["corner"].lower()
        return {(cell, corner): entry for cell, entry in record["left_out"].items()}
    except FileNotFoundError:
        raise ValueError(f"{path}: missing; the build writes it beside its library") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path}: not a set of left-out cells ({error!r})") from None


def check_left_out(pending, files):
    """Problems where the leakage_groups rows and the left-out sets differ, either way."""
    found, _ = rows(Path(pending))
    listed = {}
    for number, key, _ in found:
        match = LEAKAGE_ROW.match(key)
        if match:
            listed[(match.group(1), match.group(2).lower())] = number
    built, problems = {}, []
    for path in files:
        try:
            built.update(left_out_cells(path))
        except ValueError as error:
            problems.append(str(error))
    if problems:
        return problems, built
    for cell, corner in sorted(set(built) - set(listed)):
        problems.append(f"{pending}: no row project:leakage_groups:{cell}/{corner}, but the build left "
                        f"out its leakage groups (median {built[(cell, corner)]['median_pct']:.1f}%)")
    for cell, corner in sorted(set(listed) - set(built)):
        problems.append(f"{pending}:{listed[(cell, corner)]}: project:leakage_groups:{cell}/{corner} "
                        f"stands, but the build kept that cell's leakage groups; remove the row")
    return problems, built


def main(argv):
    parser = argparse.ArgumentParser(prog="check_pending.py")
    parser.add_argument("pending")
    parser.add_argument("--left-out", action="append", default=[], metavar="FILE",
                        help="leakage_groups.json that a build wrote beside its library")
    args = parser.parse_args(argv[1:])
    problems = check(args.pending)
    if args.left_out and not problems:
        more, built = check_left_out(args.pending, args.left_out)
        problems += more
        if not more:
            names = ", ".join(f"{cell} ({entry['median_pct']:.1f}%, run {entry['run']})"
                              for (cell, _), entry in sorted(built.items()))
            print(f"leakage groups left out: {names or 'none'}")
    for problem in problems:
        print(problem, file=sys.stderr)
    if not problems:
        print(f"{args.pending}: no accuracy gate is pending"
              + (", and the leakage_groups rows match the build" if args.left_out else ""))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
