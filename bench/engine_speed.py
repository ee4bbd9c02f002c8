"""Engine speed: device ops after model load, and one DFFHQNx1 grid transient.

Run with `.venv/bin/python bench/engine_speed.py`; it prints figures and gates nothing.
"""

import time

from utmost_fin import jobs, kit
from utmost_fin.cell import measure
from utmost_fin.cell.characterise import LOADS_FF, SLEWS_PS
from utmost_fin.device.iv import rectangle_currents
from utmost_fin.spice import netlist


def main():
    started = time.perf_counter()
    jobs.engine()
    print(f"engine start (libngspice, OSDI): {time.perf_counter() - started:.3f} s")

    points = [(16e-9 + i * 0.25e-9, 2) for i in range(50)]
    started = time.perf_counter()
    rectangle_currents("nmos", "rvt", "TT", points)
    print(f"100 device ops (50 points, on and off), one circuit: {time.perf_counter() - started:.3f} s")

    cell = "DFFHQNx1_ASAP7_75t_R"
    text = netlist.extract_cell(kit.cell_netlist(), cell).text()
    period = measure.period_for(max(SLEWS_PS), max(LOADS_FF))
    started = time.perf_counter()
    measure.clock_to_output(measure.Netlist(cell, cell, text), max(SLEWS_PS), [max(LOADS_FF)], period)
    print(f"{cell} clock-to-output transient at {max(SLEWS_PS):g} ps, {max(LOADS_FF):g} fF: "
          f"{time.perf_counter() - started:.2f} s")


if __name__ == "__main__":
    main()
