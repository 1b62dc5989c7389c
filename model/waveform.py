"""Waveforms written by ngspice's wrdata, and the measurements taken on them."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform is missing, garbled, or does not hold the event that was asked for."""


def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column is the scale (time or frequency), named as in the header.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data below the header")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector names in the header")
    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(row)} fields for {len(names)} vectors")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def vector(data, name):
    """One vector of read_wrdata's result, with a clear error when the run did not write it."""
    try:
        return data[name]
    except KeyError:
        raise MeasurementError(f"no vector {name}; the file has {', '.join(data)}") from None


def _check_scale(scale, values):
    if len(scale) != len(values) or len(scale) < 2:
        raise MeasurementError("a waveform needs two or more points, as many on the scale as in the values")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError("the scale of a waveform must rise strictly")


def crossing(time, values, level, edge, after=None):
    """The first time after `after` at which the waveform crosses `level` on a rising or falling edge."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    _check_scale(time, values)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    start = time[0] if after is None else after
    above = values > level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in steps:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when >= start:
            return float(when)
    raise MeasurementError(f"no {edge} through {level:g} after {start:g}")


def value_at(time, values, when):
    """The waveform at `when`, linearly interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    _check_scale(time, values)
    if not (math.isfinite(when) and time[0] <= when <= time[-1]):
        raise MeasurementError(f"{when:g} lies outside the run, {time[0]:g} to {time[-1]:g}")
    return float(np.interp(when, time, values))


def falling_segment(time, values, start, stop):
    """The part of a waveform from `start` to where it stops falling or reaches `stop`, as (time, values)."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    _check_scale(time, values)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"{start:g} lies outside the run, {time[0]:g} to {time[-1]:g}")
    keep = time >= start
    time, values = time[keep], values[keep]
    end = len(values)
    below = np.nonzero(values <= stop)[0]
    if len(below):
        end = min(end, below[0] + 1)
    rising = np.nonzero(np.diff(values[:end]) >= 0)[0]
    if len(rising):
        end = min(end, rising[0] + 1)
    if end < 3:
        raise MeasurementError(f"the waveform does not fall after {start:g}")
    return time[:end], values[:end]
