"""Launch flop, INVx1 and capture flop timed by OpenSTA and by ngspice."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import jobs, kit
from .cell.liberty import library_name
from .cell.measure import EDGE, MeasureError, _pwl, crossing
from .files import filed, write_text
from .spice import netlist as netlists

STA_FOLDER = Path(__file__).resolve().parents[2] / "sta"
STA_TIMEOUT = 300

LAUNCH = "DFFHQNx1_ASAP7_75t_R__bulge_end"
LAUNCH_BASE = "DFFHQNx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
CAPTURE = "DFFHQNx1_ASAP7_75t_R"

# The path at TT in rvt launches from a single-device variant; every other flavour and corner
# launches from the whole-cell variant, which CI measures there.
LAUNCH_VARIANT = "bulge_end"
WHOLE_CELL_VARIANT = "all_neck7"


def path_cells(flavour="rvt", corner="TT"):
    """Launch, inverter and capture cells of the two-flop path in a flavour and corner."""
    capture = kit.flavour_cell(CAPTURE, flavour)
    kit.corner(corner, flavour)
    variant = LAUNCH_VARIANT if (flavour, corner) == ("rvt", "TT") else WHOLE_CELL_VARIANT
    return f"{capture}__{variant}", kit.flavour_cell(INVERTER, flavour), capture

GATE_PCT = 10.0
EDGES = ("rise", "fall")

_FIGURE = re.compile(r"^([a-z_]+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
_TROUBLE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
_CHECK_ROW = re.compile(r"^(\S+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+\((MET|VIOLATED)\)$")
_CHECK_SECTIONS = ("max slew", "min slew", "max capacitance", "min capacitance",
                   "max fanout", "min fanout")


class PathError(RuntimeError):
    pass


def default_library(corner="TT", flavour="rvt", out="build"):
    return filed(out, "lib", corner, flavour) / f"{library_name(corner, flavour)}.lib"


# OpenSTA

def run_sta(script, settings):
    """Run one script under sta with settings in the environment; stdout lines."""
    script = Path(script)
    if not script.is_file():
        raise PathError(f"sta script missing: {script}")
    environment = dict(os.environ)
    environment.update({key: str(value) for key, value in settings.items()})
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise PathError(f"{script.name}: 'sta' is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{script.name}: sta ran past {STA_TIMEOUT} s") from None
    lines = done.stdout.splitlines()
    for line in lines:
        if _TROUBLE.search(line):
            raise PathError(f"{script.name}: {line.strip()}")
    if done.returncode != 0:
        tail = lines[-1].strip() if lines else "(no output)"
        raise PathError(f"{script.name}: sta exited with {done.returncode}: {tail}")
    return lines


def parse_figures(lines, script, names):
    """'name = value' lines into a dict; any other line, or a missing name, raises."""
    figures = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = _FIGURE.match(text)
        if not match:
            raise PathError(f"{script}: unparsed line '{text}'")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise PathError(f"{script}: no figure {', '.join(missing)}")
    return figures


def parse_checks(lines, script):
    """report_check_types text into {section: {pin: row}}; any other line raises."""
    checks = {}
    section = None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"}:
            continue
        if text in _CHECK_SECTIONS:
            section = checks.setdefault(text, {})
            continue
        if section is not None and text.split()[0] == "Pin":
            continue
        match = _CHECK_ROW.match(text)
        if section is None or not match:
            raise PathError(f"{script}: unparsed line '{text}'")
        pin, limit, value, slack, status = match.groups()
        section[pin] = {"limit": float(limit), "value": float(value),
                        "slack": float(slack), "violated": status == "VIOLATED"}
    return checks


def _liberties(library, corner, flavour="rvt"):
    library = Path(library)
    if not library.is_file():
        raise PathError(f"Liberty file missing: {library}")
    try:
        return library, kit.invbuf_liberty(corner, flavour)
    except kit.KitError as error:
        raise PathError(str(error)) from None


def two_flop_verilog(flavour="rvt", out="build", corner="TT"):
    """sta/two_flop.v, or a copy under out with the cells of another flavour or corner."""
    design = STA_FOLDER / "two_flop.v"
    if (flavour, corner) == ("rvt", "TT"):
        return design
    text = design.read_text()
    for rvt, ours in zip(path_cells("rvt"), path_cells(flavour, corner)):
        text = re.sub(rf"^(\s*){re.escape(rvt)} ", rf"\g<1>{ours} ", text, flags=re.M)
    return write_text(Path(out).resolve() / "sta" / f"two_flop_{flavour}_{corner}.v", text)


def _two_flop(library, period_ps, clock_slew_ps, corner, flavour="rvt", out="build"):
    library, kit_library = _liberties(library, corner, flavour)
    script = STA_FOLDER / "two_flop.tcl"
    return script, run_sta(script, {"UTMOST_FIN_LIBRARY": library.resolve(),
                                    "UTMOST_FIN_KIT_LIBRARY": kit_library,
                                    "UTMOST_FIN_VERILOG": two_flop_verilog(flavour, out, corner),
                                    "UTMOST_FIN_PERIOD_PS": period_ps,
                                    "UTMOST_FIN_CLOCK_SLEW_PS": clock_slew_ps})


def sta_arrivals(library, period_ps=1000, clock_slew_ps=20, corner="TT", flavour="rvt", out="build"):
    """Arrival at the capture flop's D in ps, max and min, each edge."""
    script, lines = _two_flop(library, period_ps, clock_slew_ps, corner, flavour, out)
    names = ["arrival_rise_ps", "arrival_fall_ps", "arrival_rise_min_ps", "arrival_fall_min_ps",
             "launch_rise_ps", "launch_fall_ps", "clock_slew_ps", "launch_load_ff"]
    figures = parse_figures(lines, script.name, names)
    if abs(figures["clock_slew_ps"] - clock_slew_ps) > 0.01:
        raise PathError(f"{script.name}: clock slew at launch/CLK is "
                        f"{figures['clock_slew_ps']} ps, not {clock_slew_ps} ps")
    return figures


def sta_slacks(library, period_ps, clock_slew_ps=20, corner="TT"):
    """Setup and hold slack at capture/D in ps; a missing check raises."""
    script, lines = _two_flop(library, period_ps, clock_slew_ps, corner)
    figures = parse_figures(lines, script.name, [])
    for name in ("setup_slack_ps", "hold_slack_ps"):
        if f"unchecked_{name}" in figures or name not in figures:
            raise PathError(f"{script.name}: OpenSTA has no {name.split('_')[0]} check at capture/D")
    return {name: figures[name] for name in ("setup_slack_ps", "hold_slack_ps")}


def sta_limits(library, load_ff, data_slew_ps, corner="TT"):
    """Max slew and max capacitance checks with a load on dout and a slew on din."""
    library, kit_library = _liberties(library, corner)
    script = STA_FOLDER / "limits.tcl"
    lines = run_sta(script, {"UTMOST_FIN_LIBRARY": library.resolve(),
                             "UTMOST_FIN_KIT_LIBRARY": kit_library,
                             "UTMOST_FIN_LOAD_FF": load_ff,
                             "UTMOST_FIN_DATA_SLEW_PS": data_slew_ps})
    checks = parse_checks(lines, script.name)
    for section in ("max slew", "max capacitance"):
        if section not in checks:
            raise PathError(f"{script.name}: report has no '{section}' section")
    return checks


# ngspice

DECK = """\
* {launch} -> {inverter} -> {capture}
.include {models}
.option temp={temp} tnom=25
{netlists}
xlaunch VSS VDD CLK DIN LAUNCH_QN {launch}
xbetween VSS VDD LAUNCH_QN CAPTURE_D {inverter}
xcapture VSS VDD CLK CAPTURE_D DOUT {capture}
vvss VSS 0 0
vvdd VDD 0 {vdd}
vclk CLK 0 {clock}
vdin DIN 0 {data}
.end
"""


def launch_netlist(corner="TT", out="build", flavour="rvt"):
    """The sliced launch flop, its parasitic subcircuits renamed apart from the drawn ones."""
    launch, _, base = path_cells(flavour, corner)
    path = filed(out, "netlists", corner, flavour) / f"{launch}.sliced.sp"
    if not path.is_file():
        raise PathError(f"sliced netlist missing: {path}")
    text = path.read_text()
    if f".subckt {launch} " not in text:
        raise PathError(f"{path}: no subcircuit {launch}")
    return text.replace(f"PM_{base}%", f"PM_{launch}%")


def spice_arrivals(corner="TT", clock_slew_ps=20, period_ps=1000, out="build", flavour="rvt"):
    """Arrival at the capture flop's D in ps from the clock's 50 %, each edge.

    Edge 0 sets the launch flop; edge 1 captures 0 (QN rises, capture D falls)
    and edge 2 captures 1 (QN falls, capture D rises).
    """
    point = kit.corner(corner)
    vdd = point.vdd
    period = period_ps * 1e-12
    ramp = clock_slew_ps * 1e-12 / 0.8
    start = 100e-12

    # clock and launch data
    clock = [(0.0, 0.0)]
    for k in range(3):
        edge = start + k * period
        clock += [(edge, 0.0), (edge + ramp, vdd),
                  (edge + period / 2, vdd), (edge + period / 2 + ramp, 0.0)]
    captured = (1, 0, 1)
    data = [(0.0, vdd)]
    for k in (1, 2):
        moment = start + (k - 0.25) * period
        data += [(moment, captured[k - 1] * vdd), (moment + EDGE, captured[k] * vdd)]

    cells = kit.cell_netlist(flavour)
    launch, inverter, capture = path_cells(flavour, corner)
    deck = DECK.format(launch=launch, inverter=inverter, capture=capture,
                       models=kit.model_file(corner), temp=point.temp,
                       netlists="\n".join([launch_netlist(corner, out, flavour),
                                           netlists.extract_cell(cells, inverter).text(),
                                           netlists.extract_cell(cells, capture).text()]),
                       vdd=vdd, clock=_pwl(clock), data=_pwl(data))
    engine = jobs.engine()
    engine.load(deck)
    engine.tran(1e-12, start + 2.5 * period, 0.0, min(1e-12, ramp / 4))
    time = engine.vector("time")
    clk = engine.vector("clk")
    launch_qn = engine.vector("launch_qn")
    capture_d = engine.vector("capture_d")

    # arrivals
    result = {}
    for k in (1, 2):
        at = start + k * period
        d_rises = bool(captured[k])
        sense = "rise" if d_rises else "fall"
        try:
            t_clock = crossing(time, clk, vdd / 2, at - 1e-12, True)
            t_qn = crossing(time, launch_qn, vdd / 2, at, not d_rises)
            t_d = crossing(time, capture_d, vdd / 2, at, d_rises)
        except MeasureError as error:
            raise PathError(f"edge {k}: {error}") from None
        if t_d - at > 0.4 * period:
            raise PathError(f"edge {k}: capture D settles {(t_d - at) * 1e12:.1f} ps "
                            f"after the clock; period too short")
        result[f"arrival_{sense}_ps"] = float(t_d - t_clock) * 1e12
        result[f"launch_{'fall' if d_rises else 'rise'}_ps"] = float(t_qn - t_clock) * 1e12
    return result


# Comparison

def compare_path(library=None, corner="TT", clock_slew_ps=20, period_ps=1000, out="build", flavour="rvt"):
    library = library or default_library(corner, flavour, out=out)
    sta = sta_arrivals(library, period_ps, clock_slew_ps, corner, flavour, out)
    spice = spice_arrivals(corner, clock_slew_ps, period_ps, out, flavour)
    errors = {edge: 100.0 * (sta[f"arrival_{edge}_ps"] - spice[f"arrival_{edge}_ps"])
              / spice[f"arrival_{edge}_ps"] for edge in EDGES}
    worst = max(EDGES, key=lambda edge: abs(errors[edge]))
    return {"sta": sta, "spice": spice, "error_pct": errors,
            "worst_edge": worst, "worst_pct": errors[worst],
            "pass": all(abs(value) <= GATE_PCT for value in errors.values())}


def table(comparison):
    sta, spice = comparison["sta"], comparison["spice"]
    lines = [f"{'capture D':10s} {'STA ps':>8s} {'ngspice ps':>11s} {'error %':>8s}"]
    for edge in EDGES:
        key = f"arrival_{edge}_ps"
        lines.append(f"{edge:10s} {sta[key]:8.2f} {spice[key]:11.2f} "
                     f"{comparison['error_pct'][edge]:+8.2f}")
    lines.append("")
    lines.append(f"{'launch QN':10s} {'STA ps':>8s} {'ngspice ps':>11s}")
    for edge in EDGES:
        key = f"launch_{edge}_ps"
        lines.append(f"{edge:10s} {sta[key]:8.2f} {spice[key]:11.2f}")
    lines.append("")
    lines.append(f"QN load in STA {sta['launch_load_ff']:.4f} fF, clock slew "
                 f"{sta['clock_slew_ps']:g} ps")
    lines.append(f"worst {comparison['worst_edge']} {comparison['worst_pct']:+.2f} %, gate "
                 f"{GATE_PCT:g} %: {'pass' if comparison['pass'] else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.paths",
                                     description="Two-flop path: OpenSTA against ngspice")
    parser.add_argument("--library", help="our Liberty (default build/lib/CORNER/...)")
    parser.add_argument("--corner", default="TT")
    parser.add_argument("--flavour", default="rvt")
    parser.add_argument("--clock-slew", type=float, default=20.0, help="ps, 10-90 %%")
    parser.add_argument("--period", type=float, default=1000.0, help="ps")
    parser.add_argument("--out", default="build")
    options = parser.parse_args(argv)
    try:
        comparison = compare_path(options.library, options.corner, options.clock_slew,
                                  options.period, options.out, kit.flavour_key(options.flavour))
    except (PathError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(comparison))
    return 0 if comparison["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
