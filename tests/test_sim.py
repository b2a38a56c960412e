"""Tests of the ngspice log and record checks."""

import numpy as np
import pytest

from devsyn.sim import FAILURE, SimulationError, check_span
from devsyn.waveform import Table


@pytest.mark.parametrize(
    "line",
    [
        "doAnalyses: TRAN:  Timestep too small; time = 4.8875e-08, timestep = 1.25e-23",
        "tran simulation(s) aborted",
        "Error: measure  tpd  trig(TRIG) : bad syntax",
        "Error: unknown subckt: x1 a b nothere",
        "Error: -5 out of range for cosh; then more",
    ],
)
def test_failures_are_found(line):
    assert FAILURE.search(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n")


@pytest.mark.parametrize(
    "line",
    [
        "Error: -926.692 out of range for cosh",
        "Warning: singular matrix:  check node xpll.xvco.xcv2.p2",
        "Note: Starting dynamic gmin stepping",
    ],
)
def test_recovered_notices_pass(line):
    assert not FAILURE.search(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n")


def test_short_record_fails():
    table = Table(np.array([0.0, 1e-9, 2e-9]), {})
    check_span(table, 2e-9, "run")
    with pytest.raises(SimulationError, match="ends at"):
        check_span(table, 3e-9, "run")
