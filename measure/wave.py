"""Transient waveforms that a deck wrote with wrdata."""

from pathlib import Path

import numpy as np

from measure.log import MeasureError


def load_table(path, vectors, width):
    """The numbers of an ngspice wrdata file that holds vectors of width columns each, scale included."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != width * vectors or len(table) < 4:
        raise MeasureError(f"{path}: expected {vectors} vectors, found {table.shape[1]} columns")
    return table


def read_real(path, columns):
    """Time and the real vectors of an ngspice wrdata file (a time column before each vector)."""
    table = load_table(path, columns, 2)
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, [table[:, 2 * k + 1] for k in range(columns)]


def crossing(time, volts, index, level):
    """The time between samples index and index + 1 at which the trace passes level."""
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
