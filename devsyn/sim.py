"""Running ngspice from command benches."""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 32e6
PERIOD = 1 / REFERENCE_HZ
# The bench reference is a sine, as from a crystal oscillator, squared by
# refbuf. Its phase puts the first rising mid-supply crossing a quarter
# period in, so the source starts at 0 V with the supply.
REF_DELAY = PERIOD / 4
REF_SOURCE_OHMS = 50
SPICE_INIT = "set ngbehavior=hsa\nset num_threads=1\n"
# The kit's varactor model reports "out of range for cosh" on some Newton
# iterations of the operating point and then converges, so that notice alone
# is not a failure. Every other error is.
FAILURE = re.compile(
    r"^(error|fatal)(?!: -?[0-9.e+-]+ out of range for \w+$)|timestep too small|simulation\(s\) aborted"
    r"|no convergence|could not find a valid modelname|unknown subckt|unable to find definition",
    re.IGNORECASE | re.MULTILINE,
)
PROGRESS = re.compile(r"Reference value :\s*(\S+)")


class SimulationError(RuntimeError):
    """ngspice did not complete a run."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str

    @classmethod
    def from_environment(cls) -> "Corner":
        """Read the corner that signoff hands to a command bench."""
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                seed=os.environ.get("SIGNOFF_SEED", ""),
            )
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None

    def preamble(self) -> str:
        """Models, corner parameters and cells for a deck of this corner."""
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        return f".include {self.header}\n.include {self.netlist}\n"


def run(deck: str, folder: Path, name: str, progress: float = 100e-9) -> str:
    """Write deck as NAME.sp in folder, run ngspice on it, return the log.

    The simulated time is printed every `progress` seconds of it as the run
    goes.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"ngspice {path.name} in {folder}", flush=True)
    process = subprocess.Popen(
        ["ngspice", "-b", path.name],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    chunks = []
    shown = 0.0
    for line in process.stdout:
        chunks.append(line)
        for value in PROGRESS.findall(line):
            if float(value) >= shown + progress:
                shown = float(value)
                print(f"{name}: {shown * 1e9:.0f} ns", flush=True)
    returncode = process.wait()
    log = "".join(chunks)
    (folder / f"{name}.log").write_text(log)
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}; see {folder / name}.log")
    failure = FAILURE.search(log)
    if failure:
        raise SimulationError(f"{name}: {failure.group(0)!r} in {folder / name}.log")
    return log


def reference_source(vdd: float) -> str:
    """The bench reference: a 32 MHz sine from 0 V to vdd through 50 ohm into node ref."""
    return (f"vrefsrc refsrc 0 sin({vdd / 2} {vdd / 2} {REFERENCE_HZ:g} 0 0 -90)\n"
            f"rref refsrc ref {REF_SOURCE_OHMS}")


def figure(log: str, name: str) -> float:
    """The one value that a run printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]!r} is not a number") from None


def check_span(table, stop: float, name: str) -> None:
    """Fail unless a waveform record reaches the end of its run."""
    if table.time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{name}: the record ends at {table.time[-1]:.4g} s, before {stop:.4g} s")
