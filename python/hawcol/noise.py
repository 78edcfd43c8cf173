"""Read-noise arithmetic of the column: kT/C charges, spectra integration and the read window."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def kelvin(celsius):
    return celsius + 273.15


def ktc_electrons(temp_k, capacitance):
    """Reset charge of a capacitor, sqrt(kTC), in electrons rms."""
    if temp_k <= 0 or capacitance <= 0:
        raise ValueError("temperature and capacitance must be positive")
    return math.sqrt(BOLTZMANN * temp_k * capacitance) / ELECTRON


def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


def snr_db(signal, noise):
    if signal <= 0 or noise <= 0:
        raise ValueError("signal and noise must be positive")
    return 20.0 * math.log10(signal / noise)


def window_weight(frequency, t_int):
    """|1 - exp(-j 2 pi f t_int)|^2: what accrues on the output between reset and sample."""
    return 4.0 * np.sin(np.pi * np.asarray(frequency) * t_int) ** 2


def integrate(frequency, density, weight=None):
    """Integral of a one-sided voltage noise density (V/rtHz) squared over frequency (V^2)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.size < 2 or power.shape != frequency.shape:
        raise ValueError("a spectrum needs matching frequency and density arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum frequencies must rise")
    if not np.all(np.isfinite(power)):
        raise ValueError("a spectrum value is not finite")
    if weight is not None:
        power = power * weight
    return float(np.trapezoid(power, frequency))


def frozen_charge_electrons(capacitance, frequency, density):
    """Charge left on a capacitance by the noise voltage on it at the instant it is isolated."""
    return capacitance * math.sqrt(integrate(frequency, density)) / ELECTRON


def integration_charge_electrons(cf, frequency, density, t_int):
    """Output noise that accrues during the read window, referred to charge through Cf."""
    return cf * math.sqrt(integrate(frequency, density, window_weight(frequency, t_int))) / ELECTRON


def read_noise_electrons(q_reset, q_int, temp_k, cf, c_pd):
    """sqrt(Q_reset^2 + Q_int^2 + kT Cf + kT C_pd), every term in electrons."""
    return quadrature(q_reset, q_int, ktc_electrons(temp_k, cf), ktc_electrons(temp_k, c_pd))
