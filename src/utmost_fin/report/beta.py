"""Beta as measured: the two-count intercept against a quadratic fit over NFIN 1 to 4
(python -m utmost_fin.report.beta [build] [--flavour F])."""

import argparse
import json
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

from .. import kit
from ..device.iv import rectangle_currents
from ..device.tables import run_id as new_run_id
from ..files import write_text

NFINS = (1, 2, 3, 4)
LENGTH = 20e-9


def beta_report(device_type, length, flavour="rvt", corner="TT"):
    """Intercepts at one L: every fin pair's line, and the quadratic over NFIN 1 to 4."""
    currents = rectangle_currents(device_type, flavour, corner, [(length, n) for n in NFINS])
    out = {"type": device_type, "flavour": flavour, "model": kit.model_name(device_type, flavour),
           "corner": corner, "l_nm": length * 1e9, "currents": {}, "pairs": {}, "quadratic": {}}
    for index, quantity in enumerate(("on", "off")):
        values = np.array([c[index] for c in currents])
        out["currents"][quantity] = values.tolist()
        pairs = {}
        for (i, a), (j, b) in combinations(enumerate(NFINS), 2):
            alpha = (values[j] - values[i]) / (b - a)
            pairs[f"{a},{b}"] = {"alpha_a": alpha, "beta_a": values[i] - alpha * a}
        out["pairs"][quantity] = pairs
        curvature, alpha, beta = np.polyfit(NFINS, values, 2)
        betas = np.array([p["beta_a"] for p in pairs.values()])
        out["quadratic"][quantity] = {
            "alpha_a": alpha, "beta_a": beta, "curvature_a": curvature,
            "pair_beta_min_a": float(betas.min()), "pair_beta_max_a": float(betas.max()),
            "beta_over_alpha": beta / alpha,
        }
    return out


def markdown(reports, run_id, flavour="rvt"):
    title = "" if flavour == "rvt" else f", {kit.LIBERTY_FLAVOUR[flavour]}"
    lines = [f"# Beta as measured{title} (run {run_id})", "",
             "| type | L (nm) | quantity | beta/alpha, fins 2 and 4 | beta/alpha, fins 1 and 3 | "
             "quadratic beta/alpha over NFIN 1 to 4 | pair spread of beta (A) |",
             "|---|---|---|---|---|---|---|"]
    for report in reports:
        for quantity in ("on", "off"):
            pairs = report["pairs"][quantity]
            quad = report["quadratic"][quantity]
            ratio = lambda pair: pairs[pair]["beta_a"] / pairs[pair]["alpha_a"]
            lines.append(f"| {report['type']} | {report['l_nm']:.2f} | {quantity} | {ratio('2,4'):.3g} | "
                         f"{ratio('1,3'):.3g} | {quad['beta_over_alpha']:.3g} | "
                         f"{quad['pair_beta_min_a']:.3g} to {quad['pair_beta_max_a']:.3g} |")
    return "\n".join(lines) + "\n"


def output_name(flavour, extension):
    """beta.md for RVT, beta_lvt.md and beta_slvt.md for the others."""
    return f"beta.{extension}" if flavour == "rvt" else f"beta_{flavour}.{extension}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.report.beta",
                                     description="Beta as measured at the drawn L")
    parser.add_argument("out", nargs="?", default="build", help="build folder (default: build)")
    parser.add_argument("--flavour", default="rvt", help="rvt, lvt or slvt (or R, L, SL)")
    parser.add_argument("--corner", default="TT")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        flavour = kit.flavour_key(options.flavour)
        kit.corner(options.corner, flavour)
    except kit.KitError as error:
        parser.error(str(error))

    run_id = new_run_id()
    reports = [beta_report(t, LENGTH, flavour, options.corner) for t in ("nmos", "pmos")]
    target = Path(options.out) / "reports"
    write_text(target / output_name(flavour, "md"), markdown(reports, run_id, flavour))
    write_text(target / output_name(flavour, "json"), json.dumps({"run_id": run_id, "reports": reports},
                                                                 indent=1) + "\n")
    for extension in ("md", "json"):
        print(f"wrote {target / output_name(flavour, extension)} (run {run_id})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
