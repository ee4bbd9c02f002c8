"""Cell subcircuits from the kit .sp, OSDI device rewrite and device substitution."""

import re
from dataclasses import dataclass, field

_MOS = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$", re.I)
_PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")
_RESISTOR = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)(\S+)\s*$", re.I)

# The kit's parasitic netlists hold resistors down to 1e-5 Ohm, which made the
# DFFHQNx1 op come out NaN. We raise them to 0.05 Ohm, as signoff does in its decks.
RESISTOR_FLOOR = 0.05


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str          # kit name, e.g. M7
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: float
    nfin: float

    @property
    def type(self):
        return self.model.split("_")[0]

    @property
    def instance(self):
        return "N" + self.name


@dataclass
class CellNetlist:
    cell: str
    ports: list
    devices: dict                       # name -> Device
    body: list = field(default_factory=list)        # cell subckt lines, devices as placeholders
    parasitics: list = field(default_factory=list)  # PM_ subckt blocks

    def device(self, key):
        """Look up 'M7' or 'MN7' (the letter after M names the type)."""
        if key in self.devices:
            return self.devices[key]
        match = re.fullmatch(r"M([NP])(\d+)", key)
        if match and f"M{match.group(2)}" in self.devices:
            device = self.devices[f"M{match.group(2)}"]
            wanted = "nmos" if match.group(1) == "N" else "pmos"
            if device.type != wanted:
                raise NetlistError(
                    f"{self.cell}: {key} asks for {wanted}, but M{match.group(2)} is "
                    f"{device.type}\n{self.listing()}")
            return device
        raise NetlistError(f"{self.cell}: no device '{key}'\n{self.listing()}")

    def listing(self):
        rows = [f"  {d.name:5s} {d.type} nfin={d.nfin:g} gate={d.gate}"
                for d in self.devices.values()]
        return "devices of the cell:\n" + "\n".join(rows)

    def text(self, name=None, devices=None):
        """The subcircuit (and its parasitic subcircuits) with devices as given.

        devices maps a kit name to a list of (instance, length, nfin); a device
        not named keeps its drawn size. name renames the cell and its PM_ blocks.
        """
        devices = devices or {}
        unknown = set(devices) - set(self.devices)
        if unknown:
            raise NetlistError(f"{self.cell}: no device {sorted(unknown)}")
        out = []
        for block in self.parasitics:
            out.extend(block)
            out.append("")
        for line in self.body:
            if line.startswith("@device "):
                device = self.devices[line.split()[1]]
                for instance, length, nfin in devices.get(
                        device.name, [(device.instance, device.length, device.nfin)]):
                    out.append(f"{instance} {device.drain} {device.gate} {device.source} "
                               f"{device.bulk} {device.model} l={length:.6g} nfin={nfin:.9g}")
            else:
                out.append(line)
        text = "\n".join(out) + "\n"
        if name and name != self.cell:
            # PM_<cell>%NET names are renamed too, so variants can share a deck
            text = re.sub(rf"{re.escape(self.cell)}(?!\w)", name, text)
        return text


def _logical_lines(lines):
    """Join '+' continuations and drop '$' comments and '*' lines."""
    out = []
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("*") or not line.strip():
            continue
        line = re.sub(r"(^|\s)\$.*$", "", line).rstrip()
        if line.startswith("+"):
            rest = line[1:].strip()
            if rest and out:
                out[-1] += " " + rest
            continue
        out.append(line)
    return out


def _floor_resistor(line):
    match = _RESISTOR.match(line)
    if not match:
        return line
    try:
        value = float(match.group(2))
    except ValueError:
        return line
    return match.group(1) + (f"{RESISTOR_FLOOR:g}" if value < RESISTOR_FLOOR else match.group(2))


def _blocks(path):
    """Every subcircuit of a .sp file as (name, lines)."""
    blocks = {}
    current = None
    with open(path, errors="replace") as handle:
        raw = handle.readlines()
    for line in _logical_lines(raw):
        low = line.lower()
        if low.startswith(".subckt"):
            current = [line]
            name = line.split()[1]
        elif low.startswith(".ends") and current is not None:
            current.append(".ends")
            blocks[name] = current
            current = None
        elif current is not None:
            current.append(_floor_resistor(line))
    return blocks


_CACHE = {}


def extract_cell(path, cell):
    """The cell's subcircuit with its PM_ parasitic subcircuits, devices parsed."""
    key = str(path)
    if key not in _CACHE:
        _CACHE[key] = _blocks(path)
    blocks = _CACHE[key]
    if cell not in blocks:
        raise NetlistError(f"{path}: no subcircuit '{cell}'")
    lines = blocks[cell]
    ports = lines[0].split()[2:]
    devices = {}
    body = [lines[0]]
    used = []
    for line in lines[1:]:
        match = _MOS.match(line)
        if match:
            name, drain, gate, source, bulk, model, rest = match.groups()
            params = {k.lower(): v for k, v in _PARAM.findall(rest)}
            try:
                device = Device(name, drain, gate, source, bulk, model.lower(),
                                float(params["l"]), float(params["nfin"]))
            except KeyError as missing:
                raise NetlistError(f"{path}: {cell} {name} has no {missing}") from None
            devices[name] = device
            body.append(f"@device {name}")
            continue
        if line.lower().startswith("x"):
            used.append(line.split()[-1])
        body.append(line)
    parasitics = []
    for sub in used:
        if sub not in blocks:
            raise NetlistError(f"{path}: {cell} uses '{sub}', which the file does not define")
        parasitics.append(blocks[sub])
    return CellNetlist(cell, ports, devices, body, parasitics)


def drawn_length(path, cells):
    """The one drawn L of every device in the cells; disagreement is an error."""
    lengths = {}
    for cell in cells:
        for device in extract_cell(path, cell).devices.values():
            lengths.setdefault(round(device.length, 15), []).append(f"{cell}/{device.name}")
    if len(lengths) != 1:
        summary = ", ".join(f"{l * 1e9:g} nm ({len(names)} devices, e.g. {names[0]})"
                            for l, names in lengths.items())
        raise NetlistError(f"{path}: devices disagree on drawn L: {summary}")
    return next(iter(lengths))
