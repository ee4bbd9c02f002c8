import functools
import math
from pathlib import Path

import pytest

from utmost_fin import kit, mapping
from utmost_fin.mapping import (MappingError, liberty_cells, map_counter, netlist_cells,
                                parse_stat, time_counter)

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
LIBRARY = BUILD / "lib" / "TT" / "rvt" / "utmost_fin_SEQ_RVT_TT.lib"
COMMITTED = ROOT / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"
STATE_BITS = 4
SHORT_PERIOD_PS = 40

STAT = """
=== counter ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       20        - wires
        7        - port bits
        6    1.385 cells
        4    1.166   DFFHQNx1_ASAP7_75t_R
        2    0.219   INVx1_ASAP7_75t_R

   Chip area for module '\\counter': 1.385000
     of which used for sequential elements: 1.166400 (84.20%)
"""


def library():
    return LIBRARY if LIBRARY.is_file() else COMMITTED


@functools.cache
def mapped():
    return map_counter(library(), out=str(BUILD))


@functools.cache
def timed(period_ps):
    return time_counter(library(), mapped()["netlist"], period_ps)


# mapping

def test_flops_are_ours():
    result = mapped()
    print(result["our_cells"], result["kit_cells"])
    ours = set(liberty_cells(library()))
    combinational = set()
    for path in (kit.simple_liberty("TT"), kit.invbuf_liberty("TT")):
        combinational.update(liberty_cells(path))
    kit_sequential = set(liberty_cells(kit.seq_liberty("TT")))

    # Our flops carry the kit's cell names, so a flop is ours when it is a
    # cell of our library and the netlist holds nothing else sequential.
    cells = netlist_cells(result["netlist"])
    flops = [name for name, cell in cells.items() if cell in ours]
    others = {cell for cell in cells.values() if cell not in ours}
    assert len(flops) == STATE_BITS
    assert result["flops"] == STATE_BITS
    assert others <= combinational
    assert not others & kit_sequential
    assert sum(result["cells"].values()) == len(cells)


# timing

def test_setup_slack_at_1000_ps():
    figures = timed(1000)
    print(figures)
    assert figures["flops"] == figures["our_flops"] == STATE_BITS
    assert figures["register_endpoints"] == STATE_BITS
    assert math.isfinite(figures["setup_slack_ps"])
    assert figures["setup_slack_ps"] > 0
    assert figures["register_setup_slack_ps"] > 0
    assert figures["max_slew_violations"] == 0
    assert figures["max_capacitance_violations"] == 0


def test_setup_fails_at_short_period():
    figures = timed(SHORT_PERIOD_PS)
    print(figures)
    assert figures["register_setup_slack_ps"] < 0
    assert figures["setup_slack_ps"] <= figures["register_setup_slack_ps"]


def test_hold_slack_finite():
    figures = timed(1000)
    assert math.isfinite(figures["hold_slack_ps"])
    assert math.isfinite(figures["register_hold_slack_ps"])
    assert figures["register_hold_slack_ps"] > 0


# failures

def test_stat_parses():
    stat = parse_stat(STAT.splitlines(), "test.ys")
    assert stat["cells"] == {"DFFHQNx1_ASAP7_75t_R": 4, "INVx1_ASAP7_75t_R": 2}
    assert stat["area"] == 1.385


@pytest.mark.parametrize("change", [
    ("        2    0.219   INVx1_ASAP7_75t_R", "        2    0.219   INVx1 ASAP7"),
    ("        6    1.385 cells", "        7    1.385 cells"),
    ("        6    1.385 cells", "        6    1,385 cells"),
    ("=== counter ===", "=== adder ==="),
    ("   Chip area for module '\\counter': 1.385000", ""),
    ("       20        - wires", "       20        - wires\nABC: read_scl done"),
])
def test_garbled_stat_raises(change):
    old, new = change
    assert old in STAT
    with pytest.raises(MappingError):
        parse_stat(STAT.replace(old, new).splitlines(), "test.ys")


def test_missing_liberty_names_file(tmp_path):
    with pytest.raises(MappingError, match="nowhere.lib"):
        map_counter(tmp_path / "nowhere.lib", out=str(tmp_path))
    with pytest.raises(MappingError, match="nowhere.lib"):
        time_counter(tmp_path / "nowhere.lib", tmp_path / "counter_mapped.v", 1000)


# The command over committed libraries

SLOW = ROOT / "liberty" / "utmost_fin_SEQ_SLVT_SS.lib"


def test_library_point_reads_the_corner_and_flavour_from_the_library_name():
    assert mapping.library_point(SLOW) == ("SS", "slvt")
    assert mapping.library_point(COMMITTED) == ("TT", "rvt")


@pytest.mark.parametrize("text,message", [
    ("library (nokit_SEQ_RVT_TT) {\n}\n", "none of ours"),
    ("library (utmost_fin_SEQ_RVT_XX) {\n}\n", "none of ours"),
    ("library (utmost_fin_SEQ_HVT_TT) {\n}\n", "none of ours"),
    ("cell (DFFHQNx1_ASAP7_75t_R) {\n}\n", "no library group"),
])
def test_a_library_that_is_not_ours_fails_naming_the_file(tmp_path, text, message):
    path = tmp_path / "other.lib"
    path.write_text(text)
    with pytest.raises(MappingError, match=f"other.lib.*{message}"):
        mapping.library_point(path)


def test_command_writes_nothing_when_a_library_is_bad(tmp_path, capsys):
    report = tmp_path / "counter.md"
    report.write_text("earlier\n")
    status = mapping.main([str(SLOW), str(tmp_path / "nowhere.lib"), "--out", str(tmp_path),
                           "--markdown", str(report)])
    assert status == 2 and "nowhere.lib" in capsys.readouterr().err
    assert report.read_text() == "earlier\n"
    assert not (tmp_path / "SS").exists(), "the first library is not mapped before the second is read"


def test_command_refuses_a_period_of_zero():
    with pytest.raises(SystemExit):
        mapping.main([str(SLOW), "--period", "0"])


def test_command_slack_moves_by_the_period_step(tmp_path, capsys):
    """Hand calculation: the register paths' arrival and required time less the period do not
    depend on the period, so 500 ps more clock gives 500 ps more setup slack."""
    rows = {}
    for period in (1000, 1500):
        rows[period] = mapping.counter_rows([SLOW], period, tmp_path / str(period))[0]
    assert rows[1000]["flop_cells"] == f"{STATE_BITS} DFFHQNx1_ASAP7_75t_SL"
    assert rows[1500]["register_setup_slack_ps"] - rows[1000]["register_setup_slack_ps"] == \
        pytest.approx(500, abs=0.01)
    assert rows[1500]["register_hold_slack_ps"] == pytest.approx(rows[1000]["register_hold_slack_ps"], abs=0.01)
    report = tmp_path / "counter.md"
    assert mapping.main([str(SLOW), "--out", str(tmp_path / "cmd"), "--markdown", str(report)]) == 0
    text = report.read_text()
    assert "| utmost_fin_SEQ_SLVT_SS.lib | 4 DFFHQNx1_ASAP7_75t_SL |" in text
    assert f"{rows[1000]['register_setup_slack_ps']:.1f}" in text
