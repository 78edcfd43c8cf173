"""Endpoint integral nonlinearity of the integrating ramp, charge in to voltage out."""

import argparse

import numpy as np

from hawcol import waveform

LOW = 0.5
HIGH = 1.3


def endpoint_deviation(time, charge, out, low=LOW, high=HIGH):
    """Output between the low and high crossings, and its deviation from the line through them in % of (high - low)."""
    up_low = waveform.rising_edges(time, out, low)
    up_high = waveform.rising_edges(time, out, high)
    if len(up_low) == 0 or len(up_high) == 0:
        raise waveform.WaveformError(f"the output does not cross {low} V and {high} V upwards")
    t_low, t_high = up_low[0], up_high[-1]
    if t_high <= t_low:
        raise waveform.WaveformError("the high endpoint comes before the low one")
    q_low, q_high = np.interp([t_low, t_high], time, charge)
    if q_high <= q_low:
        raise waveform.WaveformError("no charge flowed between the endpoints")
    inside = (time > t_low) & (time < t_high)
    if np.count_nonzero(inside) < 3:
        raise waveform.WaveformError("fewer than three samples lie between the endpoints")
    line = low + (charge[inside] - q_low) * (high - low) / (q_high - q_low)
    return out[inside], (out[inside] - line) / (high - low) * 100.0


def endpoint_inl(time, charge, out, low=LOW, high=HIGH):
    """Largest deviation from the line through the low and high crossings, in % of (high - low)."""
    deviation = endpoint_deviation(time, charge, out, low, high)[1]
    return float(np.max(np.abs(deviation)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="inl.txt")
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, ["time", "out", "iph"])
    charge = waveform.running_integral(columns["time"], columns["iph"])
    print(f"inl_pct = {endpoint_inl(columns['time'], charge, columns['out']):.4f}")


if __name__ == "__main__":
    waveform.command(main, "inl")
