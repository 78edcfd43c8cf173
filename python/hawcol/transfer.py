"""Charge-transfer reads judged against the charge each photodiode collected before its select edge."""

import argparse

import numpy as np

from hawcol import timing, waveform

CF_NOMINAL = 20e-15
PIXELS = 4

# the pixel at the top of the range stated against the nominal gain, the pixel at half of the top charge that gives
# the part's own gain, and the eclipse pixel, an overexposed neighbour
NOMINAL_PIXEL = 1
MID_PIXEL = 2
ECLIPSE_PIXEL = 4

# a first difference above this is a saturated pixel, which the imager reads as full scale (V)
SATURATION_THRESHOLD = 0.5

# buffer delays between the bench's drives and the pins
EDGE_TOLERANCE = 20e-9


def read_of(columns, pixel, select):
    """Release, reset sample, select edge and signal sample of the read whose select edge is select.

    The release is the last fall of the pixel's prst before the select edge, and the read must follow
    the mode's timing table: the reset sample T_pre after an amp_rst fall, the select edge a fixed delay
    after it and the signal sample T_cds after it, with amp_rst low from the fall to the signal sample.
    """
    time = columns["time"]
    releases = waveform.falling_edges(time, columns[f"prst{pixel}"], 0.5)
    releases = releases[releases < select]
    if len(releases) == 0:
        raise waveform.WaveformError(f"pixel {pixel} is never released before its select edge")
    resets = waveform.rising_edges(time, columns["strobe_reset"], 0.5)
    resets = resets[resets < select]
    samples = waveform.rising_edges(time, columns["strobe_sample"], 0.5)
    samples = samples[samples > select]
    if len(resets) == 0 or len(samples) == 0:
        raise waveform.WaveformError(f"pixel {pixel} has no reset sample before or no signal sample after its select edge")
    reset, sample = resets[-1], samples[0]
    falls = waveform.falling_edges(time, columns["amp_rst"], 0.5)
    falls = falls[falls < reset]
    rises = waveform.rising_edges(time, columns["amp_rst"], 0.5)
    if len(falls) == 0:
        raise waveform.WaveformError(f"no amp_rst fall before the reset sample at {reset * 1e6:.3f} us")
    checks = [("reset sample after the amp_rst fall", reset - falls[-1], timing.TRANSFER_T_PRE),
              ("select edge after the reset sample", select - reset, timing.TRANSFER_SELECT_DELAY),
              ("signal sample after the reset sample", sample - reset, timing.TRANSFER_T_CDS)]
    for name, measured, expected in checks:
        if abs(measured - expected) > EDGE_TOLERANCE:
            raise waveform.WaveformError(
                f"pixel {pixel}: {name} is {measured * 1e6:.3f} us, not {expected * 1e6:.3f} us")
    if np.any((rises > falls[-1]) & (rises < sample)):
        raise waveform.WaveformError(f"amp_rst rises before the signal sample at {sample * 1e6:.3f} us")
    if releases[-1] > falls[-1]:
        raise waveform.WaveformError(f"pixel {pixel} is released after the amp_rst fall")
    return releases[-1], reset, select, sample


def collected(columns, pixel, start, stop, dark_only=False):
    """Charge the photodiode collected from start to stop, photocurrent and its own junction current, or its
    junction current alone (C)."""
    time = columns["time"]
    current = columns[f"junction{pixel}"] if dark_only else columns[f"light{pixel}"] + columns[f"junction{pixel}"]
    return float(np.diff(np.interp([start, stop], time, waveform.running_integral(time, current)))[0])


def differences(columns, pixel):
    """First read and reference read of a pixel, and the difference of the two samples of each (V)."""
    time = columns["time"]
    selects = waveform.rising_edges(time, columns[f"sel{pixel}"], 0.5)
    if len(selects) != 2:
        raise waveform.WaveformError(f"pixel {pixel} is selected {len(selects)} times, not for a read and its reference")
    reads = [read_of(columns, pixel, select) for select in selects]
    steps = []
    for _, reset, _, sample in reads:
        levels = waveform.value_at(time, columns["out"], np.array([reset, sample]))
        steps.append(float(levels[1] - levels[0]))
    return reads, steps


def pixel_reads(columns, pixels=PIXELS):
    """Value, collected charges and timing of each pixel: its first read and its reference read."""
    reads = []
    for pixel in range(pixels):
        (first, reference), steps = differences(columns, pixel)
        reads.append({
            "first_difference": steps[0],
            "value": steps[0] - steps[1],
            "charge": collected(columns, pixel, first[0], first[2]),
            "reference_charge": collected(columns, pixel, reference[0], reference[2]),
            "dark_charge": collected(columns, pixel, first[0], first[2], dark_only=True),
            "exposure": first[2] - first[0],
            "reference_exposure": reference[2] - reference[0],
        })
    return reads


def errors(reads, cf=CF_NOMINAL):
    """Each value against the difference of its collected charges over the nominal feedback capacitor (V)."""
    return np.array([abs(read["value"] - (read["charge"] - read["reference_charge"]) / cf) for read in reads])


def own_gain(reads, reference=MID_PIXEL):
    """Gain of the reference pixel's value over its charge (V/C)."""
    charge = reads[reference]["charge"] - reads[reference]["reference_charge"]
    if charge <= 0:
        raise ValueError(f"pixel {reference} collected no charge, so no gain can be measured")
    return reads[reference]["value"] / charge


def clamp_loss(reads, reference=MID_PIXEL):
    """Share of the brightest pixel's charge that its value lacks against the reference pixel's gain."""
    brightest = max(reads, key=lambda read: read["charge"])
    expected = own_gain(reads, reference) * (brightest["charge"] - brightest["reference_charge"])
    return (expected - brightest["value"]) / expected


def own_gain_errors(reads, reference=MID_PIXEL):
    """Each value against its charge times the gain of the reference pixel of the same read (V), so that Cf's
    spread drops out. The reference pixel itself is left out."""
    gain = own_gain(reads, reference)
    return np.array([abs(read["value"] - gain * (read["charge"] - read["reference_charge"]))
                     for pixel, read in enumerate(reads) if pixel != reference])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="transfer.txt")
    args = parser.parse_args(argv)
    needed = ["time", "out", "amp_rst", "strobe_reset", "strobe_sample", "overflow", "neighbour",
              f"sel{ECLIPSE_PIXEL}", f"prst{ECLIPSE_PIXEL}"]
    for pixel in range(PIXELS):
        needed += [f"sel{pixel}", f"prst{pixel}", f"light{pixel}", f"junction{pixel}"]
    columns = waveform.read_run(args.file, needed)
    reads = pixel_reads(columns)
    worst = errors(reads)
    own = own_gain_errors(reads)
    _, eclipse = differences(columns, ECLIPSE_PIXEL)
    for pixel, (read, error) in enumerate(zip(reads, worst)):
        print(f"pixel{pixel}_charge_fc = {read['charge'] * 1e15:.3f}")
        print(f"pixel{pixel}_reference_charge_fc = {read['reference_charge'] * 1e15:.3f}")
        print(f"pixel{pixel}_first_difference_mv = {read['first_difference'] * 1e3:.2f}")
        print(f"pixel{pixel}_value_mv = {read['value'] * 1e3:.2f}")
        print(f"pixel{pixel}_error_mv = {error * 1e3:.3f}")
    nominal = reads[NOMINAL_PIXEL]
    print(f"nominal_range_fc = {nominal['charge'] * 1e15:.3f}")
    print(f"top_first_difference_mv = {max(read['first_difference'] for read in reads) * 1e3:.2f}")
    print(f"eclipse_first_difference_mv = {eclipse[0] * 1e3:.2f}")
    print(f"eclipse_value_mv = {(eclipse[0] - eclipse[1]) * 1e3:.2f}")
    print(f"saturation_threshold_mv = {SATURATION_THRESHOLD * 1e3:.0f}")
    print(f"own_gain_error_mv = {np.max(own) * 1e3:.3f}")
    print(f"clamp_loss_pct = {clamp_loss(reads) * 100:.2f}")
    print(f"brightest_charge_fc = {max(read['charge'] for read in reads) * 1e15:.3f}")
    last = max(reads, key=lambda read: read["exposure"])
    print(f"last_read_us = {last['exposure'] * 1e6:.3f}")
    print(f"last_dark_charge_fc = {last['dark_charge'] * 1e15:.3f}")
    print(f"dark_current_pa = {last['dark_charge'] / last['exposure'] * 1e12:.2f}")
    print(f"reference_exposure_us = {max(read['reference_exposure'] for read in reads) * 1e6:.3f}")
    print(f"overflow_na = {np.max(columns['overflow']) * 1e9:.2f}")
    print(f"neighbour_diode_v = {np.min(columns['neighbour']):.4f}")
    print(f"nominal_error_mv = {worst[NOMINAL_PIXEL] * 1e3:.3f}")


if __name__ == "__main__":
    waveform.command(main, "transfer")
