#!/usr/bin/env python3
"""Static phase offset after calibration at the lock voltage."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from devsyn import calpath, sim, tuning
from devsyn.calpath import PERIOD, ref_edge
from devsyn.waveform import crossings, edge_errors, integral, read_table

TARGET_HZ = 56 * tuning.REFERENCE_HZ
REQUEST = 60e-9
STEPS = (-25e-12, 25e-12)
CYCLES_PER_STEP = 6
SETTLE_CYCLES = 2


def plan(vlock):
    # Before the request the loop runs with no divider edges, so the up
    # flip-flop is left set when calibration starts.
    cal_end = calpath.calibration_end(REQUEST)
    first = int(np.ceil((cal_end - calpath.REF_DELAY) / PERIOD)) + 2
    edges, cycles = [], []
    for step_index, step in enumerate(STEPS):
        for n in range(CYCLES_PER_STEP):
            cycle = first + step_index * CYCLES_PER_STEP + n
            edges.append(ref_edge(cycle) + calpath.FEEDBACK_LEAD + step)
            if n >= SETTLE_CYCLES:
                cycles.append(cycle)
    stop = ref_edge(first + len(STEPS) * CYCLES_PER_STEP) + PERIOD / 2
    return calpath.Plan([(0.0, vlock), (1.0, vlock)], edges, REQUEST, stop), cycles


def main():
    corner = sim.Corner.from_environment()
    print(f"spo at {corner.name}, seed {corner.seed or 'none'}", flush=True)

    # find the lock voltage at this corner
    _, vlock, _ = tuning.find_band_and_preset(corner, TARGET_HZ)

    bench, cycles = plan(vlock)
    sim.run(calpath.deck(corner, bench, "spo.txt"), corner.folder, "spo")
    table = read_table(corner.folder / "spo.txt")
    sim.check_span(table, bench.stop, "calibration path")
    half = corner.vdd / 2

    # net charge into the held control node in each cycle
    refi = crossings(table.time, table["v(refi)"], half)
    fb = crossings(table.time, table["v(fb)"], half)
    delays, charges = [], []
    for cycle in cycles:
        edge = refi[np.argmin(np.abs(refi - ref_edge(cycle)))]
        _, error = edge_errors(np.array([edge]), fb)
        delays.append(error[0])
        charges.append(integral(table.time, table["i(vhold)"], edge - PERIOD / 2, edge + PERIOD / 2))
    delays, charges = np.array(delays), np.array(charges)
    if np.ptp(delays) < 20e-12:
        raise sim.SimulationError(f"feedback delays span only {np.ptp(delays) * 1e12:.1f} ps")

    # zero of the charge against the feedback delay
    slope, intercept = np.polyfit(delays, charges, 1)
    if slope <= 0:
        raise sim.SimulationError(f"charge falls as feedback lags ({slope:.3g} C/s)")
    offset = -intercept / slope
    code = calpath.trim_code(table, ref_edge(cycles[0]), half)

    print(f"vlock = {vlock:.4f}")
    print(f"trim_code = {code}")
    print(f"gain_ua = {slope * 1e6:.2f}")
    print(f"residual_fc = {np.std(charges - np.polyval([slope, intercept], delays)) * 1e15:.3f}")
    print(f"offset_signed_ps = {offset * 1e12:.3f}")
    print(f"offset_ps = {abs(offset) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"spo bench failed: {error}", file=sys.stderr)
        sys.exit(1)
