"""Equivalent rectangular device (Le, NFINe) and the EGL lengths Lon and Loff."""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from .iv import QUANTITIES

RESIDUAL_LIMIT = 1e-6


class EquivalentError(RuntimeError):
    pass


@dataclass
class Solve:
    length: float        # metres
    nfin: float
    residual_on: float   # ln(model) - ln(target)
    residual_off: float
    iterations: int

    @property
    def worst(self):
        return max(abs(self.residual_on), abs(self.residual_off))


def estimate(contour, tables):
    """Iest for on and off: slices by alpha, plus the edge offset from beta."""
    result = {}
    for quantity in QUANTITIES:
        table = tables[quantity]
        total = 0.0
        for _, length, share in contour.slices():
            total += float(table.a(length)) * share
        total += 0.5 * (float(table.b(contour.first_length)) + float(table.b(contour.last_length)))
        result[quantity] = total
    return result


def _ratio_start(tables, current_on, current_off):
    """Length where alpha_on/alpha_off equals the target ratio, and its fin count."""
    lengths = tables["on"].lengths
    ratio = np.log(tables["on"].alpha / tables["off"].alpha)
    target = math.log(current_on / current_off)
    order = np.argsort(ratio)
    length = float(np.interp(target, ratio[order], lengths[order]))
    nfin = current_on / float(tables["on"].current(length, 1.0) - tables["on"].b(length))
    return length, max(nfin, 1e-3)


def solve_core(tables, current_on, current_off, start=None):
    """Bounded least squares in log current. Returns its best point and never raises."""
    low, high = tables["on"].span
    low = max(low, tables["off"].span[0])
    high = min(high, tables["off"].span[1])
    if start is None:
        start = _ratio_start(tables, current_on, current_off)
    scale = 1e9
    targets = (math.log(current_on), math.log(current_off))

    def residuals(x):
        length, nfin = x[0] / scale, x[1]
        model = [tables[q].current(length, nfin) for q in QUANTITIES]
        return [math.log(max(float(m), 1e-300)) - t for m, t in zip(model, targets)]

    x0 = [min(max(start[0], low), high) * scale, max(start[1], 1e-6)]
    fit = least_squares(residuals, x0, bounds=([low * scale, 1e-6], [high * scale, np.inf]),
                        xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=400, method="trf")
    r_on, r_off = residuals(fit.x)
    return Solve(float(fit.x[0] / scale), float(fit.x[1]), r_on, r_off, int(fit.nfev))


def solve_length(table, current, nfin):
    """EGL: the length alone that gives current at nfin fins (1-D least squares)."""
    low, high = table.span
    scale = 1e9
    target = math.log(current)

    def residual(x):
        return [math.log(max(float(table.current(x[0] / scale, nfin)), 1e-300)) - target]

    grid = table.lengths
    values = np.log(table.alpha * nfin + table.beta)
    order = np.argsort(values)
    x0 = float(np.interp(target, values[order], grid[order]))
    fit = least_squares(residual, [x0 * scale], bounds=([low * scale], [high * scale]),
                        xtol=1e-15, ftol=1e-15, gtol=1e-15, max_nfev=200)
    return float(fit.x[0] / scale), residual(fit.x)[0]


@dataclass
class Equivalent:
    contour: str
    type: str
    nfin_printed: int
    le_m: float
    nfin_e: float
    iest_on_a: float
    iest_off_a: float
    residual_on: float
    residual_off: float
    lon_m: float
    loff_m: float
    lon_ioff_error_pct: float    # Lon used for Ioff, against Iest off
    loff_ion_error_pct: float    # Loff used for Ion, against Iest on

    def as_dict(self):
        return asdict(self)

    def text(self):
        return (f"{self.contour} ({self.type}, {self.nfin_printed} fins)\n"
                f"  Le      {self.le_m * 1e9:.4f} nm\n"
                f"  NFINe   {self.nfin_e:.5f}\n"
                f"  Iest    on {self.iest_on_a:.6e} A   off {self.iest_off_a:.6e} A\n"
                f"  resid   on {self.residual_on:.2e}   off {self.residual_off:.2e} (ln I)\n"
                f"  Lon     {self.lon_m * 1e9:.4f} nm   Ioff error {self.lon_ioff_error_pct:+.2f}%\n"
                f"  Loff    {self.loff_m * 1e9:.4f} nm   Ion error  {self.loff_ion_error_pct:+.2f}%\n")


def equivalent(contour, tables=None, out="build", corner="TT"):
    """(Le, NFINe) with Lon and Loff for one contour; raises on a residual above the limit."""
    if tables is None:
        from .tables import load_tables
        tables = load_tables(contour.type, corner, contour.flavour, out=out)
    currents = estimate(contour, tables)
    solve = solve_core(tables, currents["on"], currents["off"])
    if solve.worst > RESIDUAL_LIMIT:
        low, high = tables["on"].span
        raise EquivalentError(
            f"{contour.name}: no (Le, NFINe) meets both currents; best L = "
            f"{solve.length * 1e9:.4f} nm, NFIN = {solve.nfin:.5f}, residuals on "
            f"{solve.residual_on:.2e}, off {solve.residual_off:.2e} (limit {RESIDUAL_LIMIT:g}); "
            f"table span {low * 1e9:.4g} to {high * 1e9:.4g} nm")
    printed = contour.nfin
    lon, r_lon = solve_length(tables["on"], currents["on"], printed)
    loff, r_loff = solve_length(tables["off"], currents["off"], printed)
    for name, value in (("Lon", r_lon), ("Loff", r_loff)):
        if abs(value) > RESIDUAL_LIMIT:
            raise EquivalentError(f"{contour.name}: {name} has no solution in the table span "
                                  f"(residual {value:.2e})")
    ioff_at_lon = float(tables["off"].current(lon, printed))
    ion_at_loff = float(tables["on"].current(loff, printed))
    return Equivalent(
        contour.name, contour.type, printed, solve.length, solve.nfin,
        currents["on"], currents["off"], solve.residual_on, solve.residual_off, lon, loff,
        100.0 * (ioff_at_lon / currents["off"] - 1.0),
        100.0 * (ion_at_loff / currents["on"] - 1.0))
