"""Tables that signoff lists as not simulated, against a second deck at one point.

Signoff finds no input sequence of its own that shows ICGx2's CLK high pulse or
DFFASRHQNx1's SETN-to-QN rise (SETN released while RESETN holds), so both are held
here to the committed library with a deck of their own: a PULSE source, the other
inputs at DC, no written state, and the output read from the waveform.

ICGx2's CLK high pulse, drawn and with all=neck:7 (sliced), at 5 ps on CLK and under
each enabling side that was measured: at the table value plus 2 ps GCLK must come
within 10% of VDD, and at 70% of it it must not. A table off by a factor of 2, or the
low pulse's value written as the high one (29 against 12 ps in the release), fails
one of the two.

DFFASRHQNx1's SETN-to-QN rise, at spot's grid point (20 ps, 2.88 fF): the slowest of the
four CLK and D levels, delay and transition, within 5% or 2 ps of the table, signoff's
bound for the arcs it does simulate. The table takes the slowest side, so the deck does
too.
"""

import pytest

from conftest import BUILD, ROOT
from utmost_fin import jobs, kit
from utmost_fin.cell import characterise, constraints, measure, spot, states
from utmost_fin.cell.characterise import time_error
from utmost_fin.spice.deck import render

RELEASE = ROOT / "liberty" / "utmost_fin_SEQ_RVT_TT.lib"
CELL = "ICGx2_ASAP7_75t_R"
SLEW_PS = 5.0
HIGH_SIDES = [side for pin, level, side in constraints.PULSES[CELL] if pin == "CLK" and level == 1]


def high_pulse_table(path, cell):
    """The min_pulse_width rise_constraint of CLK: {slew ps: width ps}."""
    for pin in spot._cell_group(path, cell).get_groups("pin"):
        if spot._text(pin.args[0]) != "CLK":
            continue
        for timing in pin.get_groups("timing"):
            if spot._text(timing["timing_type"]) == "min_pulse_width":
                for table in timing.get_groups("rise_constraint"):
                    index = [float(v) for v in table.get_array("index_1")[0]]
                    return dict(zip(index, [float(v) for v in table.get_array("values")[0]]))
    raise AssertionError(f"{path}: {cell} has no CLK min_pulse_width rise_constraint")


def pulse_run(netlist, title, sources, load_ff, corner="TT"):
    """A transient of the cell from the inputs' DC levels; the engine holds its vectors."""
    point = kit.corner(corner)
    output = states.CELLS[netlist.cell]["output"]
    engine = jobs.engine()
    engine.load(render("cell_tran", title=f"{netlist.name} {title}, PULSE source",
                       models=kit.model_file(corner), temp=point.temp, netlist=netlist.text,
                       ports=measure._ports(netlist.cell), cell=netlist.name, vdd=point.vdd,
                       sources="\n".join(sources), loads=f"cload {output} 0 {load_ff}f"))
    engine.tran(1e-12, 400e-12, 0.0, 1e-12)
    return engine


def pulse(pin, vdd, ramp_ps, flat_ps):
    return f"v{pin.lower()} {pin} 0 pulse(0 {vdd} 100p {ramp_ps}p {ramp_ps}p {flat_ps}p 2n)"


def gclk_peak(netlist, width_ps, slew_ps, side, corner="TT"):
    """Highest GCLK (V) for a CLK high pulse of 50% width 'width_ps', ENA and SE held at 'side'."""
    vdd = kit.corner(corner).vdd
    ramp = slew_ps / 0.8
    assert width_ps > ramp, "the pulse must be wider than its ramp"
    held = [f"v{pin.lower()} {pin} 0 {level * vdd}" for pin, level in sorted(side.items())]
    engine = pulse_run(netlist, f"CLK high pulse of {width_ps:g} ps",
                       [pulse("CLK", vdd, ramp, width_ps - ramp), *held], 0.72)
    return max(engine.vector("gclk"))


def test_high_pulse_table_reads_every_slew():
    table = high_pulse_table(RELEASE, CELL)
    assert sorted(table) == [5.0, 20.0, 80.0] and all(v > 0 for v in table.values())


def test_missing_high_pulse_fails(tmp_path):
    text = open(RELEASE).read().replace("rise_constraint (mpw_constraint_template_3)",
                                        "rise_constraint_x (mpw_constraint_template_3)")
    (tmp_path / "garbled.lib").write_text(text)
    with pytest.raises(AssertionError, match="no CLK min_pulse_width rise_constraint"):
        high_pulse_table(tmp_path / "garbled.lib", CELL)


@pytest.mark.parametrize("distortion", ["", "all=neck:7"], ids=["drawn", "all_neck7"])
def test_clock_gate_high_pulse_against_a_pulse_source(device_tables, distortion):
    distortions = [characterise.parse_distortion(distortion)] if distortion else []
    _, name, variants = characterise.build_variants(CELL, distortions, out=str(BUILD))
    netlist = variants["sliced" if distortions else "drawn"].netlist
    width = high_pulse_table(RELEASE, name)[SLEW_PS]
    vdd = kit.corner("TT").vdd
    assert HIGH_SIDES and all(side["ENA"] or side["SE"] for side in HIGH_SIDES)
    for side in HIGH_SIDES:
        wide = gclk_peak(netlist, width + 2.0, SLEW_PS, side)
        short = gclk_peak(netlist, 0.7 * width, SLEW_PS, side)
        assert wide >= 0.9 * vdd, f"{name} {side}: at {width + 2.0:g} ps GCLK peaks at {wide:.3f} V"
        assert short < 0.9 * vdd, f"{name} {side}: at {0.7 * width:g} ps GCLK still peaks at {short:.3f} V"


# DFFASRHQNx1: SETN released while RESETN holds, QN rises

ASR = "DFFASRHQNx1_ASAP7_75t_R"


def release_of_setn(netlist, slew_ps, load_ff, clock, data, corner="TT"):
    """Delay (50% to 50%) and 10-90% transition of QN's rise, in ps, with RESETN held low
    and CLK and D at the given levels."""
    vdd = kit.corner(corner).vdd
    engine = pulse_run(netlist, "SETN released under RESETN",
                       [pulse("SETN", vdd, slew_ps / 0.8, 1000.0), f"vclk CLK 0 {clock * vdd}",
                        f"vd D 0 {data * vdd}", "vresetn RESETN 0 0"], load_ff)
    time, setn, qn = (engine.vector(name) for name in ("time", "setn", "qn"))
    assert qn[0] < 0.1 * vdd, f"QN starts at {qn[0]:.3f} V with both SETN and RESETN low"
    start = measure.crossing(time, setn, vdd / 2, 0.0, True)
    half = measure.crossing(time, qn, vdd / 2, 0.0, True)
    low = measure.crossing(time, qn, 0.1 * vdd, 0.0, True)
    high = measure.crossing(time, qn, 0.9 * vdd, 0.0, True)
    return (half - start) * 1e12, (high - low) * 1e12


def test_setn_release_against_a_second_deck(tmp_path):
    slew, load = spot.GRID_POINTS[0]
    arcs = spot.committed_points(RELEASE, ASR, reports=ROOT / "reports" / "cells")["arcs"]
    delay = arcs[("SETN>QN:preset", "rise_delay_ps", slew, load)]
    transition = arcs[("SETN>QN:preset", "rise_slew_ps", slew, load)]
    netlist = characterise.build_variants(ASR, [], out=tmp_path)[2]["drawn"].netlist
    sides = [release_of_setn(netlist, slew, load, clock, data)
             for clock in (0, 1) for data in (0, 1)]
    measured_delay = max(side[0] for side in sides)
    measured_transition = max(side[1] for side in sides)
    error, within = time_error(measured_delay, delay)
    assert within, f"delay {measured_delay:.2f} ps against the table's {delay} ps ({error:+.2f}%)"
    error, within = time_error(measured_transition, transition)
    assert within, f"transition {measured_transition:.2f} ps against the table's {transition} ps ({error:+.2f}%)"
