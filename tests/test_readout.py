import numpy as np
import pytest

import waveforms
from hawcol import readout, timing, waveform

PERIOD = 3.2e-6
RELEASE = 0.8e-6
RESET_STROBE = RELEASE + timing.T_PRE
SIGNAL_STROBE = RESET_STROBE + timing.T_CDS


def column(tmp_path, charges, cf=20e-15, reset=0.5, pedestal=0.0, reset_strobe=RESET_STROBE,
           signal_strobe=SIGNAL_STROBE, rise=SIGNAL_STROBE + 0.1e-6, bows=None):
    """Steady light from 0.4 us into each window until after its signal strobe, its charge counted between the strobes."""
    time = np.arange(0, PERIOD * len(charges), 1e-9)
    meters = {f"iph{k}": np.zeros_like(time) for k in range(len(charges))}
    out = np.full_like(time, reset)
    amp_rst = np.ones_like(time)
    for k, q in enumerate(charges):
        start = k * PERIOD
        current = q / (signal_strobe - reset_strobe)
        lit = (time >= start + 0.4e-6) & (time < start + signal_strobe + 0.1e-6)
        meters[f"iph{k}"][lit] = current
        # a neighbour's current outside this window must not count
        meters[f"iph{(k + 1) % len(charges)}"][lit] += 1e-9 if len(charges) > 1 else 0.0
        held = (time >= start + RELEASE) & (time < start + rise)
        amp_rst[held] = 0.0
        ramp = np.clip(time - start - RELEASE, 0, None) * current / cf
        out[held] = reset + pedestal + ramp[held]
        if bows is not None:
            # an error that builds up between the samples
            late = held & (time >= start + reset_strobe + 0.5e-6)
            out[late] += bows[k]
    starts = np.arange(len(charges)) * PERIOD
    return waveforms.write(tmp_path / "readout.txt", time=time, out=out, amp_rst=amp_rst, **meters,
                           strobe_reset=waveforms.pulses(time, starts + reset_strobe, 20e-9),
                           strobe_sample=waveforms.pulses(time, starts + signal_strobe, 20e-9))


def test_samples_are_taken_after_the_release(tmp_path):
    # 8 fC over T_cds, so the reset sample already carries T_pre of it on 20 fF above the 2 mV pedestal
    path = column(tmp_path, [8e-15, 0], pedestal=2e-3)
    reset_level, sampled, charge = readout.pixel_samples(waveform.read(path))
    np.testing.assert_allclose(charge, [8e-15, 0], atol=2e-18)
    early = 8e-15 * timing.T_PRE / timing.T_CDS / 20e-15
    assert reset_level[0] == pytest.approx(0.502 + early, abs=0.5e-3)
    assert sampled[0] == pytest.approx(0.502 + early + 0.4, abs=0.5e-3)
    assert reset_level[1] == pytest.approx(0.502, abs=0.5e-3)


def test_pedestal_drops_out_of_the_difference(tmp_path):
    path = column(tmp_path, [0, 12e-15, 0, 12e-15], pedestal=3e-3)
    levels = readout.pixel_samples(waveform.read(path))
    assert np.max(readout.frame_errors(*levels)) < 0.1e-3


def test_frame_error_is_the_gain_error(tmp_path):
    # cf 2% large: a 12 fC pixel reads 0.6 V - 12 fC / 20.4 fF = 11.76 mV low
    path = column(tmp_path, [0, 12e-15], cf=20.4e-15)
    errors = readout.frame_errors(*readout.pixel_samples(waveform.read(path)))
    assert errors[0] < 0.1e-3
    assert errors[1] == pytest.approx(0.6 - 12e-15 / 20.4e-15, abs=0.2e-3)


def test_gain_scaled_error_finds_the_brightest_pixel_in_either_order(tmp_path):
    for charges in ([16e-15, 4e-15, 8e-15, 0], [0, 8e-15, 4e-15, 16e-15]):
        path = column(tmp_path, charges, cf=25e-15)
        errors, gain = readout.gain_scaled_errors(*readout.pixel_samples(waveform.read(path)))
        assert gain == pytest.approx(1 / 25e-15, rel=1e-3)
        assert np.max(errors) < 0.1e-3


def test_gain_scaled_error_of_a_bowed_pixel():
    # the 8 fC pixel reads 5 mV high against the 16 fC pixel's 40 mV/fC
    reset_level = np.array([0.5, 0.5, 0.5])
    for order in ([0, 1, 2], [2, 1, 0]):
        sampled = np.array([1.14, 0.825, 0.5])[order]
        charge = np.array([16e-15, 8e-15, 0])[order]
        errors, gain = readout.gain_scaled_errors(reset_level, sampled, charge)
        assert gain == pytest.approx(0.64 / 16e-15)
        np.testing.assert_allclose(errors, np.array([0, 5e-3, 0])[order], atol=1e-9)


def test_worst_error_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for charges, bows in (([16e-15, 0, 8e-15, 4e-15], [0, 2e-3, 5e-3, 0]),
                          ([4e-15, 8e-15, 0, 16e-15], [0, 5e-3, 2e-3, 0])):
        column(tmp_path, charges, bows=bows)
        readout.main(["readout", "--pixels", "4"])
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["worst_error_mv"]) == pytest.approx(5.0, abs=0.05)
        assert float(figures["gain_mv_per_fc"]) == pytest.approx(50.0, abs=0.05)


def test_early_reset_strobe_fails(tmp_path):
    path = column(tmp_path, [0, 12e-15], reset_strobe=RESET_STROBE - 0.2e-6, signal_strobe=SIGNAL_STROBE - 0.2e-6)
    with pytest.raises(waveform.WaveformError, match="T_pre"):
        readout.pixel_samples(waveform.read(path))


def test_long_cds_interval_fails(tmp_path):
    path = column(tmp_path, [0, 12e-15], signal_strobe=SIGNAL_STROBE + 0.2e-6, rise=SIGNAL_STROBE + 0.3e-6)
    with pytest.raises(waveform.WaveformError, match="T_cds"):
        readout.pixel_samples(waveform.read(path))


def test_reset_closing_before_the_signal_strobe_fails(tmp_path):
    path = column(tmp_path, [0, 12e-15], rise=SIGNAL_STROBE - 0.1e-6)
    with pytest.raises(waveform.WaveformError, match="rises"):
        readout.pixel_samples(waveform.read(path))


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


def test_command_fails_without_amp_rst(tmp_path, monkeypatch):
    path = column(tmp_path, [0, 12e-15])
    waveforms.drop_column(path, "amp_rst")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        readout.main(["readout", "--pixels", "2"])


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


def strobes():
    """amp_rst low from the release until 0.1 us after the signal strobe, and the two strobes on time."""
    time = np.arange(0, PERIOD, 1e-9)
    amp_rst = np.where((time >= RELEASE) & (time < SIGNAL_STROBE + 0.1e-6), 0.0, 1.0)
    return time, amp_rst, [RESET_STROBE], [SIGNAL_STROBE]


@pytest.mark.parametrize("late", [-50e-9, 50e-9])
def test_strobes_50_ns_from_their_times_fail(late):
    # 20 ns of buffer delay is allowed between the strobes and amp_rst, not 50 ns
    time, amp_rst, resets, samples = strobes()
    readout.check_timing(time, amp_rst, resets, [samples[0] + 15e-9])
    readout.check_timing(time, amp_rst, [resets[0] + 15e-9], [samples[0] + 15e-9])
    with pytest.raises(waveform.WaveformError, match="T_cds"):
        readout.check_timing(time, amp_rst, resets, [samples[0] + late])
    with pytest.raises(waveform.WaveformError, match="T_pre"):
        readout.check_timing(time, amp_rst, [resets[0] + late], [samples[0] + late])
