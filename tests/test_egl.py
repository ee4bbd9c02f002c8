"""EGL report: per contour values, statistics and outputs."""

import csv
import json
import math
import shutil

import pytest

from conftest import BUILD, CASES
from utmost_fin.device.contour import read_contour
from utmost_fin.device.equivalent import equivalent
from utmost_fin.report import egl


def hand_rows():
    values = {"near_rect": (-0.4, 0.1), "neck": (-1.2, 0.3), "bulge": (2.5, -0.6)}
    rows = []
    for family, (lon, loff) in values.items():
        for i, device_type in enumerate(("nmos", "pmos", "nmos")):
            rows.append({"contour": f"{family}_{i}", "family": family, "type": device_type,
                         "nfin": 1 + i, "lon_ioff_error_pct": lon * (1 + i),
                         "loff_ion_error_pct": loff * (1 + i), "le_nm": 20.0, "nfin_e": 1.0 + i})
    return rows


@pytest.mark.parametrize("name", ["neck_right", "pmos_neck_two_fin"])
def test_rows_match_equivalent(device_tables, name):
    contour = read_contour(CASES / f"{name}.json")
    result = equivalent(contour, device_tables[contour.type])
    [row] = egl.egl_errors([contour], device_tables)

    assert (row["contour"], row["family"], row["type"], row["nfin"]) == \
        (name, "neck", contour.type, contour.nfin)
    assert row["lon_ioff_error_pct"] == result.lon_ioff_error_pct
    assert row["loff_ion_error_pct"] == result.loff_ion_error_pct
    assert row["le_nm"] == result.le_m * 1e9
    assert row["nfin_e"] == result.nfin_e


def test_lon_error_by_hand(device_tables):
    contour = read_contour(CASES / "neck_right.json")
    tables = device_tables["nmos"]
    result = equivalent(contour, tables)
    [row] = egl.egl_errors([contour], device_tables)

    ioff_rectangle = float(tables["off"].current(result.lon_m, 3))
    error = 100.0 * (ioff_rectangle / result.iest_off_a - 1.0)
    assert error != 0.0
    assert math.isclose(row["lon_ioff_error_pct"], error, rel_tol=1e-9)


def test_worst_keeps_sign_in_either_order():
    assert egl.worst([-3.0, 2.0]) == -3.0
    assert egl.worst([2.0, -3.0]) == -3.0
    assert egl.worst([3.0, -2.0]) == 3.0
    assert egl.worst([-2.0, 3.0]) == 3.0


def test_percentiles_on_hand_list():
    values = [4.0, 1.0, 5.0, 2.0, 3.0]
    assert egl.percentile(values, 50) == pytest.approx(3.0)
    assert egl.percentile(values, 5) == pytest.approx(1.2)
    assert egl.percentile(values, 95) == pytest.approx(4.8)


def test_empty_family_is_named(tmp_path):
    rows = [row for row in hand_rows() if row["family"] != "neck"]
    with pytest.raises(ValueError, match="family neck: no contours"):
        egl.markdown(rows, "run", {"nmos": "a", "pmos": "b"})
    with pytest.raises(ValueError, match="family neck: no contours"):
        egl.histograms(rows, tmp_path / "egl.png")
    assert not (tmp_path / "egl.png").exists()


def test_histogram_written(tmp_path):
    path = egl.histograms(hand_rows(), tmp_path / "egl.png", "test-run")
    data = path.read_bytes()
    assert len(data) > 0
    assert data[:8] == b"\x89PNG\r\n\x1a\n"


def test_markdown_has_runs_and_no_mean():
    text = egl.markdown(hand_rows(), "test-run", {"nmos": "run-n", "pmos": "run-p"})
    assert "test-run" in text and "run-n" in text and "run-p" in text
    assert "mean" not in text.lower()
    assert "| bulge | nmos | 2 | +5.000% | +2.750% | +7.250% | +7.500% |" in text


def test_family_contours_repeat():
    first = egl.family_contours(5, 6)
    second = egl.family_contours(5, 6)
    assert first == second
    assert len({c.name for c in first}) == 18
    assert {(c.type, c.nfin) for c in first} == {(t, n) for t in ("nmos", "pmos") for n in (1, 2, 3)}
    assert {egl.family_of(c.name) for c in first} == {"near_rect", "neck", "bulge"}


# flavours

def test_family_contours_of_a_flavour_keep_their_shapes():
    rvt = egl.family_contours(5, 2)
    lvt = egl.family_contours(5, 2, "lvt")
    assert {c.flavour for c in lvt} == {"lvt"}
    assert [(c.name, c.type, c.fins) for c in lvt] == [(c.name, c.type, c.fins) for c in rvt]


def test_markdown_names_the_flavour():
    rvt = egl.markdown(hand_rows(), "test-run", {"nmos": "run-n", "pmos": "run-p"})
    slvt = egl.markdown(hand_rows(), "test-run", {"nmos": "run-n", "pmos": "run-p"}, flavour="slvt")
    assert rvt.startswith("# EGL errors by contour family (run test-run)")
    assert slvt.startswith("# EGL errors by contour family, SLVT (run test-run)")
    assert "`python -m utmost_fin.report.egl --flavour slvt`" in slvt
    assert "egl_slvt.csv" in slvt and "egl.csv" not in slvt


@pytest.mark.parametrize("option, flavour, names", [
    ([], "rvt", ("egl.md", "egl.png", "egl.csv")),
    (["--flavour", "L"], "lvt", ("egl_lvt.md", "egl_lvt.png", "egl_lvt.csv")),
])
def test_report_of_a_flavour(tmp_path, monkeypatch, device_tables, flavour_tables, option, flavour, names):
    if flavour != "rvt":
        flavour_tables(flavour)
    shutil.copytree(BUILD / "tables" / "TT" / flavour, tmp_path / "tables" / "TT" / flavour)
    monkeypatch.setattr(egl, "COUNT", 2)

    assert egl.main([str(tmp_path)] + option) == 0
    assert sorted(p.name for p in (tmp_path / "reports").iterdir()) == sorted(names)
    text = (tmp_path / "reports" / names[0]).read_text()
    for device_type in ("nmos", "pmos"):
        record = json.loads((tmp_path / "tables" / "TT" / flavour / f"{device_type}.json").read_text())
        assert record["flavour"] == flavour
        assert f"{device_type} {record['run_id']}" in text
    with open(tmp_path / "reports" / names[2], newline="") as handle:
        assert len(list(csv.DictReader(handle))) == 6


def test_report_refuses_an_unknown_flavour(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        egl.main([str(tmp_path), "--flavour", "nokit"])
    assert caught.value.code == 2
    assert "unknown flavour 'nokit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
