"""Tests of the counter output stage that the calibration-path deck takes from div23_first."""

from pathlib import Path

import pytest

from devsyn.calpath import COUNTER_STAGE, counter_stage
from devsyn.sim import SimulationError

CASE = Path(__file__).parent / "cases" / "div23_first_stage.spice"


def test_stage_holds_the_six_devices_of_div23_first():
    lines = counter_stage(CASE).splitlines()
    assert lines[0] == ".subckt counter_stage fin ym rstb modout vdd vss"
    assert lines[-1] == ".ends counter_stage"
    names = [line.split()[0].lower() for line in lines[1:-1]]
    assert names == list(COUNTER_STAGE)
    # the device of div23 with the same name is not taken
    assert "W=9" not in "\n".join(lines)
    assert "xmpym" not in names


def test_continued_line_is_joined():
    text = counter_stage(CASE)
    assert "W=2.0 nf=1 ad='W*0.29' as='W*0.29' nrd=0 nrs=0" in text


def test_missing_device_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XMPor")))
    with pytest.raises(SimulationError, match="xmpor"):
        counter_stage(netlist)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div2 a b\n.ends\n")
    with pytest.raises(SimulationError):
        counter_stage(netlist)
