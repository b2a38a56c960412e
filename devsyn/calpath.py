"""Calibration path benches: PFD, pump, DAC, sense path and logic."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from devsyn import logic, sim

PERIOD = 31.25e-9
REF_DELAY = 2e-9
EDGE = 0.5e-9
FB_WIDTH = 3e-9
RESET_RELEASE = 20e-9
# The bench reference crosses mid-supply half its edge after its start and
# the fb ramp 50 ps after its start, and refbuf is slower than the fb driver
# by about 77 ps, so this lead aligns the two PFD inputs.
FEEDBACK_LEAD = 277e-12


def ref_edge(cycle: int) -> float:
    """Rising edge of the bench reference source in a given cycle."""
    return REF_DELAY + cycle * PERIOD


def calibration_end(request: float) -> float:
    """Falling reference edge at which calibration ends after a request.

    The request is synchronised over two falling edges, calibration starts
    at the third and lasts 15 cycles.
    """
    cycle = int(np.ceil((request - REF_DELAY - PERIOD / 2) / PERIOD))
    return REF_DELAY + PERIOD / 2 + cycle * PERIOD + 17 * PERIOD


@dataclass
class Plan:
    """What the bench source does around the calibration path."""

    hold: list[tuple[float, float]]
    feedback_edges: list[float]
    cal_request: float
    stop: float
    saves: list[str] = field(default_factory=list)


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def feedback_pwl(edges: list[float], vdd: float) -> str:
    """Pulses rising at each edge, as a piecewise-linear source."""
    points = [(0.0, 0.0)]
    for edge in sorted(edges):
        points += [(edge, 0.0), (edge + 0.1e-9, vdd), (edge + FB_WIDTH, vdd), (edge + FB_WIDTH + 0.1e-9, 0.0)]
    return pwl(points)


def deck(corner: sim.Corner, plan: Plan, output: str) -> str:
    vdd = corner.vdd
    saves = ["v(refi)", "v(fb)", "i(vhold)", "v(l_cal)", "v(vsense)", "v(vref)"] + plan.saves
    saves += [f"v(l_trim{bit})" for bit in range(5)]
    request = plan.cal_request
    return f"""* Calibration path at {corner.name}
{corner.preamble()}
vdd vdd 0 {vdd}
iib vdd ibias 10u
xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
rvco vdd ib_vco 100k

* reference and divider output from bench sources
vrefsrc refsrc 0 pulse(0 {vdd} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rref refsrc ref 50
xrefbuf ref refi vdd 0 refbuf
vfbsrc fbsrc 0 {feedback_pwl(plan.feedback_edges, vdd)}
xfbdrv fbsrc fb vdd 0 logic_buf

* control voltage held by the bench
vhold vctrl 0 {pwl(plan.hold)}

* reset released early, calibration on request
vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {vdd})
vreq cal_req 0 pwl(0 0 {request} 0 {request + 1e-9} {vdd})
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

.tran 5p {plan.stop} 0 20p
.control
save {' '.join(saves)}
run
set wr_singlescale
set wr_vecnames
wrdata {output} {' '.join(saves)}
.endc
.end
"""


def trim_code(table, time: float, half: float) -> int:
    """The trim code the logic drives at a given time."""
    return sum(int(np.interp(time, table.time, table[f"v(l_trim{bit})"]) > half) << bit for bit in range(5))
