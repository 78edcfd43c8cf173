import math

import numpy as np
import pytest

from hawcol import noise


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


def test_window_weight_matches_white_current_on_an_integrator():
    # a white current into an ideal integrator leaves a charge variance of S_i t / 2 after t
    s_i, cf, t_int = 1e-27, 20e-15, 2e-6
    frequency = np.logspace(0, 10, 400001)
    density = np.sqrt(s_i) / (2 * np.pi * frequency * cf)
    charge = noise.integration_charge_electrons(cf, frequency, density, t_int)
    assert charge == pytest.approx(math.sqrt(s_i * t_int / 2) / noise.ELECTRON, rel=0.01)
    longer = noise.integration_charge_electrons(cf, frequency, density, 2 * t_int)
    assert longer == pytest.approx(math.sqrt(2) * charge, rel=0.01)


def test_window_weight_rejects_what_the_read_cannot_see():
    assert noise.window_weight(0.0, 2e-6) == 0.0
    assert noise.window_weight(0.25e6, 2e-6) == pytest.approx(4.0)
    assert noise.window_weight(0.5e6, 2e-6) == pytest.approx(0.0, abs=1e-12)


def test_frozen_charge_of_ktc_spectrum_is_ktc():
    # a resistor's noise on a capacitor: density 4kTR/(1+(f/fc)^2) integrates to kT/C
    temp_k, c, r = 300.0, 0.35e-12, 1e3
    fc = 1 / (2 * np.pi * r * c)
    frequency = np.logspace(0, 13, 200001)
    density = np.sqrt(4 * noise.BOLTZMANN * temp_k * r / (1 + (frequency / fc) ** 2))
    assert noise.frozen_charge_electrons(c, frequency, density) == pytest.approx(
        noise.ktc_electrons(temp_k, c), rel=0.01)


def test_read_noise_adds_four_terms_in_quadrature():
    total = noise.read_noise_electrons(60.0, 25.0, 300.0, 20e-15, 20e-15)
    assert total == pytest.approx(math.sqrt(60 ** 2 + 25 ** 2 + 2 * 56.9 ** 2), rel=0.005)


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
