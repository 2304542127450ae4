"""Waveform files written by ngspice's wrdata, and the edges and windows read from them."""

import math
import sys

import numpy as np


class WaveformError(Exception):
    pass


def read(path, wanted):
    """Columns of a wrdata file (single time scale, vector names on the first line), by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: the first line does not name the vectors, starting with time")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 10:
        raise WaveformError(f"{path}: only {len(rows)} rows")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(row)} fields, {len(header)} expected")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in ["time", *wanted]}


def crossings(time, values, level, edge):
    """Times at which values cross level, rising (edge 'rise') or falling ('fall'), interpolated."""
    above = values > level
    if edge == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in where:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def edge(time, values, level, kind, what, after=-math.inf):
    """The first crossing after a time; a missing edge is an error."""
    found = [moment for moment in crossings(time, values, level, kind) if moment > after]
    if not found:
        raise WaveformError(f"no {kind} edge of {what}")
    return found[0]


def window(time, values, start, stop):
    """Time and values from start to stop, with both ends interpolated in."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    return moments, np.interp(moments, time, values)


def integral(time, values, start, stop):
    moments, samples = window(time, values, start, stop)
    return float(np.sum(np.diff(moments) * (samples[1:] + samples[:-1]) / 2))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def peak(time, values, start, stop):
    return float(np.max(window(time, values, start, stop)[1]))


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure(sys.argv[1:]))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
