import numpy as np
import pytest

from hawcol import settling, waveform


def step(tau, start=1e-6, size=0.55, sign=1):
    time = np.arange(0, 8e-6, 1e-9)
    out = 0.5 + sign * size * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, out


@pytest.mark.parametrize("sign", [1, -1])
def test_first_order_step_of_either_sign(sign):
    time, out = step(0.2e-6, sign=sign)
    found, final, _ = settling.settling_time(time, out, 1e-6)
    assert found == pytest.approx(0.2e-6 * np.log(0.55 / 1e-3), rel=0.01)
    assert final == pytest.approx(0.5 + sign * 0.55, abs=1e-6)


def test_slower_step_takes_longer_and_start_counts():
    time, out = step(0.4e-6)
    found, _, _ = settling.settling_time(time, out, 1e-6)
    assert found == pytest.approx(0.4e-6 * np.log(550), rel=0.01)
    earlier, _, _ = settling.settling_time(time, out, 0.5e-6)
    assert earlier == pytest.approx(found + 0.5e-6, rel=0.01)


def test_ringing_is_caught_at_its_last_excursion():
    time = np.arange(0, 5e-6, 1e-9)
    out = 1.0 + 0.01 * np.where(time < 3e-6, np.cos(2 * np.pi * time / 0.2e-6), 0.0)
    found, _, _ = settling.settling_time(time, out, 0.0)
    assert found == pytest.approx(3e-6, abs=0.06e-6)


def test_never_settling_fails():
    time = np.arange(0, 5e-6, 1e-9)
    out = 0.5 + 1.0 * (1 - np.exp(-time / 1.5e-6))
    with pytest.raises(waveform.WaveformError):
        settling.settling_time(time, out, 1e-6)


def test_start_outside_fails():
    time, out = step(0.2e-6)
    with pytest.raises(waveform.WaveformError):
        settling.settling_time(time, out, 9e-6)


def test_steady_drift_is_followed_and_reported():
    time, out = step(0.2e-6)
    drifting = out + 12e3 * time
    found, _, slope = settling.settling_time(time, drifting, 1e-6)
    assert slope == pytest.approx(12e3, rel=0.01)
    assert found == pytest.approx(0.2e-6 * np.log(0.55 / 1e-3), rel=0.02)
