"""Reset-level offset before and after the wake-up calibration."""

import argparse

import numpy as np

from hawcol import waveform

SETTLE_AFTER_READY = 1.0e-6
AVERAGE_WINDOW = 0.5e-6


def offsets(columns):
    """Offset at the first comparison (zero trim) and residual once ready, both out minus vref (V)."""
    time = columns["time"]
    difference = columns["out"] - columns["vref"]
    swing = np.max(columns["cmp_clk"])
    first_compare = waveform.rising_edges(time, columns["cmp_clk"], 0.5 * swing)
    ready = waveform.rising_edges(time, columns["ready"], 0.5 * np.max(columns["ready"]))
    if len(first_compare) == 0:
        raise waveform.WaveformError("no comparison was made")
    if len(ready) == 0:
        raise waveform.WaveformError("ready never rose")
    before = float(waveform.value_at(time, difference, first_compare[0]))
    start = ready[0] + SETTLE_AFTER_READY
    after = float(waveform.mean_over(time, difference, start, start + AVERAGE_WINDOW))
    return before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="calibration.txt")
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, ["time", "out", "vref", "cmp_clk", "ready"])
    before, after = offsets(columns)
    print(f"before_mv = {abs(before) * 1e3:.3f}")
    print(f"before_signed_mv = {before * 1e3:.3f}")
    print(f"residual_signed_mv = {after * 1e3:.3f}")
    print(f"residual_mv = {abs(after) * 1e3:.3f}")


if __name__ == "__main__":
    waveform.command(main, "offset")
