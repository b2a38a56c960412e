"""Edge and phase measurements on simulated waveforms."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or signal that cannot be measured."""


@dataclass
class Table:
    time: np.ndarray
    columns: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(f"no column {name!r}; have {sorted(self.columns)}") from None


def read_table(path: str | Path) -> Table:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines ({len(lines)})")

    names = lines[0].split()
    if len(names) < 2:
        raise WaveformError(f"{path}: header has no signal names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    columns = {name.lower(): data[:, i] for i, name in enumerate(names[1:], start=1)}
    return Table(time, columns)


def crossings(time: np.ndarray, signal: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times at which signal crosses level, interpolated linearly."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_errors(reference: np.ndarray, feedback: np.ndarray, start: float = -math.inf) -> tuple[np.ndarray, np.ndarray]:
    """Pair each reference edge after start with the nearest feedback edge.

    Returns the reference edge times and feedback minus reference, so a
    positive error means the feedback edge is late.
    """
    reference = reference[reference >= start]
    if len(reference) == 0 or len(feedback) == 0:
        raise WaveformError("no edges to compare")
    position = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1)
    before = feedback[position - 1]
    after = feedback[position]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    if len(feedback) == 1:
        nearest = np.full_like(reference, feedback[0])
    return reference, nearest - reference


def settle_time(edge_times: np.ndarray, errors: np.ndarray, start: float, limit: float, hold: int = 5) -> float:
    """Time from start until |error| stays within limit to the last edge.

    The error must hold for at least `hold` edges before the end of the
    record, otherwise the loop is taken as not settled and inf is returned.
    """
    selected = edge_times >= start
    times, values = edge_times[selected], errors[selected]
    if len(times) == 0:
        raise WaveformError("no edges after the start time")
    outside = np.nonzero(np.abs(values) >= limit)[0]
    first_inside = 0 if len(outside) == 0 else outside[-1] + 1
    if len(times) - first_inside < hold:
        return math.inf
    return float(times[first_inside] - start)


def high_duration(time: np.ndarray, signal: np.ndarray, level: float) -> float:
    """Length of the first high pulse of signal."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    if len(rises) == 0:
        raise WaveformError("signal never rises")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise WaveformError("signal never falls after rising")
    return float(falls[0] - rises[0])


def average(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> float:
    """Time average of signal between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} lies outside the record")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, signal)))


def frequency(edges: np.ndarray, start: float, stop: float) -> float:
    """Mean frequency of the edges between start and stop."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise WaveformError("fewer than three edges in the window")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def integral(time: np.ndarray, signal: np.ndarray, start: float, stop: float) -> float:
    """Trapezoid integral of signal from start to stop on the record's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.trapezoid(v, t))


def step_level(time: np.ndarray, signal: np.ndarray, edge: float, window: tuple[float, float],
               before: tuple[float, float], after: tuple[float, float]) -> float:
    """Mean of signal in a window after edge, less the idle level drawn through two quiet windows.

    Each window is (start, stop) relative to edge. The idle level is a line
    through the means of the before and after windows, taken at the middle
    of the measured window, so a slow drift under the step cancels.
    """
    middle = edge + sum(window) / 2
    during = average(time, signal, edge + window[0], edge + window[1])
    points = [edge + sum(before) / 2, edge + sum(after) / 2]
    if not points[0] < middle < points[1]:
        raise WaveformError("the quiet windows must lie before and after the measured one")
    levels = [average(time, signal, edge + start, edge + stop) for start, stop in (before, after)]
    return during - float(np.interp(middle, points, levels))


def pulse_widths(time: np.ndarray, signal: np.ndarray, level: float, start: float, stop: float) -> np.ndarray:
    """Widths of the high pulses of signal that rise between start and stop."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    widths = []
    for rise in rises[(rises > start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later) == 0:
            raise WaveformError(f"the pulse rising at {rise:g} s never falls")
        widths.append(later[0] - rise)
    return np.array(widths)


def rising_zero(x: np.ndarray, y: np.ndarray) -> tuple[float, float]:
    """Where y rises through zero, by a straight line through the two points that bracket it.

    The points are taken in order of x, and y must rise from each to the
    next, so that the zero is one and lies between two neighbours. Returns
    that x and the slope between the two neighbours. A curve that bends
    keeps its zero, because only the bracketing pair is used; the closer
    the points, the smaller the error of the line between them.
    """
    order = np.argsort(x)
    x, y = np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order]
    if len(x) < 2:
        raise WaveformError("a zero needs at least two points")
    if np.any(np.diff(x) <= 0):
        raise WaveformError("two points share an x")
    if np.any(np.diff(y) <= 0):
        raise WaveformError("y does not rise from each point to the next")
    if not y[0] <= 0 <= y[-1]:
        raise WaveformError(f"y does not cross zero between x = {x[0]:g} and {x[-1]:g}")
    right = max(int(np.searchsorted(y, 0.0)), 1)
    left = right - 1
    slope = (y[right] - y[left]) / (x[right] - x[left])
    return float(x[left] - y[left] / slope), float(slope)
