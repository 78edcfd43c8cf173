"""Settling time of a pixel readout to within a tolerance of its final value."""

import argparse

import numpy as np

from hawcol import waveform

TOLERANCE = 1e-3
FINAL_WINDOW = 1.0e-6


def settling_time(time, out, start, tolerance=TOLERANCE, final_window=FINAL_WINDOW):
    """Time from start until out last leaves its final course plus or minus tolerance (s).

    The final course is a straight line fitted to the last final_window of the record, so a
    steady drift (column leakage at 125 C) is followed and not counted as settling. The drift is
    returned in V/s for the report.
    """
    if start < time[0] or start >= time[-1] - final_window:
        raise waveform.WaveformError("the start edge leaves no settled tail in the waveform")
    tail = time >= time[-1] - final_window
    if np.count_nonzero(tail) < 3:
        raise waveform.WaveformError("too few points in the settled tail")
    slope, intercept = np.polyfit(time[tail], out[tail], 1)
    after = time >= start
    times, values = time[after], out[after] - (slope * time[after] + intercept)
    residual = values[times >= time[-1] - final_window]
    if np.max(np.abs(residual)) > tolerance / 2:
        raise waveform.WaveformError("the output is still moving in the tail: it never settles within the waveform")
    outside = np.nonzero(np.abs(values) > tolerance)[0]
    final = slope * times[-1] + intercept
    if outside.size == 0:
        return 0.0, final, slope
    last = outside[-1]
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    edge = tolerance if v0 > 0 else -tolerance
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - start), final, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="settling.txt")
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, ["time", "out", "sel_drv"])
    time = columns["time"]
    edges = waveform.rising_edges(time, columns["sel_drv"], 0.5 * np.max(columns["sel_drv"]))
    if len(edges) != 1:
        raise waveform.WaveformError(f"{len(edges)} select edges, one expected")
    settle, final, slope = settling_time(time, columns["out"], edges[0])
    start_level = waveform.value_at(time, columns["out"], edges[0])
    print(f"step_mv = {abs(final - start_level) * 1e3:.2f}")
    print(f"drift_mv_per_us = {slope * 1e-3:.3f}")
    print(f"settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    waveform.command(main, "settling")
