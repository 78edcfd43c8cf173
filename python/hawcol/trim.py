"""Trim DAC step and range from the follower's settled output at each of the 32 codes, and the shift of out
that the DAC's quarter-step cell makes while the search runs."""

import argparse

import numpy as np

from hawcol import waveform

CODES = 32
MIDDLE = 16


def trim_range(shift_code0, shift_code31):
    """The smaller of the two offset shifts that the end codes reach from code 16, code 0 up and code 31 down."""
    return min(shift_code0, -shift_code31)


def figures(codes, settled):
    """Shift of out from code 16 at each code, the step, the range, the smallest step and the worst DNL (V).

    A higher code must lower out one step at a time, and the range of a DAC that does not is 0.
    """
    codes = np.asarray(codes, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if codes.shape != (CODES,) or settled.shape != codes.shape or np.any(codes != np.arange(CODES)):
        raise waveform.WaveformError(f"the trim run needs out settled at each code from 0 to {CODES - 1} in turn")
    shift = settled - settled[MIDDLE]
    steps = shift[:-1] - shift[1:]
    lsb = (shift[0] - shift[-1]) / (CODES - 1)
    if lsb <= 0:
        raise waveform.WaveformError("code 31 does not lower out below code 0")
    monotonic = shift[0] > 0 and shift[-1] < 0 and np.all(steps > 0)
    return {
        "shift": shift,
        "lsb": lsb,
        "range": trim_range(shift[0], shift[-1]) if monotonic else 0.0,
        "smallest_step": float(np.min(steps)),
        "worst_dnl": float(np.max(np.abs(steps / lsb - 1))),
    }


def search_shift(settled, searched, lsb):
    """Rise of out when search goes high, at each code, in steps (out with search high minus out with it low).

    The quarter-step cell must raise out by a quarter of the step at every code, so that each pass of the
    search stops a quarter step lower.
    """
    settled = np.asarray(settled, dtype=float)
    searched = np.asarray(searched, dtype=float)
    if settled.shape != (CODES,) or searched.shape != settled.shape:
        raise waveform.WaveformError(f"the trim run needs out with and without search at each of the {CODES} codes")
    if lsb <= 0:
        raise waveform.WaveformError("a search shift needs a positive step")
    return (searched - settled) / lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="trim.txt")
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, ["codes", "settled", "searched"])
    result = figures(columns["codes"], columns["settled"])
    shift = search_shift(columns["settled"], columns["searched"], result["lsb"])
    print(f"out at code {MIDDLE}: {columns['settled'][MIDDLE]:.5f} V, smallest step "
          f"{result['smallest_step'] * 1e3:.4f} mV, worst dnl {result['worst_dnl']:.4f} lsb")
    print(f"shift_code0_mv = {result['shift'][0] * 1e3:.3f}")
    print(f"shift_code31_mv = {result['shift'][-1] * 1e3:.3f}")
    print(f"lsb_mv = {result['lsb'] * 1e3:.4f}")
    print(f"range_mv = {result['range'] * 1e3:.3f}")
    print(f"search_shift_mv = {shift[MIDDLE] * result['lsb'] * 1e3:.4f}")
    print(f"search_shift_lsb = {shift[MIDDLE]:.4f}")
    print(f"search_shift_least_lsb = {np.min(shift):.4f}")
    print(f"search_shift_most_lsb = {np.max(shift):.4f}")


if __name__ == "__main__":
    waveform.command(main, "trim")
