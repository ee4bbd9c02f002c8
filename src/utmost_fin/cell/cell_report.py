"""Leakage of each cell report, and the committed reports of the release run.

A build keeps its measurements in build/cells/<corner>/<flavour>/<name>.json. Its leakage
figures also go to build/cells/<corner>/<flavour>/leakage/<name>.json, and the release run's are
committed as reports/cells/<corner>/leakage/<name>.json: the library does not hold the
leakage of a cell that misses the kit rule, and a carried cell is compared with them.
"""

from pathlib import Path

from .. import kit
from ..files import RecordError, filed, read_json
from ..device.tables import write_json
from ..report import kit_compare
from . import states as cell_states
from .grid import LEAKAGE_VERSION, VARIANTS

REPORTS = Path("reports") / "cells"
KINDS = VARIANTS


class ReportError(ValueError):
    pass


def leakage_run(measured, source=""):
    """The run that measured a variant's leakage; a record of an older reading is an error."""
    version = measured.get("leakage_version", 1)
    if version != LEAKAGE_VERSION:
        raise ReportError(f"{source or measured.get('name')}: leakage of reading version {version}, "
                          f"now {LEAKAGE_VERSION}; measure it again (scripts/release.sh for a "
                          "committed report)")
    run = measured.get("leakage_measured_in_run")
    if not run:
        raise ReportError(f"{source or measured.get('name')}: no run named for its leakage")
    return run


def leakage_summary(record, flavour="rvt"):
    """The leakage part of a cell record: every variant in every state, the kit's table and
    the kit rule on the drawn cell."""
    corner = record["corner"]
    results = record["results"]
    drawn = results["drawn"]
    kit_path = kit.seq_liberty(corner, flavour)
    verdict = kit_compare.cell_verdict(drawn["cell"], drawn["leakage_pw"], kit_path,
                                       leakage_run(drawn), corner)
    return {
        "name": record["name"], "cell": record["cell"], "corner": corner,
        "written_by": f"{record['run_id']} ({record['command']})",
        "variants": {kind: {"name": results[kind]["name"],
                            "measured_in_run": leakage_run(results[kind]),
                            "leakage_version": LEAKAGE_VERSION,
                            "leakage_pw": results[kind]["leakage_pw"]}
                     for kind in KINDS if kind in results},
        "kit": {"liberty": kit_path.name,
                "leakage_pw": kit_compare.kit_leakage(kit_path, drawn["cell"]),
                "median_pct": verdict["median_pct"], "limit_pct": kit_compare.LEAKAGE_LIMIT_PCT,
                "keeps": verdict["keeps"]},
    }


def markdown(summary):
    """Leakage table of a cell report: each variant and the kit, per state."""
    variants = summary["variants"]
    kinds = [kind for kind in KINDS if kind in variants]
    kit_table = summary["kit"]
    lines = ["## Leakage (pW)", "",
             "| state | " + " | ".join(kinds) + " | kit | drawn against kit |",
             "|---" * (len(kinds) + 3) + "|"]
    for when in sorted(variants["drawn"]["leakage_pw"]):
        values = " | ".join(f"{variants[kind]['leakage_pw'][when]:.2f}" for kind in kinds)
        theirs = kit_table["leakage_pw"][when]
        error = 100.0 * (variants["drawn"]["leakage_pw"][when] / theirs - 1.0)
        lines.append(f"| {when} | {values} | {theirs:.2f} | {error:+.1f}% |")
    cell = summary["cell"]
    lines += ["", f"Drawn against the kit's {kit_table['liberty']}: median {kit_table['median_pct']:.1f}% "
              f"over {len(variants['drawn']['leakage_pw'])} states (limit {kit_table['limit_pct']:g}%). "
              + (f"{cell} and its variants keep their leakage groups." if kit_table["keeps"] else
                 f"The leakage groups of {cell} and its variants are left out of the library.")]
    if "sliced" in variants:
        lines += ["", "Every figure here is read with VDD at 0 V and VSS at -Vdd. A sliced netlist read "
                      "with VDD at the supply, as signoff's leakage deck does, is not resolved: each slice "
                      "is an instance with its own 1 mOhm drain and source resistors, and the reading then "
                      "moves with the linear solver alone. `reports/leakage_frames.md` reads the worst "
                      "states of the sliced variants both ways."]
    return "\n".join(lines) + "\n"


def write(summary, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_json(path, summary)
    return path


def check_record(path, record, corner, flavour):
    """A cell record must be of the corner and flavour of its folder, and each of its results
    of the kind it is filed under."""
    if not isinstance(record.get("results"), dict):
        raise ReportError(f"{path}: not a cell record (no results)")
    for field_name, value in (("corner", corner), ("flavour", flavour)):
        if record.get(field_name) != value:
            raise ReportError(f"{path}: {field_name} is {record.get(field_name)!r}, but the record lies "
                               f"in the folder of {corner} {flavour}")
    cell = record.get("cell")
    if not isinstance(cell, str) or cell not in cell_states.CELLS or kit.cell_flavour(cell) != flavour:
        raise ReportError(f"{path}: cell is {cell!r}, not a cell of flavour {flavour}")
    for kind, measured in record["results"].items():
        if kind not in KINDS:
            raise ReportError(f"{path}: results.{kind} is no kind of variant ({', '.join(KINDS)})")
        if not isinstance(measured, dict):
            raise ReportError(f"{path}: results.{kind} is not a set of results")
        for field_name, value in (("kind", kind), ("cell", cell)):
            if measured.get(field_name) != value:
                raise ReportError(f"{path}: results.{kind}.{field_name} is {measured.get(field_name)!r}, "
                                   f"not {value!r}")
        for field_name in ("corner", "flavour"):
            if field_name in measured and measured[field_name] != record[field_name]:
                raise ReportError(f"{path}: results.{kind}.{field_name} is {measured[field_name]!r}, "
                                   f"not {record[field_name]!r}")


class Figures:
    """Leakage figures by released name and variant kind, from a build and the committed reports.

    A build's own records come first; the committed reports serve the carried cells.
    """

    def __init__(self, out="build", corner="TT", flavour="rvt", reports=REPORTS):
        self.corner = corner
        self.reports = Path(reports) / corner / "leakage"
        self.found = {}
        for path in sorted(filed(out, "cells", corner, flavour).glob("*.json") if out else []):
            try:
                record = read_json(path, "cell record", ("results",))
            except RecordError as error:
                raise ReportError(str(error)) from None
            check_record(path, record, corner, flavour)
            for kind, measured in record["results"].items():
                try:
                    run, stale = leakage_run(measured, f"{path} ({measured['name']}, {kind})"), None
                except ReportError as error:
                    run, stale = None, str(error)
                self._add(measured["name"], kind, measured["leakage_pw"], run, str(path), stale)
        for path in sorted(self.reports.glob("*.json")):
            try:
                summary = read_json(path, "cell leakage report")
                for kind, variant in summary["variants"].items():
                    stale = None
                    if variant.get("leakage_version", 1) != LEAKAGE_VERSION:
                        stale = (f"{path}: {variant['name']} ({kind}) holds leakage of reading version "
                                 f"{variant.get('leakage_version', 1)}, now {LEAKAGE_VERSION}; build the "
                                 "release library again")
                    self._add(variant["name"], kind, variant["leakage_pw"], variant["measured_in_run"],
                              str(path), stale)
            except (RecordError, KeyError, TypeError, AttributeError) as error:
                raise ReportError(f"{path}: not a cell leakage report ({error})") from None

    def _add(self, name, kind, leakage, run, source, stale=None):
        if not isinstance(leakage, dict) or not leakage:
            raise ReportError(f"{source}: {name} ({kind}) holds no leakage states")
        self.found.setdefault((name, kind), (dict(leakage), run, source, stale))

    def get(self, name, kind):
        """(leakage when -> pW, measuring run, source file) of one variant.

        A figure of an older leakage reading fails only when it is asked for, so that a build
        can replace the records one cell at a time.
        """
        try:
            leakage, run, source, stale = self.found[(name, kind)]
        except KeyError:
            raise ReportError(f"no {kind} leakage of {name} in this build or in "
                              f"{self.reports}/") from None
        if stale:
            raise ReportError(stale)
        return leakage, run, source
