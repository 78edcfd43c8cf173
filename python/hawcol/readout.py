"""Double-sampled pixel reads: signal sample minus reset sample against the charge delivered between them."""

import argparse

import numpy as np

from hawcol import timing, waveform

CF_NOMINAL = 20e-15

# buffer delays between the bench strobes and the core's amp_rst pin
STROBE_TOLERANCE = 20e-9


def check_timing(time, amp_rst, resets, samples, t_pre=timing.T_PRE, t_cds=timing.T_CDS,
                 tolerance=STROBE_TOLERANCE):
    """Fail unless each reset strobe lies T_pre after an amp_rst fall and its signal strobe T_cds later,
    with amp_rst low from the release to the signal strobe."""
    falls = waveform.falling_edges(time, amp_rst, 0.5)
    rises = waveform.rising_edges(time, amp_rst, 0.5)
    for reset, sample in zip(resets, samples):
        before = falls[falls < reset]
        if len(before) == 0:
            raise waveform.WaveformError(f"no amp_rst fall before the reset strobe at {reset * 1e6:.3f} us")
        release = before[-1]
        if abs(reset - release - t_pre) > tolerance:
            raise waveform.WaveformError(
                f"reset strobe {(reset - release) * 1e6:.3f} us after the release, not T_pre")
        if abs(sample - reset - t_cds) > tolerance:
            raise waveform.WaveformError(
                f"signal strobe {(sample - reset) * 1e6:.3f} us after the reset strobe, not T_cds")
        if np.any((rises > release) & (rises < sample)):
            raise waveform.WaveformError(f"amp_rst rises before the signal strobe at {sample * 1e6:.3f} us")


def pixel_samples(columns):
    """Reset sample, signal sample and charge of each pixel window, window k reading pixel k.

    The charge of pixel k is all that its metered photodiode delivered between the two strobes,
    photocurrent and junction current alike.
    """
    time = columns["time"]
    resets = waveform.rising_edges(time, columns["strobe_reset"], 0.5)
    samples = waveform.rising_edges(time, columns["strobe_sample"], 0.5)
    if len(resets) == 0 or len(resets) != len(samples):
        raise waveform.WaveformError(f"{len(resets)} reset strobes against {len(samples)} sample strobes")
    if np.any(samples <= resets):
        raise waveform.WaveformError("a sample strobe comes before its reset strobe")
    check_timing(time, columns["amp_rst"], resets, samples)
    meters = [columns.get(f"iph{k}") for k in range(len(resets))]
    if any(meter is None for meter in meters) or f"iph{len(resets)}" in columns:
        raise waveform.WaveformError(f"{len(resets)} pixel windows need exactly the meters iph0 to iph{len(resets) - 1}")
    charge = np.array([
        np.diff(np.interp([reset, sample], time, waveform.running_integral(time, meter)))[0]
        for reset, sample, meter in zip(resets, samples, meters)])
    reset_level = waveform.value_at(time, columns["out"], resets)
    sampled = waveform.value_at(time, columns["out"], samples)
    return reset_level, sampled, charge


def frame_errors(reset_level, sampled, charge, cf=CF_NOMINAL):
    """Error of each pixel's difference against its charge over the nominal feedback capacitor (V)."""
    return np.abs((sampled - reset_level) - charge / cf)


def gain_scaled_errors(reset_level, sampled, charge):
    """Error of each pixel's difference against its charge scaled by the gain of the largest-charge pixel (V)."""
    full = int(np.argmax(charge))
    if charge[full] <= 0:
        raise ValueError("no pixel received charge, so no gain can be measured")
    gain = (sampled[full] - reset_level[full]) / charge[full]
    return np.abs((sampled - reset_level) - gain * charge), gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["frame", "readout"])
    parser.add_argument("--file", default="readout.txt")
    parser.add_argument("--pixels", type=int, required=True)
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, ["time", "out", "amp_rst", "strobe_reset", "strobe_sample"])
    reset_level, sampled, charge = pixel_samples(columns)
    if len(charge) != args.pixels:
        raise waveform.WaveformError(f"{len(charge)} pixels read, {args.pixels} expected")
    if args.mode == "frame":
        errors = frame_errors(reset_level, sampled, charge)
    else:
        errors, gain = gain_scaled_errors(reset_level, sampled, charge)
        full = int(np.argmax(charge))
        print(f"gain_mv_per_fc = {gain * 1e-15 * 1e3:.4f}")
        print(f"full_scale_signal_v = {sampled[full]:.4f}")
        print(f"full_scale_value_mv = {(sampled[full] - reset_level[full]) * 1e3:.2f}")
    for index, (error, q) in enumerate(zip(errors, charge)):
        print(f"pixel{index}_charge_fc = {q * 1e15:.3f}")
        print(f"pixel{index}_reset_v = {reset_level[index]:.4f}")
        print(f"pixel{index}_error_mv = {error * 1e3:.3f}")
    print(f"worst_error_mv = {np.max(errors) * 1e3:.3f}")


if __name__ == "__main__":
    waveform.command(main, "readout")
