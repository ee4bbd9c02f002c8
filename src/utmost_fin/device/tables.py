"""Rectangular device tables: alpha(L) and beta(L) for Ion and Ioff."""

import csv
import json
import math
import sys
import time
import uuid
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .. import jobs, kit
from ..files import RecordError, csv_text, read_json, write_figure, write_text
from ..spice import netlist
from .iv import QUANTITIES, rectangle_currents

GRID_STEP = 0.25e-9
# The table span is a multiple of the drawn L; 0.5 to 3 is 10 to 60 nm at 20 nm, 201 lengths
L_SPAN_LIMITS = (0.5, 3.0)
RELEASE_CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R",
                 "ICGx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_R")
COLUMNS = ("l_nm", "alpha_a", "beta_a", "residual_a")


class TableError(ValueError):
    pass


@dataclass
class Table:
    """One quantity of one device type: alpha and beta against L."""

    quantity: str
    lengths: np.ndarray      # metres
    alpha: np.ndarray
    beta: np.ndarray
    residual: np.ndarray
    source: str = ""

    def __post_init__(self):
        if len(self.lengths) < 2 or np.any(np.diff(self.lengths) <= 0):
            raise TableError(f"{self.source}: lengths must rise, with two or more points")
        if np.any(self.alpha <= 0):
            raise TableError(f"{self.source}: alpha must be positive")
        log = self.quantity == "off"
        values = np.log(self.alpha) if log else self.alpha
        self._alpha = PchipInterpolator(self.lengths, values, extrapolate=False)
        self._log = log

    @property
    def span(self):
        return float(self.lengths[0]), float(self.lengths[-1])

    def _check(self, length):
        low, high = self.span
        length = np.asarray(length, dtype=float)
        # A hair of slack so a value rounded on the last node still reads
        slack = 1e-6 * (high - low)
        if np.any(~np.isfinite(length)) or np.any(length < low - slack) or np.any(length > high + slack):
            bad = length.ravel()
            raise TableError(
                f"L = {bad.min() * 1e9:.4g} to {bad.max() * 1e9:.4g} nm is outside the "
                f"{self.quantity} table span {low * 1e9:.4g} to {high * 1e9:.4g} nm")
        return np.clip(length, low, high)

    def a(self, length):
        length = self._check(length)
        value = self._alpha(length)
        return np.exp(value) if self._log else value

    def b(self, length):
        return np.interp(self._check(length), self.lengths, self.beta)

    def current(self, length, nfin):
        return self.a(length) * nfin + self.b(length)


@dataclass
class DeviceTables:
    device_type: str
    on: Table
    off: Table
    record: dict

    def __getitem__(self, quantity):
        return {"on": self.on, "off": self.off}[quantity]


def span_problem(span):
    """What keeps (low, high) from being a table span, or None."""
    low, high = span
    lowest, highest = L_SPAN_LIMITS
    if not (math.isfinite(low) and math.isfinite(high)) or not lowest <= low < high <= highest:
        return (f"needs {lowest:g} <= LOW < HIGH <= {highest:g}, multiples of the drawn L, "
                f"got {low:g}:{high:g}")
    return None


def length_grid(drawn, span, step=GRID_STEP):
    problem = span_problem(span)
    if problem:
        raise TableError(f"--l-span {problem}")
    low, high = span
    count = int(round((high - low) * drawn / step)) + 1
    return np.round(low * drawn + step * np.arange(count), 15)


def fit_line(nfins, currents):
    """alpha, beta and rms residual of a least-squares line I = alpha N + beta."""
    nfins = np.asarray(nfins, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(set(nfins)) < 2:
        raise TableError("alpha and beta need two or more fin counts")
    matrix = np.vstack([nfins, np.ones_like(nfins)]).T
    (alpha, beta), *_ = np.linalg.lstsq(matrix, currents, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ [alpha, beta] - currents) ** 2)))
    return float(alpha), float(beta), residual


def _sweep_job(device_type, flavour, corner, lengths, nfins):
    points = [(length, nfin) for length in lengths for nfin in nfins]
    return rectangle_currents(device_type, flavour, corner, points)


def folder(out, corner, flavour):
    return Path(out) / "tables" / corner / flavour


def build_tables(corner="TT", device_type="nmos", flavour="rvt", l_span=(0.8, 1.4),
                 nfins=(2, 4), jobs_count=None, out="build", step=GRID_STEP, command=None):
    """Sweep L and NFIN, fit alpha and beta, write CSV, record and plot."""
    started = time.time()
    cell_file = kit.cell_netlist(flavour)
    drawn = netlist.drawn_length(cell_file, [kit.flavour_cell(cell, flavour) for cell in RELEASE_CELLS])
    rvt = netlist.drawn_length(kit.cell_netlist("rvt"), RELEASE_CELLS)
    if round(drawn, 15) != round(rvt, 15):
        raise TableError(f"{cell_file}: the six cells' drawn L is {drawn * 1e9:g} nm, where "
                         f"{kit.cell_netlist('rvt').name} has {rvt * 1e9:g} nm")
    lengths = length_grid(drawn, l_span, step)
    nfins = tuple(sorted(set(int(n) for n in nfins)))
    if len(nfins) < 2 or nfins[0] < 1:
        raise TableError(f"--nfin needs two or more positive fin counts, got {nfins}")

    workers = jobs_count or jobs.default_jobs()
    chunks = [list(c) for c in np.array_split(lengths, min(workers, len(lengths))) if len(c)]
    results = jobs.run(_sweep_job, [(device_type, flavour, corner, c, nfins) for c in chunks],
                       jobs=workers, out=out)
    currents = [pair for chunk in results for pair in chunk]

    target = folder(out, corner, flavour)
    target.mkdir(parents=True, exist_ok=True)
    tables = {}
    for index, quantity in enumerate(QUANTITIES):
        rows = []
        for i, length in enumerate(lengths):
            values = [currents[i * len(nfins) + j][index] for j in range(len(nfins))]
            rows.append((length, *fit_line(nfins, values)))
        array = np.array(rows)
        tables[quantity] = Table(quantity, array[:, 0], array[:, 1], array[:, 2], array[:, 3],
                                 source=str(target / f"{device_type}_{quantity}.csv"))
        write_csv(tables[quantity], target / f"{device_type}_{quantity}.csv")

    ratio = tables["on"].alpha / tables["off"].alpha
    steps = np.diff(ratio)
    monotonic = bool(np.all(steps > 0) or np.all(steps < 0))
    record = {
        "run_id": run_id(),
        "command": command or " ".join(sys.argv),
        "corner": corner, "flavour": flavour, "type": device_type,
        "model": kit.model_name(device_type, flavour),
        "drawn_l_nm": drawn * 1e9, "l_span": list(l_span), "step_nm": step * 1e9,
        "nfin": list(nfins), "points": len(lengths), "ops": len(currents) * 2,
        "vdd": kit.corner(corner).vdd, "temp": kit.corner(corner).temp,
        "ratio_on_off_monotonic": monotonic,
        "beta_over_alpha": {q: float(np.median(np.abs(tables[q].beta / tables[q].alpha)))
                            for q in QUANTITIES},
        "seconds": round(time.time() - started, 2),
        "kit_files": kit_files(corner, flavour),
    }
    write_json(target / f"{device_type}.json", record)
    plot(tables, target / f"{device_type}.png", f"{record['model']} {corner}")
    return DeviceTables(device_type, tables["on"], tables["off"], record)


def kit_files(corner, flavour):
    paths = [kit.model_file(corner), kit.osdi(), kit.cell_netlist(flavour)]
    return {str(p): kit.sha256(p) for p in paths}


def run_id():
    return time.strftime("%Y%m%d-%H%M%S") + "-" + uuid.uuid4().hex[:6]


def write_csv(table, path):
    write_text(path, csv_text(COLUMNS, [
        [f"{row[0] * 1e9:.4f}", f"{row[1]:.9e}", f"{row[2]:.9e}", f"{row[3]:.3e}"]
        for row in zip(table.lengths, table.alpha, table.beta, table.residual)]))


def read_csv(path, quantity):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table file missing")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != COLUMNS:
            raise TableError(f"{path}: header must be {','.join(COLUMNS)}, got {header}")
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(v) for v in row]
            except ValueError:
                raise TableError(f"{path}: line {number}: not a number in {row}") from None
            if len(values) != 4 or not all(math.isfinite(v) for v in values):
                raise TableError(f"{path}: line {number}: needs four finite values")
            rows.append(values)
    if not rows:
        raise TableError(f"{path}: no rows")
    array = np.array(rows)
    return Table(quantity, array[:, 0] * 1e-9, array[:, 1], array[:, 2], array[:, 3], source=str(path))


def load_tables(device_type, corner="TT", flavour="rvt", out="build", build=True, jobs_count=None):
    """Read the tables of a type, building them on the default grid when absent. The record
    beside the CSVs must be there and name the corner, flavour and type of its folder."""
    target = folder(out, corner, flavour)
    files = [target / f"{device_type}_{q}.csv" for q in QUANTITIES]
    record_path = target / f"{device_type}.json"
    if not any(f.exists() for f in files + [record_path]):
        if not build:
            raise TableError(f"no tables for {device_type} in {target}")
        return build_tables(corner, device_type, flavour, jobs_count=jobs_count, out=out)
    try:
        record = read_json(record_path, "table record")
    except RecordError as error:
        raise TableError(f"{error}; remove the tables of {device_type} to build them again") from None
    expected = {"corner": corner, "flavour": flavour, "type": device_type,
                "model": kit.model_name(device_type, flavour)}
    for field_name, value in expected.items():
        if record.get(field_name) != value:
            raise TableError(f"{record_path}: {field_name} is {record.get(field_name)!r}, but the tables "
                             f"lie in the folder of {value!r}; build them again with utmost-fin tables")
    return DeviceTables(device_type, read_csv(files[0], "on"), read_csv(files[1], "off"), record)


def write_json(path, data):
    write_text(path, json.dumps(data, indent=2) + "\n")


def plot(tables, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex=True)
    for column, quantity in enumerate(QUANTITIES):
        table = tables[quantity]
        lengths = table.lengths * 1e9
        axes[0][column].plot(lengths, table.alpha, ".-")
        axes[0][column].set_ylabel(f"alpha {quantity} (A per fin)")
        axes[1][column].plot(lengths, table.beta, ".-")
        axes[1][column].set_ylabel(f"beta {quantity} (A)")
        axes[1][column].set_xlabel("L (nm)")
        if quantity == "off":
            axes[0][column].set_yscale("log")
    figure.suptitle(title)
    figure.tight_layout()
    write_figure(figure, path, dpi=90)
    plt.close(figure)


# Unseen points

UNSEEN_FRACTIONS = (0.37, 0.5, 0.81)
UNSEEN_NFINS = (1, 3)
UNSEEN_LIMIT_PCT = 5.0


def unseen_lengths(table, fractions=UNSEEN_FRACTIONS):
    """Lengths between grid nodes: early, middle and last intervals."""
    lengths = table.lengths
    picks = [1, len(lengths) // 2, len(lengths) - 2]
    return [float(lengths[i] + f * (lengths[i + 1] - lengths[i])) for i, f in zip(picks, fractions)]


def _playback_job(device_type, flavour, corner, points):
    return rectangle_currents(device_type, flavour, corner, points)


def playback(device_tables, corner="TT", flavour="rvt", nfins=UNSEEN_NFINS, jobs_count=None, out="build"):
    """Table predictions against direct ngspice runs at points the fit never saw."""
    lengths = unseen_lengths(device_tables.on)
    points = [(length, nfin) for length in lengths for nfin in nfins]
    measured = jobs.run(_playback_job, [(device_tables.device_type, flavour, corner, points)],
                        jobs=jobs_count, out=out)[0]
    rows = []
    for (length, nfin), currents in zip(points, measured):
        for index, quantity in enumerate(QUANTITIES):
            predicted = float(device_tables[quantity].current(length, nfin))
            rows.append({"type": device_tables.device_type, "quantity": quantity,
                         "l_nm": length * 1e9, "nfin": nfin, "predicted_a": predicted,
                         "ngspice_a": currents[index],
                         "error_pct": 100.0 * (predicted / currents[index] - 1.0)})
    return rows
