"""Direct-integration read of a pixel after an overexposed one, judged as the readout bench judges a pixel."""

import argparse

import numpy as np

from hawcol import readout, waveform

# windows: the full-scale pixel that gives the gain, the overexposed pixel, the pixel judged after it
GAIN, OVEREXPOSED, JUDGED = 0, 1, 2

# out must come this close to the supply, and col fall this far below its reset level, or the overexposed
# pixel has not taken the column out of its virtual ground
CLIP_MARGIN = 0.15
EXCURSION = 0.1


def excursion(columns, window, ground=GAIN):
    """Closest approach of out to the supply, and largest fall of col below the virtual ground it held at the
    reset sample of window ground, between the reset and signal samples of window (V)."""
    time = columns["time"]
    resets = waveform.rising_edges(time, columns["strobe_reset"], 0.5)
    samples = waveform.rising_edges(time, columns["strobe_sample"], 0.5)
    if len(resets) <= max(window, ground) or len(samples) <= window:
        raise waveform.WaveformError(f"no read window {max(window, ground)}")
    inside = (time >= resets[window]) & (time <= samples[window])
    if not np.any(inside):
        raise waveform.WaveformError(f"no samples inside read window {window}")
    headroom = float(np.min(columns["supply"][inside] - columns["out"][inside]))
    fall = float(waveform.value_at(time, columns["col"], resets[ground]) - np.min(columns["col"][inside]))
    return headroom, fall


def recovery_error(reset_level, sampled, charge):
    """Error of the judged pixel against its charge scaled by the gain of the full-scale pixel (V)."""
    if charge[GAIN] <= 0:
        raise ValueError("the full-scale pixel received no charge, so no gain can be measured")
    if charge[OVEREXPOSED] < 10 * charge[GAIN]:
        raise ValueError("the overexposed pixel received less than ten times the full-scale charge")
    gain = (sampled[GAIN] - reset_level[GAIN]) / charge[GAIN]
    return abs((sampled[JUDGED] - reset_level[JUDGED]) - gain * charge[JUDGED]), gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="overexposure.txt")
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, ["time", "out", "col", "supply", "amp_rst", "strobe_reset",
                                            "strobe_sample"])
    reset_level, sampled, charge = readout.pixel_samples(columns)
    if len(charge) != 3:
        raise waveform.WaveformError(f"{len(charge)} pixels read, 3 expected")
    headroom, fall = excursion(columns, OVEREXPOSED)
    if headroom > CLIP_MARGIN or fall < EXCURSION:
        raise ValueError(f"out stays {headroom * 1e3:.0f} mV below the supply and col falls {fall * 1e3:.0f} mV, "
                         "so the overexposed pixel does not clip the column")
    error, gain = recovery_error(reset_level, sampled, charge)
    print(f"overexposure_ratio = {charge[OVEREXPOSED] / charge[GAIN]:.1f}")
    print(f"out_headroom_mv = {headroom * 1e3:.1f}")
    print(f"column_fall_mv = {fall * 1e3:.1f}")
    print(f"gain_mv_per_fc = {gain * 1e-15 * 1e3:.4f}")
    print(f"judged_charge_fc = {charge[JUDGED] * 1e15:.3f}")
    print(f"recovery_error_mv = {error * 1e3:.3f}")


if __name__ == "__main__":
    waveform.command(main, "overexposure")
