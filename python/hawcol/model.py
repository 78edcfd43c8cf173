"""Model of the column readout: the output noise of the reset and integration phases, and the errors of a read."""

import math
from dataclasses import dataclass, fields

import numpy as np

from hawcol import noise

ELECTRON = noise.ELECTRON
BOLTZMANN = noise.BOLTZMANN
CF_NOMINAL = 20e-15

# bands of the fits (Hz)
OUTPUT_BAND = (2e8, 6e8)
# where a load's capacitance is read: the reset and integration noise lie below 100 MHz
LOAD_BAND = (1e6, 1e8)
GAIN_BAND = (1e6, 5e6)
WHITE_BAND = (5e5, 3e6)
FLICKER_BAND = (10.0, 1e4)
OUTPUT_NOISE_BAND = (1e7, 3e8)


def _check(record):
    for item in fields(record):
        number = getattr(record, item.name)
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ValueError(f"{type(record).__name__}.{item.name} is missing or not a number: {number!r}")
        if number < 0 or (number == 0 and item.name not in ZERO_ALLOWED):
            raise ValueError(f"{type(record).__name__}.{item.name} is out of range: {number!r}")


ZERO_ALLOWED = {"flicker", "output_noise", "output_resistance", "r_switch", "r_ref", "dark_current"}


@dataclass(frozen=True)
class Amplifier:
    """A Thevenin source behind R_o, with an input noise that the loop encloses and an output noise that it does not."""

    white: float              # e_n^2 above the 1/f corner (V^2/Hz)
    flicker: float            # K in e_n^2 = white + K / f^alpha (V^2 Hz^(alpha - 1))
    alpha: float
    output_noise: float       # e_o^2 (V^2/Hz)
    gain: float               # A0 (V/V)
    gbw: float                # Hz
    output_resistance: float  # R_o (Ohm)

    def __post_init__(self):
        _check(self)

    def input_noise(self, frequency):
        """e_n^2(f) = S_w + K / f^alpha."""
        return self.white + self.flicker / np.asarray(frequency, dtype=float) ** self.alpha

    def open_circuit_gain(self, frequency):
        """A(f) = A0 / (1 + j f A0 / GBW)."""
        return self.gain / (1 + 1j * np.asarray(frequency, dtype=float) * self.gain / self.gbw)

    def flicker_corner(self):
        return (self.flicker / self.white) ** (1 / self.alpha) if self.flicker else 0.0


@dataclass(frozen=True)
class Column:
    cf: float
    c_col: float
    c_load: float
    r_switch: float
    r_ref: float
    dark_current: float
    temp_k: float

    def __post_init__(self):
        _check(self)

    @property
    def noise_gain(self):
        return 1 + self.c_col / self.cf

    def thermal(self, resistance):
        return 4 * BOLTZMANN * self.temp_k * resistance


def amplifier_terms(amp, column, frequency, gain, denominator):
    """The terms that enter at the amplifier's input or at its output, common to both phases."""
    input_path = np.abs(gain) ** 2 / denominator
    return {
        "amplifier white": input_path * amp.white,
        "amplifier 1/f": input_path * (amp.input_noise(frequency) - amp.white),
        "amplifier output": amp.output_noise / denominator,
        "reference source": input_path * column.thermal(column.r_ref),
    }


def reset_terms(amp, column, frequency):
    """Column noise in the reset phase, term by term (V^2/Hz).

    v_col = (A (e_n + e_ref) + e_o + D e_sw) / (A + D (1 + j w R_sw C_col) + j w R_o C_col),
    D = 1 + j w R_o C_L, with e_ref the reference source and e_sw the T-switch.
    """
    f = np.asarray(frequency, dtype=float)
    jw = 2j * np.pi * f
    gain = amp.open_circuit_gain(f)
    load = 1 + jw * amp.output_resistance * column.c_load
    denominator = np.abs(gain + load * (1 + jw * column.r_switch * column.c_col)
                         + jw * amp.output_resistance * column.c_col) ** 2
    terms = amplifier_terms(amp, column, f, gain, denominator)
    terms["reset switch"] = np.abs(load) ** 2 * column.thermal(column.r_switch) / denominator
    return terms


def integration_terms(amp, column, frequency):
    """Output noise in the integration phase, term by term (V^2/Hz).

    v_out = (A (e_n + e_ref) + e_o - (A - j w R_o Cf) i_n / (j w Cf G)) / (D' + (A - j w R_o Cf) / G),
    D' = 1 + j w R_o (C_L + Cf), G = 1 + C_col / Cf the noise gain, i_n the dark current's shot noise.
    """
    f = np.asarray(frequency, dtype=float)
    jw = 2j * np.pi * f
    gain = amp.open_circuit_gain(f)
    bypass = gain - jw * amp.output_resistance * column.cf
    denominator = np.abs(1 + jw * amp.output_resistance * (column.c_load + column.cf)
                         + bypass / column.noise_gain) ** 2
    terms = amplifier_terms(amp, column, f, gain, denominator)
    terms["dark current shot"] = (np.abs(bypass / (jw * column.cf * column.noise_gain)) ** 2
                                  * 2 * ELECTRON * column.dark_current / denominator)
    return terms


def spectrum(terms):
    """Density (V/rtHz) of the sum of the terms."""
    return np.sqrt(sum(terms.values()))


def reset_noise(amp, column, frequency):
    """Integrated column noise of the reset phase (V rms), the charge that the release freezes over C_col."""
    return math.sqrt(noise.integrate(frequency, spectrum(reset_terms(amp, column, frequency))))


def cds_noise(amp, column, frequency, t_cds):
    """Integrated output noise of the integration phase seen by the difference of two samples (V rms)."""
    density = spectrum(integration_terms(amp, column, frequency))
    return math.sqrt(noise.integrate(frequency, density, noise.cds_weight(frequency, t_cds)))


def read_noise_electrons(cds_volts, cf, c_pd, temp_k):
    """sqrt(Q_cds^2 + kT Cf + kT C_pd) with Q_cds = Cf times the double-sampled output noise."""
    return noise.read_noise_electrons(cf * cds_volts / ELECTRON, temp_k, cf, c_pd)


def error_pct(model, transistor):
    if not (model > 0 and transistor > 0):
        raise ValueError("integrated noise must be positive in both the model and the transistors")
    return 100 * (model / transistor - 1)


def noise_error_pct(model_reset, transistor_reset, model_cds, transistor_cds):
    """The larger error of the two phases, so that neither can hide in the other."""
    return max(abs(error_pct(model_reset, transistor_reset)), abs(error_pct(model_cds, transistor_cds)))


# fits

def _band(frequency, band):
    frequency = np.asarray(frequency, dtype=float)
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 3:
        raise ValueError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    return chosen


def _spectrum_arrays(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape or frequency.size < 3:
        raise ValueError("a response needs matching frequency and value arrays")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("a response has falling frequencies or a value that is not finite")
    return frequency, values


def without_load(impedance, admittance):
    """Impedance at out with a known load taken off: Z' = 1 / (1/Z - Y_load)."""
    impedance = np.asarray(impedance, dtype=complex)
    admittance = np.asarray(admittance, dtype=complex)
    if impedance.shape != admittance.shape:
        raise ValueError("the impedance and the load's admittance need the same frequencies")
    return 1 / (1 / impedance - admittance)


def load_capacitance(frequency, admittance):
    """Capacitance of a load, Im(Y)/w, over the band where the noise of both phases lies."""
    frequency, admittance = _spectrum_arrays(frequency, admittance)
    chosen = _band(frequency, LOAD_BAND)
    capacitance = float(np.median(admittance[chosen].imag / (2 * np.pi * frequency[chosen])))
    if not capacitance > 0:
        raise ValueError("the load is not capacitive below 100 MHz")
    return capacitance


def fit_output(frequency, impedance):
    """R_o and C_L from the impedance at out far above the loop's crossover, where the loop is open."""
    frequency, impedance = _spectrum_arrays(frequency, impedance)
    chosen = _band(frequency, OUTPUT_BAND)
    admittance = 1 / impedance[chosen]
    resistance = float(np.median(1 / admittance.real))
    capacitance = float(np.median(admittance.imag / (2 * np.pi * frequency[chosen])))
    if not (resistance > 0 and capacitance > 0):
        raise ValueError("the output impedance is not a resistance in parallel with a capacitance")
    return resistance, capacitance


def fit_gain(frequency, loaded_gain, output_resistance, c_load):
    """A0 and GBW of the open-circuit gain, from the gain measured into C_L: A = A_loaded (1 + j w R_o C_L)."""
    frequency, loaded_gain = _spectrum_arrays(frequency, loaded_gain)
    gain = np.abs(loaded_gain * (1 + 2j * np.pi * frequency * output_resistance * c_load))
    a0 = float(gain[0])
    chosen = _band(frequency, GAIN_BAND)
    gbw = float(np.median(gain[chosen] * frequency[chosen]))
    if not (a0 > 1 and gbw > 0 and frequency[0] < gbw / a0):
        raise ValueError("the gain response does not start below its dominant pole")
    return a0, gbw


def fit_noise(frequency, input_density, output_density, gain, gbw, output_resistance, c_load):
    """S_w, K and alpha from the input-referred noise of the follower, and e_o^2 from its output noise.

    The follower is the reset phase with out on the column: v_out = (A e_n + e_o) / (A + 1 + j w R_o C_L).
    """
    frequency, input_density = _spectrum_arrays(frequency, input_density)
    _, output_density = _spectrum_arrays(frequency, output_density)
    power = input_density ** 2
    white = float(np.median(power[_band(frequency, WHITE_BAND)]))

    low = _band(frequency, FLICKER_BAND)
    excess = power[low] - white
    if np.any(excess <= 0):
        raise ValueError("no 1/f noise above the white level in the 1/f band")
    slope, intercept = np.polyfit(np.log(frequency[low]), np.log(excess), 1)
    alpha, flicker = float(-slope), float(np.exp(intercept))
    if not 0.5 < alpha < 2:
        raise ValueError(f"a 1/f slope of {alpha:.2f} is not flicker noise")

    high = _band(frequency, OUTPUT_NOISE_BAND)
    amp = Amplifier(white, flicker, alpha, 0.0, gain, gbw, output_resistance)
    f = frequency[high]
    open_gain = amp.open_circuit_gain(f)
    follower = np.abs(open_gain + 1 + 2j * np.pi * f * output_resistance * c_load) ** 2
    output_noise = float(np.median(follower * output_density[high] ** 2 - np.abs(open_gain) ** 2 * amp.input_noise(f)))
    if output_noise <= 0:
        raise ValueError("the follower shows no output-stage noise above its crossover")
    return white, flicker, alpha, output_noise


# errors of a read

def inl_pct(output, column_voltage, noise_gain, swing):
    """Endpoint INL of charge in to voltage out (% of the swing), from the amplifier's static transfer.

    Charge balance at the column gives Q / Cf = (v - v0) - G (v_col(v) - v_col(v0)), with v_col the
    column voltage that the amplifier needs to hold out at v.
    """
    output = np.asarray(output, dtype=float)
    column_voltage = np.asarray(column_voltage, dtype=float)
    if output.ndim != 1 or output.size < 3 or column_voltage.shape != output.shape:
        raise ValueError("a static transfer needs matching arrays of three points or more")
    if np.any(np.diff(output) <= 0) or not np.all(np.isfinite(column_voltage)):
        raise ValueError("the static transfer must rise in out and hold finite values")
    charge = (output - output[0]) - noise_gain * (column_voltage - column_voltage[0])
    line = output[0] + (charge - charge[0]) * (output[-1] - output[0]) / (charge[-1] - charge[0])
    return 100 * float(np.max(np.abs(output - line))) / swing, 100 * (output - line) / swing


def trim_search(offset, comparator_offset, step, *, search_shift, bits=5):
    """Code and residual of the two-pass search: pass 2 exchanges the inputs, and the codes are averaged.

    A code k shifts out by -(k - 2^(bits-1)) * step. Each pass keeps a bit while out still reads above
    vref to the comparator. search_shift raises out during both passes only, as the DAC's quarter-step
    cell does, so that each pass stops that much lower; the residual is taken with it off.
    """
    middle = 1 << (bits - 1)

    def search(sense):
        code = 0
        for bit in reversed(range(bits)):
            trial = code | (1 << bit)
            if sense(offset + search_shift - (trial - middle) * step):
                code = trial
        return code

    first = search(lambda residual: residual + comparator_offset > 0)
    second = search(lambda residual: residual - comparator_offset > 0)
    code = (first + second + 1) // 2
    return code, offset - (code - middle) * step
