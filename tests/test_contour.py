import copy
import json
import math
import os
import re
from pathlib import Path

import pytest

from utmost_fin.device.contour import (ContourError, parse_contour, read_contour,
                                       rectangle, write_contour)
from utmost_fin.device import shapes
from utmost_fin.device.shapes import generate, write_cases
from utmost_fin.kit import KitError

CASES = Path(__file__).parent / "cases"
DRAWN = 20e-9
NECK = {"name": "neck_right", "type": "nmos", "flavour": "rvt", "unit": "nm",
        "fins": [[20.1, 20.0, 19.8], [19.2, 18.6, 18.1], [17.4, 17.0, 17.2]]}


def dump(folder, data, name="case.json"):
    path = folder / name
    path.write_text(json.dumps(data))
    return path


def without(key):
    return {k: v for k, v in NECK.items() if k != key}


def with_length(value):
    data = copy.deepcopy(NECK)
    data["fins"][1][2] = value
    return data


def offsets(contour):
    return [length / DRAWN - 1 for _, length, _ in contour.slices()]


# reading

def test_um_reads_as_metres(tmp_path):
    um = {**NECK, "unit": "um", "fins": [[round(x / 1000, 7) for x in fin] for fin in NECK["fins"]]}
    in_um = read_contour(dump(tmp_path, um, "um.json"))
    in_nm = read_contour(dump(tmp_path, NECK, "nm.json"))

    assert in_um.first_length == pytest.approx(20.1e-9, rel=1e-15)
    for a, b in zip(in_um.fins, in_nm.fins):
        assert a == pytest.approx(b, rel=1e-15)


def test_length_just_above_zero_is_accepted(tmp_path):
    contour = read_contour(dump(tmp_path, {**NECK, "fins": [[1e-6]]}))
    assert contour.first_length == pytest.approx(1e-15)


@pytest.mark.parametrize("data, field", [
    (without("name"), "name"),
    (without("type"), "type"),
    (without("flavour"), "flavour"),
    (without("unit"), "unit"),
    (without("fins"), "fins"),
    ({**NECK, "unit": "mm"}, "unit"),
    ({**NECK, "type": "nfet"}, "type"),
    ({**NECK, "flavour": "nokit"}, "flavour"),
    ({**NECK, "flavour": ["rvt"]}, "flavour"),
    ({**NECK, "fins": "20.0"}, "fins"),
    ({**NECK, "fins": []}, "fins"),
    ({**NECK, "fins": [[20.0], []]}, "fins[1]"),
    ({**NECK, "drawn": 20.0}, "drawn"),
    (with_length(0), "fins[1][2]"),
    (with_length(-18.1), "fins[1][2]"),
    (with_length(math.nan), "fins[1][2]"),
    (with_length(math.inf), "fins[1][2]"),
    (with_length(-math.inf), "fins[1][2]"),
    (with_length("18.1"), "fins[1][2]"),
])
def test_bad_field(tmp_path, data, field):
    path = dump(tmp_path, data)
    with pytest.raises(ContourError) as caught:
        read_contour(path)
    message = str(caught.value)
    assert str(path) in message
    assert f": {field}: " in message
    if "name" in data:
        assert "(neck_right)" in message


@pytest.mark.parametrize("name", [
    "../../etc/x", "neck/right", "..", "neck right", "neck-right", "", "7nm_neck",
    "n\u00e9ck", "neck_right\n", "x" * 61, 7, None,
])
def test_bad_name(tmp_path, name):
    path = dump(tmp_path, {**NECK, "name": name})
    with pytest.raises(ContourError) as caught:
        read_contour(path)
    assert str(caught.value).startswith(f"{path}: name: ")


@pytest.mark.parametrize("name", ["_neck", "N7", "x" * 60])
def test_good_name(tmp_path, name):
    assert read_contour(dump(tmp_path, {**NECK, "name": name})).name == name


def test_unreadable_files(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"name": "neck_right", "fins": [[20.1')
    missing = tmp_path / "missing.json"
    for path in (garbled, missing):
        with pytest.raises(ContourError, match=re.escape(str(path))):
            read_contour(path)


def test_notes_are_ignored():
    contour = parse_contour({**NECK, "comment": "x", "generated_by": "y"})
    assert contour == parse_contour(NECK)


# contour shape

def test_neck_right_slices():
    contour = read_contour(CASES / "neck_right.json")
    slices = contour.slices()

    assert contour.nfin == 3
    assert len(slices) == 9
    assert [i for i, _, _ in slices] == [0, 0, 0, 1, 1, 1, 2, 2, 2]
    assert [length * 1e9 for _, length, _ in slices] == pytest.approx(sum(NECK["fins"], []))
    assert all(share == pytest.approx(1 / 3) for _, _, share in slices)
    assert contour.first_length == pytest.approx(20.1e-9)
    assert contour.last_length == pytest.approx(17.2e-9)


def test_rectangle(tmp_path):
    contour = rectangle(20e-9, 3, "pmos")
    assert contour.nfin == 3
    assert contour.slices() == [(i, 20e-9, 1.0) for i in range(3)]
    with pytest.raises(ValueError):
        rectangle(0.0, 2)

    write_contour(rectangle(20.1e-9, 2), tmp_path / "rect.json")
    assert read_contour(tmp_path / "rect.json").name == "rect_nmos_rvt_f2_20100pm"


# writing

@pytest.mark.parametrize("unit", ["nm", "um"])
def test_write_read_round_trip(tmp_path, unit):
    original = parse_contour(NECK)
    path = tmp_path / "neck.json"
    write_contour(original, path, unit=unit)
    back = read_contour(path)

    assert path.read_text().endswith("}\n")
    assert os.listdir(tmp_path) == ["neck.json"]
    assert (back.name, back.type, back.flavour) == (original.name, original.type, original.flavour)
    for a, b in zip(back.fins, original.fins):
        assert a == pytest.approx(b, rel=1e-12)


def test_failed_write_leaves_nothing(tmp_path, monkeypatch):
    def refuse(*args):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError):
        write_contour(parse_contour(NECK), tmp_path / "neck.json")
    assert os.listdir(tmp_path) == []


def test_bad_name_is_not_written(tmp_path):
    with pytest.raises(ContourError, match="^name: "):
        write_contour(rectangle(20e-9, 1, name="../x"), tmp_path / "x.json")
    assert os.listdir(tmp_path) == []


# generator

def test_generator_is_seeded():
    assert generate("neck", 7, 3, 5) == generate("neck", 7, 3, 5)
    assert generate("neck", 7, 3, 5) != generate("neck", 8, 3, 5)


def test_unknown_family():
    with pytest.raises(ValueError, match="hourglass"):
        generate("hourglass", 1, 1, 1)


@pytest.mark.parametrize("family", ["near_rect", "neck", "bulge"])
def test_slices_stay_in_range(family):
    for seed in range(40):
        for nfin, k in ((1, 1), (2, 5), (3, 5)):
            for _, length, _ in generate(family, seed, nfin, k).slices():
                assert 0.8 * DRAWN <= length <= 1.4 * DRAWN


def test_family_statistics():
    sides = set()
    for seed in range(40):
        neck = generate("neck", seed, 3, 5)
        lowest = min(offsets(neck))
        assert -0.14 - 0.012 <= lowest <= -0.06 + 0.012
        assert min(neck.slices(), key=lambda s: s[1])[0] == 2

        bulge = offsets(generate("bulge", seed, 3, 5))
        assert 0.12 - 0.012 <= max(bulge) <= 0.34 + 0.012
        sides.add("start" if bulge[0] > bulge[-1] else "end")

        near = offsets(generate("near_rect", seed, 3, 5))
        assert 0.005 <= sum(near) / len(near) <= 0.025
    assert sides == {"start", "end"}


def test_committed_cases_are_the_generator_output(tmp_path):
    written = write_cases(tmp_path)
    assert len(written) == 41
    for path in written:
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name
        assert read_contour(path).name == path.stem


@pytest.mark.parametrize("flavour, name", [("lvt", "lvt"), ("slvt", "SL")])
def test_committed_flavour_cases_are_the_generator_output(tmp_path, flavour, name):
    written = write_cases(tmp_path, name)
    assert len(written) == 36
    for path in written:
        assert path.read_bytes() == (CASES / flavour / path.name).read_bytes(), path.name
        assert json.loads(path.read_text())["generated_by"] == \
            f"python -m utmost_fin.device.shapes tests/cases/{flavour} --flavour {flavour}"
    assert sorted(p.name for p in (CASES / flavour).glob("*.json")) == sorted(p.name for p in written)


@pytest.mark.parametrize("flavour", ["lvt", "slvt"])
def test_flavour_cases_have_the_rvt_shapes(flavour):
    for path in sorted((CASES / flavour).glob("*.json")):
        ours, rvt = read_contour(path), read_contour(CASES / path.name)
        assert (ours.flavour, rvt.flavour) == (flavour, "rvt")
        assert (ours.name, ours.type, ours.fins) == (rvt.name, rvt.type, rvt.fins)


def test_generator_refuses_an_unknown_flavour(tmp_path, capsys):
    with pytest.raises(KitError, match="unknown flavour 'nokit'"):
        write_cases(tmp_path / "cases", "nokit")
    with pytest.raises(SystemExit) as caught:
        shapes.main([str(tmp_path / "cases"), "--flavour", "nokit"])
    assert caught.value.code == 2
    assert "unknown flavour 'nokit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
