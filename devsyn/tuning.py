"""Band and control-voltage search on the VCO at one corner."""

from __future__ import annotations

import numpy as np

from devsyn import sim
from devsyn.waveform import WaveformError, crossings, frequency, read_table

REFERENCE_HZ = 32e6
MAX_STEP = "10p"
# Gear integration rides through the edges of the divider and PFD where the
# trapezoidal rule stalls, and every tuning run uses it so that presets match.
METHOD = "gear"
BANDS = range(8)
LIMITS = (0.35, 1.3)
RUN = 90e-9
WINDOW = 60e-9


def vco_deck(corner: sim.Corner, band: int, vctrl: float, output: str) -> str:
    """A short run of the VCO with its buffer, bias and divider load."""
    vdd = corner.vdd
    bits = [(band >> bit) & 1 for bit in (2, 1, 0)]
    return f"""* VCO tuning point band {band} vctrl {vctrl:.4f}
{corner.preamble()}
vdd vdd 0 {vdd}
iib vdd ibias 10u
vb2 b2 0 {bits[0] * vdd}
vb1 b1 0 {bits[1] * vdd}
vb0 b0 0 {bits[2] * vdd}
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
vctl vctrl 0 {vctrl}
xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
rcp vdd ib_cp 100k
rbuf vdd ib_buf 100k
xvco vctrl band2 band1 band0 vp vn ib_vco vdd 0 vco
xvbuf vp vn ck ckb lo_p lo_n vdd 0 vco_buf
xdiv2 ck vdd half vdd 0 div2
cckb ckb 0 8f
clop lo_p 0 50f
clon lo_n 0 50f
.ic v(vp)={vdd / 2 + 0.05} v(vn)={vdd / 2 - 0.05}
.option method={METHOD}
.tran 5p {RUN * 1e9:g}n 0 {MAX_STEP}
.control
save v(vp) v(vn)
run
set wr_singlescale
set wr_vecnames
wrdata {output} v(vp) v(vn)
.endc
.end
"""


def measure(corner: sim.Corner, band: int, vctrl: float, tag: str) -> float:
    """Oscillation frequency in Hz at the end of a short run, once the varactor bias has settled."""
    name = f"tune_{tag}_b{band}_{vctrl:.3f}".replace(".", "p")
    output = f"{name}.txt"
    sim.run(vco_deck(corner, band, vctrl, output), corner.folder, name)
    table = read_table(corner.folder / output)
    sim.check_span(table, RUN, name)
    edges = crossings(table.time, table["v(vp)"] - table["v(vn)"], 0.0)
    try:
        hz = frequency(edges, WINDOW, RUN)
    except WaveformError as error:
        raise sim.SimulationError(f"band {band} at {vctrl} V does not oscillate: {error}") from None
    print(f"band {band} vctrl {vctrl:.3f} V: {hz / 1e6:.2f} MHz", flush=True)
    return hz


def find_band_and_preset(corner: sim.Corner, target_hz: float, start_hz: float | None = None) -> tuple[int, float, float | None]:
    """Choose the band that locks target nearest 0.8 V, and the voltage for start_hz.

    Returns band, the lock voltage for target_hz and the preset voltage
    that gives start_hz in that band (None when no start_hz is asked for).
    """
    # bisect for the two bands whose 0.8 V frequencies bracket the target;
    # frequency falls as the band number rises
    at_middle = {}
    low, high = 0, len(BANDS) - 1
    while high - low > 1:
        band = (low + high) // 2
        at_middle[band] = measure(corner, band, 0.8, "mid")
        if at_middle[band] >= target_hz:
            low = band
        else:
            high = band
    for band in (low, high):
        if band not in at_middle:
            at_middle[band] = measure(corner, band, 0.8, "mid")
    candidates = [low, high]

    # fit each candidate's curve through three points and solve for the target
    volts = np.array([0.6, 0.8, 1.0])
    fits = {}
    for band in candidates:
        hz = np.array([measure(corner, band, 0.6, "fit"), at_middle[band], measure(corner, band, 1.0, "fit")])
        fits[band] = np.polyfit(volts, hz, 2)
    solutions = {band: solve(fits[band], target_hz) for band in candidates}
    reachable = {band: v for band, v in solutions.items() if v is not None}
    if not reachable:
        raise sim.SimulationError(f"no band reaches {target_hz / 1e6:.1f} MHz within {LIMITS} V")
    band = min(reachable, key=lambda b: abs(reachable[b] - 0.8))
    lock = reachable[band]
    if start_hz is None:
        print(f"band {band}: lock {lock:.4f} V", flush=True)
        return band, lock, None
    preset = solve(fits[band], start_hz)
    if preset is None:
        raise sim.SimulationError(f"band {band} does not reach {start_hz / 1e6:.1f} MHz within {LIMITS} V")

    # correct the preset once against a direct run
    reached = measure(corner, band, preset, "check")
    slope = np.polyval(np.polyder(fits[band]), preset)
    preset += (start_hz - reached) / slope
    print(f"band {band}: lock {lock:.4f} V, preset {preset:.4f} V", flush=True)
    return band, lock, preset


def solve(fit: np.ndarray, goal: float) -> float | None:
    """Control voltage nearest 0.8 V at which a fitted band reaches goal."""
    roots = np.roots(fit - np.array([0.0, 0.0, goal]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and LIMITS[0] <= r.real <= LIMITS[1]]
    return float(min(real, key=lambda v: abs(v - 0.8))) if real else None
