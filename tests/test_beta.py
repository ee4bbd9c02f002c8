"""Beta report: one file per flavour, the RVT one keeping its plain name."""

import json

import pytest

from utmost_fin.report import beta


def test_report_of_a_flavour(tmp_path, capsys):
    assert beta.main([str(tmp_path), "--flavour", "SL"]) == 0
    assert sorted(p.name for p in (tmp_path / "reports").iterdir()) == ["beta_slvt.json", "beta_slvt.md"]
    run_id = json.loads((tmp_path / "reports" / "beta_slvt.json").read_text())["run_id"]
    assert f"(run {run_id})" in capsys.readouterr().out

    written = json.loads((tmp_path / "reports" / "beta_slvt.json").read_text())["reports"]
    assert [(r["model"], r["l_nm"]) for r in written] == [("nmos_slvt", 20.0), ("pmos_slvt", 20.0)]
    text = (tmp_path / "reports" / "beta_slvt.md").read_text()
    assert text.startswith(f"# Beta as measured, SLVT (run {run_id})")

    # the row is the ratio of the currents measured
    again = beta.beta_report("nmos", 20e-9, "slvt")
    pairs = again["pairs"]["on"]
    assert f"| nmos | 20.00 | on | {pairs['2,4']['beta_a'] / pairs['2,4']['alpha_a']:.3g} |" in text


def test_rvt_keeps_its_names():
    assert beta.output_name("rvt", "md") == "beta.md"
    assert beta.output_name("lvt", "md") == "beta_lvt.md"
    assert beta.markdown([], "r").startswith("# Beta as measured (run r)")


def test_report_refuses_an_unknown_flavour(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        beta.main([str(tmp_path), "--flavour", "nokit"])
    assert caught.value.code == 2
    assert "unknown flavour 'nokit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
