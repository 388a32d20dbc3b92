"""Reading ngspice wrdata files and finding threshold crossings."""

import math
import os
import pathlib

import numpy as np


class MeasurementError(Exception):
    """The input cannot give a trustworthy figure."""


def bench_log(path=None):
    """Text of a bench's run.log: the path given, or run.log in $SIGNOFF_DIR for a post script."""
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        path = pathlib.Path(folder) / "run.log"
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def read_wrdata(path, required=()):
    """Columns of a file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"waveform file {path} has no data")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasurementError(f"waveform file {path} has no header starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"waveform file {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"waveform file {path} has time running backwards")
    columns = {name.lower(): data[:, k] for k, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"waveform file {path} lacks {', '.join(missing)}")
    return columns


def crossing(time, value, level, rising, start, stop):
    """First time in [start, stop) at which value crosses level in the given
    direction, linearly interpolated, or None."""
    first = int(np.searchsorted(time, start, side="left"))
    last = int(np.searchsorted(time, stop, side="left"))
    if first == 0:
        first = 1
    for k in range(first, min(last + 1, len(time))):
        before, after = value[k - 1], value[k]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            at = time[k - 1] + fraction * (time[k] - time[k - 1])
            if at >= start and at < stop:
                return at
    return None


def sample(time, value, at):
    """Value at a time, linearly interpolated inside the record."""
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"sample at {at:.4g} s lies outside the record")
    result = float(np.interp(at, time, value))
    if math.isnan(result):
        raise MeasurementError(f"sample at {at:.4g} s is not a number")
    return result
