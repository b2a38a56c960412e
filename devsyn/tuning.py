"""Band and lock-voltage search on the VCO at one corner."""

from __future__ import annotations

import re
from dataclasses import dataclass

from devsyn import sim

# Whole-circuit runs and the tuning runs that set their presets share one
# step limit, integration method and device bypass, so both see the same
# numerical frequency error and the preset holds. The whole circuit must fit
# its CPU budget, which sets the step: at 24.7 ps the trapezoidal rule runs
# the VCO about 0.66% slow and device bypass moves it 0.11% back (Gear was
# 1.8% slow at 19.3 ps). The limit is deliberately not a round number: with
# xtrtol the step sits at this limit, and a step grid that lands on a source
# breakpoint to within 1e-22 s stops ngspice with "timestep too small".
MAX_STEP = "24.7p"
OPTIONS = "method=trap bypass=1"
# The whole circuit's XSPICE devices would cut trtol to 1, and xtrtol puts
# it back to the default of the tuning runs, which have none. Its truncation
# error is then loose, which a phase error of 50 ps tolerates.
XTRTOL = 7
RUN = 38e-9
WINDOW_START = 17e-9
PERIODS = 30
SEARCH_VOLTS = 0.8
SECOND_STEP = 0.2
LIMITS = (0.35, 1.3)


@dataclass
class Lock:
    band: int
    volts: float
    hz: float
    hz_per_volt: float


def vco_circuit(vdd: float) -> str:
    """The VCO with its bias, buffer and divider load, band and control from sources.

    Each run starts from the operating point, where the varactor gate bias
    has settled (from 0 V its regulator takes about 150 ns), and the tank
    from a small imbalance.
    """
    return f"""vdd vdd 0 {vdd}
iib vdd ibias 10u
vb2 pb2 0 0
vb1 pb1 0 0
vb0 pb0 0 0
rb2 pb2 band2 1k
rb1 pb1 band1 1k
rb0 pb0 band0 1k
vctl vctrl 0 {SEARCH_VOLTS}
xbias ibias ib_vco ib_cp ib_buf vdd 0 bias
rcp vdd ib_cp 100k
rbuf vdd ib_buf 100k
xvco vctrl band2 band1 band0 vp vn ib_vco vdd 0 vco
xvbuf vp vn ck ckb lo_p lo_n vdd 0 vco_buf
xdiv2 ck vdd half vdd 0 div2
cckb ckb 0 8f
clop lo_p 0 50f
clon lo_n 0 50f
.nodeset v(xvco.gate_vp)={vdd * 0.64} v(xvco.gate_vn)={vdd * 0.64} v(xvco.vgate)={vdd * 0.64} v(xvco.vref)={vdd * 0.64}
.ic v(vp)={vdd * 0.45 + 0.05} v(vn)={vdd * 0.45 - 0.05}
.option {OPTIONS}
"""


def lock_deck(corner: sim.Corner, target_hz: float, extra: str = "", extra_control: str = "") -> str:
    """One ngspice run that picks the band and finds its lock voltage.

    The band is bisected at 0.8 V, the one of the two bracketing bands
    nearer the target there is kept, and the lock voltage comes from two
    secant steps on direct runs. extra adds elements to the deck and
    extra_control adds lines after the first run.
    """
    vdd = corner.vdd
    return f"""* VCO lock search at {corner.name}
{corner.preamble()}{vco_circuit(vdd)}{extra}
.control
set noaskquit
let target = {target_hz}
let vdd = {vdd}
let hz = 0

* bisect the bands at 0.8 V; frequency falls as the band number rises
let low = 0
let high = 7
let at_low = 0
let at_high = 0
let band = 0
let first = 1
while high - low > 1
  let band = floor((low + high) / 2)
  let volts = {SEARCH_VOLTS}
  {_run_block(extra_control)}
  if hz >= target
    let low = band
    let at_low = hz
  else
    let high = band
    let at_high = hz
  end
end

* measure whichever end of the bracket bisection never ran
let volts = {SEARCH_VOLTS}
if at_low = 0
  let band = low
  {_run_block()}
  let at_low = hz
end
if at_high = 0
  let band = high
  {_run_block()}
  let at_high = hz
end

* keep the band nearer the target at 0.8 V
let band = low
let hz_a = at_low
if target - at_high < at_low - target
  let band = high
  let hz_a = at_high
end
let volts_a = {SEARCH_VOLTS}

* two secant steps on direct runs
let volts = volts_a + {SECOND_STEP}
if hz_a > target
  let volts = volts_a - {SECOND_STEP}
end
{_run_block()}
let volts_b = volts
let hz_b = hz
let volts = volts_b + (target - hz_b) * (volts_b - volts_a) / (hz_b - hz_a)
let volts = max(min(volts, {LIMITS[1]}), {LIMITS[0]})
{_run_block()}
let volts_c = volts
let hz_c = hz
let lock = volts_c + (target - hz_c) * (volts_c - volts_b) / (hz_c - hz_b)
echo "lock_band = $&band"
echo "lock_volts = $&lock"
echo "lock_secant_volts = $&volts_c"
echo "lock_secant_hz = $&hz_c"
let slope = (hz_c - hz_b) / (volts_c - volts_b)
echo "lock_hz_per_volt = $&slope"
.endc
.end
"""


def _run_block(extra_control: str = "") -> str:
    """Control lines that run the VCO at band and volts and set hz (0 when it does not oscillate)."""
    return f"""let b2 = floor(band / 4)
  let b1 = floor((band - 4 * b2) / 2)
  let b0 = band - 4 * b2 - 2 * b1
  let vb2 = b2 * vdd
  let vb1 = b1 * vdd
  let vb0 = b0 * vdd
  alter vb2 dc = $&vb2
  alter vb1 dc = $&vb1
  alter vb0 dc = $&vb0
  alter vctl dc = $&volts
  tran 5p {RUN} 0 {MAX_STEP}
  let vd = v(vp) - v(vn)
  let t_a = 0
  let t_b = 0
  meas tran t_a when vd=0 rise=1 from={WINDOW_START}
  meas tran t_b when vd=0 rise={PERIODS + 1} from={WINDOW_START}
  let hz = 0
  if t_b > t_a
    let hz = {PERIODS} / (t_b - t_a)
  end
  echo "tuning band $&band at $&volts V: $&hz Hz"
  if first = 1
{extra_control}
  end
  let first = 0
  destroy all"""


POINT = re.compile(r"^tuning band (\S+) at (\S+) V: (\S+) Hz$", re.MULTILINE)


def find_lock(corner: sim.Corner, target_hz: float, name: str = "lock", extra: str = "", extra_control: str = "") -> tuple[Lock, str]:
    """Band and lock voltage for target_hz at this corner, from one ngspice run.

    Returns the lock and the run's log, which holds any lines that
    extra_control printed.
    """
    log = sim.run(lock_deck(corner, target_hz, extra, extra_control), corner.folder, name)
    points = [(int(float(b)), float(v), float(f)) for b, v, f in POINT.findall(log)]
    for band, volts, hz in points:
        print(f"band {band} at {volts:.4f} V: {hz / 1e6:.2f} MHz", flush=True)
    if len(points) < 5:
        raise sim.SimulationError(f"{name}: the lock search ran only {len(points)} VCO points")
    if any(hz <= 0 for _, _, hz in points):
        raise sim.SimulationError(f"{name}: a VCO point did not oscillate")
    band = int(sim.figure(log, "lock_band"))
    volts = sim.figure(log, "lock_volts")
    hz = sim.figure(log, "lock_secant_hz")
    slope = sim.figure(log, "lock_hz_per_volt")
    if not LIMITS[0] <= volts <= LIMITS[1]:
        raise sim.SimulationError(f"{name}: band {band} locks at {volts:.3f} V, outside {LIMITS} V")
    if abs(hz / target_hz - 1) > 2e-3:
        raise sim.SimulationError(f"{name}: the last direct point is {hz / 1e6:.2f} MHz, too far from the target")
    if slope <= 0:
        raise sim.SimulationError(f"{name}: band {band} falls in frequency as the control voltage rises")
    print(f"band {band}: lock {volts:.4f} V, {slope / 1e6:.1f} MHz/V", flush=True)
    return Lock(band, volts, hz, slope), log
