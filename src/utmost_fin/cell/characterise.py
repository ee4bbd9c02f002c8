"""Cell variants with a distorted device, measured with one set of decks."""

import hashlib
import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import jobs, kit
from ..files import RecordError, filed, read_json, write_text
from ..device import contour as contours
from ..device import equivalent as equivalents
from ..device import tables as device_tables
from ..spice import netlist as netlists
from . import arcs as cell_arcs
from . import cell_report
from . import constraints as constraint_checks
from . import measure
from . import states as cell_states
from .grid import (CONSTRAINT_SLEWS_PS, LEAKAGE_VERSION, LIBERTY_KINDS, LOADS_FF, MEASURE_VERSION,
                   QUANTITIES, SLEWS_PS, VARIANTS)

EGL_KINDS = ("egl_on", "egl_off")

# Cell gate: equivalent against sliced with the same deck
TIME_PCT, TIME_PS = 5.0, 2.0
LEAKAGE_PCT, LEAKAGE_PW = 5.0, 1.0


class CellError(ValueError):
    pass


@dataclass
class Distortion:
    device: str            # kit name, e.g. M7
    key: str               # as given, e.g. MN7
    contour: object
    result: object         # Equivalent


@dataclass
class Variant:
    kind: str
    name: str              # subcircuit name
    netlist: measure.Netlist
    path: Path = None


@dataclass
class Characterisation:
    cell: str
    name: str                                   # distorted cell name
    distortions: list
    results: dict = field(default_factory=dict)  # variant -> measured dict
    gates: dict = field(default_factory=dict)
    report: Path = None
    library: Path = None
    leakage_line: str = ""


WHOLE_CELL_SLICES = 3


def parse_distortion(text, cases="tests/cases"):
    """DEVICE=CONTOUR, where CONTOUR is a path or a name in tests/cases, or all=FAMILY:SEED."""
    if "=" not in text:
        raise CellError(f"--distort '{text}': expected DEVICE=CONTOUR, e.g. MN7=bulge_end.json")
    device, name = text.split("=", 1)
    if device.strip() == "all":
        from ..device.shapes import FAMILIES
        family, _, seed = name.partition(":")
        if family not in FAMILIES or not (seed.isascii() and seed.isdigit()):
            raise CellError(f"--distort '{text}': expected all=FAMILY:SEED with FAMILY one of "
                            f"{', '.join(FAMILIES)} and a whole-number SEED")
        return "all", (family, int(seed))
    path = Path(name)
    if not path.is_file() and (Path(cases) / name).is_file():
        path = Path(cases) / name
    return device.strip(), contours.read_contour(path)


def _tag(distortions, name):
    if name:
        if not re.fullmatch(r"\w+", name, re.ASCII):
            raise CellError(f"--name '{name}': use letters, digits and underscores only")
        if len(name) > contours.NAME_LENGTH:
            raise CellError(f"--name '{name[:20]}...': {len(name)} characters, at most "
                            f"{contours.NAME_LENGTH} as for a contour name")
        return name
    tag = "_".join(d.contour.name for d in distortions)
    if len(tag) > contours.NAME_LENGTH:
        raise CellError(f"the tag '{tag[:60]}...' is too long; give one with --name")
    return tag


def variant_name(cell, distortions, name=None):
    """The name that build_variants gives the distorted cell, from parsed distortions."""
    if not distortions:
        return cell
    if name:
        return f"{cell}__{_tag((), name)}"
    whole = [shape for key, shape in distortions if key == "all"]
    if whole:
        return f"{cell}__all_{whole[0][0]}{whole[0][1]}"
    tag = "_".join(contour.name for _, contour in distortions)
    if len(tag) > contours.NAME_LENGTH:
        raise CellError(f"the tag '{tag[:60]}...' is too long; give one with --name")
    return f"{cell}__{tag}"


def build_variants(cell, distortions, corner="TT", flavour="rvt", out="build", name=None):
    """Resolve distortions and write the netlist of every variant."""
    source = netlists.extract_cell(kit.cell_netlist(flavour), cell)
    expanded, whole = [], None
    for key, contour in distortions:
        if key == "all":
            whole = contour
            expanded.extend(whole_cell(source, *contour, flavour=flavour))
        elif contour.flavour != flavour:
            raise CellError(f"{cell}: contour '{contour.name}' is drawn in {contour.flavour} and the "
                            f"cell is {flavour}")
        else:
            expanded.append((key, contour))
    if whole and len(distortions) > 1:
        raise CellError(f"{cell}: all=FAMILY:SEED distorts every device and takes no other --distort")
    if whole and not name:
        name = f"all_{whole[0]}{whole[1]}"
    resolved, seen = [], {}
    for key, contour in expanded:
        device = source.device(key)
        if device.name in seen:
            raise CellError(f"{cell}: {device.name} is distorted twice ({seen[device.name]} and {key})")
        seen[device.name] = key
        if contour.type != device.type or contour.nfin != round(device.nfin):
            raise CellError(
                f"{cell}: contour '{contour.name}' ({contour.type}, {contour.nfin} fins) does not "
                f"fit {key} ({device.type}, {device.nfin:g} fins)\n{source.listing()}")
        tables = device_tables.load_tables(contour.type, corner, flavour, out=out)
        result = equivalents.equivalent(contour, tables)
        resolved.append(Distortion(device.name, key, contour, result))
    tag = _tag(resolved, name) if resolved else ""
    distorted = f"{cell}__{tag}" if tag else cell

    replacements = {kind: {} for kind in VARIANTS}
    for item in resolved:
        instance = "N" + item.device
        result = item.result
        replacements["equivalent"][item.device] = [(instance, result.le_m, result.nfin_e)]
        replacements["sliced"][item.device] = [
            (f"{instance}_s{i}", length, share)
            for i, (_, length, share) in enumerate(item.contour.slices())]
        replacements["egl_on"][item.device] = [(instance, result.lon_m, result.nfin_printed)]
        replacements["egl_off"][item.device] = [(instance, result.loff_m, result.nfin_printed)]

    folder = filed(out, "netlists", corner, flavour)
    variants = {}
    for kind in (VARIANTS if resolved else ("drawn",)):
        subckt = cell if kind == "drawn" else distorted
        text = source.text(subckt, replacements[kind])
        header = (f"* {subckt} ({kind}), written by utmost-fin from {kit.cell_netlist(flavour).name}\n"
                  f"* devices in OSDI form; resistors below {netlists.RESISTOR_FLOOR} Ohm raised to it\n")
        path = folder / (f"{cell}.sp" if kind == "drawn" else f"{distorted}.{kind}.sp")
        write_text(path, header + text)
        variants[kind] = Variant(kind, subckt, measure.Netlist(cell, subckt, text, kind), path)
    return resolved, distorted, variants


def whole_cell(source, family, seed, flavour="rvt"):
    """A contour for every device of the cell, each from its own seed."""
    from ..device.shapes import generate
    out = []
    for index, device in enumerate(sorted(source.devices.values(), key=lambda d: int(d.name[1:]))):
        contour = generate(family, seed * 1000 + index, round(device.nfin), WHOLE_CELL_SLICES,
                           type=device.type, name=f"{family}{seed}_{device.name}", flavour=flavour)
        out.append((device.name, contour))
    return out


# Measurement jobs

def _leakage_job(netlist, when, corner):
    state = next(s for s in cell_states.leakage_states(netlist.cell) if s.when == when)
    power, _ = measure.leakage_state(netlist, state, corner)
    return power


def _edge_job(netlist, edge, points, corner):
    return cell_arcs.measure_edge(netlist, edge, points, corner)


def _check_job(netlist, check, corner):
    return constraint_checks.check_value(netlist, check, corner)


# Constraint searches in series: the points of one table entry list differ only in their
# slews, and each starts from the value before it (constraints.constraint)

SERIES_VALUES = {
    "check": constraint_checks.check_value,
    "pin_pulse": constraint_checks.pin_pulse_width,
}


def _series_job(what, netlist, points, corner, guesses=None):
    return constraint_checks.series(SERIES_VALUES[what], netlist, points, corner, guesses)


@dataclass(frozen=True)
class _WaitingSeries:
    """The job of a series whose guesses are the values of the series it waits for."""
    what: str
    netlist: measure.Netlist
    points: tuple
    corner: str

    def __call__(self, values):
        return (_series_job, (self.what, self.netlist, self.points, self.corner, list(values)))


def drawn_values(measured):
    """Constraint and pulse values of a measured record by their point, as search guesses."""
    values = {}
    for row in measured.get("checks", []):
        values[constraint_checks.Check(row["kind"], row["pin"], row["edge"] == "rise",
                                       tuple(sorted(row["side"].items())), row["data_slew_ps"],
                                       row["clock_slew_ps"])] = row["value_ps"]
    for row in measured.get("pin_pulses", []):
        values[constraint_checks.PinPulse(row["pin"], row["high"], tuple(sorted(row["side"].items())),
                                          row["slew_ps"])] = row["value_ps"]
    return values


def _series_work(work, owners, kind, netlist, guesses, corner):
    """Append the constraint series jobs of one Liberty variant, each point with its guess."""
    for what, points in constraint_series(netlist.cell, CONSTRAINT_SLEWS_PS):
        work.append((_series_job, (what, netlist, points, corner, [guesses.get(point) for point in points])))
        owners.append((kind, "series", (what, points)))


def snake(slews):
    """(data slew, clock slew) pairs in an order where each pair moves one slew from the last."""
    pairs = []
    for row, data_slew in enumerate(slews):
        clocks = slews if row % 2 == 0 else tuple(reversed(slews))
        pairs += [(data_slew, clock_slew) for clock_slew in clocks]
    return pairs


def constraint_series(cell, slews):
    """(what, points) for every constraint search of a Liberty variant, grouped in series."""
    out = []
    if cell in constraint_checks.CHECKS:
        groups = {}
        for check in constraint_checks.checks(cell, slews):
            groups.setdefault((check.kind, check.pin, check.pin_rises, check.side), {})[
                (check.data_slew_ps, check.clock_slew_ps)] = check
        for group in groups.values():
            out.append(("check", [group[pair] for pair in snake(slews)]))
        pulses = {}
        for pulse in constraint_checks.pin_pulses(cell, slews):
            pulses.setdefault((pulse.pin, pulse.high, pulse.side), []).append(pulse)
        out += [("pin_pulse", points) for points in pulses.values()]
    return out


def _capacitance_job(netlist, pin, side, corner):
    return measure.pin_capacitance(netlist, pin, side, corner)


def _side_states(cell, pin):
    inputs, _ = cell_states.cell_pins(cell)
    others = [p for p in inputs if p != pin]
    sides = []
    for bits in range(2 ** len(others)):
        sides.append({p: (bits >> i) & 1 for i, p in enumerate(others)})
    return sides


# What each kind of variant measures. The variants that go into Liberty get constraints, pulse
# widths and pin capacitance besides; the others leakage and the delay grid only.
MEASUREMENTS = ("leakage_pw", "arcs", "checks", "pin_pulses", "capacitance_ff")
OTHER_MEASUREMENTS = ("leakage_pw", "arcs")


def measurements(kind):
    return MEASUREMENTS if kind in LIBERTY_KINDS else OTHER_MEASUREMENTS


# Everything that can move a measured value or what is measured: the measurement version, the
# grid, the kind's measurements, the corner and flavour, the netlist, and the model card, OSDI and
# ngspice library files by content.
def _cache_key(netlist, corner, kind, flavour):
    digest = hashlib.sha256()
    digest.update(f"{MEASURE_VERSION}|{corner}|{flavour}|{kind}|{','.join(measurements(kind))}|"
                  f"{SLEWS_PS}|{LOADS_FF}|{CONSTRAINT_SLEWS_PS}|{netlist.name}|".encode())
    digest.update(netlist.text.encode())
    for path in (kit.model_file(corner), kit.osdi(), kit.libngspice()):
        digest.update(kit.sha256(path).encode())
    return digest.hexdigest()[:16]


def variants_flavour(variants):
    """The one flavour of a set of variants, from their kit cells."""
    found = {kit.cell_flavour(variant.netlist.cell) for variant in variants.values()}
    if len(found) != 1:
        raise CellError(f"variants of more than one flavour, or none: {sorted(found)}")
    return found.pop()


def measure_variants(variants, corner="TT", out="build", jobs_count=None, run_id=None):
    """Leakage in every state, the arc grid and pin capacitance of each variant."""
    flavour = variants_flavour(variants)
    cache = filed(out, "cells", corner, flavour) / "cache"
    cache.mkdir(parents=True, exist_ok=True)
    results, pending, stale = _cached(variants, corner, flavour, cache)
    work, owners, after = _plan(pending, stale, results, corner)
    title = max((variant.name for variant in variants.values()), key=len, default="")
    outputs = _longest_first(work, owners, jobs_count, out, title, after)
    owners, outputs = _unseries(owners, outputs)

    for kind, _, path in stale:
        results[kind]["leakage_pw"] = {key: value for (owner, what, key), value in zip(owners, outputs)
                                       if owner == kind and what == "leakage"}
        results[kind]["leakage_version"] = LEAKAGE_VERSION
        results[kind]["leakage_measured_in_run"] = run_id
        results[kind] = _write_cached(path, results[kind])
    for kind, variant, path in pending:
        mine = [(key[1:], value) for key, value in zip(owners, outputs) if key[0] == kind]
        results[kind] = _write_cached(path, _record(kind, variant, mine, run_id, corner, flavour))
    return results


def _cached(variants, corner, flavour, cache):
    """Records found in the cache, the variants to measure, and the cached records of an
    older leakage reading, which get their leakage measured again. A cached record that lacks a
    measurement its kind needs is measured again whole; one of another cell, kind, corner or
    flavour than its key says is an error."""
    results, pending, stale = {}, [], []
    for kind, variant in variants.items():
        path = cache / f"{_cache_key(variant.netlist, corner, kind, flavour)}.json"
        if not path.exists():
            pending.append((kind, variant, path))
            continue
        try:
            found = read_json(path, f"cached record of {variant.name} ({kind})", ("name",))
        except RecordError as error:
            raise CellError(f"{error}; remove it to measure the variant again") from None
        expected = {"name": variant.name, "cell": variant.netlist.cell, "kind": kind, "corner": corner,
                    "flavour": flavour}
        for field_name, value in expected.items():
            if found.get(field_name) != value:
                raise CellError(f"{path}: {field_name} is {found.get(field_name)!r} where this run "
                                f"measures {value!r}; remove it to measure the variant again")
        # an older leakage reading has its leakage measured again and keeps the rest
        older = found.get("leakage_version", 1) != LEAKAGE_VERSION
        if [name for name in lacking(found, kind) if not (older and name == "leakage_pw")]:
            pending.append((kind, variant, path))
            continue
        results[kind] = found
        if older:
            stale.append((kind, variant, path))
    return results, pending, stale


def lacking(measured, kind):
    """The measurements that a kind needs and a record lacks or holds empty where the cell has
    some (every leakage state, every arc, every constraint and pulse series, every input pin)."""
    cell = measured.get("cell")
    if cell not in cell_states.CELLS:
        return list(measurements(kind))
    inputs, _ = cell_states.cell_pins(cell)
    series = {what for what, _ in constraint_series(cell, CONSTRAINT_SLEWS_PS)}
    needed = {"leakage_pw": bool(cell_states.leakage_states(cell)), "arcs": bool(cell_arcs.edges(cell)),
              "checks": "check" in series, "pin_pulses": "pin_pulse" in series, "capacitance_ff": bool(inputs)}
    missing = []
    for name in measurements(kind):
        value = measured.get(name)
        if not isinstance(value, (dict, list)) or (needed[name] and not value):
            missing.append(name)
        elif name == "capacitance_ff" and set(value) != set(inputs):
            missing.append(name)
        elif name == "leakage_pw" and set(value) != {s.when for s in cell_states.leakage_states(cell)}:
            missing.append(name)
    return missing


def _plan(pending, stale, results, corner):
    """Jobs, their owners (kind, what, key) and the jobs that wait for another."""
    work, owners = [], []
    for kind, variant, _ in stale:
        _leakage_work(work, owners, kind, variant.netlist, corner)

    # A distorted variant's searches start from the drawn cell's values at the same points,
    # which are a few picoseconds away; with the drawn cell measured in this run, each waits
    # for the drawn cell's search of the same points.
    after, drawn_series = {}, {}
    for kind, variant, _ in pending:
        cell = variant.netlist.cell
        _leakage_work(work, owners, kind, variant.netlist, corner)
        for edge in cell_arcs.edges(cell):
            work.append((_edge_job, (variant.netlist, edge, cell_arcs.grid(SLEWS_PS, LOADS_FF), corner)))
            owners.append((kind, "edge", edge.label))
        if kind in LIBERTY_KINDS and (kind == "drawn" or "drawn" in results):
            guesses = drawn_values(results["drawn"]) if kind != "drawn" else {}
            first = len(work)
            _series_work(work, owners, kind, variant.netlist, guesses, corner)
            if kind == "drawn":
                drawn_series = {(owners[index][2][0], tuple(owners[index][2][1])): index
                                for index in range(first, len(work))}
        elif kind in LIBERTY_KINDS:
            for what, points in constraint_series(cell, CONSTRAINT_SLEWS_PS):
                waits = drawn_series[(what, tuple(points))]
                after[len(work)] = (waits, _WaitingSeries(what, variant.netlist, tuple(points), corner))
                work.append(None)
                owners.append((kind, "series", (what, points)))

        # Pin capacitance goes into Liberty only; the sliced netlist of DFFASRHQNx1 with
        # all=neck:7 at FF found no op for its RESETN capacitance run.
        if kind in LIBERTY_KINDS:
            inputs, _ = cell_states.cell_pins(cell)
            for pin in inputs:
                for side in _side_states(cell, pin):
                    work.append((_capacitance_job, (variant.netlist, pin, side, corner)))
                    owners.append((kind, "capacitance", (pin, json.dumps(side, sort_keys=True))))
    return work, owners, after


def _leakage_work(work, owners, kind, netlist, corner):
    for state in cell_states.leakage_states(netlist.cell):
        work.append((_leakage_job, (netlist, state.when, corner)))
        owners.append((kind, "leakage", state.when))


def _record(kind, variant, values, run_id, corner, flavour):
    """The cached record of one variant from its (what, key) and value pairs."""
    measured = {"name": variant.name, "cell": variant.netlist.cell, "kind": kind, "corner": corner,
                "flavour": flavour, "measurements": list(measurements(kind)),
                "measured_in_run": run_id, "leakage_version": LEAKAGE_VERSION,
                "leakage_measured_in_run": run_id,
                "leakage_pw": {}, "arcs": [], "groups": cell_arcs.group_table(variant.netlist.cell),
                "capacitance_ff": {}, "checks": [], "pin_pulses": []}
    edges = {}
    for (what, key), value in values:
        if what == "leakage":
            measured["leakage_pw"][key] = value
        elif what == "check":
            measured["checks"].append({
                "kind": key.kind, "pin": key.pin, "edge": "rise" if key.pin_rises else "fall",
                "side": dict(key.side), "data_slew_ps": key.data_slew_ps,
                "clock_slew_ps": key.clock_slew_ps, "value_ps": value})
        elif what == "pin_pulse":
            measured["pin_pulses"].append({"pin": key.pin, "high": key.high, "side": dict(key.side),
                                           "slew_ps": key.slew_ps, "value_ps": value})
        elif what == "edge":
            edges.setdefault(key, []).extend(value)
        else:
            pin, side = key
            entry = measured["capacitance_ff"].setdefault(pin, {"rise": 0.0, "fall": 0.0, "sides": {}})
            entry["sides"][side] = list(value)
            entry["rise"] = max(entry["rise"], value[0])
            entry["fall"] = max(entry["fall"], value[1])
    measured["arcs"] = cell_arcs.table_rows(variant.netlist.cell, edges)
    return measured


def _write_cached(path, measured):
    """Write the record whole and give it back as it reads from the file."""
    text = json.dumps(_plain(measured), indent=1)
    write_text(path, text)
    return json.loads(text)


def _dispatch(function, arguments):
    return function(*arguments)


# Constraint searches take longest, then the arc transients; starting them first keeps
# the last cores from waiting on one long job at the end.
JOB_ORDER = {"series": 0, "check": 0, "edge": 1, "leakage": 2, "capacitance": 3}


# progress lines count jobs by these names
JOB_NAMES = {"series": "constraint tables", "check": "constraint points", "edge": "delay edges",
             "leakage": "leakage states", "capacitance": "capacitance runs"}


def progress(title, owners):
    return jobs.Progress(title, [("pulse tables" if owner[-2] == "series" and owner[-1][0] == "pin_pulse"
                                  else JOB_NAMES[owner[-2]], 1) for owner in owners])


def _longest_first(work, owners, jobs_count, out, title=None, after=None):
    """jobs.run over work in the order of JOB_ORDER, with the results in the given order.

    after is jobs.run's, by the indices of work."""
    order = sorted(range(len(work)), key=lambda index: JOB_ORDER[owners[index][-2]])
    place = {index: position for position, index in enumerate(order)}
    values = jobs.run(_dispatch, [work[index] for index in order], jobs=jobs_count, out=out,
                      progress=progress(title, [owners[index] for index in order]) if title else None,
                      after={place[index]: (place[first], make)
                             for index, (first, make) in (after or {}).items()})
    outputs = [None] * len(work)
    for index, value in zip(order, values):
        outputs[index] = value
    return outputs


def _unseries(owners, outputs):
    """One owner and one value per point, in the form that each measurement kind is kept."""
    flat_owners, flat_outputs = [], []
    for (kind, what, key), value in zip(owners, outputs):
        if what != "series":
            flat_owners.append((kind, what, key))
            flat_outputs.append(value)
            continue
        series_kind, points = key
        for point, found in zip(points, value, strict=True):
            flat_owners.append((kind, series_kind, point))
            flat_outputs.append(found)
    return flat_owners, flat_outputs


def _plain(value):
    if isinstance(value, dict):
        return {k: _plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(v) for v in value]
    if hasattr(value, "item"):
        return value.item()
    return value


# Gates

def time_error(value, reference, pct=TIME_PCT, ps=TIME_PS):
    """Signed error in %, and whether it is within pct or ps (whichever is larger)."""
    delta = value - reference
    allowed = max(abs(reference) * pct / 100.0, ps)
    return 100.0 * delta / reference, abs(delta) <= allowed


def leakage_error(value, reference, pct=LEAKAGE_PCT, pw=LEAKAGE_PW):
    delta = value - reference
    allowed = max(abs(reference) * pct / 100.0, pw)
    return 100.0 * delta / reference, abs(delta) <= allowed


def arc_points(measured):
    """(group, slew, load, quantity) -> value for every delay and slew of the grid."""
    points = {}
    for row in measured["arcs"]:
        for quantity in QUANTITIES:
            if quantity in row:
                points[(row["group"], row["slew_ps"], row["load_ff"], quantity)] = row[quantity]
    return points


def _point_name(key):
    return f"{key[0]} {key[3]} at {key[1]:g} ps, {key[2]:g} fF"


def _same_points(candidate, truth):
    """The arc points of both records, which must hold the same points and states."""
    names = f"{candidate.get('name', 'the candidate')} and {truth.get('name', 'the reference')}"
    if set(candidate["leakage_pw"]) != set(truth["leakage_pw"]):
        raise CellError(f"{names} hold different leakage states: "
                        f"{sorted(set(candidate['leakage_pw']) ^ set(truth['leakage_pw']))[:3]}")
    mine, theirs = arc_points(candidate), arc_points(truth)
    if set(mine) != set(theirs):
        raise CellError(f"{names} hold different arc points: {sorted(set(mine) ^ set(theirs))[:3]}")
    return mine, theirs


def compare(candidate, truth):
    """Worst leakage and timing errors of candidate against truth, point by point."""
    mine, theirs = _same_points(candidate, truth)
    rows = []
    for when, reference in truth["leakage_pw"].items():
        error, ok = leakage_error(candidate["leakage_pw"][when], reference)
        rows.append(("leakage", when, candidate["leakage_pw"][when], reference, error, ok))
    for key, reference in theirs.items():
        error, ok = time_error(mine[key], reference)
        rows.append(("arcs", _point_name(key), mine[key], reference, error, ok))
    return rows


def worst(rows, group):
    picked = [r for r in rows if r[0] == group]
    if not picked:
        raise CellError(f"no {group} points to compare")
    return max(picked, key=lambda r: abs(r[4]))


def largest_shift(sliced, drawn):
    """Largest shift that the distortion causes, per gate, with the tolerance there."""
    mine, theirs = _same_points(sliced, drawn)
    out = {}
    for when, reference in drawn["leakage_pw"].items():
        shift = abs(sliced["leakage_pw"][when] - reference)
        allowed = max(abs(sliced["leakage_pw"][when]) * LEAKAGE_PCT / 100, LEAKAGE_PW)
        if "leakage" not in out or shift > out["leakage"]["shift"]:
            out["leakage"] = {"shift": shift, "tolerance": allowed, "unit": "pW", "at": when}
    for key, reference in theirs.items():
        shift = abs(mine[key] - reference)
        allowed = max(abs(mine[key]) * TIME_PCT / 100, TIME_PS)
        if "arcs" not in out or shift > out["arcs"]["shift"]:
            out["arcs"] = {"shift": shift, "tolerance": allowed, "unit": "ps", "at": _point_name(key)}
    return out


def characterise(cell, distortions=(), corner="TT", flavour="rvt", out="build", jobs_count=None,
                 name=None, command=None, carry=None, reports=cell_report.REPORTS, egl=True):
    """Measure the drawn cell and its distorted variants, gate them, write Liberty and a report.

    Without egl the EGL variants' netlists are written but not measured, and the report has
    no EGL rows.
    """
    from . import liberty

    if cell not in cell_states.CELLS:
        raise CellError(f"cell '{cell}' is not characterised yet (known: {', '.join(cell_states.CELLS)})")
    started = time.time()
    run_id = device_tables.run_id()
    resolved, distorted, variants = build_variants(cell, distortions, corner, flavour, out, name)
    if not egl:
        variants = {kind: variant for kind, variant in variants.items() if kind not in EGL_KINDS}
    results = measure_variants(variants, corner, out, jobs_count, run_id)
    outcome = Characterisation(cell, distorted, resolved, results)

    if resolved:
        rows = compare(results["equivalent"], results["sliced"])
        outcome.gates = {
            "rows": rows,
            "pass": all(r[5] for r in rows),
            "worst_leakage": worst(rows, "leakage"),
            "worst_arcs": worst(rows, "arcs"),
            "shift": largest_shift(results["sliced"], results["drawn"]),
        }
        for kind in EGL_KINDS:
            if kind in results:
                outcome.gates[kind] = compare(results[kind], results["sliced"])

    record = {
        "run_id": run_id, "command": command or " ".join(sys.argv),
        "corner": corner, "flavour": flavour, "cell": cell, "name": distorted,
        "distortions": [{"device": d.key, "contour": d.contour.name, "origin": d.contour.origin,
                         "equivalent": d.result.as_dict()} for d in resolved],
        "netlists": {k: str(v.path) for k, v in variants.items()},
        "seconds": round(time.time() - started, 1),
        "kit_files": device_tables.kit_files(corner, flavour),
        "gate_pass": outcome.gates.get("pass", True),
        "measure_version": MEASURE_VERSION,
        "leakage_version": LEAKAGE_VERSION,
    }
    folder = filed(out, "cells", corner, flavour)
    record_path = folder / f"{distorted}.json"
    device_tables.write_json(record_path, _plain({**record, "results": results,
                                                  "gates": {k: v for k, v in outcome.gates.items()}}))
    outcome.report = folder / f"{distorted}.md"
    leakage = cell_report.leakage_summary({**record, "results": results}, flavour)
    cell_report.write(leakage, folder / "leakage" / f"{distorted}.json")
    _write_report(outcome, record, leakage, outcome.report)
    outcome.library, outcome.leakage_line = liberty.write_library(
        corner, flavour, out, record["run_id"], carry=carry, reports=reports)
    return outcome


def _write_report(outcome, record, leakage, path):
    lines = [f"# {outcome.name} at {record['corner']}", "",
             f"Run {record['run_id']}: `{record['command']}`", ""]
    for d in outcome.distortions:
        r = d.result
        lines.append(f"- {d.key} = {d.contour.name}: Le {r.le_m * 1e9:.3f} nm, NFINe {r.nfin_e:.4f}, "
                     f"Lon {r.lon_m * 1e9:.3f} nm, Loff {r.loff_m * 1e9:.3f} nm")
    if outcome.gates:
        g = outcome.gates
        lines += ["", "| gate | worst error | at | largest shift (sliced against drawn) | tolerance there | result |",
                  "|---|---|---|---|---|---|"]
        for group, unit in (("leakage", "pW"), ("arcs", "ps")):
            w = g[f"worst_{group}"]
            s = g["shift"][group]
            ok = all(r[5] for r in g["rows"] if r[0] == group)
            lines.append(f"| {group} | {w[4]:+.2f}% ({w[2]:.4g} against {w[3]:.4g} {unit}) | {w[1]} | "
                         f"{s['shift']:.3g} {unit} at {s['at']} | {s['tolerance']:.3g} {unit} | "
                         f"{'pass' if ok else 'MISS'} |")
        for kind in (kind for kind in EGL_KINDS if kind in g):
            rows = g[kind]
            lw, aw = worst(rows, "leakage"), worst(rows, "arcs")
            lines.append(f"| {kind} against sliced | leakage {lw[4]:+.2f}%, arcs {aw[4]:+.2f}% | | | | "
                         f"not gated |")
        if not g["pass"]:
            lines += ["", f"{outcome.name} misses the cell gate and is left out of the library."]
    write_text(path, "\n".join(lines) + "\n\n" + cell_report.markdown(leakage))


def _arc_middle_job(netlist, slew, loads):
    return cell_arcs.measure_rows(netlist, slew, loads)
