#!/usr/bin/env python3
"""Whole synthesizer: calibrate, then lock."""

import sys
import resource
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from devsyn import logic, sim, tuning
from devsyn.waveform import average, crossings, edge_errors, frequency, read_table, settle_time

PERIOD = sim.PERIOD
NSEL = 12
DIVIDE = 2 * (16 + NSEL)
TARGET_HZ = DIVIDE * sim.REFERENCE_HZ
# The start condition is at least 0.1% off; the preset aims a little above
# so that the run's own figure holds it.
START_OFFSET = 1.15e-3
RELEASE = 120e-9
LOCK_WINDOW = 1e-6
TAIL_PERIODS = 6
PHASE_LIMIT = 50e-12
PRESET_PASSES = 2
PRESET_TOLERANCE = 1e-4
SAVED = (
    ["v(refi)", "v(xpll.fb)", "v(vctrl)", "v(l_cal)", "v(cal_done)", "v(xpll.ck)", "i(vdd)",
     "v(xpll.vsense)", "v(xpll.vref)", "v(comp_q)", "v(l_comp_clk)", "v(l_pump_en)", "v(l_trim_half)",
     "v(xpll.nbias)", "v(xpll.xcp.vbpc)", "v(xpll.ib_cp)"]
    + [f"v(l_trim{bit})" for bit in range(5)]
)


def calibration_window():
    """Start and end of calibration after the release, on falling reference edges.

    Reset and request rise together, so the logic synchronises both over two
    falling edges and starts at the third.
    """
    first_fall = sim.REF_DELAY + PERIOD / 2
    fall = first_fall + np.ceil((RELEASE - first_fall) / PERIOD) * PERIOD
    start = fall + 2 * PERIOD
    return start, start + 15 * PERIOD


def pins(vdd, band):
    """Static band and channel pins through 1 kohm."""
    lines = []
    for bit in (2, 1, 0):
        level = vdd * ((band >> bit) & 1)
        lines.append(f"vband{bit} pband{bit} 0 pwl(0 0 2n {level})\nrband{bit} pband{bit} band{bit} 1k")
    for bit in (3, 2, 1, 0):
        level = vdd * ((NSEL >> bit) & 1)
        lines.append(f"vnsel{bit} pnsel{bit} 0 pwl(0 0 2n {level})\nrnsel{bit} pnsel{bit} nsel{bit} 1k")
    return "\n".join(lines)


def power_up(vdd, preset):
    """Supply ramp, filter fixture and tank kick shared by the whole circuit and the preset runs."""
    return f"""* supply and bias ramp up together; the run starts from zero volts
vdd vdd 0 pwl(0 0 2n {vdd})
iib vdd ibias pwl(0 0 2n 10u)

* filter held at the preset until reset is released
vpreset preset 0 {preset}
vhold hold 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 1e-9} 0)
shold preset vctrl hold 0 preset_switch
.model preset_switch sw vt={vdd / 2} vh=0.1 ron=10 roff=1e12
"""


def initial(vdd, preset, prefix):
    """Tank imbalance and both filter capacitors at the preset."""
    return (f".ic v({prefix}vp)={vdd / 2 + 0.05} v({prefix}vn)={vdd / 2 - 0.05} "
            f"v(vctrl)={preset} v({prefix}xlpf.x)={preset}")


def preset_deck(corner, band, preset, stop, output):
    """The VCO and everything on vctrl powered up as in the whole circuit, vctrl floating after the release."""
    vdd = corner.vdd
    return f"""* VCO power-up at {corner.name}, preset {preset:.4f} V
{corner.preamble()}{power_up(vdd, preset)}{pins(vdd, band)}
xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
rcp vdd ib_cp 100k
xrrbuf vctrl dummy ib_buf vdd 0 rrbuf
cw_dummy dummy 0 30f
xlpf vctrl 0 lpf
cw_vctrl vctrl 0 60f
xvco vctrl band2 band1 band0 vp vn ib_vco vdd 0 vco
xvbuf vp vn ck ckb lo_p lo_n vdd 0 vco_buf
xdiv2 ck vdd half vdd 0 div2
cw_ck ck 0 8f
cw_ckb ckb 0 8f
clop lo_p 0 50f
clon lo_n 0 50f
{initial(vdd, preset, '')}
.option {tuning.OPTIONS}
.tran 5p {stop} 0 {tuning.MAX_STEP} uic
.control
save v(ck) v(vctrl)
run
set wr_singlescale
set wr_vecnames
wrdata {output} v(ck) v(vctrl)
.endc
.end
"""


def find_preset(corner, band, lock):
    """Preset that puts the VCO START_OFFSET above the target when calibration ends.

    The VCO settles for hundreds of nanoseconds after power-up, so each pass
    powers it up as the whole circuit does and reads the frequency at the
    end of calibration.
    """
    goal = TARGET_HZ * (1 + START_OFFSET)
    _, done = calibration_window()
    preset = lock.volts + (goal - lock.hz) / lock.hz_per_volt
    history = []
    for attempt in range(PRESET_PASSES):
        name = f"preset_{attempt}"
        sim.run(preset_deck(corner, band, preset, done + 2e-9, f"{name}.txt"), corner.folder, name)
        table = read_table(corner.folder / f"{name}.txt")
        sim.check_span(table, done, name)
        hz = frequency(crossings(table.time, table["v(ck)"], corner.vdd / 2), done - 40e-9, done)
        print(f"preset {preset:.4f} V: {hz / 1e6:.2f} MHz at the end of calibration", flush=True)
        history.append((preset, hz))
        if abs(hz / goal - 1) < PRESET_TOLERANCE:
            return preset

        # correct along the last two passes, or the lock search's slope at first
        if len(history) > 1:
            (v0, f0), (v1, f1) = history[-2:]
            slope = (f1 - f0) / (v1 - v0)
        else:
            slope = lock.hz_per_volt
        if slope <= 0:
            raise sim.SimulationError(f"VCO frequency falls as the preset rises ({slope:.3g} Hz/V)")
        preset += (goal - hz) / slope

    # The last correction is not run again here: the whole circuit prints
    # the offset it reaches, and its row holds it.
    return preset


def deck(corner, band, preset, stop, output):
    vdd = corner.vdd
    return f"""* Devsyn whole synthesizer at {corner.name}
{corner.preamble()}.include {sim.ROOT / 'spice' / 'counter.spice'}
.include {sim.ROOT / 'spice' / 'pll_core.spice'}
{power_up(vdd, preset)}{pins(vdd, band)}

* reference through 50 ohm
{sim.reference_source(vdd)}

* reset and calibration request together
vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {vdd})
vreq cal_req 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {vdd})

* synthesizer and its pin loads
xpll vdd 0 ref ibias band2 band1 band0 nsel3 nsel2 nsel1 nsel0 lo_p lo_n vctrl refi comp_q
+ l_cal l_pump_en l_sense_rst l_pfd_clr l_comp_clk l_div_rst
+ l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_trim_half l_cal_done cal_done pll_core
clop lo_p 0 50f
clon lo_n 0 50f
ccal_done cal_done 0 20f

{logic.cosim_block(vdd, 'refi', 'rst_n', 'cal_req', 'comp_q')}
{initial(vdd, preset, 'xpll.')}
.option {tuning.OPTIONS} xtrtol={tuning.XTRTOL}
.tran 5p {stop} 0 {tuning.MAX_STEP} uic
.control
save {' '.join(SAVED)}
run
set wr_singlescale
set wr_vecnames
wrdata {output} {' '.join(SAVED)}
.endc
.end
"""


def main():
    corner = sim.Corner.from_environment()
    print(f"pll bench at {corner.name}: {corner.vdd} V, {corner.temp} C", flush=True)

    # band, lock voltage and preset at this corner
    lock, _ = tuning.find_lock(corner, TARGET_HZ)
    preset = find_preset(corner, lock.band, lock)

    # run the whole circuit to six periods past the lock window
    _, planned_done = calibration_window()
    stop = planned_done + LOCK_WINDOW + TAIL_PERIODS * PERIOD
    print(f"whole circuit to {stop * 1e9:.0f} ns", flush=True)
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    sim.run(deck(corner, lock.band, preset, stop, "pll.txt"), corner.folder, "pll")
    table = read_table(corner.folder / "pll.txt")
    sim.check_span(table, stop, "pll")
    time = table.time
    half = corner.vdd / 2

    # calibration window
    cal = table["v(l_cal)"]
    cal_rise = crossings(time, cal, half, rising=True)
    cal_fall = crossings(time, cal, half, rising=False)
    if len(cal_rise) != 1 or len(cal_fall) != 1:
        raise sim.SimulationError(f"calibration ran {len(cal_rise)} times, ended {len(cal_fall)} times")
    start, done = cal_rise[0], cal_fall[0]
    ref_edges = crossings(time, table["v(refi)"], half)
    cal_cycles = int(np.sum((ref_edges > start) & (ref_edges < done)))
    code = sum(int(np.interp(done + 5e-9, time, table[f"v(l_trim{bit})"]) > half) << bit for bit in range(5))

    # phase error after calibration
    fb_edges = crossings(time, table["v(xpll.fb)"], half)
    fb_after = fb_edges[fb_edges > done]
    if len(fb_after) < 5:
        raise sim.SimulationError(f"only {len(fb_after)} divider edges after calibration")
    edge_times, errors = edge_errors(ref_edges, fb_after, start=fb_after[0] - PERIOD / 2)
    settle = settle_time(edge_times, errors, start=done, limit=PHASE_LIMIT)

    # frequency when the loop closes and supply current while locked
    ck_edges = crossings(time, table["v(xpll.ck)"], half)
    closing_hz = frequency(ck_edges, done - 40e-9, done)
    idd = -average(time, table["i(vdd)"], time[-1] - 8 * PERIOD, time[-1])

    print(f"band = {lock.band}")
    print(f"lock_v = {lock.volts:.4f}")
    print(f"preset_v = {preset:.4f}")
    print(f"trim_code = {code}")
    print(f"start_offset_pct = {abs(closing_hz / TARGET_HZ - 1) * 100:.4f}")
    print(f"first_error_ns = {errors[0] * 1e9:.4f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"cal_cycles = {cal_cycles}")
    print(f"idd_ma = {idd * 1e3:.3f}")
    print(f"transient_cpu_min = {(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began) / 60:.1f}")
    if not np.isfinite(settle):
        raise sim.SimulationError(
            f"the loop has not settled within {PHASE_LIMIT * 1e12:.0f} ps by the end of the record "
            f"({(time[-1] - done) * 1e9:.0f} ns after calibration; last error {errors[-1] * 1e12:.1f} ps)"
        )
    print(f"settle_ns = {settle * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"pll bench failed: {error}", file=sys.stderr)
        sys.exit(1)
