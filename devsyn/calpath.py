"""Calibration path deck: PFD, pump, DAC, sense path, comparator and logic."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from devsyn import logic, sim

PERIOD = sim.PERIOD
# fb reaches the PFD from the counter's output stage, as in the chip: the
# last two stages of div23_first, taken by device name from the cell's
# netlist, with the counter's 5 fF on the output, then the copy of refbuf
# that buffers the counter's output in pll_core. The bench drives their
# inputs: the cell's clock fin rises at each divider edge while the swallow
# state ym is high, and ym falls FB_WIDTH later.
COUNTER_STAGE = ("xmpzo", "xmnzoc", "xmnzo", "xmpor", "xmpfb", "xmnfb")
FB_WIDTH = 3e-9
FB_EDGE = 0.1e-9
FB_CLOCK_HIGH = 0.5e-9
FB_SWALLOW_LEAD = 0.5e-9
# Calibration and the offset need the tight truncation error that XSPICE
# devices impose (trtol 1): xtrtol 7 moved the offset by 1 to 4 ps and ended
# the search one code higher at tt. The pump-current windows after the offset
# tolerate xtrtol 7, which saves about a sixth of the run. The offset also
# needs reltol 1e-4, which the run sets only while the offset cycles run: at
# 1e-3 one tt sample read -6.4 ps where 2e-5 gave -12.6 ps, and the rest of
# the run costs half as much at 1e-3. The trapezoidal rule is nearer the
# tight result than Gear at the same tolerance.
METHOD = "trap"
MAX_STEP = "293p"
XTRTOL = 1
CURRENT_XTRTOL = 7
RELTOL = 1e-3
PRECISE_RELTOL = 1e-4
SENSE_FARAD = 1.5e-12


def ref_edge(cycle: int) -> float:
    """Rising mid-supply crossing of the bench reference in a cycle."""
    return sim.REF_DELAY + cycle * PERIOD


def falling_edge(cycle: int) -> float:
    """Falling mid-supply crossing of the bench reference after ref_edge(cycle)."""
    return ref_edge(cycle) + PERIOD / 2


@dataclass
class Plan:
    """What the bench sources do around the calibration path."""

    hold: list[tuple[float, float]]
    feedback_edges: list[float]
    rst_n: list[tuple[float, float]]
    cal_req: list[tuple[float, float]]
    stop: float
    precise: tuple[float, float]
    saves: list[str] = field(default_factory=list)


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(points: list[tuple[float, float]], vdd: float, edge: float = 1e-9) -> list[tuple[float, float]]:
    """Logic levels (time, 0 or 1) as piecewise-linear points with finite edges."""
    out = [(0.0, points[0][1] * vdd)]
    for time, level in points[1:]:
        out += [(time, out[-1][1]), (time + edge, level * vdd)]
    return out


def pulses(edges: list[float], vdd: float, before: float, width: float) -> str:
    """Pulses from `before` ahead of each edge to `width` after it, as a piecewise-linear source."""
    points = [(0.0, 0.0)]
    for edge in sorted(edges):
        start, end = edge - before, edge + width
        points += [(start, 0.0), (start + FB_EDGE, vdd), (end, vdd), (end + FB_EDGE, 0.0)]
    return pwl(points)


def counter_stage(netlist) -> str:
    """The counter's output stage as a subcircuit, from div23_first in the bench's netlist."""
    lines, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "div23_first"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and words:
            lines.append(line.strip())
    found = {line.split()[0].lower(): line for line in lines if line.split()[0].lower() in COUNTER_STAGE}
    missing = [name for name in COUNTER_STAGE if name not in found]
    if missing:
        raise sim.SimulationError(f"{netlist}: div23_first has no {', '.join(missing)}")
    body = "\n".join(found[name] for name in COUNTER_STAGE)
    return f".subckt counter_stage fin ym rstb modout vdd vss\n{body}\n.ends counter_stage"


def deck(corner: sim.Corner, plan: Plan, output: str) -> str:
    vdd = corner.vdd
    saves = ["v(refi)", "v(fb)", "v(up)", "v(dn)", "i(vhold)", "v(l_cal)", "v(vsense)", "v(vref)"] + plan.saves
    saves += [f"v(l_trim{bit})" for bit in range(5)] + ["v(l_trim_half)"]
    return f"""* Calibration path at {corner.name}
{corner.preamble()}
vdd vdd 0 {vdd}
iib vdd ibias 10u
xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
rvco vdd ib_vco 100k

* reference and divider output from bench sources
{sim.reference_source(vdd)}
xrefbuf ref refi vdd 0 refbuf
{counter_stage(corner.netlist)}
vfin fin 0 {pulses(plan.feedback_edges, vdd, 0.0, FB_CLOCK_HIGH)}
vym ym 0 {pulses(plan.feedback_edges, vdd, FB_SWALLOW_LEAD, FB_WIDTH)}
xfbdrv fin ym vdd fbc vdd 0 counter_stage
cw_counter fbc 0 5f
xfbbuf fbc fb vdd 0 refbuf

* control voltage held by the bench from the operating point on
vhold vctrl 0 {pwl(plan.hold)}

* reset and calibration request
vrst rst_n 0 {pwl(steps(plan.rst_n, vdd))}
vreq cal_req 0 {pwl(steps(plan.cal_req, vdd))}
{logic.cosim_block(vdd, 'refi', 'rst_n', 'cal_req', 'comp_q')}
* logic buffers
xb_cal l_cal cal vdd 0 logic_buf
xb_pump l_pump_en pump_en vdd 0 logic_buf
xb_srst l_sense_rst sense_rst vdd 0 logic_buf
xb_clr l_pfd_clr pfd_clr vdd 0 logic_buf
xb_cclk l_comp_clk comp_clk vdd 0 logic_buf
xb_t4 l_trim4 trim4 vdd 0 logic_buf
xb_t3 l_trim3 trim3 vdd 0 logic_buf
xb_t2 l_trim2 trim2 vdd 0 logic_buf
xb_t1 l_trim1 trim1 vdd 0 logic_buf
xb_t0 l_trim0 trim0 vdd 0 logic_buf
xb_th l_trim_half trim_half vdd 0 logic_buf
cdiv_rst l_div_rst 0 5f
cdone l_cal_done 0 5f

* phase detector, pump and sense path
xpfd refi fb cal pump_en pfd_clr up upb dn dnb vdd 0 pfd
xcp up upb dn dnb cpout dummy dacin nbias ib_cp vdd 0 cp
xdac trim4 trim3 trim2 trim1 trim0 trim_half dacin nbias vdd 0 trim_dac
xrrbuf vctrl dummy ib_buf vdd 0 rrbuf
xsense cpout vctrl vsense vref dummy cal sense_rst vdd 0 sense
xcomp vsense vref comp_clk comp_q vdd 0 comparator
xlpf vctrl 0 lpf
cw_dummy dummy 0 30f
cw_cpout cpout 0 20f
cw_refi refi 0 25f
cw_fb fb 0 20f

.option method={METHOD} xtrtol={XTRTOL} reltol={RELTOL}
.tran 5p {plan.stop} 0 {MAX_STEP}
.control
save {' '.join(saves)}

* tighten the tolerance for the offset cycles, loosen it for the currents
stop when time > {plan.precise[0]:.6e}
run
delete all
option reltol={PRECISE_RELTOL}
stop when time > {plan.precise[1]:.6e}
resume
delete all
option reltol={RELTOL} trtol={CURRENT_XTRTOL} xtrtol={CURRENT_XTRTOL}
resume

set wr_singlescale
set wr_vecnames
wrdata {output} {' '.join(saves)}
.endc
.end
"""


def trim_code(table, time: float, half: float) -> float:
    """The trim code the logic drives at a given time, with trim_half as 0.5."""
    code = sum(int(np.interp(time, table.time, table[f"v(l_trim{bit})"]) > half) << bit for bit in range(5))
    return code + 0.5 * (np.interp(time, table.time, table["v(l_trim_half)"]) > half)
