"""EGL errors per contour and per family (python -m utmost_fin.report.egl [build] [--flavour F])."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .. import kit
from ..device import shapes
from ..device import tables as device_tables
from ..device.contour import TYPES
from ..device.equivalent import equivalent
from ..files import csv_text, write_figure, write_text

SEED = 7
COUNT = 60
SLICES = 5
BINS = 30
ERRORS = {"lon_ioff_error_pct": "Ioff with Lon, against Iest off",
          "loff_ion_error_pct": "Ion with Loff, against Iest on"}
TITLES = {"lon_ioff_error_pct": "Lon used for Ioff", "loff_ion_error_pct": "Loff used for Ion"}
COLUMNS = ("contour", "family", "type", "nfin", "lon_ioff_error_pct", "loff_ion_error_pct",
           "le_nm", "nfin_e", "run_id")


def family_of(name):
    """The family whose name is a whole token of the contour name, else "other"."""
    padded = f"_{name}_"
    for family in shapes.FAMILIES:
        if f"_{family}_" in padded:
            return family
    return "other"


def egl_errors(contours, tables_by_type):
    rows = []
    for contour in contours:
        result = equivalent(contour, tables_by_type[contour.type])
        rows.append({"contour": contour.name, "family": family_of(contour.name),
                     "type": contour.type, "nfin": contour.nfin,
                     "lon_ioff_error_pct": result.lon_ioff_error_pct,
                     "loff_ion_error_pct": result.loff_ion_error_pct,
                     "le_nm": result.le_m * 1e9, "nfin_e": result.nfin_e})
    return rows


def family_contours(seed=SEED, count=COUNT, flavour="rvt"):
    """count contours per family, cycling type and then fin count (1 to 3), 5 slices a fin.
    The shapes do not depend on the flavour."""
    if count < 1:
        raise ValueError(f"family_contours needs a positive count, got {count}")
    contours = []
    for f, family in enumerate(shapes.FAMILIES):
        for i in range(count):
            device_type = TYPES[i % len(TYPES)]
            nfin = 1 + (i // len(TYPES)) % 3
            # One seed sequence per draw, so changing count never reshuffles earlier draws
            draw = int(np.random.SeedSequence([seed, f, i]).generate_state(1)[0])
            contours.append(shapes.generate(family, draw, nfin, SLICES, device_type,
                                            name=f"{family}_{device_type}_f{nfin}_s{SLICES}_{i:03d}",
                                            flavour=flavour))
    return contours


# Statistics

def worst(values):
    """Largest absolute value, sign kept."""
    if len(values) == 0:
        raise ValueError("worst of no values")
    return max(values, key=abs)


def percentile(values, q):
    if len(values) == 0:
        raise ValueError("percentile of no values")
    return float(np.percentile(np.asarray(values, dtype=float), q))


def by_family(rows, families=shapes.FAMILIES):
    """Rows grouped by family; a family without rows, or rows of an unlisted family, raise."""
    groups = {family: [] for family in families}
    for row in rows:
        if row["family"] not in groups:
            raise ValueError(f"contour {row['contour']}: family {row['family']} is not one of "
                             f"{', '.join(families)}")
        groups[row["family"]].append(row)
    for family, members in groups.items():
        if not members:
            raise ValueError(f"family {family}: no contours")
    return groups


def spread(values):
    return {"count": len(values), "median": percentile(values, 50), "p5": percentile(values, 5),
            "p95": percentile(values, 95), "worst": worst(values)}


# Outputs

def histograms(rows, path_png, run_id=None, families=shapes.FAMILIES, flavour="rvt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    groups = by_family(rows, families)
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.2))
    for axis, (key, label) in zip(axes, ERRORS.items()):
        everything = [row[key] for row in rows]
        edges = np.histogram_bin_edges(everything, bins=BINS)
        for family, members in groups.items():
            axis.hist([row[key] for row in members], bins=edges, histtype="step", linewidth=1.4,
                      label=f"{family} ({len(members)})")
        axis.set_title(TITLES[key])
        axis.set_xlabel(f"{label} (%)")
        axis.set_ylabel("contours")
        axis.legend(fontsize=8)
    figure.suptitle(f"EGL errors by contour family{_title(flavour)}" + (f" (run {run_id})" if run_id else ""))
    figure.tight_layout()
    write_figure(figure, path_png, dpi=90)
    plt.close(figure)
    return Path(path_png)


def _title(flavour):
    return "" if flavour == "rvt" else f", {kit.LIBERTY_FLAVOUR[flavour]}"


def output_name(flavour, extension):
    """egl.md for RVT, egl_lvt.md and egl_slvt.md for the others."""
    return f"egl.{extension}" if flavour == "rvt" else f"egl_{flavour}.{extension}"


def markdown(rows, run_id, tables_run_ids, families=shapes.FAMILIES, seed=None, flavour="rvt"):
    groups = by_family(rows, families)
    tables_text = ", ".join(f"{t} {tables_run_ids[t]}" for t in sorted(tables_run_ids))
    command = "python -m utmost_fin.report.egl" + ("" if flavour == "rvt" else f" --flavour {flavour}")
    lines = [f"# EGL errors by contour family{_title(flavour)} (run {run_id})", "",
             f"Written by `{command}` (run {run_id}) with the tables of runs "
             f"{tables_text}. {len(rows)} contours"
             + (f" drawn in memory from base seed {seed}" if seed is not None else "")
             + ". Every figure below is in percent and comes from this run; the per contour "
               f"values are in {output_name(flavour, 'csv')} and the histograms in "
               f"{output_name(flavour, 'png')}.", ""]
    for key, label in ERRORS.items():
        lines += [f"## {label}", "",
                  "| family | type | count | median | 5th percentile | 95th percentile | worst |",
                  "|---|---|---|---|---|---|---|"]
        for family, members in groups.items():
            for device_type in TYPES:
                values = [row[key] for row in members if row["type"] == device_type]
                if not values:
                    raise ValueError(f"family {family}: no {device_type} contours")
                s = spread(values)
                lines.append(f"| {family} | {device_type} | {s['count']} | {s['median']:+.3f}% | "
                             f"{s['p5']:+.3f}% | {s['p95']:+.3f}% | {s['worst']:+.3f}% |")
        lines.append("")
    return "\n".join(lines)


def write_csv(rows, path, run_id):
    write_text(path, csv_text(COLUMNS, [
        [row["contour"], row["family"], row["type"], row["nfin"], f"{row['lon_ioff_error_pct']:.6e}",
         f"{row['loff_ion_error_pct']:.6e}", f"{row['le_nm']:.6f}", f"{row['nfin_e']:.6f}", run_id]
        for row in rows]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.report.egl",
                                     description="EGL errors by contour family")
    parser.add_argument("out", nargs="?", default="build", help="build folder (default: build)")
    parser.add_argument("--flavour", default="rvt", help="rvt, lvt or slvt (or R, L, SL)")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        flavour = kit.flavour_key(options.flavour)
    except kit.KitError as error:
        parser.error(str(error))
    out = Path(options.out)
    run_id = device_tables.run_id()
    tables = {t: device_tables.load_tables(t, flavour=flavour, out=str(out)) for t in TYPES}
    tables_run_ids = {t: tables[t].record.get("run_id") for t in TYPES}
    for t, value in tables_run_ids.items():
        if not value:
            raise device_tables.TableError(f"{t} tables in {out}: record has no run id")

    rows = egl_errors(family_contours(SEED, COUNT, flavour), tables)

    target = out / "reports"
    names = {extension: output_name(flavour, extension) for extension in ("md", "png", "csv")}
    write_csv(rows, target / names["csv"], run_id)
    histograms(rows, target / names["png"], run_id, flavour=flavour)
    write_text(target / names["md"], markdown(rows, run_id, tables_run_ids, seed=SEED, flavour=flavour))
    for name in names.values():
        print(f"wrote {target / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
