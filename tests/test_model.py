import math

import numpy as np
import pytest

from hawcol import model, noise

FREQUENCY = np.logspace(0, 10, 20001)
WIDE = np.logspace(0, 12, 24001)
T_CDS = 1e-6
KT = noise.BOLTZMANN * 300.0


def amplifier(**change):
    values = dict(white=(15e-9) ** 2, flicker=0.0, alpha=1.0, output_noise=0.0, gain=1e9, gbw=20e6,
                  output_resistance=0.0)
    values.update(change)
    return model.Amplifier(**values)


def column(**change):
    values = dict(cf=20e-15, c_col=300e-15, c_load=0.9e-12, r_switch=0.0, r_ref=0.0, dark_current=0.0,
                  temp_k=300.0)
    values.update(change)
    return model.Column(**values)


def test_read_noise_of_the_model_adds_both_ktc_terms():
    # a double-sampled output noise of 0 V leaves the two kT/C charges of 20 fF, 57 e each
    assert model.read_noise_electrons(0.0, 20e-15, 20e-15, 300.0) == pytest.approx(56.9 * math.sqrt(2), abs=0.3)
    cds = 74.9 * noise.ELECTRON / 20e-15
    assert model.read_noise_electrons(cds, 20e-15, 20e-15, 300.0) == pytest.approx(110.0, abs=0.5)


def test_read_noise_takes_the_photodiode_capacitance_apart_from_cf():
    # kT/C of Cf 20 fF is 56.8 e and of C_pd 10 fF 40.2 e
    assert model.read_noise_electrons(0.0, 20e-15, 10e-15, 300.0) == pytest.approx(69.6, abs=0.1)
    cds = 74.9 * noise.ELECTRON / 20e-15
    assert model.read_noise_electrons(cds, 20e-15, 10e-15, 300.0) == pytest.approx(102.2, abs=0.1)


def test_noise_gain_of_20_ff_on_300_ff_is_16():
    assert column().noise_gain == 16


def test_reset_phase_of_a_white_follower_is_its_noise_bandwidth():
    # one pole at GBW: the column sees S_w over a noise bandwidth of pi/2 GBW
    amp = amplifier()
    expected = math.sqrt(amp.white * math.pi / 2 * amp.gbw)
    assert model.reset_noise(amp, column(), FREQUENCY) == pytest.approx(expected, rel=0.01)
    faster = amplifier(gbw=40e6)
    assert model.reset_noise(faster, column(), FREQUENCY) == pytest.approx(math.sqrt(2) * expected, rel=0.01)


def test_reset_switch_alone_leaves_ktc_on_the_column():
    # with no gain behind it the switch charges C_col through its own resistance: kT/C_col
    amp = amplifier(white=1e-40, gain=1e-9, gbw=1e-3)
    terms = model.reset_terms(amp, column(r_switch=3e3), FREQUENCY)
    switch = math.sqrt(noise.integrate(FREQUENCY, np.sqrt(terms["reset switch"])))
    assert switch == pytest.approx(math.sqrt(KT / 300e-15), rel=0.01)


def passive():
    """No gain behind R_o, whose own noise is e_o^2 = 4kT R_o: the resistors charge the capacitors to kT/C."""
    amp = amplifier(white=1e-40, output_noise=4 * KT * 2e3, gain=1e-9, gbw=1e-3, output_resistance=2e3)
    return amp, column(c_load=20e-15, r_switch=3.6e3)


def test_passive_reset_phase_leaves_ktc_of_the_column():
    # C_L and C_col are charged through R_o and R_sw, and each keeps a kT/C of its own: 117.5 uV on 300 fF
    amp, col = passive()
    assert model.reset_noise(amp, col, WIDE) == pytest.approx(117.5e-6, rel=0.005)


def test_passive_integration_phase_leaves_ktc_of_the_load_and_the_series_capacitors():
    # out carries C_L and Cf in series with C_col, 20 fF + 18.75 fF: 326.9 uV
    amp, col = passive()
    density = model.spectrum(model.integration_terms(amp, col, WIDE))
    assert math.sqrt(noise.integrate(WIDE, density)) == pytest.approx(326.9e-6, rel=0.005)


def test_reference_source_of_1_kohm_in_both_phases():
    # 4kT 1 kOhm over the follower's noise bandwidth pi/2 GBW is 22.8 uV, and through the noise gain
    # of 16 with the closed-loop pole at 1.25 MHz the double-sampled read sees 129.0 uV
    amp, col = amplifier(white=1e-40), column(r_ref=1e3)
    assert model.reset_noise(amp, col, FREQUENCY) == pytest.approx(22.8e-6, rel=0.005)
    assert model.cds_noise(amp, col, FREQUENCY, T_CDS) == pytest.approx(129.0e-6, rel=0.005)


def test_integration_phase_of_white_noise_through_the_noise_gain():
    # closed-loop pole at GBW / G; the difference of two samples sees S_w G^2 pi f_c (1 - exp(-2 pi f_c T))
    amp, col = amplifier(), column()
    gain = col.noise_gain
    corner = amp.gbw / gain
    expected = math.sqrt(amp.white * gain ** 2 * math.pi * corner * (1 - math.exp(-2 * math.pi * corner * T_CDS)))
    assert model.cds_noise(amp, col, FREQUENCY, T_CDS) == pytest.approx(expected, rel=0.01)


def test_integration_phase_of_dark_current_is_its_shot_charge():
    # the charge that a current I carries in T has a variance of I T / q in electrons squared
    amp = amplifier(white=1e-40, gbw=1e15)
    col = column(dark_current=0.5e-9)
    volts = model.cds_noise(amp, col, FREQUENCY, T_CDS)
    assert col.cf * volts / noise.ELECTRON == pytest.approx(math.sqrt(0.5e-9 * T_CDS / noise.ELECTRON), rel=0.01)


def test_terms_add_up_to_the_spectrum():
    amp = amplifier(flicker=(15e-9) ** 2 * 3e4, output_noise=(17e-9) ** 2, gain=1e3, output_resistance=2e3)
    col = column(r_switch=3.6e3, r_ref=1e3, dark_current=40e-12)
    for terms in (model.reset_terms(amp, col, FREQUENCY), model.integration_terms(amp, col, FREQUENCY)):
        assert all(np.all(values >= 0) for values in terms.values())
        assert model.spectrum(terms) ** 2 == pytest.approx(sum(terms.values()))


def test_row_takes_the_larger_error_in_either_order():
    assert model.noise_error_pct(180, 200, 630, 600) == pytest.approx(10.0)
    assert model.noise_error_pct(220, 200, 570, 600) == pytest.approx(10.0)
    assert model.noise_error_pct(210, 200, 540, 600) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.noise_error_pct(0.0, 200, 600, 600)


def test_a_model_40_percent_low_on_one_term_fails_even_where_totals_agree():
    # the reset phase 40% low, the integration phase raised so that the quadrature totals agree
    reset, cds = 200e-6, 600e-6
    low_reset = 0.6 * reset
    high_cds = math.sqrt(reset ** 2 + cds ** 2 - low_reset ** 2)
    assert math.hypot(low_reset, high_cds) == pytest.approx(math.hypot(reset, cds))
    assert model.noise_error_pct(low_reset, reset, high_cds, cds) == pytest.approx(40.0)
    assert model.noise_error_pct(low_reset, reset, high_cds, cds) > 15
    # and the same with the integration phase low
    reset, cds = 400e-6, 300e-6
    low_cds = 0.6 * cds
    high_reset = math.sqrt(reset ** 2 + cds ** 2 - low_cds ** 2)
    assert model.noise_error_pct(high_reset, reset, low_cds, cds) == pytest.approx(40.0)


def test_fits_recover_a_known_amplifier():
    truth = amplifier(white=(16e-9) ** 2, flicker=(16e-9) ** 2 * 3e4 ** 1.05, alpha=1.05, output_noise=(18e-9) ** 2,
                      gain=1100.0, gbw=20e6, output_resistance=2e3)
    c_load = 0.9e-12
    frequency = np.logspace(0, 9, 1801)
    jw = 2j * np.pi * frequency

    impedance = truth.output_resistance / (1 + jw * truth.output_resistance * c_load)
    assert model.fit_output(frequency, impedance) == pytest.approx((2e3, 0.9e-12), rel=1e-6)

    load = 1 + jw * truth.output_resistance * c_load
    loaded = truth.open_circuit_gain(frequency) / load
    a0, gbw = model.fit_gain(frequency, loaded, truth.output_resistance, c_load)
    assert a0 == pytest.approx(1100.0, rel=1e-3)
    assert gbw == pytest.approx(20e6, rel=0.01)

    gain = truth.open_circuit_gain(frequency)
    output = np.sqrt((np.abs(gain) ** 2 * truth.input_noise(frequency) + truth.output_noise)) / np.abs(gain + load)
    input_referred = output * np.abs(gain + load) / np.abs(gain)
    white, flicker, alpha, output_noise = model.fit_noise(frequency, input_referred, output, a0, gbw,
                                                          truth.output_resistance, c_load)
    assert math.sqrt(white) == pytest.approx(16e-9, rel=0.02)
    assert alpha == pytest.approx(1.05, rel=0.03)
    assert model.Amplifier(white, flicker, alpha, 0, a0, gbw, 0).flicker_corner() == pytest.approx(3e4, rel=0.1)
    assert math.sqrt(output_noise) == pytest.approx(18e-9, rel=0.02)


@pytest.mark.parametrize("change", [dict(white=float("nan")), dict(gbw=None), dict(gain=-1.0), dict(gbw=0.0),
                                    dict(alpha="1")])
def test_missing_or_garbled_amplifier_coefficient_raises(change):
    with pytest.raises(ValueError):
        amplifier(**change)


@pytest.mark.parametrize("change", [dict(cf=0.0), dict(c_col=float("inf")), dict(temp_k=None),
                                    dict(dark_current=-1e-12)])
def test_missing_or_garbled_column_coefficient_raises(change):
    with pytest.raises(ValueError):
        column(**change)


def test_garbled_responses_raise():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(ValueError):
        model.fit_output(frequency[:2], np.ones(2))
    with pytest.raises(ValueError):
        model.fit_output(frequency, -np.ones(901) * 1e3)
    with pytest.raises(ValueError):
        model.fit_gain(frequency[::-1], np.ones(901), 1e3, 1e-12)
    with pytest.raises(ValueError):
        model.fit_gain(frequency, np.full(901, np.nan), 1e3, 1e-12)
    with pytest.raises(ValueError):
        model.fit_noise(frequency, np.full(901, 1e-8), np.full(901, 1e-8), 1e3, 2e7, 2e3, 1e-12)


def test_inl_of_a_quadratic_transfer():
    # Q = x + a x^2 over a swing S bows out by about a S^2 / 4 at mid-swing
    swing, gain, bow = 0.8, 16.0, -1e-4
    output = np.linspace(0.5, 0.5 + swing, 801)
    column_voltage = 0.5 + bow * (output - 0.5) ** 2
    inl, curve = model.inl_pct(output, column_voltage, gain, swing)
    assert inl == pytest.approx(100 * gain * abs(bow) * swing / 4, rel=0.02)
    assert curve[0] == pytest.approx(0.0, abs=1e-12) and curve[-1] == pytest.approx(0.0, abs=1e-12)
    # col falling with the square of the swing adds charge, so out bows above the line through the ends
    assert curve[400] == pytest.approx(0.032, rel=0.02)
    _, rising = model.inl_pct(output, 0.5 - bow * (output - 0.5) ** 2, gain, swing)
    assert rising[400] == pytest.approx(-0.032, rel=0.02)
    straight, _ = model.inl_pct(output, 0.5 - 1e-3 * (output - 0.5), gain, swing)
    assert straight == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        model.inl_pct(output[::-1], column_voltage, gain, swing)


def test_trim_search_cancels_the_comparator_offset_of_either_sign():
    code, residual = model.trim_search(5.3e-3, 0.0, 2e-3, search_shift=0.0)
    assert (code, residual) == (18, pytest.approx(1.3e-3))
    code, residual = model.trim_search(5.3e-3, 2.9e-3, 2e-3, search_shift=0.0)
    assert (code, residual) == (19, pytest.approx(-0.7e-3))
    code, residual = model.trim_search(-5.3e-3, 2.9e-3, 2e-3, search_shift=0.0)
    assert (code, residual) == (13, pytest.approx(0.7e-3))
    code, residual = model.trim_search(5.3e-3, -2.9e-3, 2e-3, search_shift=0.0)
    assert (code, residual) == (19, pytest.approx(-0.7e-3))
    assert model.trim_search(100e-3, 0.0, 2e-3, search_shift=0.0)[0] == 31
    assert model.trim_search(-100e-3, 0.0, 2e-3, search_shift=0.0)[0] == 0


def test_search_shift_raises_out_during_the_passes_only():
    # 0.3 mV below zero: without the shift both passes stop on code 15 and leave +1.7 mV, with 0.5 mV (a
    # quarter of the 2 mV step) they keep code 16, and the residual, taken with the shift off, is -0.3 mV
    assert model.trim_search(-0.3e-3, 0.0, 2e-3, search_shift=0.0) == (15, pytest.approx(1.7e-3))
    assert model.trim_search(-0.3e-3, 0.0, 2e-3, search_shift=0.5e-3) == (16, pytest.approx(-0.3e-3))
    # a shift the wrong way stops the passes a code lower than none does
    assert model.trim_search(2.3e-3, 0.0, 2e-3, search_shift=-0.5e-3)[0] == 16
    assert model.trim_search(2.3e-3, 0.0, 2e-3, search_shift=0.0)[0] == 17


@pytest.mark.parametrize("shift, worst, mean", [(0.0, 1.0, 0.25), (0.25, 0.75, 0.0), (-0.25, 1.25, 0.5)])
def test_search_shift_centres_the_residual(shift, worst, mean):
    # uniform offsets over four steps each way and comparator offsets of 2.5 steps sigma, in steps
    rng = np.random.default_rng(3)
    residuals = np.array([model.trim_search(offset, comparator, 1.0, search_shift=shift)[1]
                          for offset, comparator in zip(rng.uniform(-4, 4, 4000), np.clip(rng.normal(0, 2.5, 4000), -7, 7))])
    assert np.max(np.abs(residuals)) == pytest.approx(worst, abs=0.02)
    assert np.max(np.abs(residuals)) <= worst
    assert np.mean(residuals) == pytest.approx(mean, abs=0.03)


def test_a_series_rc_load_is_taken_off_the_output_fit():
    # 2 kOhm and 0.9 pF of amplifier, 1 kOhm in series with 0.25 pF of comparator input beside it
    frequency = np.logspace(0, 9, 1801)
    jw = 2j * np.pi * frequency
    branch = jw * 0.25e-12 / (1 + jw * 1e3 * 0.25e-12)
    impedance = 1 / (1 / 2e3 + jw * 0.9e-12 + branch)
    resistance, _ = model.fit_output(frequency, impedance)
    assert resistance < 1.8e3
    assert model.fit_output(frequency, model.without_load(impedance, branch)) == pytest.approx((2e3, 0.9e-12),
                                                                                              rel=1e-6)
    assert model.load_capacitance(frequency, branch) == pytest.approx(0.25e-12, rel=0.01)
    assert model.load_capacitance(frequency, 2 * branch) == pytest.approx(0.5e-12, rel=0.01)
    with pytest.raises(ValueError):
        model.load_capacitance(frequency, -branch)
    with pytest.raises(ValueError):
        model.without_load(impedance, branch[:-1])
