"""Tests of the waveform measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from devsyn.waveform import (
    WaveformError,
    average,
    crossings,
    edge_errors,
    frequency,
    high_duration,
    integral,
    pulse_widths,
    read_table,
    rising_zero,
    settle_time,
    step_level,
)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 31.25e-9


def pair_errors(name):
    table = read_table(CASES / name)
    reference = crossings(table.time, table["v(ref)"], 0.9)
    feedback = crossings(table.time, table["v(fb)"], 0.9)
    return edge_errors(reference, feedback)


def test_feedback_late_gives_positive_error():
    _, errors = pair_errors("pair_ref_first.txt")
    assert len(errors) == 12
    assert np.allclose(errors, 137e-12, atol=0.5e-12)


def test_feedback_early_gives_negative_error():
    _, errors = pair_errors("pair_fb_first.txt")
    assert len(errors) == 12
    assert np.allclose(errors, -61e-12, atol=0.5e-12)


def test_falling_edges_are_not_taken_for_rising():
    table = read_table(CASES / "pair_ref_first.txt")
    rising = crossings(table.time, table["v(ref)"], 0.9, rising=True)
    falling = crossings(table.time, table["v(ref)"], 0.9, rising=False)
    assert np.allclose(rising[:3], PERIOD * np.arange(1, 4) + 25e-12, atol=1e-13)
    assert np.allclose(falling[:3] - rising[:3], PERIOD / 2, atol=1e-13)


def test_settle_time_of_decaying_error():
    times, errors = pair_errors("pair_settling.txt")
    settled = settle_time(times, errors, start=times[0], limit=50e-12)
    assert settled == pytest.approx(6 * PERIOD, abs=1e-12)


def test_settle_time_needs_edges_after_settling():
    times = PERIOD * np.arange(10)
    errors = np.array([300e-12] * 8 + [10e-12] * 2)
    assert math.isinf(settle_time(times, errors, start=0.0, limit=50e-12))


def test_high_duration_and_frequency():
    table = read_table(CASES / "pair_ref_first.txt")
    assert high_duration(table.time, table["v(ref)"], 0.9) == pytest.approx(PERIOD / 2, abs=1e-13)
    edges = crossings(table.time, table["v(ref)"], 0.9)
    assert frequency(edges, 0.0, 1.0) == pytest.approx(32e6, rel=1e-9)


def test_average_of_known_ramp():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 2.0, 2.0])
    assert average(time, signal, 0.0, 2.0) == pytest.approx(1.5, rel=1e-3)
    with pytest.raises(WaveformError):
        average(time, signal, 0.5, 3.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_table(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(WaveformError, match="not a number"):
        read_table(CASES / "garbled.txt")


def test_unknown_column_fails():
    table = read_table(CASES / "pair_ref_first.txt")
    with pytest.raises(WaveformError, match="no column"):
        table["v(vco)"]


def test_no_edges_fails():
    with pytest.raises(WaveformError):
        edge_errors(np.array([]), np.array([1.0]))


def test_integral_of_narrow_pulse():
    # 0.6 mA for 200 ps with 10 ps edges inside a 31.25 ns cycle
    time = np.array([0.0, 10e-9, 10.01e-9, 10.21e-9, 10.22e-9, PERIOD])
    current = np.array([0.0, 0.0, 0.6e-3, 0.6e-3, 0.0, 0.0])
    charge = integral(time, current, 0.0, PERIOD)
    assert charge == pytest.approx(0.6e-3 * 210e-12, rel=1e-9)
    assert integral(time, current, 10.1e-9, PERIOD) == pytest.approx(0.6e-3 * 115e-12, rel=1e-6)
    with pytest.raises(WaveformError):
        integral(time, current, -1e-9, PERIOD)


def test_step_level_removes_a_drifting_baseline():
    # 600 uA for 10 ns on a baseline falling from 40 to 38 uA over 30 ns
    time = np.linspace(0.0, 30e-9, 30001)
    baseline = 40e-6 - 2e-6 * time / 30e-9
    pulse = np.where((time >= 10e-9) & (time < 20e-9), 600e-6, 0.0)
    level = step_level(time, baseline + pulse, 10e-9, (3e-9, 8e-9), (-6e-9, -1e-9), (13e-9, 18e-9))
    assert level == pytest.approx(600e-6, rel=1e-4)
    sink = step_level(time, baseline - pulse, 10e-9, (3e-9, 8e-9), (-6e-9, -1e-9), (13e-9, 18e-9))
    assert sink == pytest.approx(-600e-6, rel=1e-4)


def test_step_level_needs_quiet_windows_around_it():
    time = np.linspace(0.0, 30e-9, 301)
    with pytest.raises(WaveformError, match="before and after"):
        step_level(time, time, 10e-9, (3e-9, 8e-9), (6e-9, 9e-9), (13e-9, 18e-9))


def test_pulse_widths_of_unequal_pulses():
    # 290 ps and 315 ps pulses, the second starting later, and one outside the span
    time = np.array([0.0, 1e-9, 1.01e-9, 1.29e-9, 1.30e-9, 2e-9, 2.01e-9, 2.315e-9, 2.325e-9, 9e-9, 9.01e-9, 9.5e-9, 9.51e-9, 10e-9])
    signal = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    widths = pulse_widths(time, signal, 0.9, 0.5e-9, 5e-9)
    assert np.allclose(widths, [290e-12, 315e-12], atol=1e-13)


def test_pulse_widths_fails_on_an_open_pulse():
    time = np.array([0.0, 1e-9, 1.01e-9, 2e-9])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    with pytest.raises(WaveformError, match="never falls"):
        pulse_widths(time, signal, 0.9, 0.0, 2e-9)


def bent_charge(delay):
    """Net charge per cycle against the feedback delay, bending like a pump's at ff_hot.

    Zero at -4.5 ps, with a slope of 0.83 fC/ps at -27 ps and 0.37 fC/ps at
    +18 ps.
    """
    return 31e-15 * (1 - np.exp(-(delay + 4.5e-12) / 56e-12))


def test_line_over_wide_steps_misses_a_bent_zero():
    # the straight line through steps 25 ps either side reads several ps high
    delays = np.array([-25e-12, 25e-12])
    slope, intercept = np.polyfit(delays, bent_charge(delays), 1)
    assert -intercept / slope - (-4.5e-12) > 4e-12


# fb steps of the calibration-path bench: 4 ps apart across the 10 ps limit
STEPS = np.array([-20, -10, -6, -2, 2, 6, 10, 20]) * 1e-12


def test_rising_zero_of_a_bent_curve_from_close_steps():
    zero, slope = rising_zero(STEPS, bent_charge(STEPS))
    assert zero == pytest.approx(-4.5e-12, abs=0.05e-12)
    assert slope == pytest.approx(31e-15 / 56e-12, rel=0.05)


def test_rising_zero_of_a_bent_curve_beyond_the_limit():
    # a zero at +14.5 ps lies between the steps 10 ps apart
    zero, _ = rising_zero(STEPS, bent_charge(STEPS - 19e-12))
    assert zero == pytest.approx(14.5e-12, abs=0.3e-12)


def test_rising_zero_takes_points_in_any_order():
    delays = np.array([8e-12, -4e-12, 0.0, 4e-12, -8e-12])
    zero, _ = rising_zero(delays, 2.0 * (delays - 1e-12))
    assert zero == pytest.approx(1e-12, abs=1e-18)


def test_rising_zero_at_a_point():
    zero, _ = rising_zero(np.array([-4.0, 0.0, 4.0]), np.array([-1.0, 0.0, 1.0]))
    assert zero == 0.0


def test_rising_zero_outside_the_points_fails():
    with pytest.raises(WaveformError, match="does not cross zero"):
        rising_zero(STEPS, bent_charge(STEPS - 30e-12))


def test_rising_zero_of_a_curve_that_turns_back_fails():
    with pytest.raises(WaveformError, match="does not rise"):
        rising_zero(np.array([-8.0, -4.0, 0.0, 4.0]), np.array([-2.0, 1.0, -1.0, 2.0]))
