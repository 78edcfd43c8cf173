"""Waveform files written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, needed=()):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: too short to hold a waveform")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in needed:
        if name.lower() not in columns:
            raise WaveformError(f"{path}: no column {name}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: the scale runs backwards")
    return columns


def read_run(name, needed=()):
    """A waveform file in the folder of the simulation run."""
    return read(run_folder() / name, needed)


def running_integral(time, signal):
    """Integral of signal from the first sample to each sample, by the trapezoid rule."""
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))])


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def value_at(time, signal, when):
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise WaveformError("a requested time lies outside the waveform")
    return np.interp(when, time, signal)


def mean_over(time, signal, start, stop):
    """Time average of signal from start to stop, by the trapezoid rule."""
    if stop <= start:
        raise WaveformError("an averaging window is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveformError("an averaging window lies outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def run_folder():
    """The folder of the simulation run: signoff's run folder, or the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def command(main, name, errors=(WaveformError, ValueError)):
    """Run a measurement's main, and exit non-zero with one line on stderr if it can't measure."""
    try:
        main()
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
