import math

import numpy as np
import pytest

import waveforms
from hawcol import noise, noise_bench


def test_ktc_of_20ff_at_300k_is_57_electrons():
    assert noise.ktc_electrons(300.0, 20e-15) == pytest.approx(56.9, abs=0.2)


def test_ktc_grows_with_temperature_and_capacitance():
    assert noise.ktc_electrons(398.15, 20e-15) == pytest.approx(65.6, abs=0.3)
    assert noise.ktc_electrons(300.0, 80e-15) == pytest.approx(2 * noise.ktc_electrons(300.0, 20e-15))


def test_quadrature_and_snr_of_the_worked_example():
    total = noise.quadrature(16, 3, 8, 10)
    assert total == pytest.approx(20.7, abs=0.1)
    assert round(total) == 21
    assert noise.snr_db(263, total) == pytest.approx(22.1, abs=0.15)
    assert 263 / total == pytest.approx(12.7, abs=0.1)


def test_white_density_integrates_to_density_squared_times_band():
    frequency = np.linspace(0, 1e6, 10001)
    density = np.full_like(frequency, 10e-9)
    assert noise.integrate(frequency, density) == pytest.approx(1e-16 * 1e6, rel=1e-9)


def test_cds_weight_on_white_density_doubles_its_power():
    # the weight averages 2 over each period 1/T, so a white band of whole periods integrates to 2 S B
    s, t_cds = 1e-16, 1e-6
    frequency = np.linspace(0, 20 / t_cds, 200001)
    density = np.full_like(frequency, math.sqrt(s))
    weighted = noise.integrate(frequency, density, noise.cds_weight(frequency, t_cds))
    assert weighted == pytest.approx(2 * s * 20 / t_cds, rel=1e-6)


def test_cds_charge_of_white_current_on_an_integrator():
    # a white current into an ideal integrator adds a charge variance of S_i T / 2 between two samples
    s_i, cf, t_cds = 1e-27, 20e-15, 1e-6
    frequency = np.logspace(0, 10, 400001)
    density = np.sqrt(s_i) / (2 * np.pi * frequency * cf)
    charge = noise.cds_charge_electrons(cf, frequency, density, t_cds)
    assert charge == pytest.approx(math.sqrt(s_i * t_cds / 2) / noise.ELECTRON, rel=0.01)
    longer = noise.cds_charge_electrons(cf, frequency, density, 2 * t_cds)
    assert longer == pytest.approx(math.sqrt(2) * charge, rel=0.01)


def test_cds_weight_rejects_what_the_difference_cannot_see():
    assert noise.cds_weight(0.0, 1e-6) == 0.0
    assert noise.cds_weight(0.5e6, 1e-6) == pytest.approx(4.0)
    assert noise.cds_weight(1e6, 1e-6) == pytest.approx(0.0, abs=1e-12)
    assert noise.cds_weight(0.25e6, 2e-6) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        noise.cds_weight(1e6, 0.0)


def test_frozen_charge_of_ktc_spectrum_is_ktc():
    # a resistor's noise on a capacitor: density 4kTR/(1+(f/fc)^2) integrates to kT/C
    temp_k, c, r = 300.0, 0.35e-12, 1e3
    fc = 1 / (2 * np.pi * r * c)
    frequency = np.logspace(0, 13, 200001)
    density = np.sqrt(4 * noise.BOLTZMANN * temp_k * r / (1 + (frequency / fc) ** 2))
    assert noise.frozen_charge_electrons(c, frequency, density) == pytest.approx(
        noise.ktc_electrons(temp_k, c), rel=0.01)


def test_read_noise_adds_three_terms_in_quadrature():
    total = noise.read_noise_electrons(60.0, 300.0, 20e-15, 20e-15)
    assert total == pytest.approx(math.sqrt(60 ** 2 + 2 * 56.9 ** 2), rel=0.005)
    assert noise.read_noise_electrons(60.0, 300.0, 20e-15, 80e-15) == pytest.approx(
        math.sqrt(60 ** 2 + 56.9 ** 2 + 4 * 56.9 ** 2), rel=0.005)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1e-9]),
    ([1.0, 2.0], [1e-9]),
    ([2.0, 1.0], [1e-9, 1e-9]),
    ([1.0, 2.0], [1e-9, float("nan")]),
])
def test_garbled_spectrum_raises(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density)


def test_bad_ktc_inputs_raise():
    with pytest.raises(ValueError):
        noise.ktc_electrons(0.0, 20e-15)
    with pytest.raises(ValueError):
        noise.snr_db(263, 0)


SUMMARY = """\
No. of Data Rows : 1
inoise_total = 6.7e-05
onoise_total = 5.000000e-04
onoise_total.m.xcore.xota.xloado.msky130_fd_pr__nfet_01v8 = 3.000000e-04
onoise_total.m.xcore.xota.xloado.msky130_fd_pr__nfet_01v8.1overf = 2.400000e-04
onoise_total.m.xcore.xota.xloado.msky130_fd_pr__nfet_01v8.id = 1.800000e-04
onoise_total.m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8_lvt = 4.000000e-04
onoise_total.m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8_lvt.1overf = 0.000000e+00
onoise_total.m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8_lvt.id = 4.000000e-04
onoise_total_r.xcore.xbias.xdegen.x0.rbody = 0.000000e+00
onoise_total_r.xcore.xbias.xdegen.x0.rbody_thermal = 0.000000e+00
onoise_total_rref = 0.000000e+00
onoise_total_rref_thermal = 0.000000e+00
"""


def test_summary_shares_of_a_known_split():
    total, elements = noise.parse_summary(SUMMARY)
    assert total == 5e-4
    assert set(elements) == {"xcore.xota.xloado", "xcore.xota.xinn", "xcore.xbias.xdegen.x0.rbody", "rref"}
    assert elements["xcore.xota.xloado"]["parts"] == {"1overf": 2.4e-4, "id": 1.8e-4}
    ranked = noise.largest_contributors(total, elements, 2)
    assert [name for name, _, _ in ranked] == ["xcore.xota.xinn", "xcore.xota.xloado"]
    assert ranked[0][1] == pytest.approx(0.64)
    assert ranked[0][2] == pytest.approx(0.0)
    assert ranked[1][1] == pytest.approx(0.36)
    assert ranked[1][2] == pytest.approx(0.2304)


def test_summary_largest_in_either_order():
    swapped = SUMMARY.replace("xloado", "xspare").replace("xinn", "xloado").replace("xspare", "xinn")
    total, elements = noise.parse_summary(swapped)
    ranked = noise.largest_contributors(total, elements, 1)
    assert ranked[0][0] == "xcore.xota.xloado"
    assert ranked[0][1] == pytest.approx(0.64)


@pytest.mark.parametrize("text", [
    SUMMARY.replace("= 3.000000e-04", "= 3.0e-"),
    SUMMARY.replace("onoise_total.m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8_lvt = 4.000000e-04",
                    "onoise_total.m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8_lvt 4.000000e-04"),
    SUMMARY.replace("onoise_total = 5.000000e-04", "onoise_total = 9.000000e-04"),
    SUMMARY.replace("onoise_total = 5.000000e-04\n", ""),
    SUMMARY.replace("= 3.000000e-04", "= nan"),
    "",
])
def test_garbled_summary_raises(text):
    with pytest.raises(ValueError):
        noise.parse_summary(text)


def test_density_names_of_the_chosen_elements():
    _, elements = noise.parse_summary(SUMMARY)
    assert noise.density_names(elements, ["xcore.xota.xloado", "xcore.xota.xinn"]) == [
        "onoise.m.xcore.xota.xinn.msky130_fd_pr__pfet_01v8_lvt",
        "onoise.m.xcore.xota.xloado.msky130_fd_pr__nfet_01v8"]
    assert noise.density_names(elements, ["xcore.xbias.xdegen.x0.rbody"]) == ["onoise_r.xcore.xbias.xdegen.x0.rbody"]
    with pytest.raises(ValueError):
        noise.density_names(elements, [])


HIERARCHICAL = """\
.subckt hawcol_core vdda vss pd vref col out amp_rst
xota vdda vss vref col out vbp vbn trima trimb hawcol_ota
xbias vdda vss pd vbp vbn hawcol_bias
xfeedback col out sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
.ends
"""

FLAT = """\
* extracted
.subckt hawcol_core vdda vss pd vref col out amp_rst
X0 trimb col xota_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5
+ as=1 ps=5 w=6 l=0.8
X1 xota_tail col trimb vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.8
X2 vbp vbn xbias_degen vss sky130_fd_pr__nfet_01v8 w=10 l=2
X3 xota_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1
X4 xbias_degen vss vss sky130_fd_pr__res_high_po_1p41 l=6.4
.ends
"""


def test_flat_devices_reads_instances_and_continuations():
    devices = noise.flat_devices(FLAT, "hawcol_core")
    assert devices["x0"] == ("sky130_fd_pr__pfet_01v8_lvt", ["trimb", "col", "xota_tail", "vdda"])
    assert len(devices) == 5
    assert noise.flat_devices(HIERARCHICAL, "hawcol_core")["xbias"][0] == "hawcol_bias"


@pytest.mark.parametrize("text", [FLAT.replace("hawcol_core", "hawcol_other"), ".subckt hawcol_core a b\n.ends\n",
                                  FLAT.replace("X3 xota_tail vbp vdda vdda", "X3")])
def test_flat_devices_of_a_missing_or_garbled_cell_raise(text):
    with pytest.raises(ValueError):
        noise.flat_devices(text, "hawcol_core")


def elements_of(labels):
    return {label: {"name": "onoise_total.m." + label, "total": 1e-4, "parts": {"1overf": 6e-5, "id": 8e-5}}
            for label in labels}


def test_bias_labels_by_instance_and_by_net():
    hierarchical = noise.flat_devices(HIERARCHICAL, "hawcol_core")
    elements = elements_of(["xcore.xbias.xdiode", "xcore.xota.xtail", "xcore.xfeedback", "rref"])
    assert noise.bias_labels(elements, hierarchical) == ["xcore.xbias.xdiode"]
    flat = noise.flat_devices(FLAT, "hawcol_core")
    elements = elements_of(["xcore.x0", "xcore.x2", "xcore.x3", "xcore.x4.x0.rbody"])
    # the tail x3 has vbp on its gate only, so its noise is the amplifier's own
    assert noise.bias_labels(elements, flat) == ["xcore.x2", "xcore.x4.x0.rbody"]


def test_group_fingers_merges_fingers_in_either_terminal_order():
    flat = noise.flat_devices(FLAT, "hawcol_core")
    grouped = noise.group_fingers(elements_of(["xcore.x0", "xcore.x1", "xcore.x3", "rref"]), flat)
    pair = grouped["xcore: pfet_01v8_lvt, gate col, trimb to xota_tail"]
    assert pair["total"] == pytest.approx(math.sqrt(2) * 1e-4)
    assert pair["parts"]["1overf"] == pytest.approx(math.sqrt(2) * 6e-5)
    assert grouped["rref"]["total"] == pytest.approx(1e-4)
    assert len(grouped) == 3
    ranked = noise.largest_contributors(2e-4, grouped, 1)
    assert ranked[0][0].startswith("xcore: pfet_01v8_lvt") and ranked[0][1] == pytest.approx(0.5)


def test_weighted_share_of_a_known_split():
    frequency = np.linspace(0, 5e6, 50001)
    weight = noise.cds_weight(frequency, 1e-6)
    small = np.full_like(frequency, 1e-9)
    large = np.full_like(frequency, 3e-9)
    total = np.sqrt(small ** 2 + large ** 2)
    assert noise.weighted_share(frequency, total, [small], weight) == pytest.approx(0.1)
    assert noise.weighted_share(frequency, total, [large], weight) == pytest.approx(0.9)
    assert noise.weighted_share(frequency, total, [small, large], weight) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        noise.weighted_share(frequency, small, [large], weight)


def test_density_at_reads_a_power_law_between_points():
    frequency = np.logspace(4, 7, 61)
    density = 1e-6 / np.sqrt(frequency)
    assert noise.density_at(frequency, density, 1e5) == pytest.approx(1e-6 / math.sqrt(1e5))
    assert noise.density_at(frequency, density, 2.5e5) == pytest.approx(1e-6 / math.sqrt(2.5e5), rel=1e-9)
    with pytest.raises(ValueError):
        noise.density_at(frequency, density, 2e7)
    with pytest.raises(ValueError):
        noise.density_at(frequency, np.zeros_like(frequency), 1e5)


def test_input_flicker_is_referred_through_the_gain():
    frequency = np.array([1e5, 1e6])
    columns = {
        "frequency": frequency,
        "onoise_spectrum": np.array([20e-9, 10e-9]),
        "inoise_spectrum": np.array([10e-9, 5e-9]),
        "onoise.m.xota.xloadd.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([6e-9, 2e-9]),
        "onoise.m.xota.xloadd.msky130_fd_pr__nfet_01v8_lvt.id": np.array([9e-9, 9e-9]),
        "onoise_r.xbias.xdegen.x0.rbody_1overf": np.array([8e-9, 0.0]),
    }
    assert noise.input_flicker(columns) == pytest.approx([5e-9, 1e-9])
    del columns["onoise.m.xota.xloadd.msky130_fd_pr__nfet_01v8_lvt.1overf"]
    del columns["onoise_r.xbias.xdegen.x0.rbody_1overf"]
    with pytest.raises(ValueError):
        noise.input_flicker(columns)


# noise bench measurements on short ngspice logs
FOLLOWER_LOG = "v(out) = 5.013100e-01\nreset_level = 5.013100e-01\n"
FEEDBACK_LOG = "cf = 2.000000e-14\n"
GAIN_LOG = "gain = 1.650000e+01\n"
DIODE_LOG = "dark = 3.800000e-10\ncpd = 2.050000e-14\n"


@pytest.mark.parametrize("hold_level", ["5.113100e-01", "4.913100e-01"])
def test_operating_point_away_from_the_reset_level_fails(hold_level):
    with pytest.raises(RuntimeError):
        noise_bench.operating_point(FOLLOWER_LOG, f"hold_level = {hold_level}\n")


@pytest.mark.parametrize("hold_level, error", [("5.043100e-01", 3e-3), ("4.983100e-01", 3e-3)])
def test_operating_point_near_the_reset_level_passes(hold_level, error):
    reset_level, _, found = noise_bench.operating_point(FOLLOWER_LOG, f"hold_level = {hold_level}\n")
    assert reset_level == pytest.approx(0.50131)
    assert found == pytest.approx(error, abs=1e-9)


def test_operating_point_without_its_value_fails():
    with pytest.raises(RuntimeError):
        noise_bench.operating_point(FOLLOWER_LOG, "hold_level = \n")


def test_column_capacitance_from_the_noise_gain():
    cf, c_col, c_pd = noise_bench.capacitances(FEEDBACK_LOG, GAIN_LOG, DIODE_LOG)
    assert cf * 1e15 == pytest.approx(20.0)
    assert c_col * 1e15 == pytest.approx(310.0)
    assert c_pd * 1e15 == pytest.approx(20.5)
    with pytest.raises(RuntimeError):
        noise_bench.capacitances(FEEDBACK_LOG, "gain = 1.650000e+03\n", DIODE_LOG)
    with pytest.raises(ValueError):
        noise_bench.capacitances(FEEDBACK_LOG, "gain = 9.000000e-01\n", DIODE_LOG)


def amplifier_columns(white=15e-9, flicker_1m=10e-9, gain=2.0):
    """Input-referred white plus 1/f density, seen at out through a flat gain, with the 1/f part of one device."""
    frequency = np.logspace(4, 7, 61)
    flicker = flicker_1m * np.sqrt(1e6 / frequency)
    total = np.sqrt(white ** 2 + flicker ** 2)
    return {"frequency": frequency, "inoise_spectrum": total, "onoise_spectrum": gain * total,
            "onoise.m.xcore.xota.xloadd.msky130_fd_pr__nfet_01v8_lvt.1overf": gain * flicker,
            "onoise.m.xcore.xota.xloadd.msky130_fd_pr__nfet_01v8_lvt.id": gain * np.full_like(frequency, white)}


def test_amplifier_white_noise_leaves_out_the_flicker():
    total, flicker, white = noise_bench.amplifier_figures(amplifier_columns())
    assert white * 1e9 == pytest.approx(15.0, rel=1e-6)
    assert flicker * 1e9 == pytest.approx(10.0 * math.sqrt(10), rel=1e-6)
    assert total * 1e9 == pytest.approx(math.sqrt(15.0 ** 2 + 1000.0), rel=1e-6)
    _, _, other = noise_bench.amplifier_figures(amplifier_columns(white=12e-9, flicker_1m=16e-9))
    assert other * 1e9 == pytest.approx(12.0, rel=1e-6)


def test_amplifier_flicker_above_its_total_fails():
    columns = amplifier_columns()
    columns["onoise.m.xcore.xota.xloadd.msky130_fd_pr__nfet_01v8_lvt.1overf"] = 3 * columns["onoise_spectrum"]
    with pytest.raises(ValueError):
        noise_bench.amplifier_figures(columns)


def test_junction_leakage_leaves_out_the_photodiode():
    assert noise_bench.junction_leakage(486e-12, 384e-12) * 1e12 == pytest.approx(102.0)
    assert noise_bench.junction_leakage(1.0e-14, 1.2e-14) * 1e15 == pytest.approx(1.0)
    with pytest.raises(ValueError):
        noise_bench.junction_leakage(384e-12, 486e-12)


def test_shot_resistor_makes_2qi():
    lines = noise_bench.shot_lines(100e-12, 398.15)
    resistance = float(lines.split()[3])
    assert 4 * noise.BOLTZMANN * 398.15 / resistance / (2 * noise.ELECTRON * 100e-12) == pytest.approx(1.0, rel=1e-6)
    assert "fshot 0 col vshot 1" in lines
    with pytest.raises(ValueError):
        noise_bench.shot_lines(0.0, 398.15)


def one_pole(tau):
    frequency = np.logspace(4, 10, 1201)
    return frequency, 1 / (1 + 2j * np.pi * frequency * tau)


@pytest.mark.parametrize("tau", [100e-9, 160e-9])
def test_unsettled_part_of_a_one_pole_step(tau):
    frequency, response = one_pole(tau)
    assert noise_bench.unsettled_fraction(frequency, response, 0.6e-6) == pytest.approx(
        math.exp(-0.6e-6 / tau), abs=2e-3)
    assert noise_bench.unsettled_fraction(frequency, response, 0.2e-6) == pytest.approx(
        math.exp(-0.2e-6 / tau), abs=2e-3)


def test_unsettled_part_of_a_response_that_never_falls_fails():
    frequency = np.logspace(4, 9, 501)
    with pytest.raises(ValueError):
        noise_bench.unsettled_fraction(frequency, np.ones_like(frequency, dtype=complex), 0.6e-6)


def test_transfer_read_noise_doubles_the_read_and_the_pixel_reset():
    total = noise_bench.transfer_read_noise(100.0, 6.0, 300.0, 20e-15, 20e-15)
    assert total == pytest.approx(math.sqrt(2 * 100 ** 2 + 2 * 6 ** 2 + 3 * 56.9 ** 2), rel=0.005)


@pytest.mark.parametrize("cf, c_pd, first, second", [(20e-15, 80e-15, 1, 4), (80e-15, 20e-15, 4, 1)])
def test_transfer_read_noise_with_unequal_capacitors(cf, c_pd, first, second):
    # kT Cf once and kT C_pd twice, with C_pd four times Cf or a quarter of it
    total = noise_bench.transfer_read_noise(100.0, 6.0, 300.0, cf, c_pd)
    expected = math.sqrt(2 * 100 ** 2 + 2 * 6 ** 2 + (first + 2 * second) * 56.9 ** 2)
    assert total == pytest.approx(expected, rel=0.005)


def bench_logs(tmp_path, current_density):
    """Logs and spectra of the noise bench's runs, with a white current of current_density (A/rtHz) into
    an ideal integrator on Cf, a white reset noise on the column and a one-pole step of 160 ns."""
    frequency = np.linspace(2e3, 20e6, 10000)
    output = current_density / (2 * np.pi * frequency * 20e-15)
    waveforms.write(tmp_path / "integration.txt", frequency=frequency, onoise_spectrum=output,
                    onoise_rshot=0.5 * output, **{"onoise_r.xcore.xbias.xdegen.x0.rbody": math.sqrt(0.1) * output})
    waveforms.write(tmp_path / "follower.txt", frequency=frequency,
                    onoise_spectrum=np.full_like(frequency, 0.2e-3 / math.sqrt(frequency[-1] - frequency[0])))
    step_frequency, response = one_pole(160e-9)
    transimpedance = response / (2j * np.pi * step_frequency * 20e-15)
    waveforms.write(tmp_path / "charge.txt", frequency=step_frequency, charge_re=transimpedance.real,
                    charge_im=transimpedance.imag)
    waveforms.write(tmp_path / "amplifier.txt", **amplifier_columns())
    (tmp_path / "core.spice").write_text(HIERARCHICAL)
    return {"leakage": "leakage = 4.800000e-10\n", "diode_cap": DIODE_LOG, "follower": FOLLOWER_LOG,
            "summary": SUMMARY, "integration": "hold_level = 5.023100e-01\n", "amplifier": "",
            "feedback_cap": FEEDBACK_LOG, "noise_gain": GAIN_LOG}


def test_noise_bench_weights_each_mode_at_its_own_t_cds(tmp_path, monkeypatch, capsys):
    # a white current S_i into the integrator leaves S_i T / 2 of charge variance over T_cds
    current_density = math.sqrt(2 / 1e-6) * 50 * noise.ELECTRON
    logs = bench_logs(tmp_path, current_density)
    for name, setting in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_TEMP", 27), ("SIGNOFF_NETLIST", tmp_path / "core.spice"),
                          ("SIGNOFF_HEADER", tmp_path / "header.spice"), ("PDK_ROOT", tmp_path)):
        monkeypatch.setenv(name, str(setting))
    monkeypatch.setattr(noise_bench, "run", lambda folder, name, text: logs[name])
    noise_bench.main()
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    found = {name: float(number) for name, number in (line.split(" = ") for line in lines)}

    assert found["q_cds_e"] == pytest.approx(50.0, rel=0.01)
    assert found["transfer_t_cds_us"] == pytest.approx(1.1)
    assert found["transfer_q_cds_e"] == pytest.approx(50.0 * math.sqrt(1.1), rel=0.01)
    assert found["junction_shot_e"] == pytest.approx(25.0, rel=0.01)
    assert found["bias_share_pct"] == pytest.approx(10.0, abs=0.05)

    # 0.2 mV rms on 310 fF, of which exp(-0.6 / 0.16) is left at the reset sample
    reset = 310e-15 * 0.2e-3 / noise.ELECTRON
    unsettled = math.exp(-0.6 / 0.16) * reset
    assert found["reset_e"] == pytest.approx(reset, rel=0.001)
    assert found["reset_unsettled_e"] == pytest.approx(unsettled, abs=0.003 * reset)
    ktcf, ktcpd = noise.ktc_electrons(300.15, 20e-15), noise.ktc_electrons(300.15, 20.5e-15)
    assert found["read_noise_e"] == pytest.approx(noise.quadrature(50.0, unsettled, ktcf, ktcpd), rel=0.005)
    transfer = noise.quadrature(50.0 * math.sqrt(1.1), 50.0 * math.sqrt(1.1), unsettled, unsettled, ktcf, ktcpd, ktcpd)
    assert found["transfer_read_noise_e"] == pytest.approx(transfer, rel=0.005)
