import numpy as np
import pytest

from hawcol import inl, waveform


def ramp(bow):
    time = np.linspace(0, 4e-6, 4001)
    charge = 5e-9 * time
    x = charge / charge[-1]
    out = 0.45 + 0.9 * x + bow * 4 * x * (1 - x)
    return time, charge, out


def test_straight_ramp_has_no_inl():
    assert inl.endpoint_inl(*ramp(0.0)) < 1e-6


@pytest.mark.parametrize("bow", [4e-3, -4e-3])
def test_bow_of_either_sign(bow):
    # a parabola of peak bow over the full ramp; endpoints at 0.5 and 1.3 V cut it near its top
    time, charge, out = ramp(bow)
    found = inl.endpoint_inl(time, charge, out)
    assert 0.2 < found < abs(bow) / 0.8 * 100
    assert found == pytest.approx(abs(bow) * 0.79 / 0.8 * 100, rel=0.03)


def test_gain_does_not_count():
    time, charge, out = ramp(0.0)
    assert inl.endpoint_inl(time, 2 * charge, out) < 1e-6


def test_ramp_short_of_the_high_endpoint_fails():
    time, charge, out = ramp(0.0)
    with pytest.raises(waveform.WaveformError):
        inl.endpoint_inl(time, charge, np.minimum(out, 1.2))


def test_no_charge_fails():
    time, charge, out = ramp(0.0)
    with pytest.raises(waveform.WaveformError):
        inl.endpoint_inl(time, np.zeros_like(charge), out)


def test_endpoints_with_no_sample_between_fail():
    time = np.array([0.0, 1e-6, 2e-6])
    charge = 5e-9 * time
    out = np.array([0.4, 1.0, 1.4])
    with pytest.raises(waveform.WaveformError):
        inl.endpoint_inl(time, charge, out)


@pytest.mark.parametrize("bow", [4e-3, -4e-3])
def test_curve_keeps_the_sign_and_shape_of_the_bow(bow):
    time, charge, out = ramp(bow)
    level, deviation = inl.endpoint_deviation(time, charge, out)
    assert level[0] == pytest.approx(0.5, abs=1e-3) and level[-1] == pytest.approx(1.3, abs=1e-3)

    # the parabola less its chord through the endpoints, at mid swing
    start = 0.05 / 0.9
    middle = np.argmin(np.abs(level - 0.9))
    expected = bow * (1 - 4 * start * (1 - start)) / 0.8 * 100
    assert deviation[middle] == pytest.approx(expected, rel=0.01)
    assert abs(deviation[0]) < 0.02 and abs(deviation[-1]) < 0.02
    assert np.max(np.abs(deviation)) == pytest.approx(inl.endpoint_inl(time, charge, out))


def test_curve_of_a_falling_output_fails():
    time, charge, out = ramp(0.0)
    with pytest.raises(waveform.WaveformError):
        inl.endpoint_deviation(time, charge, 1.8 - out)


@pytest.mark.parametrize("start, step", [(0.07, -0.02), (0.93, 0.02)])
def test_a_glitch_across_an_endpoint_stays_inside_the_span(start, step):
    # out dips back below 0.5 V after it first crosses it, or jumps above 1.3 V before the ramp gets
    # there: the span runs from the first crossing of 0.5 V to the last of 1.3 V, and holds the 20 mV
    time, charge, out = ramp(0.0)
    x = charge / charge[-1]
    out = out + step * ((x >= start) & (x < start + 0.005))
    assert inl.endpoint_inl(time, charge, out) == pytest.approx(0.02 / 0.8 * 100, rel=1e-3)
