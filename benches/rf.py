import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, min_rows=2):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    names = [name.lower() for name in lines[0].split()]
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: no header of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names")
    try:
        data = np.loadtxt(lines[1:], ndmin=2) if len(lines) > 1 else np.empty((0, len(names)))
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled ({error})") from None
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {len(names)}")
    if len(data) < min_rows:
        raise MeasurementError(f"{path}: {len(data)} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: scale not monotonic")

    # ngspice can repeat a time point at a breakpoint: keep the later row
    keep = np.append(np.diff(scale) > 0, True)
    return {name: data[keep, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no column {name}") from None


def log_records(path, keyword, prefix="bench"):
    """Fields after 'prefix keyword' on each matching line of a log, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    records = []
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == prefix and fields[1] == keyword:
            records.append(fields[2:])
    return records


def log_number(path, keyword):
    """The single number recorded under keyword."""
    records = log_records(path, keyword)
    if len(records) != 1 or len(records[0]) != 1:
        raise MeasurementError(f"{path}: expected one '{keyword}' record, found {len(records)}")
    return to_number(records[0][0])


def to_number(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"not a number: {text}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"not finite: {text}")
    return value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def cycles_in(start, stop, frequency):
    """Whole periods of frequency that fit in [start, stop]."""
    return int(math.floor((stop - start) * frequency + 1e-6))


def tone(time, signal, frequency, start, stop, points=64, min_samples=8):
    """Complex peak amplitude at frequency, by a DFT over the whole cycles from start."""
    cycles = cycles_in(start, stop, frequency)
    if cycles < 1:
        raise MeasurementError(f"window {start:g}..{stop:g} s holds no whole cycle")
    stop = start + cycles / frequency
    _check_span(time, start, stop)
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < min_samples * cycles:
        raise MeasurementError(f"{inside} samples in {cycles} cycles: too coarse")

    count = cycles * points
    grid = start + np.arange(count) / (frequency * points)
    samples = np.interp(grid, time, signal)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def envelope(time, signal, frequency, start, stop, points=64):
    """Sliding one-period DFT magnitude, each value stamped at the end of its period."""
    period = 1.0 / frequency
    _check_span(time, start - period, stop)
    step = period / points
    count = int(math.floor((stop - start) / step + 1e-6)) + points
    grid = start - period + np.arange(count) * step
    rotated = np.interp(grid, time, signal) * np.exp(-2j * np.pi * frequency * grid)
    running = np.concatenate(([0.0], np.cumsum(rotated)))
    sums = running[points:] - running[:-points]
    stamps = grid[0] + np.arange(len(sums)) * step + period
    return stamps, 2.0 / points * np.abs(sums)


def crossings(time, signal, level, rising):
    """Times at which signal passes level in one direction, by linear interpolation."""
    below = signal < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def db20(value):
    value = np.asarray(value, dtype=float)
    if np.any(value <= 0):
        raise MeasurementError("zero amplitude")
    return 20.0 * np.log10(value)


def _check_span(time, start, stop):
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:g}..{stop:g} s outside the data {time[0]:g}..{time[-1]:g} s")


def run_post(measure, program):
    """Print measure(run folder)'s figures as 'name = value', or fail with nothing printed."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        figures = measure(Path(folder))
    except (MeasurementError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0
