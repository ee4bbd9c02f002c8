"""Liberty table interpolation, and its check against fresh runs at grid-cell middles."""

from bisect import bisect_right


LIMIT_PCT = 1.5


class InterpolationError(ValueError):
    pass


def _bracket(axis, value, name):
    if value < axis[0] or value > axis[-1]:
        raise InterpolationError(f"{name} {value:g} is outside the index {axis[0]:g} to {axis[-1]:g}")
    index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


def bilinear(index_1, index_2, values, x, y):
    """Table value at (x, y), linear along each index as STA reads an NLDM table."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise InterpolationError("each index needs two or more points")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InterpolationError("values do not match the indices")
    i, u = _bracket(index_1, x, "index_1")
    j, v = _bracket(index_2, y, "index_2")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def middles(axis):
    return [0.5 * (a + b) for a, b in zip(axis, axis[1:])]


QUANTITIES = ("rise_delay_ps", "fall_delay_ps", "rise_slew_ps", "fall_slew_ps")


def check(measured, slews, loads, run):
    """Interpolated tables against fresh runs at the middle of each grid cell.

    run(slew) gives table rows (group, slew, load and quantities) at the middle loads.
    """
    grids = {}
    for row in measured["arcs"]:
        i, j = slews.index(row["slew_ps"]), loads.index(row["load_ff"])
        for quantity in QUANTITIES:
            if quantity in row:
                grid = grids.setdefault((row["group"], quantity), [[None] * len(loads) for _ in slews])
                grid[i][j] = row[quantity]
    rows = []
    for slew in middles(slews):
        for fresh in run(slew):
            for quantity in QUANTITIES:
                if quantity not in fresh:
                    continue
                grid = grids.get((fresh["group"], quantity))
                if grid is None or any(v is None for line in grid for v in line):
                    raise InterpolationError(f"{measured['name']}: no full table of {fresh['group']} "
                                             f"{quantity}")
                table = bilinear(slews, loads, grid, slew, fresh["load_ff"])
                error = 100.0 * (table / fresh[quantity] - 1.0)
                rows.append({"group": fresh["group"], "quantity": quantity, "slew_ps": slew,
                             "load_ff": fresh["load_ff"], "table": table, "ngspice": fresh[quantity],
                             "error_pct": error})
    return rows
