"""Liberty writer: the kit's header, our own templates and cell groups."""

import math
import re
from pathlib import Path

from .. import kit
from ..device.tables import write_json
from ..files import RecordError, filed, read_json, write_text
from ..report import kit_compare
from . import cell_report
from . import states as cell_states
from .grid import (CONSTRAINT_SLEWS_PS, LEAKAGE_VERSION, LOADS_FF, MEASURE_VERSION, QUANTITIES,
                   SLEWS_PS)

# Header attributes taken from the kit's Liberty of the same corner and flavour
HEADER_KEYS = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit", "voltage_map",
    "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process", "nom_temperature",
    "nom_voltage", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")

# Function of each cell in Liberty's own form
_ICG_TABLE = ('statetable ("CLK ENA SE", "IQ") {\n'
              '      table : "L L L : - : L, \\\n'
              '               L L H : - : H, \\\n'
              '               L H L : - : H, \\\n'
              '               L H H : - : H, \\\n'
              '               H - - : - : N";\n    }\n'
              '    pin (IQ) {\n      direction : internal;\n      internal_node : "IQ";\n    }')

FUNCTION = kit.ByCell({
    "DFFHQNx1_ASAP7_75t_R": {
        "group": 'ff (IQN,IQNN) {\n      clocked_on : "CLK";\n      next_state : "!D";\n    }',
        "outputs": {"QN": "IQN"}, "clock": "CLK",
    },
    "DFFLQNx2_ASAP7_75t_R": {
        "group": 'ff (IQN,IQNN) {\n      clocked_on : "!CLK";\n      next_state : "!D";\n    }',
        "outputs": {"QN": "IQN"}, "clock": "CLK",
    },
    "DHLx1_ASAP7_75t_R": {
        "group": 'latch (IQ,IQN) {\n      enable : "CLK";\n      data_in : "D";\n    }',
        "outputs": {"Q": "IQ"}, "clock": "CLK",
    },
    "ICGx2_ASAP7_75t_R": {
        "group": _ICG_TABLE,
        "cell_attributes": ["clock_gating_integrated_cell : latch_posedge_precontrol;"],
        "outputs": {"GCLK": "CLK & IQ"}, "state_function": True, "clock": "CLK",
        "pin_attributes": {"CLK": ["clock_gate_clock_pin : true;"],
                           "ENA": ["clock_gate_enable_pin : true;"],
                           "SE": ["clock_gate_test_pin : true;"],
                           "GCLK": ["clock_gate_out_pin : true;"]},
    },
    "SDFHx1_ASAP7_75t_R": {
        "group": ('ff (IQN,IQNN) {\n      clocked_on : "CLK";\n'
                  '      next_state : "!((SE * SI) + (!SE * D))";\n    }'),
        "outputs": {"QN": "IQN"}, "clock": "CLK",
    },
    "DFFASRHQNx1_ASAP7_75t_R": {
        # both asserted stores 1, so QN is low (states.CELLS clear_and_preset)
        "group": ('ff (IQN,IQNN) {\n      clocked_on : "CLK";\n      next_state : "!D";\n'
                  '      clear : "!SETN";\n      preset : "!RESETN";\n'
                  '      clear_preset_var1 : L;\n      clear_preset_var2 : L;\n    }'),
        "outputs": {"QN": "IQN"}, "clock": "CLK",
    },
})


class LibertyError(ValueError):
    pass


def library_name(corner, flavour):
    return f"utmost_fin_SEQ_{flavour.upper()}_{corner}"


def _parsed(text, what):
    """A library's text as its library group; what names the file or option in errors."""
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:  # the parser raises its own and lark's types
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise LibertyError(f"{what}: Liberty does not parse ({first})") from None


def check_text(text, what):
    """A library's text parsed whole and its numbers checked (check_numbers), before it is written."""
    check_numbers(_parsed(text, what), what)


def parse_library(path, corner=None, flavour=None, what="library"):
    """A Liberty file parsed whole, as its library group; with corner and flavour, the group
    must be our library of them. what names the option in errors."""
    path = Path(path)
    if path.is_dir():
        raise LibertyError(f"{what} {path}: is a folder, not a Liberty file")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{what} {path}: no such library") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{what} {path}: cannot read the library ({error})") from None
    library = _parsed(text, f"{what} {path}")
    name = str(library.args[0]).strip('"') if library.args else ""
    if corner and flavour and name != library_name(corner, flavour):
        raise LibertyError(f"{what} {path}: library ({name}) is not the {flavour} library at {corner} "
                           f"({library_name(corner, flavour)})")
    return library


# Attributes that hold one number, and the checks whose tables may go below zero
NUMBER_ATTRIBUTES = ("area", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
                     "max_capacitance", "cell_leakage_power", "value")
SIGNED_CHECKS = ("setup_", "hold_", "recovery_", "removal_")


def _token(text):
    text = str(text).strip().strip('"').strip()
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _where(path):
    return ", ".join(f"{name} {arg}".strip() for name, arg in path)


def check_numbers(library, what="library"):
    """Every number of every cell of a parsed library must be finite, and only a setup, hold,
    recovery or removal table may hold a value below zero. An error names the cell, the group
    and the index of the value."""

    def walk(group, path, signed):
        label = ", ".join(str(arg).strip('"') for arg in group.args)
        found = {attribute.name: str(attribute.value).strip('"') for attribute in group.attributes
                 if attribute.name in ("timing_type", "related_pin")}
        timing_type = found.get("timing_type", "")
        if group.group_name == "timing":
            label = " ".join(found[name] for name in ("related_pin", "timing_type") if name in found)
        here = path + [(group.group_name, label)]
        may_go_below = signed or timing_type.startswith(SIGNED_CHECKS)
        for attribute in group.attributes:
            if attribute.name in NUMBER_ATTRIBUTES:
                value = _token(attribute.value)
                if value is None:
                    raise LibertyError(f"{what}: {_where(here)}: {attribute.name} is "
                                       f"{str(attribute.value)!r}, not a finite number")
                if value < 0:
                    raise LibertyError(f"{what}: {_where(here)}: {attribute.name} is {value:g}, below zero")
            elif attribute.name == "values":
                rows = attribute.value if isinstance(attribute.value, list) else [attribute.value]
                for i, row in enumerate(rows):
                    for j, item in enumerate(str(row).strip('"').split(",")):
                        value = _token(item)
                        if value is None:
                            raise LibertyError(f"{what}: {_where(here)}: values[{i}][{j}] is "
                                               f"{item.strip()!r}, not a finite number")
                        if value < 0 and not (may_go_below and group.group_name.endswith("_constraint")):
                            raise LibertyError(f"{what}: {_where(here)}: values[{i}][{j}] is {value:g}, "
                                               "below zero")
        for child in group.groups:
            walk(child, here, may_go_below)

    for cell in library.get_groups("cell"):
        walk(cell, [], False)


def read_library(path, corner=None, flavour=None, what="library", numbers=False):
    """Cell names of one of our libraries, parsed whole (parse_library); with numbers, every
    number of its cells checked too (check_numbers)."""
    library = parse_library(path, corner, flavour, what)
    cells = [str(group.args[0]).strip('"') for group in library.get_groups("cell")]
    if not cells:
        raise LibertyError(f"{what} {path}: no cell group")
    if numbers:
        check_numbers(library, f"{what} {path}")
    return cells


def read_header(path):
    """Header lines of the kit's Liberty, up to the first template group."""
    text = Path(path).read_text(errors="replace")
    start = text.find("library (")
    if start < 0:
        raise LibertyError(f"{path}: no library group")
    end = text.find("lu_table_template", start)
    head = text[start:end]
    lines = []
    for key in HEADER_KEYS:
        found = re.findall(rf"^\s*({re.escape(key)}\s*(?:\(.*?\)\s*;|:\s*.*?;))\s*$", head, re.M)
        if not found:
            raise LibertyError(f"{path}: header has no '{key}'")
        lines.extend(found)
    return lines


def cell_area(lef, cell):
    text = Path(lef).read_text(errors="replace")
    block = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    match = block and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1))
    if not match:
        raise LibertyError(f"{lef}: no SIZE for macro {cell}")
    return float(match.group(1)) * float(match.group(2))


def number(value, where):
    """A value of a record as a float; anything but a finite int or float is an error. Its sign
    is checked on the written text (check_numbers)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _values(rows, where):
    body = ", \\\n".join('            "' + ", ".join(f"{number(v, where):.5g}" for v in row) + '"'
                           for row in rows)
    return f"values ( \\\n{body} \\\n          );"


def _table(kind, template, slews, loads, grid, where=""):
    index_1 = ", ".join(f"{v:g}" for v in slews)
    index_2 = ", ".join(f"{v:g}" for v in loads)
    rows = [[grid[(s, l)] for l in loads] for s in slews]
    return (f"        {kind} ({template}) {{\n"
            f"          index_1 (\"{index_1}\");\n"
            f"          index_2 (\"{index_2}\");\n"
            f"          {_values(rows, f'{where} {kind}')}\n"
            f"        }}")


def _constraint_group(name, pin, kind, senses, grid, clock, suffix, slews):
    """One timing group of constraint tables from grid[(kind, sense, data slew, clock slew)]."""
    tables = []
    for sense in senses:
        missing = [(d, c) for d in slews for c in slews if (kind, sense, d, c) not in grid]
        if missing:
            raise LibertyError(f"{name}: {kind} of {pin} {sense} has no value at {missing[:3]}")
        values = {(d, c): grid[(kind, sense, d, c)] for d in slews for c in slews}
        tables.append(_table(f"{sense}_constraint", CONSTRAINT_TEMPLATE, slews, slews, values,
                             f"{name}: pin {pin} {kind}_{suffix}"))
    return (f"      timing () {{\n        related_pin : \"{clock}\";\n"
            f"        timing_type : {kind}_{suffix};\n" + "\n".join(tables) + "\n      }\n")


def check_groups(measured, pin, slews):
    """setup and hold, or recovery and removal, of one pin: the largest value over its sides."""
    from .constraints import active_edge, check_kinds

    suffix = "rising" if active_edge(measured["cell"]) else "falling"
    grid = {}
    for row in measured["checks"]:
        if row["pin"] != pin:
            continue
        key = (row["kind"], row["edge"], row["data_slew_ps"], row["clock_slew_ps"])
        value = number(row["value_ps"], f"{measured['name']}: pin {pin} {row['kind']} {row['edge']} at "
                                        f"{row['data_slew_ps']:g} and {row['clock_slew_ps']:g} ps")
        grid[key] = max(grid.get(key, float("-inf")), value)
    if not grid:
        return []
    kinds, edges = check_kinds(measured["cell"], pin)
    senses = ["rise" if rises else "fall" for rises in edges]
    return [_constraint_group(measured["name"], pin, kind, senses, grid,
                              FUNCTION[measured["cell"]]["clock"], suffix, slews) for kind in kinds]


CONSTRAINT_TEMPLATE = "constraint_template_3x3"
PULSE_TEMPLATE = "mpw_constraint_template_3"


def _pulse_timing(pin, tables, slews):
    """A min_pulse_width timing group of one pin; tables maps rise or fall_constraint to values."""
    index = ", ".join(f"{v:g}" for v in slews)
    text = []
    for kind, values in tables.items():
        row = ", ".join(f"{v:.5g}" for v in values)
        text.append(f"        {kind} ({PULSE_TEMPLATE}) {{\n          index_1 (\"{index}\");\n"
                    f"          values (\"{row}\");\n        }}")
    return (f"      timing () {{\n        related_pin : \"{pin}\";\n"
            "        timing_type : min_pulse_width;\n" + "\n".join(text) + "\n      }\n")


def pin_pulse_group(measured, pin, slews):
    """min_pulse_width of one pin: the widest pulse over its sides, high and low as measured."""
    widest = {}
    for row in measured["pin_pulses"]:
        if row["pin"] == pin:
            key = (row["high"], row["slew_ps"])
            value = number(row["value_ps"], f"{measured['name']}: pin {pin} min_pulse_width "
                                            f"{'high' if row['high'] else 'low'} at {row['slew_ps']:g} ps")
            widest[key] = max(widest.get(key, float("-inf")), value)
    if not widest:
        return ""
    tables = {}
    for high, kind in ((True, "rise_constraint"), (False, "fall_constraint")):
        if not any(k[0] == high for k in widest):
            continue
        missing = [s for s in slews if (high, s) not in widest]
        if missing:
            raise LibertyError(f"{measured['name']}: {'high' if high else 'low'} pulse on {pin} has no "
                               f"value at {missing}")
        tables[kind] = [widest[(high, s)] for s in slews]
    return _pulse_timing(pin, tables, slews)


def cell_group(measured, area, slews, loads, template, constraint_slews=None, leakage_groups=True):
    """One cell group. Without leakage_groups the cell has no cell_leakage_power and no
    leakage_power group (a cell that misses the kit leakage rule)."""
    cell = measured["cell"]
    if cell not in FUNCTION:
        raise LibertyError(f"no Liberty function written for {cell} yet")
    function = FUNCTION[cell]
    inputs, outputs = cell_states.cell_pins(cell)
    leakage = measured["leakage_pw"]
    expected = {s.when for s in cell_states.leakage_states(cell)}
    if set(leakage) != expected:
        raise LibertyError(f"{measured['name']}: leakage states {sorted(set(leakage) ^ expected)} "
                           f"are missing or unknown")
    leakage = {when: number(value, f"{measured['name']}: leakage_power when {when}")
               for when, value in leakage.items()}
    # a record without its constraints or pulse widths would give a cell without those groups
    if constraint_slews:
        from .constraints import checks, pin_pulses
        for needed, field_name in ((checks, "checks"), (pin_pulses, "pin_pulses")):
            if needed(cell, constraint_slews) and not measured.get(field_name):
                raise LibertyError(f"{measured['name']}: the record has no {field_name}, which "
                                   f"{cell} has; measure the cell again")
    lines = [f"  cell ({measured['name']}) {{",
             f"    area : {area:.6g};",
             "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }",
             "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }"]
    if leakage_groups:
        lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.6g};")
        for when in sorted(leakage):
            lines.append(f"    leakage_power () {{\n      value : {leakage[when]:.6g};\n"
                         f"      when : \"{when}\";\n      related_pg_pin : VDD;\n    }}")
    lines += [f"    {line}" for line in function.get("cell_attributes", [])]
    lines.append("    " + function["group"])
    extra = function.get("pin_attributes", {})
    for pin in inputs:
        if pin not in measured.get("capacitance_ff", {}):
            raise LibertyError(f"{measured['name']}: the record has no capacitance of pin {pin}")
        cap = {edge: number(measured["capacitance_ff"][pin].get(edge), f"{measured['name']}: pin {pin} "
                                                                         f"{edge}_capacitance")
               for edge in ("rise", "fall")}
        timing = ""
        if constraint_slews and measured.get("checks"):
            timing = "".join(check_groups(measured, pin, constraint_slews))
        if constraint_slews and measured.get("pin_pulses"):
            timing += pin_pulse_group(measured, pin, constraint_slews)
        lines.append(f"    pin ({pin}) {{\n      direction : input;\n"
                     + ("      clock : true;\n" if pin == function["clock"] else "")
                     + "".join(f"      {line}\n" for line in extra.get(pin, []))
                     + "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                     f"      capacitance : {max(cap['rise'], cap['fall']):.6g};\n"
                     f"      rise_capacitance : {cap['rise']:.6g};\n"
                     f"      fall_capacitance : {cap['fall']:.6g};\n"
                     f"      max_transition : {max(slews):g};\n" + timing + "    }")
    lines += _output_pins(measured, function, slews, loads, template)
    lines.append("  }")
    return "\n".join(lines)


def _output_pins(measured, function, slews, loads, template):
    """Output pins with a timing group for every arc that the cell's function gives."""
    from . import arcs as cell_arcs

    expected = cell_arcs.group_table(measured["cell"])
    written = measured.get("groups", {})
    if set(written) != set(expected):
        raise LibertyError(f"{measured['name']}: arcs {sorted(set(expected) - set(written))} are missing "
                           f"and {sorted(set(written) - set(expected))} are unknown")
    grids = {}
    for row in measured["arcs"]:
        for quantity in QUANTITIES:
            if quantity in row:
                grids.setdefault((row["group"], quantity), {})[(row["slew_ps"], row["load_ff"])] = row[quantity]
    extra = function.get("pin_attributes", {})
    lines = []
    for pin, expression in function["outputs"].items():
        kind = "state_function" if function.get("state_function") else "function"
        text = (f"    pin ({pin}) {{\n      direction : output;\n      {kind} : \"{expression}\";\n"
                + "".join(f"      {line}\n" for line in extra.get(pin, []))
                + "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                f"      max_capacitance : {max(loads):g};\n")
        for key in sorted(k for k, g in expected.items() if g["output"] == pin):
            group = expected[key]
            tables = []
            for sense in group["senses"]:
                for table, quantity in ((f"cell_{sense}", f"{sense}_delay_ps"),
                                        (f"{sense}_transition", f"{sense}_slew_ps")):
                    grid = grids.get((key, quantity), {})
                    missing = [(s, l) for s in slews for l in loads if (s, l) not in grid]
                    if missing:
                        raise LibertyError(f"{measured['name']}: {key} {quantity} has no value at {missing[:3]}")
                    tables.append(_table(table, template, slews, loads, grid,
                                         f"{measured['name']}: pin {pin} timing {key}"))
            text += (f"      timing () {{\n        related_pin : \"{group['related']}\";\n"
                     f"        timing_type : {group['timing_type']};\n"
                     f"        timing_sense : {group['timing_sense']};\n"
                     + "\n".join(tables) + "\n      }\n")
        lines.append(text + "    }")
    return lines


def _origin(measured, record):
    """The run that measured a variant; a later run may have read it from the cache."""
    if not measured.get("measured_in_run"):
        raise LibertyError(f"{measured['name']}: the record names no measuring run")
    if measured["measured_in_run"] == record["run_id"]:
        return f"{record['run_id']} ({record['command']})"
    return f"{measured['measured_in_run']} (read again by {record['run_id']}, {record['command']})"


def collect(corner, flavour, out, skip=()):
    """Measured variants that go into the library (drawn cells and gated distortions), the
    variants left out by the cell gate, and {record: run} of every record read. The records of
    the names in skip are not read; every other record is checked against its folder."""
    folder = filed(out, "cells", corner, flavour)
    cells, left_out, records = {}, [], {}
    for path in sorted(folder.glob("*.json")):
        if path.stem in skip:
            continue
        try:
            record = read_json(path, "cell record")
        except RecordError as error:
            raise LibertyError(str(error)) from None
        if not isinstance(record.get("results"), dict):
            raise LibertyError(f"{path}: not a cell record (no results)")
        if record.get("measure_version") != MEASURE_VERSION:
            raise LibertyError(f"{path}: made by measurement version {record.get('measure_version')}, "
                               f"now {MEASURE_VERSION}; run '{record.get('command')}' again or remove it")
        try:
            cell_report.check_record(path, record, corner, flavour)
        except cell_report.ReportError as error:
            raise LibertyError(str(error)) from None
        if not isinstance(record.get("run_id"), str) or not record["run_id"]:
            raise LibertyError(f"{path}: run_id is {record.get('run_id')!r}")
        records[path.stem] = record["run_id"]
        results = record["results"]
        if "drawn" in results:
            cells[results["drawn"]["name"]] = (results["drawn"], _origin(results["drawn"], record))
        if "equivalent" in results:
            if record.get("gate_pass"):
                cells[results["equivalent"]["name"]] = (results["equivalent"],
                                                        _origin(results["equivalent"], record))
            else:
                left_out.append(record["name"])
    return cells, left_out, records


VERSION_LINE = "Measurement version {}, leakage reading {}."
RECORDS_LINE = "Cell records read (record, run):"


def version_line():
    return VERSION_LINE.format(MEASURE_VERSION, LEAKAGE_VERSION)
CELL_GROUP = re.compile(r"^  cell \((\w+)\) \{$", re.M)    # a cell group as this writer opens it


def carried_cells(path, built):
    """Cell groups of a committed library that were not built here, as text by name.

    The committed library must come from the same measurement version, so that a
    carried cell was measured as a rebuilt one would be.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no library to carry cells from") from None
    if version_line() not in text:
        raise LibertyError(f"{path}: not written by measurement version {MEASURE_VERSION} with leakage "
                           f"reading {LEAKAGE_VERSION}; "
                           "build the release library again (scripts/release.sh)")
    cells = {}
    for match in CELL_GROUP.finditer(text):
        depth, end = 0, match.start()
        for end in range(match.end() - 1, len(text)):
            if text[end] == "{":
                depth += 1
            elif text[end] == "}":
                depth -= 1
                if depth == 0:
                    break
        if depth:
            raise LibertyError(f"{path}: cell {match.group(1)} is not closed")
        if match.group(1) not in built:
            cells[match.group(1)] = text[match.start():end + 1]
    return cells


def sample_library(source, cells, target):
    """A library of a few cells of a committed library, with its header, so that a signoff
    configuration judges those cells only."""
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except OSError as error:
        raise LibertyError(f"{source}: cannot read the committed library ({error.strerror})") from None
    first = CELL_GROUP.search(text)
    if not first or not text.rstrip().endswith("}"):
        raise LibertyError(f"{source}: no cell group, or the library group is not closed")
    groups = carried_cells(source, set())
    missing = [name for name in cells if name not in groups]
    if missing or not cells:
        raise LibertyError(f"{source}: no cell {', '.join(missing) or '(none asked for)'} to sample")
    header = text[:first.start()].replace(
        "*/\n", f"   Sample of {source.name} for CI, cells {', '.join(cells)}\n"
                 "   (utmost_fin.cell.liberty.sample_library).\n*/\n", 1)
    text = header + "\n".join(groups[name] for name in cells) + "\n}\n"
    check_text(text, f"{target} (not written; cells of {source})")
    return write_text(target, text)


def kit_cell(name):
    """The kit cell of a library cell name: the drawn cell itself, or a variant's stem."""
    return name.split("__", 1)[0]


def leakage_verdicts(cells, corner, flavour, out, reports=cell_report.REPORTS):
    """The kit leakage rule on the drawn leakage of each kit cell, from this build's records
    or, for a carried cell, from the release run's committed report."""
    figures = cell_report.Figures(out, corner, flavour, reports)
    verdicts = {}
    for cell in sorted(cells):
        leakage, run, _ = figures.get(cell, "drawn")
        verdicts[cell] = kit_compare.cell_verdict(cell, leakage, kit.seq_liberty(corner, flavour), run,
                                                  corner)
    return verdicts


def left_out_line(verdicts):
    """The one header line (and console line) on the cells whose leakage groups are left out."""
    missing = [v for _, v in sorted(verdicts.items()) if not v["keeps"]]
    limit = f"{kit_compare.LEAKAGE_LIMIT_PCT:g}%"
    if not missing:
        return f"Every cell keeps its leakage groups: each is within {limit} of the kit's tables at the median."
    return ("Leakage groups left out of " + ", ".join(f"{v['cell']} ({v['median_pct']:.1f}%)" for v in missing)
            + f" and their variants: their drawn leakage misses the kit's tables by a median over {limit} "
            "(signoff/pending, project:leakage_groups).")


LEFT_OUT_FILE = "leakage_groups.json"


def write_left_out(path, name, corner, verdicts):
    """The set of cells whose leakage groups this build left out, with median and run."""
    record = {"library": name, "corner": corner, "limit_pct": kit_compare.LEAKAGE_LIMIT_PCT,
              "left_out": {c: {k: v[k] for k in ("median_pct", "states", "run")}
                           for c, v in sorted(verdicts.items()) if not v["keeps"]},
              "kept": {c: {k: v[k] for k in ("median_pct", "states", "run")}
                       for c, v in sorted(verdicts.items()) if v["keeps"]}}
    write_json(path, record)
    return path


def write_library(corner, flavour, out, run_id, slews=None, loads=None, carry=None, leave_out=(),
                  reports=cell_report.REPORTS):
    """The library of every measured cell (and carried one), less those left out, and the line
    that names the cells whose leakage groups are left out.

    leave_out names cells that signoff found to miss; each has its row in signoff/pending.
    """
    slews = slews or SLEWS_PS
    loads = loads or LOADS_FF
    cells, left_out, records = collect(corner, flavour, out)
    unknown = sorted(set(leave_out) - set(cells))
    if unknown:
        raise LibertyError(f"cannot leave out {', '.join(unknown)}: not measured in {out}")
    for name in leave_out:
        del cells[name]
    carried = carried_cells(carry, set(cells)) if carry else {}
    if not cells and not carried:
        raise LibertyError(f"{filed(out, 'cells', corner, flavour)}: no cell record to write a library from"
                           + (" once the cells left out are taken away" if leave_out else ""))
    verdicts = leakage_verdicts({kit_cell(n) for n in set(cells) | set(carried)}, corner, flavour, out,
                                reports)
    for cell_name, text in carried.items():
        keeps = verdicts[kit_cell(cell_name)]["keeps"]
        if ("leakage_power" in text) != keeps:
            raise LibertyError(f"{carry}: carried cell {cell_name} {'lacks' if keeps else 'holds'} "
                               f"leakage groups, but the kit rule on its committed report says "
                               f"{'keep' if keeps else 'leave out'}; build the release library again")
    leakage_line = left_out_line(verdicts)
    header = read_header(kit.seq_liberty(corner, flavour))
    point = kit.corner(corner, flavour)
    template = f"delay_template_{len(slews)}x{len(loads)}"
    name = library_name(corner, flavour)
    runs = sorted({r for _, r in cells.values()})
    text = [f"/* Written by utmost-fin (src/utmost_fin/cell/liberty.py), run {run_id}.",
            "   Cells measured in runs:",
            *[f"     {run}" for run in runs],
            f"   {RECORDS_LINE}",
            *[f"     {stem} {run}" for stem, run in sorted(records.items())],
            f"   Header units and thresholds read from {kit.seq_liberty(corner, flavour).name};",
            "   every table value is from our own ngspice runs.",
            (f"   Left out (cell gate missed): {', '.join(left_out)}." if left_out else
             "   No cell missed the cell gate."),
            *([f"   Left out (a miss in signoff, see signoff/pending): {', '.join(sorted(leave_out))}."]
              if leave_out else []),
            *([f"   Carried over from {carry} without rebuilding (sample points are measured",
               "   again by utmost-fin spot): " + ", ".join(sorted(carried)) + "."] if carried else []),
            f"   {leakage_line}",
            "   " + version_line(),
            "*/",
            f"library ({name}) {{"]
    text += [f"  {line}" for line in header]
    text += [f"  operating_conditions (PVT_{str(point.vdd).replace('.', 'P')}V_{point.temp:g}C) {{",
             f"    process : 1;\n    temperature : {point.temp:g};\n    voltage : {point.vdd:g};\n  }}",
             f"  default_operating_conditions : PVT_{str(point.vdd).replace('.', 'P')}V_{point.temp:g}C;",
             f"  lu_table_template ({template}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 (\"{', '.join(f'{v:g}' for v in slews)}\");",
             f"    index_2 (\"{', '.join(f'{v:g}' for v in loads)}\");",
             "  }",
             f"  lu_table_template ({PULSE_TEMPLATE}) {{",
             "    variable_1 : constrained_pin_transition;",
             f"    index_1 (\"{', '.join(f'{v:g}' for v in CONSTRAINT_SLEWS_PS)}\");",
             "  }",
             f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
             "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;",
             f"    index_1 (\"{', '.join(f'{v:g}' for v in CONSTRAINT_SLEWS_PS)}\");",
             f"    index_2 (\"{', '.join(f'{v:g}' for v in CONSTRAINT_SLEWS_PS)}\");",
             "  }"]
    lef = kit.cell_lef(flavour)
    for cell_name in sorted(set(cells) | set(carried)):
        if cell_name in carried:
            text.append(carried[cell_name])
            continue
        measured, _ = cells[cell_name]
        area = cell_area(lef, measured["cell"])
        text.append(cell_group(measured, area, slews, loads, template, CONSTRAINT_SLEWS_PS,
                               leakage_groups=verdicts[measured["cell"]]["keeps"]))
    text.append("}")
    path = filed(out, "lib", corner, flavour) / f"{name}.lib"
    text = "\n".join(text) + "\n"
    check_text(text, f"{path} (not written; carried cells from {carry})" if carried else
               f"{path} (not written)")
    write_text(path, text)
    write_left_out(path.parent / LEFT_OUT_FILE, name, corner, verdicts)
    return path, leakage_line
