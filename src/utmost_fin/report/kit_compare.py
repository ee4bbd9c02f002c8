"""Our undistorted cells against the kit's Liberty: leakage per state."""

import gzip
import re
import statistics
from pathlib import Path

from .. import kit

LEAKAGE_LIMIT_PCT = 25.0


class KitCompareError(ValueError):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise KitCompareError(f"{path}: no such Liberty file")
    if path.suffix == ".gz":
        with gzip.open(path, "rt", errors="replace") as handle:
            return handle.read()
    return path.read_text(errors="replace")


def cell_block(path, cell):
    text = _read(path)
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text)
    if not start:
        raise KitCompareError(f"{path}: no cell '{cell}'")
    depth, index = 0, start.end() - 1
    for index in range(start.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():index + 1]
    raise KitCompareError(f"{path}: cell '{cell}' is not closed")


def kit_leakage(path, cell, pg_pin="VDD"):
    """when -> value (pW) of the cell's leakage_power groups on one supply pin."""
    block = cell_block(path, cell)
    values = {}
    for group in re.finditer(r"leakage_power\s*\(\s*\)\s*{(.*?)}", block, re.S):
        body = group.group(1)
        value = re.search(r"\bvalue\s*:\s*([-+0-9.eE]+)\s*;", body)
        pin = re.search(r"\brelated_pg_pin\s*:\s*\"?(\w+)\"?\s*;", body)
        when = re.search(r"\bwhen\s*:\s*\"([^\"]*)\"\s*;", body)
        if not value or not pin:
            raise KitCompareError(f"{path}: {cell}: a leakage_power group lacks value or "
                                  f"related_pg_pin: {body.strip()[:80]!r}")
        if pin.group(1) != pg_pin or not when:
            continue
        values[when.group(1)] = float(value.group(1))
    if not values:
        raise KitCompareError(f"{path}: {cell}: no leakage_power with a when on {pg_pin}")
    return values


def leakage_errors(ours, kit):
    """Per-state error in % of ours against the kit; the state sets must be equal."""
    if set(ours) != set(kit):
        raise KitCompareError(f"states differ: ours only {sorted(set(ours) - set(kit))}, "
                              f"kit only {sorted(set(kit) - set(ours))}")
    return {when: 100.0 * (ours[when] / kit[when] - 1.0) for when in sorted(kit)}


def median_abs(errors):
    if not errors:
        raise KitCompareError("no states to take a median over")
    return statistics.median(abs(e) for e in errors.values())


def cell_verdict(cell, ours, kit_path, run_id, corner="TT"):
    """The kit leakage rule for one cell: its median error over its drawn states, and whether
    its leakage groups stay in the library (median at most LEAKAGE_LIMIT_PCT)."""
    for when, value in ours.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise KitCompareError(f"{cell}: our leakage in {when} is not a positive number: {value!r}")
    theirs = kit_leakage(kit_path, cell)
    for when, value in theirs.items():
        if not value > 0:
            raise KitCompareError(f"{kit_path}: {cell}: kit leakage in {when} is {value!r}, not positive")
    try:
        errors = leakage_errors(ours, theirs)
    except KitCompareError as error:
        raise KitCompareError(f"{cell}: {error}") from None
    median = median_abs(errors)
    return {"cell": cell, "corner": corner, "run": run_id, "states": len(errors),
            "median_pct": median, "keeps": keeps_leakage(median)}


def keeps_leakage(median_pct):
    return median_pct <= LEAKAGE_LIMIT_PCT


def worst_cell(verdicts):
    """The cell with the largest median; a tie goes to the first name in sort order."""
    if not verdicts:
        raise KitCompareError("no cells to pick the worst of")
    names = sorted(verdicts)
    return max(names, key=lambda name: verdicts[name]["median_pct"])

