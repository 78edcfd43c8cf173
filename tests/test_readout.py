import numpy as np
import pytest

import waveforms
from hawcol import readout, waveform

PERIOD = 4e-6


def column(tmp_path, charges, cf=20e-15, reset=0.5, pedestal=0.0):
    """Direct-integration windows: reset at 0.75 us, charge from 1 to 3 us, sample at 3.3 us."""
    time = np.arange(0, PERIOD * len(charges), 1e-9)
    meters = {f"iph{k}": np.zeros_like(time) for k in range(len(charges))}
    out = np.full_like(time, reset)
    for k, q in enumerate(charges):
        start = k * PERIOD
        lit = (time >= start + 1e-6) & (time < start + 3e-6)
        meters[f"iph{k}"][lit] = q / 2e-6
        # a neighbour's current outside this window must not count
        meters[f"iph{(k + 1) % len(charges)}"][lit] += 1e-9 if len(charges) > 1 else 0.0
        ramp = np.clip((time - start - 1e-6) / 2e-6, 0, 1) * q / cf
        window = (time >= start + 0.8e-6) & (time < start + 3.4e-6)
        out[window] = reset + pedestal + ramp[window]
    starts = np.arange(len(charges)) * PERIOD
    return waveforms.write(tmp_path / "readout.txt", time=time, out=out, **meters,
                           strobe_reset=waveforms.pulses(time, starts + 0.75e-6, 20e-9),
                           strobe_sample=waveforms.pulses(time, starts + 3.3e-6, 20e-9))


def test_exact_gain_gives_no_error(tmp_path):
    path = column(tmp_path, [0, 12e-15, 0, 12e-15])
    levels = readout.pixel_samples(waveform.read(path))
    np.testing.assert_allclose(levels[2], [0, 12e-15, 0, 12e-15], rtol=1e-3, atol=1e-18)
    assert np.max(readout.frame_errors(*levels)) < 1e-3


def test_frame_error_is_the_pedestal_and_gain_error(tmp_path):
    # cf 2% large: a 12 fC pixel reads 11.76 mV low; the 3 mV pedestal adds on every pixel
    path = column(tmp_path, [0, 12e-15], cf=20.4e-15, pedestal=3e-3)
    errors = readout.frame_errors(*readout.pixel_samples(waveform.read(path)))
    assert errors[0] == pytest.approx(3e-3, abs=1e-4)
    assert errors[1] == pytest.approx(abs(3e-3 + 12e-15 / 20.4e-15 - 0.6), abs=2e-4)


def test_gain_scaled_error_finds_the_bowed_pixel_in_either_order(tmp_path):
    for charges in ([16e-15, 4e-15, 8e-15, 0], [0, 8e-15, 4e-15, 16e-15]):
        path = column(tmp_path, charges, cf=25e-15)
        errors, gain = readout.gain_scaled_errors(*readout.pixel_samples(waveform.read(path)))
        assert gain == pytest.approx(1 / 25e-15, rel=1e-3)
        assert np.max(errors) < 1e-4


def test_missing_strobe_fails(tmp_path):
    path = column(tmp_path, [0, 12e-15])
    columns = waveform.read(path)
    columns["strobe_sample"][:] = 0
    with pytest.raises(waveform.WaveformError):
        readout.pixel_samples(columns)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time out\n0 0.5\n1e-9 zz\n2e-9 0.5\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read(bad)
    short = tmp_path / "short.txt"
    short.write_text("time out iph\n0 0.5\n1e-9 0.5 0\n2e-9 0.5 0\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read(short)


def test_command_fails_on_wrong_pixel_count(tmp_path, monkeypatch):
    column(tmp_path, [0, 12e-15])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        readout.main(["frame", "--pixels", "16"])


def test_no_charge_means_no_gain(tmp_path):
    path = column(tmp_path, [0, 0])
    with pytest.raises(ValueError):
        readout.gain_scaled_errors(*readout.pixel_samples(waveform.read(path)))


def test_missing_meter_fails(tmp_path):
    path = column(tmp_path, [0, 12e-15])
    columns = waveform.read(path)
    del columns["iph1"]
    with pytest.raises(waveform.WaveformError):
        readout.pixel_samples(columns)
