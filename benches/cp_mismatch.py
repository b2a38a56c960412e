#!/usr/bin/env python3
"""Pump up and down currents before and after calibration."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from devsyn import calpath, sim
from devsyn.calpath import PERIOD, ref_edge
from devsyn.waveform import average, crossings, read_table

CAL_VOLTAGE = 0.8
WINDOW = (3e-9, 8e-9)
BASELINE = (-6e-9, -1e-9)


def plan(vctrl):
    # measure before calibration at cycles 4 to 6
    first = 4
    edges = [ref_edge(first) + 10e-9, ref_edge(first + 1) + 1e-9, ref_edge(first + 2) - 10e-9]

    # calibrate at the lock voltage; the request is synchronised over two edges
    request = ref_edge(first + 2) + 10e-9
    cal_end = calpath.calibration_end(request)
    again = int(np.ceil((cal_end - calpath.REF_DELAY) / PERIOD)) + 2

    # Match the reference edges between calibration and the second
    # measurement, so no long up pulse upsets the pump's bias before it.
    edges += [ref_edge(cycle) + calpath.FEEDBACK_LEAD for cycle in (again - 2, again - 1)]
    edges += [ref_edge(again) + 10e-9, ref_edge(again + 1) + 1e-9, ref_edge(again + 2) - 10e-9]

    hold = [(0.0, vctrl), (ref_edge(first + 2) + 2e-9, vctrl), (ref_edge(first + 2) + 7e-9, CAL_VOLTAGE),
            (cal_end + 1e-9, CAL_VOLTAGE), (cal_end + 6e-9, vctrl), (1.0, vctrl)]
    stop = ref_edge(again + 3)
    return calpath.Plan(hold, edges, request, stop), (first, again)


def pulse_current(table, edge):
    """Current into the held control node during a pulse, less the idle current before it.

    The filter's C1 still settles through R after the held voltage moves, so
    its slow current is taken out with the idle level just before the edge.
    """
    current = table["i(vhold)"]
    during = average(table.time, current, edge + WINDOW[0], edge + WINDOW[1])
    before = average(table.time, current, edge + BASELINE[0], edge + BASELINE[1])
    return during - before


def currents(table, half, cycle):
    """Up current in an up-only window and down current in a down-only window."""
    refi = crossings(table.time, table["v(refi)"], half)
    fb = crossings(table.time, table["v(fb)"], half)
    up_edge = refi[np.argmin(np.abs(refi - ref_edge(cycle)))]
    down_edge = fb[np.argmin(np.abs(fb - (ref_edge(cycle + 2) - 10e-9)))]
    return pulse_current(table, up_edge), -pulse_current(table, down_edge)


def mismatch_pct(up, down):
    return abs(up - down) / ((up + down) / 2) * 100


def main():
    corner = sim.Corner.from_environment()
    vctrl = float(os.environ.get("SIGNOFF_VCTRL", "nan"))
    if not 0.2 < vctrl < corner.vdd:
        raise sim.SimulationError(f"SIGNOFF_VCTRL is {os.environ.get('SIGNOFF_VCTRL')!r}")
    print(f"cp_mismatch at {corner.name}, vctrl {vctrl} V, seed {corner.seed or 'none'}", flush=True)

    bench, (before, after) = plan(vctrl)
    sim.run(calpath.deck(corner, bench, "cp.txt"), corner.folder, "cp_mismatch")
    table = read_table(corner.folder / "cp.txt")
    sim.check_span(table, bench.stop, "calibration path")
    half = corner.vdd / 2

    up_before, down_before = currents(table, half, before)
    up_after, down_after = currents(table, half, after)
    code = calpath.trim_code(table, ref_edge(after), half)
    if up_before <= 0 or down_before <= 0 or up_after <= 0 or down_after <= 0:
        raise sim.SimulationError("a pump current has the wrong sign")

    print(f"trim_code = {code}")
    print(f"up_before_ua = {up_before * 1e6:.2f}")
    print(f"down_before_ua = {down_before * 1e6:.2f}")
    print(f"up_after_ua = {up_after * 1e6:.2f}")
    print(f"down_after_ua = {down_after * 1e6:.2f}")
    print(f"before_pct = {mismatch_pct(up_before, down_before):.3f}")
    print(f"after_pct = {mismatch_pct(up_after, down_after):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"cp_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
