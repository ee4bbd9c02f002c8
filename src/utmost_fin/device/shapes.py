"""Seeded families of non-rectangular gate contours."""

import argparse
from pathlib import Path

import numpy as np

from utmost_fin.device.contour import TYPES, Contour, parse_contour, write_contour
from utmost_fin.kit import KitError, flavour_key

FAMILIES = ("near_rect", "neck", "bulge")
SEEDS = {"near_rect": 11, "neck": 12, "bulge": 13}
LOWEST, HIGHEST = 0.8, 1.4
ROUGHNESS = 0.003
GENERATED_BY = "python -m utmost_fin.device.shapes tests/cases"

NECK_RIGHT = [[20.1, 20.0, 19.8], [19.2, 18.6, 18.1], [17.4, 17.0, 17.2]]
SHORT_THREE_FIN = [[17.2, 17.0, 16.9], [17.1, 17.3, 17.0], [17.4, 17.1, 17.2]]


def generate(family, seed, nfin, slices_per_fin, type="nmos", drawn_length=20e-9,
             name=None, side=None, flavour="rvt"):
    if family not in FAMILIES:
        raise ValueError(f"unknown contour family {family!r}, "
                         f"expected one of {', '.join(FAMILIES)}")
    if type not in TYPES or nfin < 1 or slices_per_fin < 1 or side not in (None, "start", "end"):
        raise ValueError(f"bad {family} request: type {type!r}, nfin {nfin}, "
                         f"slices_per_fin {slices_per_fin}, side {side!r}")
    rng = np.random.default_rng(seed)
    count = nfin * slices_per_fin
    position = (np.arange(count) + 0.5) / count

    if family == "near_rect":
        # We centre the noise so the slice mean lands on the chosen offset even with few slices
        noise = rng.normal(0.0, 0.012, count)
        offset = rng.uniform(0.01, 0.02) + noise - noise.mean()
    else:
        width = rng.uniform(0.15, 0.3)
        if family == "neck":
            height = -rng.uniform(0.06, 0.14)
            centre = rng.uniform(0.75, 0.95)
            at_end = side != "start"
        else:
            height = rng.uniform(0.12, 0.34)
            centre = 1.0
            drawn_end = bool(rng.integers(2))
            at_end = drawn_end if side is None else side == "end"
        if not at_end:
            centre = 1.0 - centre

        # We scale by the slice nearest the centre so it carries the full height at any slice count
        profile = np.exp(-0.5 * ((position - centre) / width) ** 2)
        offset = height * profile / profile.max() + rng.normal(0.0, ROUGHNESS, count)

    lengths = drawn_length * np.clip(1.0 + offset, LOWEST, HIGHEST)
    fins = tuple(tuple(float(x) for x in row) for row in lengths.reshape(nfin, slices_per_fin))
    return Contour(name or f"{family}_{type}_f{nfin}_s{slices_per_fin}", type, flavour, fins)


def _hand_written(name, fins):
    return parse_contour({"name": name, "type": "nmos", "flavour": "rvt",
                          "unit": "nm", "fins": fins})


def generated_by(flavour="rvt"):
    """The command that writes the committed cases of a flavour."""
    if flavour == "rvt":
        return GENERATED_BY
    return f"python -m utmost_fin.device.shapes tests/cases/{flavour} --flavour {flavour}"


def write_cases(folder, flavour="rvt"):
    """The family sweep in any flavour; the named cases are RVT only."""
    flavour = flavour_key(flavour)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    generated = {"generated_by": generated_by(flavour)}
    paths = []

    def save(contour, notes):
        path = folder / f"{contour.name}.json"
        write_contour(contour, path, notes=notes)
        paths.append(path)

    # family sweep
    for family in FAMILIES:
        for nfin in (1, 2, 3):
            for k in (1, 5):
                for offset, device_type in enumerate(TYPES):
                    seed = SEEDS[family] * 1000 + offset * 500 + nfin * 10 + k
                    save(generate(family, seed, nfin, k, device_type, flavour=flavour), generated)
    if flavour != "rvt":
        return paths

    # named cases
    save(_hand_written("neck_right", NECK_RIGHT), {"comment": "documented example"})
    save(generate("bulge", 13902, 1, 5, name="bulge_end", side="end"), generated)
    save(_hand_written("short_three_fin", SHORT_THREE_FIN),
         {"comment": "drawn-L fault case: near 17 nm, three fins"})
    save(generate("bulge", 13904, 3, 3, name="bulge_three_fin"), generated)
    save(generate("neck", 12902, 2, 5, "pmos", name="pmos_neck_two_fin"), generated)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.device.shapes",
                                     description="Write the committed contour cases")
    parser.add_argument("folder")
    parser.add_argument("--flavour", default="rvt", help="rvt, lvt or slvt (or R, L, SL)")
    options = parser.parse_args(argv)
    try:
        flavour = flavour_key(options.flavour)
    except KitError as error:
        parser.error(str(error))
    for path in write_cases(options.folder, flavour):
        print(path)
    return 0


if __name__ == "__main__":
    main()
