"""Read noise of the double-sampled read from .noise of the integrator, with the reset charge and C_col beside it."""

import os
from pathlib import Path

import numpy as np

from hawcol import noise, waveform
from hawcol.column_decks import FAILURES, column as deck, amplifier, hold, run, value
from hawcol.timing import T_CDS

OP_TOLERANCE = 10e-3
MEASURE_FREQUENCY = 10e3
SUMMARY_SWEEP = "dec 20 1e4 1e6 1"
AMPLIFIER_SWEEP = "dec 20 1e4 1e7 1"
CONTRIBUTORS = 5


def spectrum(path):
    columns = waveform.read(path, ["frequency", "onoise_spectrum"])
    return columns["frequency"], columns["onoise_spectrum"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_k = noise.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    # the column's junctions leak up to a nanoampere at 125 C, which would rail the output across
    # 100 GOhm; a 10 MOhm hold measures that leakage, and a noiseless DC source returns it to col
    probe = run(folder, "leakage", deck(
        "column leakage, reset open", "0", "rprobe col out 10meg noisy=0",
        "op\nlet leakage = (v(out) - v(col))/10meg\nprint leakage"))
    leakage = value(probe, "leakage")
    hold_lines = hold(leakage)
    sweep = "dec 200 1 1g"

    follower = run(folder, "follower", deck(
        "read noise, reset closed", "{vdd}", "",
        f"op\nprint v(out)\nlet reset_level = v(out)\nprint reset_level\n"
        f"noise v(col) vvref {sweep}\nsetplot noise1\nwrdata follower.txt onoise_spectrum"))
    reset_level = value(follower, "reset_level")

    summary = run(folder, "summary", deck(
        "noise sources, reset open", "0", hold_lines,
        f"op\nnoise v(out) vvref {SUMMARY_SWEEP}\nsetplot noise2\nprint all"))
    total, elements = noise.parse_summary(summary)
    devices = noise.flat_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "hawcol_core")
    bias_vectors = noise.density_names(elements, noise.bias_labels(elements, devices))

    integrate = run(folder, "integration", deck(
        "read noise, reset open", "0", hold_lines,
        f"op\nlet hold_level = v(out)\nprint hold_level\n"
        f"noise v(out) vvref {sweep} 1\nsetplot noise1\n"
        f"wrdata integration.txt onoise_spectrum {' '.join(bias_vectors)}"))
    hold_level = value(integrate, "hold_level")

    run(folder, "amplifier", amplifier(
        "amplifier noise, follower",
        f"op\nnoise v(out) vamp {AMPLIFIER_SWEEP}\nsetplot noise1\nwrdata amplifier.txt all"))

    feedback = run(folder, "feedback_cap", deck(
        "feedback capacitance, reset open", "0", hold_lines + "\niinj 0 col dc 0 ac 1",
        f"ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}\nlet cf = 1/(2*pi*{MEASURE_FREQUENCY}*mag(v(out)))\nprint cf"))
    cf = value(feedback, "cf")

    gain = run(folder, "noise_gain", deck(
        "noise gain, reset open", "0", hold_lines,
        f"ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}\nlet gain = mag(v(out)/v(vref))\nprint gain",
        vref_ac=1))
    c_col = cf * (value(gain, "gain") - 1)

    diode = run(folder, "diode_cap", deck(
        "photodiode capacitance at 0.5 V", "{vdd}", "xpdm pdm 0 bench_photodiode\nvpdm pdm 0 dc 0.5 ac 1",
        f"ac lin 1 1meg 1meg\nlet cpd = abs(imag(i(vpdm)))/(2*pi*1meg)\nprint cpd"))
    c_pd = value(diode, "cpd")

    op_error = abs(hold_level - reset_level)
    print("hold resistor: rhold, 100 GOhm, noisy=0, across Cf, bench only")
    print(f"leakage_pa = {leakage * 1e12:.2f}")
    print(f"reset_level_v = {reset_level:.5f}")
    print(f"hold_level_v = {hold_level:.5f}")
    print(f"op_error_mv = {op_error * 1e3:.3f}")
    print(f"cf_ff = {cf * 1e15:.3f}")
    print(f"c_col_ff = {c_col * 1e15:.2f}")
    print(f"c_pd_ff = {c_pd * 1e15:.3f}")
    if op_error > OP_TOLERANCE:
        raise RuntimeError(f"out holds {op_error * 1e3:.1f} mV from the reset level: no valid operating point")
    if not (5e-15 < cf < 80e-15 and 50e-15 < c_col < 2e-12 and 5e-15 < c_pd < 80e-15):
        raise RuntimeError("a measured capacitance is out of any sensible range")

    q_reset = noise.frozen_charge_electrons(c_col, *spectrum(folder / "follower.txt"))
    columns = waveform.read(folder / "integration.txt", ["frequency", "onoise_spectrum", *bias_vectors])
    frequency = columns["frequency"]
    q_cds = noise.cds_charge_electrons(cf, frequency, columns["onoise_spectrum"], T_CDS)
    bias_share = noise.weighted_share(frequency, columns["onoise_spectrum"],
                                      [columns[name.lower()] for name in bias_vectors],
                                      noise.cds_weight(frequency, T_CDS))
    ktcf = noise.ktc_electrons(temp_k, cf)
    ktcpd = noise.ktc_electrons(temp_k, c_pd)
    print(f"noise_gain = {1 + c_col / cf:.2f}")
    print(f"t_cds_us = {T_CDS * 1e6:.3f}")
    print(f"reset_e = {q_reset:.2f}")
    print(f"q_cds_e = {q_cds:.2f}")
    print(f"bias_share_pct = {100 * bias_share:.1f}")
    print(f"ktc_cf_e = {ktcf:.2f}")
    print(f"ktc_pd_e = {ktcpd:.2f}")
    print(f"read_noise_e = {noise.read_noise_electrons(q_cds, temp_k, cf, c_pd):.2f}")

    alone = waveform.read(folder / "amplifier.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    flicker = noise.input_flicker(alone)
    total_1m = noise.density_at(alone["frequency"], alone["inoise_spectrum"], 1e6)
    flicker_1m = noise.density_at(alone["frequency"], flicker, 1e6)
    print(f"amp_noise_100k_nv = {noise.density_at(alone['frequency'], alone['inoise_spectrum'], 1e5) * 1e9:.2f}")
    print(f"amp_flicker_100k_nv = {noise.density_at(alone['frequency'], flicker, 1e5) * 1e9:.2f}")
    if flicker_1m >= total_1m:
        raise RuntimeError("the amplifier's 1/f parts exceed its total noise at 1 MHz")
    print(f"amp_white_nv = {np.sqrt(total_1m ** 2 - flicker_1m ** 2) * 1e9:.2f}")

    print(f"largest noise sources of the integrator, 10 kHz to 1 MHz, {total * 1e3:.4f} mV rms at out:")
    grouped = noise.group_fingers(elements, devices)
    for name, share, flicker_share in noise.largest_contributors(total, grouped, CONTRIBUTORS):
        print(f"  {name}: {100 * share:.1f}% of the output noise power, {100 * flicker_share:.1f}% in 1/f")


if __name__ == "__main__":
    waveform.command(main, "noise", FAILURES)
