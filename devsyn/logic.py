"""The co-simulated calibration logic as deck text."""

from __future__ import annotations

from devsyn.sim import ROOT

LIBRARY = ROOT / "build" / "cosim" / "cal_ctrl_cosim.so"
OUTPUTS = [
    "cal", "pump_en", "sense_rst", "pfd_clr", "comp_clk", "div_rst",
    "trim4", "trim3", "trim2", "trim1", "trim0", "trim_half", "cal_done",
]

# The routed logic's clock-to-output delay lies between about 0.5 and 1.6 ns,
# so the model uses 1 ns. Every output changes half a period away from the
# compared edges, so this delay never meets a comparison.
LOGIC_DELAY = "1n"
BRIDGE_EDGE = "100p"


def cosim_block(vdd: float, clock: str, rst_n: str, cal_req: str, comp: str, prefix: str = "l_") -> str:
    """d_cosim instance with its bridges; outputs are nodes PREFIX+name."""
    if not LIBRARY.is_file():
        raise FileNotFoundError(f"{LIBRARY}: build the logic first (make logic)")
    digital = " ".join(f"d_{name}" for name in OUTPUTS)
    analog = " ".join(f"{prefix}{name}" for name in OUTPUTS)
    return f"""* calibration logic
alog_in [{clock} {rst_n} {cal_req} {comp}] [d_ref d_rst_n d_cal_req d_comp] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [d_ref d_rst_n d_cal_req d_comp] [{digital}] cal_ctrl_model
.model cal_ctrl_model d_cosim simulation="{LIBRARY}" delay={LOGIC_DELAY}
alog_out [{digital}] [{analog}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}
"""
