"""Read noise of the double-sampled read from .noise of the integrator, with the reset charge and C_col beside it."""

import math
import os
from pathlib import Path

import numpy as np

from hawcol import noise, waveform
from hawcol.column_decks import FAILURES, column as deck, amplifier, hold, run, value
from hawcol.timing import T_CDS, T_PRE, TRANSFER_T_CDS, TRANSFER_T_PRE

OP_TOLERANCE = 10e-3
MEASURE_FREQUENCY = 10e3
SWEEP = "dec 200 1 1g"
SUMMARY_SWEEP = "dec 20 1e4 1e6 1"
AMPLIFIER_SWEEP = "dec 20 1e4 1e7 1"
CHARGE_SWEEP = "dec 100 1e4 1e9"
CONTRIBUTORS = 5

# ngspice's BSIM4 gives junction leakage no shot noise. a shorted bench resistor of 2kT/(qI) makes the
# shot noise 2qI of that leakage, and a noiseless current mirror puts it on col without any DC current
SHOT_VECTOR = "onoise_rshot"
LEAKAGE_FLOOR = 1e-15
FLOOR_TOLERANCE = 1e-12


def shot_lines(current, temp_k):
    """Bench-only noise current of 2qI into col, from a resistor that carries no DC current."""
    if current <= 0 or temp_k <= 0:
        raise ValueError("the shot-noise current and temperature must be positive")
    resistance = 2 * noise.BOLTZMANN * temp_k / (noise.ELECTRON * current)
    return f"rshot shot 0 {resistance:.6e}\nvshot shot 0 0\nfshot 0 col vshot 1"


def spectrum(path):
    columns = waveform.read(path, ["frequency", "onoise_spectrum"])
    return columns["frequency"], columns["onoise_spectrum"]


def operating_point(follower_log, integration_log):
    """Reset level, hold level and their difference (V); fails unless out holds the reset level."""
    reset_level = value(follower_log, "reset_level")
    hold_level = value(integration_log, "hold_level")
    error = abs(hold_level - reset_level)
    if not math.isfinite(error) or error > OP_TOLERANCE:
        raise RuntimeError(f"out holds {error * 1e3:.1f} mV from the reset level: no valid operating point")
    return reset_level, hold_level, error


def column_capacitance(cf, gain):
    """C_col from Cf and the low-frequency noise gain 1 + C_col/Cf."""
    if cf <= 0 or gain <= 1:
        raise ValueError("Cf must be positive and the noise gain above 1")
    return cf * (gain - 1)


def junction_leakage(leakage, dark):
    """Leakage of the column's transistor junctions: all that leaves col less the photodiode's own.

    In the cold the two are femtoamperes and their difference is at the solver's resolution, so the
    result is held at 1 fA or more (under 0.1 e of shot noise). A photodiode leaking clearly more than
    the whole column means that one of the two measurements is wrong.
    """
    junction = leakage - dark
    if not math.isfinite(junction) or junction < -max(FLOOR_TOLERANCE, 0.05 * abs(leakage)):
        raise ValueError(f"column leakage {leakage:.3e} A is below the photodiode's {dark:.3e} A")
    return max(junction, LEAKAGE_FLOOR)


def capacitances(feedback_log, gain_log, diode_log):
    """Cf, C_col and C_pd (F) from the logs of their AC runs, each within a sensible range."""
    cf = value(feedback_log, "cf")
    c_col = column_capacitance(cf, value(gain_log, "gain"))
    c_pd = value(diode_log, "cpd")
    if not (5e-15 < cf < 80e-15 and 50e-15 < c_col < 2e-12 and 5e-15 < c_pd < 80e-15):
        raise RuntimeError("a measured capacitance is out of any sensible range")
    return cf, c_col, c_pd


def white_density(total, flicker):
    """White part of a density from its total and its 1/f part, both in V/rtHz."""
    if not 0 <= flicker < total:
        raise ValueError("the 1/f part is not below the total density")
    return math.sqrt(total ** 2 - flicker ** 2)


def amplifier_figures(columns):
    """Input-referred density of the amplifier alone at 100 kHz, its 1/f part there, and its white part
    at 1 MHz, where the 1/f part of every device is taken out (V/rtHz)."""
    frequency = columns["frequency"]
    flicker = noise.input_flicker(columns)
    white = white_density(noise.density_at(frequency, columns["inoise_spectrum"], 1e6),
                          noise.density_at(frequency, flicker, 1e6))
    return (noise.density_at(frequency, columns["inoise_spectrum"], 1e5), noise.density_at(frequency, flicker, 1e5),
            white)


def unsettled_fraction(frequency, response, t_pre):
    """Part of a charge frozen on the column at the release still on its way to out at the reset sample.

    The charge settles as a step of the integrator's closed loop, given here by its transform in
    frequency, 1 at the first point. The step response of a causal system is (2/pi) times the integral of Re H(w) sin(wt)/w,
    and below the sweep Re H is taken as its first value.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or t_pre <= 0:
        raise ValueError("the response needs rising frequencies and T_pre must be positive")
    low = response[0].real
    if low <= 0 or abs(response[-1]) > 1e-2 * abs(low):
        raise ValueError("the response must start positive and fall by 40 dB inside the sweep")
    omega = 2 * math.pi * frequency
    start = omega[0] * t_pre
    if start > 0.5:
        raise ValueError("the sweep starts too high for the step at T_pre")
    below = low * (start - start ** 3 / 18 + start ** 5 / 600)
    step = (2 / math.pi) * (below + np.trapezoid(response.real * np.sin(omega * t_pre) / omega, omega))
    return abs(1 - step / low)


def transfer_read_noise(q_cds, unsettled, temp_k, cf, c_pd):
    """Charge-transfer read with a per-read reference: Q_cds and the unsettled charge twice in power,
    kT C_pd twice and kT Cf once, in electrons."""
    ktcpd = noise.ktc_electrons(temp_k, c_pd)
    return noise.quadrature(q_cds, q_cds, unsettled, unsettled, noise.ktc_electrons(temp_k, cf), ktcpd, ktcpd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_k = noise.kelvin(float(os.environ["SIGNOFF_TEMP"]))

    # the column's junctions leak up to a nanoampere at 125 C, which would rail the output across
    # 100 GOhm; a 10 MOhm hold measures that leakage, and a noiseless DC source returns it to col
    probe = run(folder, "leakage", deck(
        "column leakage, reset open", "0", "rprobe col out 10meg noisy=0",
        "op\nlet leakage = (v(out) - v(col))/10meg\nprint leakage"))
    leakage = value(probe, "leakage")
    diode = run(folder, "diode_cap", deck(
        "photodiode at 0.5 V", "{vdd}", "xpdm pdm 0 bench_photodiode\nvpdm pdm 0 dc 0.5 ac 1",
        "op\nlet dark = -i(vpdm)\nprint dark\nac lin 1 1meg 1meg\nlet cpd = abs(imag(i(vpdm)))/(2*pi*1meg)\nprint cpd"))
    dark = value(diode, "dark")
    junction = junction_leakage(leakage, dark)
    hold_lines = hold(leakage)
    noisy_lines = hold_lines + "\n" + shot_lines(junction, temp_k)

    follower = run(folder, "follower", deck(
        "read noise, reset closed", "{vdd}", "",
        f"op\nprint v(out)\nlet reset_level = v(out)\nprint reset_level\n"
        f"noise v(col) vvref {SWEEP}\nsetplot noise1\nwrdata follower.txt onoise_spectrum"))

    summary = run(folder, "summary", deck(
        "noise sources, reset open", "0", noisy_lines,
        f"op\nnoise v(out) vvref {SUMMARY_SWEEP}\nsetplot noise2\nprint all"))
    total, elements = noise.parse_summary(summary)
    devices = noise.flat_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "hawcol_core")
    bias_vectors = noise.density_names(elements, noise.bias_labels(elements, devices))

    integrate = run(folder, "integration", deck(
        "read noise, reset open", "0", noisy_lines,
        f"op\nlet hold_level = v(out)\nprint hold_level\n"
        f"noise v(out) vvref {SWEEP} 1\nsetplot noise1\n"
        f"wrdata integration.txt onoise_spectrum {SHOT_VECTOR} {' '.join(bias_vectors)}"))
    reset_level, hold_level, op_error = operating_point(follower, integrate)

    run(folder, "amplifier", amplifier(
        "amplifier noise, follower",
        f"op\nnoise v(out) vamp {AMPLIFIER_SWEEP}\nsetplot noise1\nwrdata amplifier.txt all"))

    feedback = run(folder, "feedback_cap", deck(
        "feedback capacitance, reset open", "0", hold_lines + "\niinj 0 col dc 0 ac 1",
        f"ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}\nlet cf = 1/(2*pi*{MEASURE_FREQUENCY}*mag(v(out)))\nprint cf\n"
        f"ac {CHARGE_SWEEP}\nlet charge_re = real(v(out))\nlet charge_im = imag(v(out))\nwrdata charge.txt charge_re charge_im"))

    gain = run(folder, "noise_gain", deck(
        "noise gain, reset open", "0", hold_lines,
        f"ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}\nlet gain = mag(v(out)/v(vref))\nprint gain",
        vref_ac=1))
    cf, c_col, c_pd = capacitances(feedback, gain, diode)

    print("hold resistor: rhold, 100 GOhm, noisy=0, across Cf, bench only")
    print(f"leakage_pa = {leakage * 1e12:.2f}")
    print(f"photodiode_dark_pa = {dark * 1e12:.2f}")
    print(f"junction_leakage_pa = {junction * 1e12:.2f}")
    print(f"reset_level_v = {reset_level:.5f}")
    print(f"hold_level_v = {hold_level:.5f}")
    print(f"op_error_mv = {op_error * 1e3:.3f}")
    print(f"cf_ff = {cf * 1e15:.3f}")
    print(f"c_col_ff = {c_col * 1e15:.2f}")
    print(f"c_pd_ff = {c_pd * 1e15:.3f}")

    # a charge on col moves out through the transimpedance Z of the open reset, so j w Z is its step's transform
    charge = waveform.read(folder / "charge.txt", ["frequency", "charge_re", "charge_im"])
    charge_frequency = charge["frequency"]
    step_transform = 2j * math.pi * charge_frequency * (charge["charge_re"] + 1j * charge["charge_im"])
    step_transform = step_transform / step_transform[0]
    q_reset = noise.frozen_charge_electrons(c_col, *spectrum(folder / "follower.txt"))
    unsettled_part = unsettled_fraction(charge_frequency, step_transform, T_PRE)
    unsettled = unsettled_part * q_reset
    columns = waveform.read(folder / "integration.txt",
                            ["frequency", "onoise_spectrum", SHOT_VECTOR, *bias_vectors])
    frequency = columns["frequency"]
    weight = noise.cds_weight(frequency, T_CDS)
    q_cds = noise.cds_charge_electrons(cf, frequency, columns["onoise_spectrum"], T_CDS)
    q_junction = noise.cds_charge_electrons(cf, frequency, columns[SHOT_VECTOR], T_CDS)
    bias_share = noise.weighted_share(frequency, columns["onoise_spectrum"],
                                      [columns[name.lower()] for name in bias_vectors], weight)
    ktcf = noise.ktc_electrons(temp_k, cf)
    ktcpd = noise.ktc_electrons(temp_k, c_pd)
    print(f"noise_gain = {1 + c_col / cf:.2f}")
    print(f"t_pre_us = {T_PRE * 1e6:.3f}")
    print(f"t_cds_us = {T_CDS * 1e6:.3f}")
    print(f"reset_e = {q_reset:.2f}")
    print(f"reset_unsettled_pct = {100 * unsettled_part:.2f}")
    print(f"reset_unsettled_e = {unsettled:.2f}")
    print(f"junction_shot_e = {q_junction:.2f}")
    print(f"q_cds_e = {q_cds:.2f}")
    print(f"bias_share_pct = {100 * bias_share:.1f}")
    print(f"ktc_cf_e = {ktcf:.2f}")
    print(f"ktc_pd_e = {ktcpd:.2f}")
    print(f"read_noise_e = {noise.read_noise_electrons(q_cds, temp_k, cf, c_pd, unsettled):.2f}")

    # the charge-transfer read sees the same column, the selected pixel's reset at v_ab in both modes
    transfer_cds = noise.cds_charge_electrons(cf, frequency, columns["onoise_spectrum"], TRANSFER_T_CDS)
    transfer_unsettled = unsettled_fraction(charge_frequency, step_transform, TRANSFER_T_PRE) * q_reset
    print(f"transfer_t_cds_us = {TRANSFER_T_CDS * 1e6:.3f}")
    print(f"transfer_q_cds_e = {transfer_cds:.2f}")
    print(f"transfer_read_noise_e = {transfer_read_noise(transfer_cds, transfer_unsettled, temp_k, cf, c_pd):.2f}")

    alone = waveform.read(folder / "amplifier.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    amp_noise, amp_flicker, amp_white = amplifier_figures(alone)
    print(f"amp_noise_100k_nv = {amp_noise * 1e9:.2f}")
    print(f"amp_flicker_100k_nv = {amp_flicker * 1e9:.2f}")
    print(f"amp_white_nv = {amp_white * 1e9:.2f}")

    print(f"largest noise sources of the integrator, 10 kHz to 1 MHz, {total * 1e3:.4f} mV rms at out:")
    grouped = noise.group_fingers(elements, devices)
    for name, share, flicker_share in noise.largest_contributors(total, grouped, CONTRIBUTORS):
        print(f"  {name}: {100 * share:.1f}% of the output noise power, {100 * flicker_share:.1f}% in 1/f")


if __name__ == "__main__":
    waveform.command(main, "noise", FAILURES)
