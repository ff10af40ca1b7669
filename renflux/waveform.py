"""Waveform reading and cycle arithmetic."""

import math
import re

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy number."""


def spice_number(text):
    """Read a SPICE number such as 12k, 10u or 1.3."""
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*\s*",
                         str(text).lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and each requested vector name.
    """
    try:
        with open(path) as handle:
            header = handle.readline().lower().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no vector names in the first line")
    names = [name.lower() for name in names]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled line ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 10:
        raise MeasureError(f"{path}: too few or ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    data = {"time": table[:, 0]}
    for name in names:
        data[name] = table[:, header.index(name)]
    if np.any(np.diff(data["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], interpolating the ends."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s lies outside the run "
                           f"{time[0]:.6g}..{time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def rising_edges(time, values, low, high, start, stop):
    """Times at which values rise from below low to above high within [start, stop)."""
    if not low < high:
        raise MeasureError("edge thresholds must satisfy low < high")
    edges = []
    armed = None
    for moment, value in zip(time, values):
        if value < low:
            armed = True
        elif value > high:
            if armed and start <= moment < stop:
                edges.append(float(moment))
            armed = False
    return edges


def cycle_bounds(freq, first, count, phase_deg):
    """Start and stop times of whole input cycles first .. first+count-1."""
    if count < 1 or first < 0 or freq <= 0:
        raise MeasureError("bad cycle selection")
    period = 1.0 / freq
    offset = phase_deg / 360.0 * period
    return [(offset + (first + index) * period, offset + (first + index + 1) * period)
            for index in range(count)]


def whole_cycles(time, freq, phase_deg):
    """Number of whole cycles (starting at the phase offset) inside the run."""
    period = 1.0 / freq
    return int(math.floor((time[-1] - phase_deg / 360.0 * period) / period * (1 + 1e-9)))


def print_figures(figures):
    """Print (name, value) pairs as 'name = value', refusing any non-finite value."""
    if not all(math.isfinite(value) for _, value in figures):
        raise MeasureError("a figure is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
