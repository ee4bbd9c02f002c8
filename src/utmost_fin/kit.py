"""ASAP7 paths, corners and flavours."""

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

KIT = "asap7"
FLAVOURS = {"rvt": "R", "lvt": "L", "slvt": "SL"}
CORNERS = ("TT", "FF", "SS")
LIBERTY_FLAVOUR = {"rvt": "RVT", "lvt": "LVT", "slvt": "SLVT"}


class KitError(RuntimeError):
    pass


CELL_SUFFIX = re.compile(r"_ASAP7_75t_(R|L|SL)$")


def flavour_key(name):
    """rvt, lvt or slvt, from that name or from the kit's cell suffix (R, L or SL)."""
    for key, suffix in FLAVOURS.items():
        if name in (key, suffix):
            return key
    raise KitError(f"unknown flavour '{name}' (kit {KIT} has {', '.join(FLAVOURS)}, "
                   f"or {', '.join(FLAVOURS.values())} as in its cell names)")


def cell_flavour(cell):
    """The flavour that a kit cell name ends in."""
    match = CELL_SUFFIX.search(cell)
    if not match:
        raise KitError(f"'{cell}' does not end in a flavour suffix of {KIT} "
                       f"({', '.join('_ASAP7_75t_' + s for s in FLAVOURS.values())})")
    return flavour_key(match.group(1))


def flavour_cell(cell, flavour):
    """The same kit cell in another flavour: DFFHQNx1_ASAP7_75t_R in lvt is DFFHQNx1_ASAP7_75t_L."""
    cell_flavour(cell)
    return CELL_SUFFIX.sub(f"_ASAP7_75t_{_flavour(flavour)}", cell)


class ByCell(dict):
    """A table keyed by RVT cell names, where a cell of any flavour finds its RVT entry.
    Iteration gives the RVT names."""

    def __getitem__(self, cell):
        return super().__getitem__(_rvt(cell))

    def __contains__(self, cell):
        return isinstance(cell, str) and super().__contains__(_rvt(cell))

    def get(self, cell, default=None):
        return self[cell] if cell in self else default


def _rvt(cell):
    return CELL_SUFFIX.sub("_ASAP7_75t_R", cell) if isinstance(cell, str) else cell


def kit_root():
    return PDK_ROOT / KIT


def platform():
    return FLOW_HOME / "platforms" / KIT


def osdi():
    return _exists(kit_root() / "models" / "osdi" / "bsimcmg.osdi")


def model_file(corner):
    _corner(corner)
    return _exists(kit_root() / "models" / "ngspice" / f"7nm_{corner}.pm")


def cell_netlist(flavour="rvt"):
    return _exists(kit_root() / "netlist" / f"asap7sc7p5t_28_{_flavour(flavour)}.sp")


def cell_lef(flavour="rvt"):
    return _exists(platform() / "lef" / f"asap7sc7p5t_28_{_flavour(flavour)}_1x_220121a.lef")


def seq_liberty(corner="TT", flavour="rvt"):
    _corner(corner)
    _flavour(flavour)
    name = f"asap7sc7p5t_SEQ_{LIBERTY_FLAVOUR[flavour]}_{corner}_nldm_220123.lib"
    return _exists(platform() / "lib" / "NLDM" / name)


def invbuf_liberty(corner="TT", flavour="rvt"):
    _corner(corner)
    name = f"asap7sc7p5t_INVBUF_{LIBERTY_FLAVOUR[_flavour_name(flavour)]}_{corner}_nldm_220122.lib.gz"
    return _exists(platform() / "lib" / "NLDM" / name)


def simple_liberty(corner="TT", flavour="rvt"):
    _corner(corner)
    name = f"asap7sc7p5t_SIMPLE_{LIBERTY_FLAVOUR[_flavour_name(flavour)]}_{corner}_nldm_211120.lib.gz"
    return _exists(platform() / "lib" / "NLDM" / name)


def model_name(device_type, flavour="rvt"):
    if device_type not in ("nmos", "pmos"):
        raise KitError(f"unknown device type '{device_type}' (nmos or pmos)")
    return f"{device_type}_{_flavour_name(flavour)}"


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    liberty: Path


_HEADER = {
    "nom_voltage": re.compile(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", re.M),
    "nom_temperature": re.compile(r"^\s*nom_temperature\s*:\s*([-+0-9.eE]+)\s*;", re.M),
}


def corner(name="TT", flavour="rvt"):
    """Supply and temperature of a corner, read from the kit's Liberty header."""
    path = seq_liberty(name, flavour)
    head = path.read_text(errors="replace")[:20000]
    values = {}
    for key, pattern in _HEADER.items():
        match = pattern.search(head)
        if not match:
            raise KitError(f"{path}: no '{key}' in the header")
        values[key] = float(match.group(1))
    return Corner(name, values["nom_voltage"], values["nom_temperature"], path)


def libngspice():
    """The file of the ngspice shared library that the engine loads (UTMOST_FIN_LIBNGSPICE, or
    libngspice.so.0 found by the dynamic loader)."""
    import ctypes

    from .spice.engine import LIBRARY

    if os.sep in LIBRARY:
        return _exists(Path(LIBRARY))
    try:
        ctypes.CDLL(LIBRARY)
    except OSError as error:
        raise KitError(f"the ngspice library {LIBRARY} does not load ({error}); "
                       "set UTMOST_FIN_LIBNGSPICE to its path") from None
    with open("/proc/self/maps") as maps:
        for line in maps:
            path = line.split()[-1]
            if os.path.basename(path).startswith(LIBRARY):
                return Path(os.path.realpath(path))
    raise KitError(f"the ngspice library {LIBRARY} loads, but its file is not in this process's maps")


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def _corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}' (kit {KIT} has {', '.join(CORNERS)})")
    return name


def _flavour_name(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour '{flavour}' (kit {KIT} has {', '.join(FLAVOURS)})")
    return flavour


def _flavour(flavour):
    return FLAVOURS[_flavour_name(flavour)]


def _exists(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path
