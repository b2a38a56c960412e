#!/usr/bin/env python3
"""Calibration path: offset and pump currents after calibration at the lock voltage."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from devsyn import calpath, sim, tuning
from devsyn.calpath import PERIOD, falling_edge, ref_edge
from devsyn.waveform import crossings, edge_errors, integral, pulse_widths, read_table, rising_zero, step_level

TARGET_HZ = 56 * sim.REFERENCE_HZ
VOLTS = (0.5, 0.8, 1.1)

# schedule in reference cycles
RESET_RELEASE = 5e-9
REQUEST = 40e-9
CAL_START = 3
CAL_CYCLES = 15
OFFSET_FIRST = CAL_START + CAL_CYCLES + 1
# The net charge per cycle bends with the feedback delay (at ff_hot its
# slope falls by about a third over 40 ps), so the offset is the zero
# between the two steps that bracket it, not a line through steps far apart.
# The steps are 4 ps apart across the offset limit, where the line between
# two of them misses the zero by a few hundredths of a ps, and reach 20 ps
# either side so that a zero beyond the limit is still found. Every offset
# cycle runs at the tight tolerance, so each step is one cycle (a settling
# cycle before it moved the zero by 0.01 ps), after lead-in cycles at the
# first step.
OFFSET_STEPS = tuple(step * 1e-12 for step in (-20, -10, -6, -2, 2, 6, 10, 20))
OFFSET_LEAD_IN = 1
AFTER_FIRST = OFFSET_FIRST + OFFSET_LEAD_IN + len(OFFSET_STEPS)
RESET_CYCLE = AFTER_FIRST + 2 * len(VOLTS)
BEFORE_FIRST = RESET_CYCLE + 3
LAST_CYCLE = BEFORE_FIRST + 2 * len(VOLTS)

# current windows, from the edge that starts a one-sided pulse
PULSE = 10e-9
WINDOW = (3e-9, 8e-9)
BASELINE_BEFORE = (-6e-9, -1e-9)
BASELINE_AFTER = (PULSE + 3e-9, PULSE + 8e-9)
VOLTAGE_STEP = PULSE + 10e-9

# input probe: the reference and fb edges of its last cycle are timed
PROBE_CYCLES = 4


def input_lead(corner, vlock):
    """How much later refi crosses mid-supply than fb, each after its own source edge.

    The lead is timed in a short run of the calibration-path deck itself,
    because a deck with its elements in another order gives refbuf another
    mismatch draw, and on the 32 MHz sine refbuf's delay spreads with a
    sigma of about 74 ps. The probe runs a few cycles with the logic out of
    reset and times the last, at the offset cycles' tolerance: refbuf's
    first edge after the operating point comes about 11 ps later than its
    steady edges at ff_hot, which would move the offset steps off zero delay.
    """
    last = PROBE_CYCLES - 1
    stop = ref_edge(last) + 2e-9
    probe = calpath.Plan(
        hold=[(0.0, vlock), (stop + 1e-9, vlock)],
        feedback_edges=[ref_edge(cycle) for cycle in range(PROBE_CYCLES)],
        rst_n=[(0.0, 0), (RESET_RELEASE, 1)],
        cal_req=[(0.0, 0)],
        stop=stop,
        precise=(1e-9, stop - 0.5e-9),
    )
    sim.run(calpath.deck(corner, probe, "probe.txt"), corner.folder, "probe")
    table = read_table(corner.folder / "probe.txt")
    sim.check_span(table, probe.stop, "input probe")
    half = corner.vdd / 2
    start = ref_edge(last) - 1e-9
    refi_at = crossings(table.time, table["v(refi)"], half, rising=True)
    fb_at = crossings(table.time, table["v(fb)"], half, rising=True)
    refi_at, fb_at = refi_at[refi_at > start], fb_at[fb_at > start]
    if len(refi_at) != 1 or len(fb_at) != 1:
        raise sim.SimulationError(f"the input probe saw {len(refi_at)} refi and {len(fb_at)} fb edges in its last cycle")
    refbuf_delay = refi_at[0] - ref_edge(last)
    fb_delay = fb_at[0] - ref_edge(last)
    print(f"refbuf_delay_ps = {refbuf_delay * 1e12:.1f}")
    print(f"fb_delay_ps = {fb_delay * 1e12:.1f}")
    return refbuf_delay - fb_delay


def plan(vlock, lead):
    """Sources for one run: calibrate, offset, currents after, reset, currents before."""
    feedback = []

    # offset steps, with every reference edge matched by a divider edge
    lead_in = range(OFFSET_FIRST, OFFSET_FIRST + OFFSET_LEAD_IN)
    offset_cycles = range(lead_in.stop, AFTER_FIRST)
    feedback += [ref_edge(cycle) + lead + OFFSET_STEPS[0] for cycle in lead_in]
    feedback += [ref_edge(cycle) + lead + step for cycle, step in zip(offset_cycles, OFFSET_STEPS)]

    # one up-only and one down-only pulse at each voltage, after and before calibration
    hold = [(0.0, vlock)]
    windows = {}
    for label, first in (("after", AFTER_FIRST), ("before", BEFORE_FIRST)):
        for index, volts in enumerate(VOLTS):
            up_cycle = first + 2 * index
            down_cycle = up_cycle + 1
            up_edge = ref_edge(up_cycle)
            down_edge = ref_edge(down_cycle) - PULSE
            feedback += [up_edge + lead + PULSE, down_edge + lead]
            step_at = ref_edge(up_cycle - 1) + VOLTAGE_STEP
            hold += [(step_at, hold[-1][1]), (step_at + 2e-9, volts)]
            windows[(label, volts)] = (up_cycle, down_cycle)

    # aligned edges while the logic comes out of reset
    feedback += [ref_edge(cycle) + lead for cycle in range(RESET_CYCLE, BEFORE_FIRST)]

    # reset pulse puts the trim back to mid-code; the request is gone by then
    reset_at = ref_edge(RESET_CYCLE) + 5e-9
    stop = ref_edge(LAST_CYCLE) + 2e-9
    bench = calpath.Plan(
        hold=hold + [(stop + 1e-9, VOLTS[-1])],
        feedback_edges=feedback,
        rst_n=[(0.0, 0), (RESET_RELEASE, 1), (reset_at, 0), (reset_at + 5e-9, 1)],
        cal_req=[(0.0, 0), (REQUEST, 1), (ref_edge(RESET_CYCLE - 1), 0)],
        stop=stop,
        precise=(ref_edge(OFFSET_FIRST) - PERIOD, ref_edge(AFTER_FIRST - 1) + PERIOD / 2),
        saves=["v(l_sense_rst)", "v(l_comp_clk)"],
    )
    return bench, offset_cycles, windows


def pulse_current(table, edge):
    """Current into the held node in a one-sided pulse, less the idle current around it.

    C1 of the filter still settles through R after each step of the held
    voltage, so its slow current is taken out with the idle levels before
    and after the pulse.
    """
    return step_level(table.time, table["i(vhold)"], edge, WINDOW, BASELINE_BEFORE, BASELINE_AFTER)


def currents(table, refi, fb, up_cycle, down_cycle):
    """Up current in an up-only pulse and down current in a down-only pulse."""
    up_edge = refi[np.argmin(np.abs(refi - ref_edge(up_cycle)))]
    down_edge = fb[np.argmin(np.abs(fb - (ref_edge(down_cycle) - PULSE)))]
    return pulse_current(table, up_edge), -pulse_current(table, down_edge)


def mismatch_pct(up, down):
    return abs(up - down) / ((up + down) / 2) * 100


def sense_charges(table, half):
    """Net charge on the sense capacitor in each decision, and the trim that made it.

    The swing of vsense against vref from the end of the reset phase to the
    comparator strobe, times the drawn 1.5 pF, so the figure carries the
    capacitor's own corner spread.
    """
    difference = table["v(vsense)"] - table["v(vref)"]
    charges, codes = [], []
    for decision in range(5):
        pump_phase = CAL_START + 1 + 3 * decision
        start = falling_edge(pump_phase) + 3e-9
        strobe = falling_edge(pump_phase + 1)
        before = np.interp(start, table.time, difference)
        after = np.interp(strobe, table.time, difference)
        charges.append((after - before) * calpath.SENSE_FARAD)
        codes.append(calpath.trim_code(table, ref_edge(pump_phase + 1), half))
    return np.array(charges), np.array(codes)


def main():
    corner = sim.Corner.from_environment()
    print(f"calpath at {corner.name}, seed {corner.seed or 'none'}", flush=True)

    # lock voltage, then the input delays in the deck that calibrates
    lock, _ = tuning.find_lock(corner, TARGET_HZ, "lock")
    lead = input_lead(corner, lock.volts)

    bench, offset_cycles, windows = plan(lock.volts, lead)
    sim.run(calpath.deck(corner, bench, "calpath.txt"), corner.folder, "calpath")
    table = read_table(corner.folder / "calpath.txt")
    sim.check_span(table, bench.stop, "calibration path")
    half = corner.vdd / 2
    refi = crossings(table.time, table["v(refi)"], half)
    fb = crossings(table.time, table["v(fb)"], half)

    # up flip-flop set when the request arrives
    up_at_start = np.interp(falling_edge(CAL_START) - 1e-9, table.time, table["v(up)"])
    if up_at_start < half:
        raise sim.SimulationError("the up flip-flop was not set when calibration started")

    # calibration window
    cal_rise = crossings(table.time, table["v(l_cal)"], half, rising=True)
    cal_fall = crossings(table.time, table["v(l_cal)"], half, rising=False)
    if len(cal_rise) != 1 or len(cal_fall) != 1:
        raise sim.SimulationError(f"calibration ran {len(cal_rise)} times, ended {len(cal_fall)} times")
    code = calpath.trim_code(table, ref_edge(OFFSET_FIRST), half)

    # net charge into the held control node against the feedback delay, one
    # cycle a step
    delays, charges, resets = [], [], []
    for cycle in offset_cycles:
        edge = refi[np.argmin(np.abs(refi - ref_edge(cycle)))]
        _, error = edge_errors(np.array([edge]), fb)
        delays.append(error[0])
        charges.append(integral(table.time, table["i(vhold)"], edge - PERIOD / 2, edge + PERIOD / 2))
        up = pulse_widths(table.time, table["v(up)"], half, edge - 1e-9, edge + 1e-9)
        down = pulse_widths(table.time, table["v(dn)"], half, edge - 1e-9, edge + 1e-9)
        if len(up) != 1 or len(down) != 1:
            raise sim.SimulationError(f"cycle {cycle}: {len(up)} up and {len(down)} down pulses")
        resets.append(min(up[0], down[0]))
    delays, charges = np.array(delays), np.array(charges)
    for delay, charge in zip(delays, charges):
        print(f"step {delay * 1e12:+7.2f} ps: {charge * 1e15:+8.3f} fC")
    offset, slope = rising_zero(delays, charges)
    # the straight line through the outermost steps, which the bend moves
    line_slope = (charges[-1] - charges[0]) / (delays[-1] - delays[0])
    line_offset = delays[0] - charges[0] / line_slope
    t_rst = float(np.mean(resets))

    # charge per calibration cycle at the final trim, from the five decisions
    sense, codes = sense_charges(table, half)
    fit = np.polyfit(codes, sense, 1)
    q_cal = float(np.polyval(fit, code))

    # pump currents at each voltage, after and before calibration
    worst = {}
    for label in ("after", "before"):
        worst[label] = 0.0
        for volts in VOLTS:
            up, down = currents(table, refi, fb, *windows[(label, volts)])
            if up <= 0 or down <= 0:
                raise sim.SimulationError(f"{label} at {volts} V: a pump current has the wrong sign")
            print(f"{label}_{volts:.1f}v_up_ua = {up * 1e6:.2f}")
            print(f"{label}_{volts:.1f}v_down_ua = {down * 1e6:.2f}")
            worst[label] = max(worst[label], mismatch_pct(up, down))

    print(f"vlock = {lock.volts:.4f}")
    print(f"band = {lock.band}")
    print(f"f_lock_mhz = {lock.hz / 1e6:.2f}")
    print(f"lead_ps = {lead * 1e12:.1f}")
    print(f"trim_code = {code:g}")
    print(f"gain_ua = {slope * 1e6:.2f}")
    print(f"offset_signed_ps = {offset * 1e12:.3f}")
    print(f"line_offset_ps = {line_offset * 1e12:.3f}")
    print(f"offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"t_rst_ps = {t_rst * 1e12:.1f}")
    print(f"q_norm_fc = {np.interp(0.0, delays, charges) * 1e15:.3f}")
    print(f"q_cal_fc = {q_cal * 1e15:.3f}")
    print(f"lsb_charge_fc = {-fit[0] * 1e15:.3f}")
    print(f"before_pct = {worst['before']:.3f}")
    print(f"after_pct = {worst['after']:.3f}")
    print(f"cpu_min = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"calpath bench failed: {error}", file=sys.stderr)
        sys.exit(1)
