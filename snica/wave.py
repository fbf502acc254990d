"""Waveform files written by ngspice."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, empty or garbled."""


def read_table(path, scales):
    """Read the header and rows of a `wrdata` file written with wr_vecnames.

    The first column must be one of the given scales. Returns the header names
    and the rows as one array.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    names = lines[0].split()
    if not names or names[0] not in scales:
        raise WaveformError(f"{path}: first line is not a vector header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    return names, data


def read_wrdata(path):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array, with the scale under "time"
    or "frequency".
    """
    names, data = read_table(path, ("time", "frequency"))
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: scale is not monotonic")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    """Return one column, failing plainly when it is absent."""
    if name not in waves:
        raise WaveformError(f"missing vector {name!r}; have {sorted(waves)}")
    return waves[name]
