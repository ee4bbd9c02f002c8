"""Long tapered contours for every device of a cell, one file per device.

Each device's slice lengths run linearly along the gate, from 5% over the drawn length at one
end (the first slice of the first fin, or the last slice of the last fin) to 30% over it at the
other. Which end is the long one is drawn per device from a generator seeded with SEED and the
device's index. Seed 15 is used because there the sliced DFFHQNx1's leakage op in
(CLK * !D * !QN) finds QN high from the nodes near a rail and again with KLU, although the
write leaves it low. Of seeds 1 to 30, three flip it from the nodes near a rail and only this
one with KLU as well.
"""

import argparse
from pathlib import Path

import numpy as np

from utmost_fin import kit
from utmost_fin.device.contour import Contour, write_contour
from utmost_fin.spice import netlist as netlists

NAME = "long_taper"
CELL = "DFFHQNx1_ASAP7_75t_R"
SEED = 15
LOWEST, HIGHEST = 0.05, 0.30
SLICES_PER_FIN = 3
GENERATED_BY = "python -m utmost_fin.device.taper tests/cases/long_taper"


def taper(seed, nfin, slices_per_fin, type, drawn_length, name, flavour="rvt"):
    if nfin < 1 or slices_per_fin < 1 or nfin * slices_per_fin < 2:
        raise ValueError(f"{name}: a taper needs two slices or more, got {nfin} fins of "
                         f"{slices_per_fin} slices")
    rng = np.random.default_rng(seed)
    offsets = np.linspace(LOWEST, HIGHEST, nfin * slices_per_fin)
    if rng.integers(2):
        offsets = offsets[::-1]
    lengths = drawn_length * (1.0 + offsets)
    fins = tuple(tuple(float(x) for x in row) for row in lengths.reshape(nfin, slices_per_fin))
    return Contour(name, type, flavour, fins)


def devices(cell=CELL, flavour="rvt"):
    source = netlists.extract_cell(kit.cell_netlist(flavour), cell)
    return sorted(source.devices.values(), key=lambda device: int(device.name[1:]))


def contours(cell=CELL, flavour="rvt", seed=SEED):
    """(device, contour) for every device of the cell, in the order of the device numbers."""
    out = []
    for index, device in enumerate(devices(cell, flavour)):
        contour = taper(seed * 1000 + index, round(device.nfin), SLICES_PER_FIN, device.type,
                        device.length, f"{NAME}_{device.name}", flavour)
        out.append((device.name, contour))
    return out


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for _, contour in contours():
        path = folder / f"{contour.name}.json"
        write_contour(contour, path, notes={"generated_by": GENERATED_BY})
        paths.append(path)
    return paths


def distortions(folder):
    """The --distort arguments of the committed case, DEVICE=PATH, in device order."""
    paths = sorted(Path(folder).glob(f"{NAME}_M*.json"), key=lambda path: int(path.stem.rsplit("_M", 1)[1]))
    return [f"{path.stem[len(NAME) + 1:]}={path}" for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utmost_fin.device.taper",
                                     description=f"Write the {NAME} contours of {CELL}")
    parser.add_argument("folder")
    parser.add_argument("--distortions", action="store_true",
                        help="print the --distort arguments of the contours in the folder instead")
    options = parser.parse_args(argv)
    if options.distortions:
        texts = distortions(options.folder)
        if not texts:
            parser.error(f"{options.folder}: no {NAME}_M*.json contours")
        print(" ".join(f"--distort {text}" for text in texts))
        return 0
    for path in write_cases(options.folder):
        print(path)
    return 0


if __name__ == "__main__":
    main()
