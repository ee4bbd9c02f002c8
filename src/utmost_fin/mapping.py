"""A small counter mapped by Yosys onto our flops and timed by OpenSTA."""

import argparse
import gzip
import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit
from .device.tables import run_id
from .files import filed, write_text
from .paths import STA_FOLDER, PathError, parse_figures, run_sta

YOSYS_TIMEOUT = 600
TOP = "counter"
DESIGN = STA_FOLDER / "counter.v"
TIMING_SCRIPT = STA_FOLDER / "counter.tcl"

# ABC skips multi-output cells and warns about them on reading, so we keep
# the kit's full and half adders out of its library.
MULTI_OUTPUT = ("FAx1_ASAP7_75t_R", "HAxp5_ASAP7_75t_R")


def multi_output(flavour="rvt"):
    return [kit.flavour_cell(cell, flavour) for cell in MULTI_OUTPUT]

# Yosys's default ABC script minus scorr and dretime. Both act on latches
# only and, with the flops already mapped, just warn that the network is
# combinational.
ABC_SCRIPT = "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"

FIGURES = ("setup_slack_ps", "hold_slack_ps", "register_setup_slack_ps",
           "register_hold_slack_ps", "register_endpoints", "flops", "our_flops",
           "max_slew_slack_ps", "max_capacitance_slack_ff", "max_slew_violations",
           "max_capacitance_violations")

_TROUBLE = re.compile(r"\b(warning|error)s?\b", re.IGNORECASE)
_SECTION = re.compile(r"^(\d+)\. (.*)$")
_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)")
_INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\($")
_STAT_ROW = re.compile(r"^(\d+)\s+(-|\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s+(\S.*)$")
_STAT_AREA = re.compile(r"^Chip area for module '\\?(\S+)': (\d+(?:\.\d*)?)$")
_STAT_SEQUENTIAL = re.compile(r"^of which used for sequential elements: (\d+(?:\.\d*)?) "
                              r"\((\d+(?:\.\d*)?)%\)$")
_STAT_TOTALS = {"wires", "wire bits", "public wires", "public wire bits", "ports", "port bits",
                "memories", "memory bits", "processes"}
_VERILOG_WORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign"}


class MappingError(RuntimeError):
    pass


# Liberty and netlist

def open_liberty(path):
    """A Liberty file opened for reading, gzipped or not; a missing one is an error."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"Liberty file missing: {path}")
    opener = gzip.open if path.suffix == ".gz" else open
    return opener(path, "rt", errors="replace")


def liberty_cells(path):
    """Cell names of a Liberty file, gzipped or not."""
    with open_liberty(path) as handle:
        names = [match.group(1) for match in map(_CELL.match, handle) if match]
    if not names:
        raise MappingError(f"{path}: no cell groups")
    return names


def netlist_cells(path):
    """Instance name to cell name in a flat Verilog netlist from write_verilog."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"netlist missing: {path}")
    instances = {}
    for line in path.read_text().splitlines():
        match = _INSTANCE.match(line)
        if match and match.group(1) not in _VERILOG_WORDS:
            instances[match.group(2)] = match.group(1).lstrip("\\")
    return instances


def kit_libraries(corner="TT", flavour="rvt"):
    try:
        return [kit.simple_liberty(corner, flavour), kit.invbuf_liberty(corner, flavour)]
    except kit.KitError as error:
        raise MappingError(str(error)) from None


# Yosys

def script_lines(library, libraries, netlist, flavour="rvt"):
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    dont_use = " ".join(f"-dont_use {cell}" for cell in multi_output(flavour))
    return [
        f"read_verilog {DESIGN}",
        # synth's own ABC pass gives the same combinational-network warning;
        # the generic gates go straight to the Liberty mapping below instead.
        f"synth -top {TOP} -flatten -noabc",
        # The distorted variants share the nominal flop's function and area,
        # so we keep dfflibmap on the nominal cell.
        f"dfflibmap -dont_use *__* -liberty {library}",
        f"abc {dont_use} -script {ABC_SCRIPT} {liberty}",
        "opt_clean",
        f"stat -liberty {library} {liberty}",
        f"write_verilog -noattr {netlist}",
    ]


def run_yosys(script, commands):
    """Run a script of the given number of commands; yosys's output lines."""
    environment = dict(os.environ)
    # A long TMPDIR hangs ABC under a dumb terminal, so we point it at /tmp.
    environment["TMPDIR"] = "/tmp"
    try:
        done = subprocess.run(["yosys", "-s", str(script)], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=YOSYS_TIMEOUT)
    except FileNotFoundError:
        raise MappingError(f"{script}: 'yosys' is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"{script}: yosys ran past {YOSYS_TIMEOUT} s") from None
    write_text(Path(script).with_suffix(".log"), done.stdout)

    # Yosys numbers each top-level command in order, so a section number is
    # the script line of the command that is running.
    lines = done.stdout.splitlines()
    numbered = []
    line_number = 1
    for line in lines:
        match = _SECTION.match(line)
        if match:
            line_number = min(int(match.group(1)), commands)
        numbered.append((line_number, line))

    # trouble
    trouble = [(number, line) for number, line in numbered if _TROUBLE.search(line)]
    if done.returncode != 0:
        number, line = trouble[-1] if trouble else numbered[-1] if numbered else (1, "")
        raise MappingError(f"{script}:{number}: yosys exited with {done.returncode}: "
                           f"{line.strip() or '(no output)'}")
    if trouble:
        number, line = trouble[0]
        raise MappingError(f"{script}:{number}: {line.strip()}")
    return lines


def stat_section(lines, script):
    """Lines of the last 'Printing statistics' section."""
    starts = [k for k, line in enumerate(lines)
              if _SECTION.match(line) and line.rstrip().endswith("Printing statistics.")]
    if not starts:
        raise MappingError(f"{script}: yosys printed no statistics")
    section = []
    for line in lines[starts[-1] + 1:]:
        if _SECTION.match(line):
            break
        section.append(line)
    return section


def parse_stat(lines, script, top=TOP):
    """Cell counts and area from yosys 'stat -liberty' text; any other line raises."""
    module = None
    totals = {}
    cells = {}
    area = sequential_area = None
    for line in lines:
        text = line.strip()
        if not text or text[0] in "+|":
            continue
        if text.startswith("===") and text.endswith("==="):
            if module is not None:
                raise MappingError(f"{script}: second module in stat output: '{text}'")
            module = text.strip("= ")
            continue
        row = _STAT_ROW.match(text)
        chip = _STAT_AREA.match(text)
        sequential = _STAT_SEQUENTIAL.match(text)
        if module is None:
            raise MappingError(f"{script}: stat line before any module: '{text}'")
        if row:
            count, label = int(row.group(1)), row.group(3)
            if label in _STAT_TOTALS or label == "cells":
                totals[label] = count
            elif "cells" in totals and " " not in label:
                cells[label] = cells.get(label, 0) + count
            else:
                raise MappingError(f"{script}: unparsed stat line '{text}'")
        elif chip:
            area = float(chip.group(2))
        elif sequential:
            sequential_area = float(sequential.group(1))
        else:
            raise MappingError(f"{script}: unparsed stat line '{text}'")

    # completeness
    if module != top:
        raise MappingError(f"{script}: stat output is for module '{module}', not '{top}'")
    if "cells" not in totals:
        raise MappingError(f"{script}: stat output has no cell count")
    if sum(cells.values()) != totals["cells"]:
        raise MappingError(f"{script}: stat lists {sum(cells.values())} cells by type "
                           f"but {totals['cells']} in all")
    if area is None:
        raise MappingError(f"{script}: stat output has no chip area")
    return {"cells": cells, "area": area, "sequential_area": sequential_area or 0.0}


def map_counter(library, out="build", corner="TT", flavour="rvt"):
    """Map sta/counter.v onto our flops and the kit's combinational cells of the flavour."""
    # libraries
    library = Path(library).resolve()
    ours = set(liberty_cells(library))
    libraries = kit_libraries(corner, flavour)
    theirs = set()
    for path in libraries:
        theirs.update(liberty_cells(path))
    if not DESIGN.is_file():
        raise MappingError(f"design missing: {DESIGN}")

    # script
    folder = filed(out, "mapping", corner, flavour).resolve()
    script = folder / "map_counter.ys"
    netlist = folder / "counter_mapped.v"
    netlist.unlink(missing_ok=True)
    commands = script_lines(library, libraries, netlist, flavour)
    write_text(script, "\n".join(commands) + "\n")

    # run and read back
    lines = run_yosys(script, len(commands))
    stat = parse_stat(stat_section(lines, script), script)
    if not netlist.is_file():
        raise MappingError(f"{script}: yosys wrote no netlist {netlist}")

    # cells by library
    our_cells = {name: n for name, n in stat["cells"].items() if name in ours}
    kit_cells = {name: n for name, n in stat["cells"].items()
                 if name not in ours and name in theirs}
    strays = sorted(set(stat["cells"]) - set(our_cells) - set(kit_cells))
    if strays:
        raise MappingError(f"{script}: cells from no library given: {', '.join(strays)}")
    if not our_cells:
        raise MappingError(f"{script}: no cell of {library.name} in the mapped netlist")
    return {"script": script, "netlist": netlist, "log": script.with_suffix(".log"),
            "cells": stat["cells"], "our_cells": our_cells, "kit_cells": kit_cells,
            "flops": sum(our_cells.values()), "area": stat["area"],
            "sequential_area": stat["sequential_area"]}


# OpenSTA

def time_counter(library, netlist, period_ps, corner="TT", flavour="rvt"):
    """Slacks and check figures of the mapped counter at one clock period."""
    library = Path(library)
    netlist = Path(netlist)
    for path, what in ((library, "Liberty file"), (netlist, "netlist")):
        if not path.is_file():
            raise MappingError(f"{what} missing: {path}")
    simple, invbuf = kit_libraries(corner, flavour)
    try:
        lines = run_sta(TIMING_SCRIPT, {"UTMOST_FIN_LIBRARY": library.resolve(),
                                        "UTMOST_FIN_SIMPLE_LIBRARY": simple,
                                        "UTMOST_FIN_INVBUF_LIBRARY": invbuf,
                                        "UTMOST_FIN_NETLIST": netlist.resolve(),
                                        "UTMOST_FIN_PERIOD_PS": period_ps})
        figures = parse_figures(lines, TIMING_SCRIPT.name, [])
    except PathError as error:
        raise MappingError(str(error)) from None

    # figures
    unchecked = sorted(name[len("unchecked_"):] for name in figures
                       if name.startswith("unchecked_"))
    if unchecked:
        raise MappingError(f"{TIMING_SCRIPT.name}: OpenSTA has no check for "
                           f"{', '.join(unchecked)}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MappingError(f"{TIMING_SCRIPT.name}: no figure {', '.join(missing)}")
    return figures


# Command

_LIBRARY_GROUP = re.compile(r"^\s*library\s*\(\s*\"?(\w+)\"?\s*\)")
_OUR_NAME = re.compile(r"^utmost_fin_SEQ_([A-Z]+)_([A-Z]+)$")


def library_point(path):
    """(corner, flavour) of one of our libraries, from its library group's name."""
    with open_liberty(path) as handle:
        for line in handle:
            found = _LIBRARY_GROUP.match(line)
            if found:
                break
        else:
            raise MappingError(f"{path}: no library group")
    name = found.group(1)
    ours = _OUR_NAME.match(name)
    flavours = {key.upper(): key for key in kit.FLAVOURS}
    if not ours or ours.group(1) not in flavours or ours.group(2) not in kit.CORNERS:
        raise MappingError(f"{path}: library {name} is none of ours (utmost_fin_SEQ_<flavour>_<corner>, "
                           f"flavour {', '.join(flavours)}, corner {', '.join(kit.CORNERS)})")
    return ours.group(2), flavours[ours.group(1)]


def counter_rows(libraries, period_ps, out):
    """One row of figures per library: mapped flops and cells, and the counter's slacks."""
    rows = []
    for library in libraries:
        corner, flavour = library_point(library)
        mapped = map_counter(library, out=out, corner=corner, flavour=flavour)
        figures = time_counter(library, mapped["netlist"], period_ps, corner=corner, flavour=flavour)
        if figures["our_flops"] != mapped["flops"]:
            raise MappingError(f"{library}: Yosys mapped {mapped['flops']} of our flops, OpenSTA "
                               f"timed {figures['our_flops']:g}")
        rows.append({**figures, "library": Path(library).name, "corner": corner, "flavour": flavour,
                     "flop_cells": ", ".join(f"{n} {name}" for name, n in sorted(mapped["our_cells"].items())),
                     "kit_cells": sum(mapped["kit_cells"].values())})
    return rows


def counter_table(rows, period_ps, run):
    lines = [f"The 4-bit counter (sta/counter.v) mapped by Yosys and timed by OpenSTA at a "
             f"{period_ps:g} ps clock, run {run}.", "",
             "| library | our flops | kit cells | register setup slack (ps) | register hold slack "
             "(ps) | max_transition, max_capacitance violations |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['library']} | {row['flop_cells']} | {row['kit_cells']} | "
                     f"{row['register_setup_slack_ps']:.1f} | {row['register_hold_slack_ps']:.1f} | "
                     f"{row['max_slew_violations']:g}, {row['max_capacitance_violations']:g} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.mapping",
                                     description="The counter mapped and timed on our libraries")
    parser.add_argument("libraries", nargs="+", metavar="LIBRARY",
                        help="our Liberty; its library name gives the corner and flavour")
    parser.add_argument("--period", type=float, default=1000.0, help="ps")
    parser.add_argument("--out", default="build/counter", help="folder of the mapped netlists")
    parser.add_argument("--markdown", help="also write the table to this file")
    options = parser.parse_args(argv)
    if options.period <= 0:
        parser.error(f"--period must be above 0 ps, not {options.period:g}")
    run = run_id()
    try:
        for library in options.libraries:
            library_point(library)
        text = counter_table(counter_rows(options.libraries, options.period, options.out),
                             options.period, run)
        if options.markdown:
            write_text(options.markdown, f"# Mapped counter\n\nWritten by `python -m utmost_fin.mapping "
                                         f"{' '.join(argv if argv is not None else sys.argv[1:])}`.\n\n"
                                         + text)
    except (MappingError, PathError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
