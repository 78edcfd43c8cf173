"""Charge frozen on the column at the release: sample shifts, their difference, and the reset pedestal."""

import argparse

import numpy as np

from hawcol import timing, waveform

# the pedestal is the step of out at the release, with the leakage ramp fitted after it
SETTLE_MARGIN = 0.2e-6
FOLLOWER_AVERAGE = 0.1e-6


def read_samples(time, out, amp_rst, t_pre=timing.T_PRE, t_cds=timing.T_CDS):
    """Release time, reset sample and signal sample of each read, with amp_rst low until the signal sample."""
    falls = waveform.falling_edges(time, amp_rst, 0.5)
    rises = waveform.rising_edges(time, amp_rst, 0.5)
    reads = []
    for release in falls:
        sample_time = release + t_pre + t_cds
        if sample_time > time[-1]:
            raise waveform.WaveformError(f"the read released at {release * 1e6:.3f} us ends after the record")
        if np.any((rises > release) & (rises < sample_time)):
            raise waveform.WaveformError(f"amp_rst rises before the signal sample of the read at {release * 1e6:.3f} us")
        reset, signal = waveform.value_at(time, out, np.array([release + t_pre, sample_time]))
        reads.append((release, reset, signal))
    return reads


def time_constant(time, out, release, release_injected, t_pre=timing.T_PRE, t_cds=timing.T_CDS):
    """Settling time constant of the integrator: the time the injected read takes to reach 63% of its
    shift over the plain read, both counted from their releases."""
    elapsed = np.linspace(0, t_pre + t_cds, 4001)
    shift = np.interp(release_injected + elapsed, time, out) - np.interp(release + elapsed, time, out)
    if abs(shift[-1]) < 1e-6:
        raise ValueError("the injected read does not shift, so no time constant can be read")
    fraction = shift / shift[-1]
    reached = np.nonzero(fraction >= 1 - np.exp(-1))[0]
    if len(reached) == 0 or reached[0] == 0:
        raise ValueError("the injected read does not settle towards its shift, so no time constant can be read")
    edge = slice(reached[0] - 1, reached[0] + 1)
    return np.interp(1 - np.exp(-1), fraction[edge], elapsed[edge])


def pedestal(time, out, release, tau, t_pre=timing.T_PRE, t_cds=timing.T_CDS):
    """Step of out at the release (V), and how far the reset sample lies from the settled ramp (V).

    A line fitted from T_pre + 0.2 us to the signal sample carries the leakage ramp back to the
    release. The integrator trails that ramp by its time constant tau, so the line is read tau after
    the release. The follower level is the mean of out over the 0.1 us before the release.
    """
    start = release + t_pre + SETTLE_MARGIN
    stop = release + t_pre + t_cds
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise waveform.WaveformError("too few points to fit the ramp after the release")
    slope, offset = np.polyfit(time[window] - release, out[window], 1)
    follower = waveform.mean_over(time, out, release - FOLLOWER_AVERAGE, release)
    settle = waveform.value_at(time, out, np.array([release + t_pre]))[0] - (offset + slope * t_pre)
    return offset + slope * tau - follower, settle


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="injection.txt")
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, ["time", "out", "amp_rst", "injected", "dark"])
    time, out = columns["time"], columns["out"]
    reads = read_samples(time, out, columns["amp_rst"])
    if len(reads) != 2:
        raise waveform.WaveformError(f"{len(reads)} reads, 2 expected (plain, then injected)")
    (release, reset, signal), (release_injected, reset_injected, signal_injected) = reads
    charge = np.interp(release_injected + timing.T_PRE, time, waveform.running_integral(time, columns["injected"]))
    charge -= np.interp(release_injected - FOLLOWER_AVERAGE, time, waveform.running_integral(time, columns["injected"]))
    if abs(charge) < 1e-16:
        raise ValueError("no charge reached the column through the injection capacitor")
    reset_shift = reset_injected - reset
    signal_shift = signal_injected - signal
    gain = signal_shift / -charge
    tau = time_constant(time, out, release, release_injected)
    step, settle = pedestal(time, out, release, tau)
    dark = waveform.running_integral(time, columns["dark"])
    dark_charge = np.diff(np.interp([release + timing.T_PRE, release + timing.T_PRE + timing.T_CDS], time, dark))[0]
    leakage = (signal - reset) - gain * dark_charge
    print(f"injected_fc = {charge * 1e15:.4f}")
    print(f"reset_shift_mv = {reset_shift * 1e3:.3f}")
    print(f"signal_shift_mv = {signal_shift * 1e3:.3f}")
    print(f"sample_shift_mv = {min(abs(reset_shift), abs(signal_shift)) * 1e3:.3f}")
    print(f"difference_shift_mv = {abs(signal_shift - reset_shift) * 1e3:.4f}")
    print(f"cf_ff = {1e15 / gain:.3f}")
    print(f"settle_tau_ns = {tau * 1e9:.1f}")
    print(f"dark_charge_fc = {dark_charge * 1e15:.4f}")
    print(f"leakage_error_mv = {abs(leakage) * 1e3:.3f}")
    print(f"pedestal_mv = {abs(step) * 1e3:.3f}")
    print(f"pedestal_signed_mv = {step * 1e3:.3f}")
    print(f"pedestal_settle_mv = {abs(settle) * 1e3:.4f}")


if __name__ == "__main__":
    waveform.command(main, "injection")
