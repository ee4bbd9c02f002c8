"""Beta as measured: the two-count intercept against a quadratic fit over NFIN 1 to 4."""

from itertools import combinations

import numpy as np

from ..device.iv import rectangle_currents

NFINS = (1, 2, 3, 4)


def beta_report(device_type, length, flavour="rvt", corner="TT"):
    """Intercepts at one L: every fin pair's line, and the quadratic over NFIN 1 to 4."""
    currents = rectangle_currents(device_type, flavour, corner, [(length, n) for n in NFINS])
    out = {"type": device_type, "l_nm": length * 1e9, "currents": {}, "pairs": {}, "quadratic": {}}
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


def markdown(reports, run_id):
    lines = [f"# Beta as measured (run {run_id})", "",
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
