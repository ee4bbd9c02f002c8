"""Gate contours: slice lengths per fin of a non-rectangular gate."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..files import write_text

UNITS = {"nm": 1e-9, "um": 1e-6}
DIGITS = {"nm": 4, "um": 7}
TYPES = ("nmos", "pmos")
KEYS = ("name", "type", "flavour", "unit", "fins")
NOTES = ("generated_by", "comment")

# Contour names become file names and Liberty cell tags and must be unquoted Liberty
# identifiers. A leading digit is refused because OpenSTA reads a name such as 1e5 as a
# number. The length limit is that of a cell tag made from the contour names.
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NAME_LENGTH = 60


class ContourError(ValueError):
    pass


@dataclass(frozen=True)
class Contour:
    name: str
    type: str
    flavour: str
    fins: tuple[tuple[float, ...], ...]
    origin: str = ""

    @property
    def nfin(self):
        return len(self.fins)

    @property
    def first_length(self):
        return self.fins[0][0]

    @property
    def last_length(self):
        return self.fins[-1][-1]

    def slices(self):
        return [(i, length, 1 / len(fin))
                for i, fin in enumerate(self.fins) for length in fin]


def _is_length(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def name_problem(name):
    """What keeps name from being a contour name, or None."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        return (f"expected a letter or underscore, then letters, digits and underscores, "
                f"got {name!r}")
    if len(name) > NAME_LENGTH:
        return f"{len(name)} characters, at most {NAME_LENGTH}"
    return None


def parse_contour(data, origin="<dict>"):
    from ..kit import FLAVOURS

    where = origin
    if isinstance(data, dict) and name_problem(data.get("name")) is None:
        where = f"{origin} ({data['name']})"

    def fail(field, problem):
        raise ContourError(f"{where}: {field}: {problem}")

    if not isinstance(data, dict):
        fail("contour", f"expected a JSON object, got {type(data).__name__}")
    for key in KEYS:
        if key not in data:
            fail(key, "missing")
    for key in data:
        if key not in KEYS + NOTES:
            fail(key, "unknown key")

    # header fields
    problem = name_problem(data["name"])
    if problem:
        fail("name", problem)
    if not isinstance(data["flavour"], str) or data["flavour"] not in FLAVOURS:
        fail("flavour", f"expected one of {', '.join(FLAVOURS)}, got {data['flavour']!r}")
    if data["type"] not in TYPES:
        fail("type", f"expected one of {', '.join(TYPES)}, got {data['type']!r}")
    if data["unit"] not in tuple(UNITS):
        fail("unit", f"expected one of {', '.join(UNITS)}, got {data['unit']!r}")
    scale = UNITS[data["unit"]]

    # slice lengths
    fins = data["fins"]
    if not isinstance(fins, (list, tuple)) or not fins:
        fail("fins", f"expected a non-empty list of fins, got {fins!r}")
    lengths = []
    for i, fin in enumerate(fins):
        if not isinstance(fin, (list, tuple)) or not fin:
            fail(f"fins[{i}]", f"expected a non-empty list of slice lengths, got {fin!r}")
        for j, length in enumerate(fin):
            if not _is_length(length):
                fail(f"fins[{i}][{j}]", f"expected a positive finite length, got {length!r}")
        lengths.append(tuple(length * scale for length in fin))

    return Contour(data["name"], data["type"], data["flavour"], tuple(lengths), origin)


def read_contour(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ContourError(f"{path}: cannot read contour: {error}") from error
    except RecursionError:
        raise ContourError(f"{path}: cannot read contour: nested too deeply") from None
    return parse_contour(data, str(path))


def contour_text(contour, unit="nm", notes=None):
    notes = dict(notes or {})
    problem = name_problem(contour.name)
    if problem:
        raise ContourError(f"name: {problem}")
    if unit not in UNITS:
        raise ContourError(f"{contour.name}: unit: expected one of {', '.join(UNITS)}, "
                           f"got {unit!r}")
    for key in notes:
        if key not in NOTES:
            raise ContourError(f"{contour.name}: {key}: not a note key the reader accepts")

    head = {**notes, "name": contour.name, "type": contour.type,
            "flavour": contour.flavour, "unit": unit}
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    fins = [json.dumps([round(length / UNITS[unit], DIGITS[unit]) for length in fin])
            for fin in contour.fins]
    return "{\n" + "\n".join(lines) + '\n  "fins": [\n    ' + ",\n    ".join(fins) + "\n  ]\n}\n"


def write_contour(contour, path, unit="nm", notes=None):
    path = Path(path)
    write_text(path, contour_text(contour, unit, notes))


def rectangle(length_m, nfin, type="nmos", flavour="rvt", name=None):
    if not _is_length(length_m) or nfin < 1 or type not in TYPES:
        raise ValueError(f"bad rectangle: length {length_m!r} m, nfin {nfin!r}, type {type!r}")
    if name is None:
        name = f"rect_{type}_{flavour}_f{nfin}_{length_m * 1e12:.0f}pm"
    return Contour(name, type, flavour, ((float(length_m),),) * nfin)
