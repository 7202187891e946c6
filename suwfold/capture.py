"""Code capture from ngspice ``wrdata`` output."""

from pathlib import Path

import numpy as np


class CaptureError(ValueError):
    """The run's output cannot give codes."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the column names and a 2-D array, the first column being time.
    """
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CaptureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CaptureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise CaptureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise CaptureError(f"{path}: time does not increase")
    return names, data


def _column_index(names):
    index = {}
    for column, name in enumerate(names):
        bare = name.lower()
        if bare.startswith("v(") and bare.endswith(")"):
            bare = bare[2:-1]
        index[bare] = column
    return index


def column(names, name):
    """Column index of one node, as ngspice names it (v(done) or done)."""
    index = _column_index(names)
    if name not in index:
        raise CaptureError(f"missing column: {name}")
    return index[name]


def bit_columns(names, prefix, width):
    """Column indices of PREFIX0 .. PREFIX(width-1), as ngspice names them (v(dout0) or dout0)."""
    index = _column_index(names)
    missing = [f"{prefix}{bit}" for bit in range(width) if f"{prefix}{bit}" not in index]
    if missing:
        raise CaptureError(f"missing columns: {', '.join(missing)}")
    return [index[f"{prefix}{bit}"] for bit in range(width)]


def sample_codes(names, data, times, prefix="dout", width=6, threshold=None, margin=0.1):
    """Codes on the bit columns at the given times.

    Each bit is read by interpolation at its sample time. A bit within ``margin`` of
    the supply of the threshold (a bus caught switching) is an error, not a guess.
    """
    columns = bit_columns(names, prefix, width)
    time = data[:, 0]
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise CaptureError("no sample times")
    if times.min() < time[0] or times.max() > time[-1]:
        raise CaptureError("sample times outside the run")
    high = max(data[:, column].max() for column in columns)
    if threshold is None:
        threshold = high / 2
    codes = np.zeros(times.size, dtype=int)
    for bit, column in enumerate(columns):
        level = np.interp(times, time, data[:, column])
        unsure = np.abs(level - threshold) < margin * max(high, 1e-9)
        if np.any(unsure):
            first = times[np.argmax(unsure)]
            raise CaptureError(f"{prefix}{bit} is between levels at {first:.4e} s")
        codes += (level > threshold).astype(int) << bit
    return codes
