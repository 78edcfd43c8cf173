"""The model of errors and noise at one corner, with its coefficients fitted from the amplifier and compared
with the transistor .noise of the reset and integration phases of the same run."""

import os
from pathlib import Path

import numpy as np

from hawcol import column_decks as decks
from hawcol import model, noise, trim, waveform
from hawcol.timing import SWING, T_CDS

SWEEP = "dec 200 1 1g"
LOW_END = 0.5
TOP_END = LOW_END + SWING
CODES = {"code_0": "0 0 0 0 0", "code_31": "vdda vdda vdda vdda vdda"}
COMPARATOR = """\
vvdd vdda 0 {vdd}
vcmp cin 0 dc 0.5 ac 1
vvref vref 0 0.5
xcomp vdda 0 0 0 cin vref cmp_q hawcol_comp
"""


def complex_response(path, name):
    columns = waveform.read(path, ["frequency", f"{name}_re", f"{name}_im"])
    return columns["frequency"], columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def write_complex(name, expression):
    return (f"let {name} = {expression}\nlet {name}_re = real({name})\nlet {name}_im = imag({name})\n"
            f"wrdata {name}.txt {name}_re {name}_im")


def amplifier_runs(folder):
    """The core's amplifier as a follower: noise, output impedance, reset switch, trim."""
    alone = decks.run(folder, "amplifier", decks.amplifier(
        "amplifier noise, follower",
        f"op\nlet offset = v(out) - v(inp)\nprint offset\nnoise v(out) vamp {SWEEP}\nsetplot noise1\n"
        "wrdata amplifier.txt inoise_spectrum onoise_spectrum"))

    # a unit current into out, with the input held, reads the output impedance
    quiet = decks.amplifier("output impedance", "ac dec 50 1 1g\n" + write_complex("impedance", "v(out)"),
                            extra="iout 0 out dc 0 ac 1")
    decks.run(folder, "output", decks.replaced(quiet, "vamp inp 0 dc 0.5 ac 1", "vamp inp 0 dc 0.5"))

    # the comparator's input on out alone: its 1 kOhm and 0.25 pF look resistive at the output fit's
    # 200 to 600 MHz, where they would pass for a lower R_o, and capacitive in the noise bands below 100 MHz
    decks.run(folder, "comparator", decks.includes("comparator input admittance") + COMPARATOR + decks.control(
        "ac dec 50 1 1g\n" + write_complex("admittance", "-i(vcmp)")))

    switch = decks.run(folder, "switch", decks.amplifier(
        "reset switch resistance", "ac lin 1 1k 1k\nlet r_switch = mag(v(col) - v(out))\nprint r_switch",
        extra="iinj 0 col dc 0 ac 1"))
    shifts = {}
    for name, trim in CODES.items():
        output = decks.run(folder, name, decks.amplifier(
            f"trim at {name.replace('_', ' ')}", "op\nlet offset = v(out) - v(inp)\nprint offset", trim=trim))
        shifts[name] = decks.value(output, "offset")
    # the dac's quarter-step cell on, as while the search runs, at code 16
    output = decks.run(folder, "search", decks.amplifier(
        "trim at code 16 with search high", "op\nlet offset = v(out) - v(inp)\nprint offset", search="vdda"))
    shifts["search"] = decks.value(output, "offset")
    return decks.value(alone, "offset"), decks.value(switch, "r_switch"), shifts


def column_runs(folder):
    """The column around the core: the amplifier's gain, the two transistor spectra, Cf, C_col, vref's source, dark
    current and static transfer."""
    probe = decks.run(folder, "leakage", decks.column(
        "column leakage, reset open", "0", "rprobe col out 10meg noisy=0",
        "op\nlet leakage = (v(out) - v(col))/10meg\nprint leakage"))
    hold = decks.hold(decks.value(probe, "leakage"))

    # the amplifier's gain from col, which the loop uses: a unit current into col with vref held, integrating.
    # driving the input in the follower reads A_p / (1 - A_cm) instead, which the common-mode gain moves
    decks.run(folder, "gain", decks.column(
        "amplifier gain into its load, reset open", "0", hold + "\niinj 0 col dc 0 ac 1",
        "ac dec 50 1 1g\n" + write_complex("gain", "v(out)/(v(vref) - v(col))")))

    reset = decks.run(folder, "reset", decks.column(
        "column noise, reset closed", "{vdd}", "",
        f"op\nlet reset_level = v(out)\nprint reset_level\nnoise v(col) vvref {SWEEP}\nsetplot noise1\n"
        "wrdata reset.txt onoise_spectrum"))
    integrate = decks.run(folder, "integration", decks.column(
        "output noise, reset open", "0", hold,
        f"op\nlet hold_level = v(out)\nprint hold_level\nnoise v(out) vvref {SWEEP}\nsetplot noise1\n"
        "wrdata integration.txt onoise_spectrum"))
    op_error = abs(decks.value(integrate, "hold_level") - decks.value(reset, "reset_level"))
    if op_error > 10e-3:
        raise RuntimeError(f"out holds {op_error * 1e3:.1f} mV from the reset level: no valid operating point")

    feedback = decks.run(folder, "feedback_cap", decks.column(
        "feedback capacitance, reset open", "0", hold + "\niinj 0 col dc 0 ac 1",
        "ac lin 1 10k 10k\nlet cf = 1/(2*pi*10k*mag(v(out)))\nprint cf"))
    gain = decks.run(folder, "noise_gain", decks.column(
        "noise gain, reset open", "0", hold,
        "ac lin 1 10k 10k\nlet gain = mag(v(out)/v(vref))\nprint gain", vref_ac=1))

    # the thermal noise of vref's source is 4kT times the real part of what drives vref
    reference = decks.run(folder, "reference", decks.column(
        "reference source resistance, reset closed", "{vdd}", "iref 0 vref dc 0 ac 1",
        "ac lin 1 1k 1k\nlet r_ref = real(v(vref))\nprint r_ref"))

    diode = decks.run(folder, "photodiode", decks.column(
        "photodiode at 0.5 V", "{vdd}", "xpdm pdm 0 bench_photodiode\nvpdm pdm 0 dc 0.5 ac 1",
        "op\nlet dark = -i(vpdm)\nprint dark\nac lin 1 1meg 1meg\nlet cpd = abs(imag(i(vpdm)))/(2*pi*1meg)\nprint cpd"))

    # the hold current sets out across the swing, and col shows what the amplifier needs at each level
    decks.run(folder, "transfer", decks.column(
        "static transfer, reset open", "0", hold + "\nilevel 0 col dc 0",
        "dc ilevel -9p 1p 0.1p\nlet column = v(col)\nlet output = v(out)\nwrdata transfer.txt output column"))

    cf = decks.value(feedback, "cf")
    c_col = cf * (decks.value(gain, "gain") - 1)
    r_ref = decks.value(reference, "r_ref")
    if not r_ref > 0:
        raise RuntimeError(f"vref's source reads {r_ref:g} Ohm")
    return cf, c_col, r_ref, decks.value(diode, "dark"), decks.value(diode, "cpd")


def static_transfer(path):
    columns = waveform.read(path, ["output", "column"])
    order = np.argsort(columns["output"])
    output, column = columns["output"][order], columns["column"][order]
    if output[0] > LOW_END or output[-1] < TOP_END:
        raise RuntimeError(f"the static transfer spans {output[0]:.3f} V to {output[-1]:.3f} V, short of the swing")
    levels = np.linspace(LOW_END, TOP_END, 81)
    return levels, np.interp(levels, output, column)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_k = noise.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    offset, r_switch, shifts = amplifier_runs(folder)
    cf, c_col, r_ref, dark, c_pd = column_runs(folder)

    # amplifier coefficients
    frequency, impedance = complex_response(folder / "impedance.txt", "impedance")
    load_frequency, comparator = complex_response(folder / "admittance.txt", "admittance")
    if not np.array_equal(load_frequency, frequency):
        raise RuntimeError("the output impedance and the comparator's admittance sweeps differ")
    r_out, c_amplifier = model.fit_output(frequency, model.without_load(impedance, comparator))
    c_comparator = model.load_capacitance(frequency, comparator)
    c_load = c_amplifier + c_comparator
    a0, gbw = model.fit_gain(*complex_response(folder / "gain.txt", "gain"), r_out, c_load)
    alone = waveform.read(folder / "amplifier.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    white, flicker, alpha, output_noise = model.fit_noise(alone["frequency"], alone["inoise_spectrum"],
                                                          alone["onoise_spectrum"], a0, gbw, r_out, c_load)
    amp = model.Amplifier(white, flicker, alpha, output_noise, a0, gbw, r_out)
    column = model.Column(cf, c_col, c_load, r_switch, r_ref, dark, temp_k)

    print(f"amp_white_nv = {np.sqrt(white) * 1e9:.2f}")
    print(f"amp_flicker_corner_khz = {amp.flicker_corner() / 1e3:.1f}")
    print(f"amp_flicker_alpha = {alpha:.3f}")
    print(f"amp_output_nv = {np.sqrt(output_noise) * 1e9:.2f}")
    print(f"gain_db = {20 * np.log10(a0):.2f}")
    print(f"gbw_mhz = {gbw / 1e6:.2f}")
    print(f"r_out_kohm = {r_out / 1e3:.3f}")
    print(f"c_comparator_ff = {c_comparator * 1e15:.1f}")
    print(f"c_load_ff = {c_load * 1e15:.1f}")
    print(f"r_switch_kohm = {r_switch / 1e3:.3f}")
    print(f"cf_ff = {cf * 1e15:.3f}")
    print(f"c_col_ff = {c_col * 1e15:.2f}")
    print(f"r_ref_kohm = {r_ref / 1e3:.4f}")
    print(f"dark_pa = {dark * 1e12:.3f}")
    print(f"c_pd_ff = {c_pd * 1e15:.3f}")

    # the two phases, model against transistors
    frequency = waveform.read(folder / "reset.txt", ["frequency"])["frequency"]
    reset_transistor = waveform.read(folder / "reset.txt", ["onoise_spectrum"])["onoise_spectrum"]
    cds_columns = waveform.read(folder / "integration.txt", ["frequency", "onoise_spectrum"])
    if not np.array_equal(cds_columns["frequency"], frequency):
        raise RuntimeError("the reset and integration sweeps differ")
    integration_transistor = cds_columns["onoise_spectrum"]
    weight = noise.cds_weight(frequency, T_CDS)
    reset_measured = np.sqrt(noise.integrate(frequency, reset_transistor))
    cds_measured = np.sqrt(noise.integrate(frequency, integration_transistor, weight))
    reset_predicted = model.reset_noise(amp, column, frequency)
    cds_predicted = model.cds_noise(amp, column, frequency, T_CDS)

    print(f"reset_model_uv = {reset_predicted * 1e6:.2f}")
    print(f"reset_transistor_uv = {reset_measured * 1e6:.2f}")
    print(f"reset_error_pct = {model.error_pct(reset_predicted, reset_measured):.2f}")
    print(f"cds_model_uv = {cds_predicted * 1e6:.2f}")
    print(f"cds_transistor_uv = {cds_measured * 1e6:.2f}")
    print(f"cds_error_pct = {model.error_pct(cds_predicted, cds_measured):.2f}")
    print(f"noise_error_pct = {model.noise_error_pct(reset_predicted, reset_measured, cds_predicted, cds_measured):.2f}")
    print(f"q_reset_e = {c_col * reset_predicted / model.ELECTRON:.1f}")
    print(f"q_cds_e = {cf * cds_predicted / model.ELECTRON:.2f}")
    print(f"read_noise_e = {model.read_noise_electrons(cds_predicted, cf, c_pd, temp_k):.2f}")
    print(f"read_noise_transistor_e = {model.read_noise_electrons(cds_measured, cf, c_pd, temp_k):.2f}")

    # errors of a read
    step = (shifts["code_0"] - shifts["code_31"]) / 31
    search_shift = shifts["search"] - offset
    code, residual = model.trim_search(offset, 0.0, step, search_shift=search_shift)
    levels, column_voltage = static_transfer(folder / "transfer.txt")
    inl, _ = model.inl_pct(levels, column_voltage, column.noise_gain, SWING)
    print(f"offset_mv = {abs(offset) * 1e3:.3f}")
    print(f"offset_signed_mv = {offset * 1e3:.3f}")
    print(f"trim_lsb_mv = {step * 1e3:.3f}")
    print(f"trim_range_mv = {trim.trim_range(shifts['code_0'] - offset, shifts['code_31'] - offset) * 1e3:.2f}")
    print(f"search_shift_mv = {search_shift * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"residual_mv = {abs(residual) * 1e3:.3f}")
    print(f"conversion_gain_uv = {model.ELECTRON / cf * 1e6:.3f}")
    print(f"gain_error_pct = {100 * (model.CF_NOMINAL / cf - 1):.2f}")
    print(f"inl_pct = {inl:.4f}")

    # spectra for the datasheet's plots
    terms = {"reset " + name: values for name, values in model.reset_terms(amp, column, frequency).items()}
    terms.update({"integration " + name: values
                  for name, values in model.integration_terms(amp, column, frequency).items()})
    names = ["frequency", "reset_transistor", "integration_transistor"]
    names += [name.replace(" ", "_").replace("/", "") for name in terms]
    table = np.column_stack([frequency, reset_transistor, integration_transistor]
                            + [np.sqrt(values) for values in terms.values()])
    np.savetxt(folder / "model_spectra.txt", table, header=" ".join(names), comments="", fmt="%.6e")


if __name__ == "__main__":
    waveform.command(main, "model", decks.FAILURES)
