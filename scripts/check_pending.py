#!/usr/bin/env python3
"""Fail when signoff/pending is unreadable or holds an accuracy gate."""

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


def check(path):
    path = Path(path)
    if not path.is_file():
        return [f"{path}: missing"]
    problems = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.match(text)
        if not match:
            problems.append(f"{path}:{number}: a row needs a key and a reason: {text!r}")
            continue
        key = match.group(1)
        fields = re.split(r"[:/]", key.lower())
        for gate, meaning in GATES.items():
            if gate in fields:
                problems.append(f"{path}:{number}: {key} is an accuracy gate ({meaning}) "
                                f"and may not be pending")
    return problems


def main(argv):
    if len(argv) != 2:
        print("usage: check_pending.py signoff/pending", file=sys.stderr)
        return 2
    problems = check(argv[1])
    for problem in problems:
        print(problem, file=sys.stderr)
    if not problems:
        print(f"{argv[1]}: no accuracy gate is pending")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
