import numpy as np
import pytest

import waveforms
from hawcol import injection, timing, waveform

RELEASES = (2e-6, 5e-6)
HOLD = 1.8e-6


def settling(elapsed, step, slope, tau):
    """First-order integrator after the release: a step, and a ramp that it trails by tau."""
    return step * (1 - np.exp(-elapsed / tau)) + slope * (elapsed - tau * (1 - np.exp(-elapsed / tau)))


def record(tmp_path, shifts=(0.0, 0.0), pedestal=0.0, slope=1e3, tau=50e-9, hold=HOLD, charge=-2e-15, dark=0.0):
    """Two dark reads: out steps by the pedestal and each read's shift at its release, then ramps with the leakage."""
    time = np.arange(0, 6.9e-6, 1e-9)
    out = np.full_like(time, 0.5)
    amp_rst = np.ones_like(time)
    injected = np.zeros_like(time)
    for release, shift in zip(RELEASES, shifts):
        held = (time >= release) & (time < release + hold)
        amp_rst[held] = 0.0
        out[held] = 0.5 + settling(time[held] - release, pedestal + shift, slope, tau)
    kick = (time >= RELEASES[1] + 5e-9) & (time < RELEASES[1] + 10e-9)
    injected[kick] = charge / 5e-9
    return waveforms.write(tmp_path / "injection.txt", time=time, out=out, amp_rst=amp_rst, injected=injected,
                           dark=np.full_like(time, dark))


def printed(capsys):
    return {name: float(number) for name, number in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_samples_follow_the_release():
    time = np.arange(0, 4e-6, 1e-9)
    amp_rst = np.where((time >= 1e-6) & (time < 2.5e-6), 0.0, 1.0)
    out = 0.5 + 1e5 * np.clip(time - 1e-6, 0, None)
    (release, reset, signal), = injection.read_samples(time, out, amp_rst, t_pre=0.4e-6, t_cds=1e-6)
    assert release == pytest.approx(1e-6, abs=2e-9)
    assert reset == pytest.approx(0.54, abs=1e-4)
    assert signal == pytest.approx(0.64, abs=1e-4)


def test_early_reset_closing_fails():
    time = np.arange(0, 4e-6, 1e-9)
    amp_rst = np.where((time >= 1e-6) & (time < 2.2e-6), 0.0, 1.0)
    with pytest.raises(waveform.WaveformError, match="rises"):
        injection.read_samples(time, np.full_like(time, 0.5), amp_rst, t_pre=0.4e-6, t_cds=1e-6)


def test_time_constant_from_the_injected_step():
    time = np.arange(0, 6e-6, 1e-9)
    out = np.full_like(time, 0.5)
    for release, shift in ((1e-6, 0.0), (3.5e-6, 0.09)):
        after = time >= release
        out[after] = 0.5 + settling(time[after] - release, 1e-3 + shift, 2e4, 150e-9)
    assert injection.time_constant(time, out, 1e-6, 3.5e-6, t_pre=0.6e-6, t_cds=1e-6) == pytest.approx(150e-9, rel=0.01)
    assert injection.time_constant(time, 1 - out, 1e-6, 3.5e-6, t_pre=0.6e-6, t_cds=1e-6) == pytest.approx(150e-9, rel=0.01)
    with pytest.raises(ValueError):
        injection.time_constant(time, np.full_like(time, 0.5), 1e-6, 3.5e-6, t_pre=0.6e-6, t_cds=1e-6)


def test_pedestal_is_the_step_without_the_ramp_or_its_lag():
    # 1.5 mV step; 20 mV/us of leakage trailed by 150 ns would read 3 mV low at the release
    time = np.arange(0, 4e-6, 1e-9)
    elapsed = np.clip(time - 1e-6, 0, None)
    out = 0.5 + settling(elapsed, 1.5e-3, 2e4, 150e-9)
    step, _ = injection.pedestal(time, out, 1e-6, 150e-9, t_pre=0.6e-6, t_cds=1e-6)
    assert step == pytest.approx(1.5e-3, abs=0.03e-3)
    step, _ = injection.pedestal(time, 1.0 - out, 1e-6, 150e-9, t_pre=0.6e-6, t_cds=1e-6)
    assert step == pytest.approx(-1.5e-3, abs=0.03e-3)


def test_unsettled_reset_sample_shows():
    # a 10 mV step with a 150 ns time constant leaves 10 mV * exp(-0.4 / 0.15) = 0.69 mV at 0.4 us,
    # less the part of its tail that the fitted ramp takes up
    time = np.arange(0, 4e-6, 1e-9)
    elapsed = np.clip(time - 1e-6, 0, None)
    out = 0.5 + settling(elapsed, 10e-3, 0.0, 150e-9)
    _, settle = injection.pedestal(time, out, 1e-6, 150e-9, t_pre=0.4e-6, t_cds=1e-6)
    assert settle == pytest.approx(-0.695e-3, abs=0.15e-3)


def test_shifts_and_difference(tmp_path, monkeypatch, capsys):
    record(tmp_path, shifts=(0.0, 40e-3), pedestal=1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    injection.main([])
    figures = printed(capsys)
    assert figures["reset_shift_mv"] == pytest.approx(40, abs=0.03)
    assert figures["signal_shift_mv"] == pytest.approx(40, abs=0.03)
    assert figures["difference_shift_mv"] < 0.03
    assert figures["pedestal_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["injected_fc"] == pytest.approx(-2.0, abs=0.01)


def test_slow_settling_shows_in_the_difference(tmp_path, monkeypatch, capsys):
    # 40 mV settling with 150 ns: exp(-T_pre / 0.15 us) of it is missing from the reset sample only
    record(tmp_path, shifts=(0.0, 40e-3), tau=150e-9, slope=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    injection.main([])
    figures = printed(capsys)
    t_pre, t_both = timing.T_PRE / 150e-9, (timing.T_PRE + timing.T_CDS) / 150e-9
    assert figures["difference_shift_mv"] == pytest.approx(40 * (np.exp(-t_pre) - np.exp(-t_both)), abs=0.02)
    assert figures["sample_shift_mv"] == pytest.approx(40 * (1 - np.exp(-t_pre)), abs=0.02)
    assert figures["settle_tau_ns"] == pytest.approx(150, abs=3)


def test_leakage_error_leaves_out_the_metered_dark_current(tmp_path, monkeypatch, capsys):
    # 100 mV from 2 fC is 20 fF; 10 pA of dark current is 0.5 mV/us of the 1 mV/us ramp
    record(tmp_path, shifts=(0.0, 100e-3), slope=1e3, dark=10e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    injection.main([])
    figures = printed(capsys)
    assert figures["cf_ff"] == pytest.approx(20, abs=0.05)
    assert figures["dark_charge_fc"] == pytest.approx(0.01 * timing.T_CDS / 1e-6, abs=1e-4)
    assert figures["leakage_error_mv"] == pytest.approx(0.5 * timing.T_CDS / 1e-6, abs=0.01)


def test_missing_injection_fails(tmp_path, monkeypatch):
    record(tmp_path, shifts=(0.0, 40e-3), charge=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        injection.main([])


def test_one_read_fails(tmp_path, monkeypatch):
    path = record(tmp_path)
    columns = waveform.read(path)
    columns["amp_rst"][columns["time"] >= 4e-6] = 1.0
    waveforms.write(path, **columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        injection.main([])


def test_garbled_record_fails(tmp_path, monkeypatch):
    path = record(tmp_path)
    waveforms.garble(path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        injection.main([])
