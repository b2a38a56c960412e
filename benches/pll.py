#!/usr/bin/env python3
"""Whole synthesizer: calibrate, then lock."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from devsyn import logic, sim, tuning
from devsyn.waveform import crossings, edge_errors, frequency, read_table, settle_time, average

PERIOD = 1 / tuning.REFERENCE_HZ
NSEL = 12
DIVIDE = 2 * (16 + NSEL)
TARGET_HZ = DIVIDE * tuning.REFERENCE_HZ
START_OFFSET = 1e-3
RELEASE = 150e-9
STOP_AFTER_CAL = 1.1e-6
PHASE_LIMIT = 50e-12
SAVED = " ".join(
    ["v(refi)", "v(xpll.fb)", "v(vctrl)", "v(l_cal)", "v(cal_done)", "v(xpll.ck)", "i(vdd)",
     "v(xpll.vsense)", "v(xpll.vref)", "v(comp_q)", "v(l_comp_clk)", "v(l_pump_en)"]
    + [f"v(l_trim{bit})" for bit in range(5)]
)
REF_DELAY = 2e-9
RAMP = 2e-9


def deck(corner, band, preset, stop, output):
    vdd = corner.vdd
    bands = [(band >> bit) & 1 for bit in (2, 1, 0)]
    nsel = [(NSEL >> bit) & 1 for bit in (3, 2, 1, 0)]
    pins = "\n".join(
        [f"vband{2 - i} pband{2 - i} 0 {b * vdd}\nrband{2 - i} pband{2 - i} band{2 - i} 1k" for i, b in enumerate(bands)]
        + [f"vnsel{3 - i} pnsel{3 - i} 0 {b * vdd}\nrnsel{3 - i} pnsel{3 - i} nsel{3 - i} 1k" for i, b in enumerate(nsel)]
    )
    edge = 0.5e-9
    return f"""* Devsyn whole synthesizer at {corner.name}
{corner.preamble()}.include {sim.ROOT / 'spice' / 'counter.spice'}
.include {sim.ROOT / 'spice' / 'pll_core.spice'}

* supply and bias ramp up together; the run starts from zero volts
vdd vdd 0 pwl(0 0 {RAMP} {vdd})
iib vdd ibias pwl(0 0 {RAMP} 10u)
{pins}

* reference through 50 ohm
vrefsrc refsrc 0 pulse(0 {vdd} {REF_DELAY} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
rref refsrc ref 50

* reset and calibration request together
vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {vdd})
vreq cal_req 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {vdd})

* filter held at the preset until reset is released
vpreset preset 0 {preset}
vhold hold 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 1e-9} 0)
shold preset vctrl hold 0 preset_switch
.model preset_switch sw vt={vdd / 2} vh=0.1 ron=10 roff=1e12

* synthesizer and its pin loads
xpll vdd 0 ref ibias band2 band1 band0 nsel3 nsel2 nsel1 nsel0 lo_p lo_n vctrl refi comp_q
+ l_cal l_pump_en l_sense_rst l_pfd_clr l_comp_clk l_div_rst
+ l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_trim_half l_cal_done cal_done pll_core
clop lo_p 0 50f
clon lo_n 0 50f
ccal_done cal_done 0 20f

{logic.cosim_block(vdd, 'refi', 'rst_n', 'cal_req', 'comp_q')}
* tank started from a small imbalance, both filter capacitors at the preset
.ic v(xpll.vp)={vdd / 2 + 0.05} v(xpll.vn)={vdd / 2 - 0.05} v(vctrl)={preset} v(xpll.xlpf.x)={preset}

.option method={tuning.METHOD}
.tran 5p {stop} 0 {tuning.MAX_STEP} uic
.control
save {SAVED}
run
set wr_singlescale
set wr_vecnames
wrdata {output} {SAVED}
.endc
.end
"""


def main():
    corner = sim.Corner.from_environment()
    print(f"pll bench at {corner.name}: {corner.vdd} V, {corner.temp} C", flush=True)

    # find band and preset at this corner
    band, lock, preset = tuning.find_band_and_preset(corner, TARGET_HZ, TARGET_HZ * (1 + START_OFFSET))

    # run the whole circuit
    stop = RELEASE + 20 * PERIOD + STOP_AFTER_CAL
    sim.run(deck(corner, band, preset, stop, "pll.txt"), corner.folder, "pll")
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

    # frequency at calibration start and supply current while locked
    ck_edges = crossings(time, table["v(xpll.ck)"], half)
    start_hz = frequency(ck_edges, start - 10e-9, start + 10e-9)
    idd = -average(time, table["i(vdd)"], time[-1] - 8 * PERIOD, time[-1])

    print(f"band = {band}")
    print(f"lock_v = {lock:.4f}")
    print(f"preset_v = {preset:.4f}")
    print(f"trim_code = {code}")
    print(f"start_offset_pct = {(start_hz / TARGET_HZ - 1) * 100:.4f}")
    print(f"first_error_ns = {errors[0] * 1e9:.4f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"cal_cycles = {cal_cycles}")
    # An unsettled loop reports the whole record after calibration, which
    # is longer than the limit, as a lower bound.
    settled = np.isfinite(settle)
    print(f"settled = {int(settled)}")
    print(f"settle_ns = {(settle if settled else time[-1] - done) * 1e9:.1f}")
    print(f"idd_ma = {idd * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, ValueError) as error:
        print(f"pll bench failed: {error}", file=sys.stderr)
        sys.exit(1)
