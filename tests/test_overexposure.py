import numpy as np
import pytest

import waveforms
from hawcol import overexposure, timing, waveform

PERIOD = 3.2e-6
RELEASE = 0.8e-6
RESET_STROBE = RELEASE + timing.T_PRE
SIGNAL_STROBE = RESET_STROBE + timing.T_CDS
SUPPLY = 1.8


def column(tmp_path, charges, cf=20e-15, bow=0.0, clip=True, ceiling=SUPPLY, floor=-0.2):
    """Three windows under steady light, out clipping at ceiling and col falling to floor once the
    integrator runs out of swing."""
    time = np.arange(0, PERIOD * len(charges), 1e-9)
    meters = {f"iph{k}": np.zeros_like(time) for k in range(len(charges))}
    out = np.full_like(time, 0.5)
    col = np.full_like(time, 0.5)
    amp_rst = np.ones_like(time)
    for k, q in enumerate(charges):
        start = k * PERIOD
        current = q / (SIGNAL_STROBE - RESET_STROBE)
        lit = (time >= start + 0.4e-6) & (time < start + SIGNAL_STROBE + 0.1e-6)
        meters[f"iph{k}"][lit] = current
        held = (time >= start + RELEASE) & (time < start + SIGNAL_STROBE + 0.1e-6)
        amp_rst[held] = 0.0
        ramp = 0.5 + np.clip(time - start - RELEASE, 0, None) * current / cf
        if k == 2:
            ramp = ramp + bow * np.clip((time - start - RESET_STROBE) / timing.T_CDS, 0, 1)
        if clip:
            col[held] = np.maximum(0.5 - (ramp[held] - ceiling) * cf / 0.3e-12, floor).clip(max=0.5)
            ramp = np.minimum(ramp, ceiling)
        out[held] = ramp[held]
    starts = np.arange(len(charges)) * PERIOD
    return waveforms.write(tmp_path / "overexposure.txt", time=time, out=out, col=col,
                           supply=np.full_like(time, SUPPLY), amp_rst=amp_rst, **meters,
                           strobe_reset=waveforms.pulses(time, starts + RESET_STROBE, 20e-9),
                           strobe_sample=waveforms.pulses(time, starts + SIGNAL_STROBE, 20e-9))


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("bow", [4e-3, -6e-3])
def test_error_of_the_pixel_after_the_overexposed_one(tmp_path, monkeypatch, capsys, bow):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    column(tmp_path, [10e-15, 1000e-15, 5e-15], cf=25e-15, bow=bow)
    overexposure.main([])
    found = figures(capsys)
    # the gain is the full-scale pixel's, not the overexposed pixel's, which clipped
    assert found["gain_mv_per_fc"] == pytest.approx(40.0, abs=0.05)
    assert found["recovery_error_mv"] == pytest.approx(abs(bow) * 1e3, abs=0.05)
    assert found["overexposure_ratio"] == pytest.approx(100, rel=1e-3)
    assert found["column_fall_mv"] == pytest.approx(700, abs=1)


def test_a_read_that_does_not_clip_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    column(tmp_path, [10e-15, 20e-15, 5e-15], clip=False)
    with pytest.raises(ValueError, match="clip"):
        overexposure.main([])


@pytest.mark.parametrize("ceiling, floor", [(SUPPLY - 0.25, -0.2), (SUPPLY, 0.43)])
def test_a_read_short_of_the_supply_or_of_the_column_fall_fails(tmp_path, monkeypatch, ceiling, floor):
    # out 250 mV under the supply with col falling 700 mV, or out at the supply with col falling 70 mV
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    column(tmp_path, [10e-15, 1000e-15, 5e-15], ceiling=ceiling, floor=floor)
    with pytest.raises(ValueError, match="clip"):
        overexposure.main([])


@pytest.mark.parametrize("ceiling, floor", [(SUPPLY - 0.1, -0.2), (SUPPLY, 0.35)])
def test_a_read_inside_both_clip_margins_passes(tmp_path, monkeypatch, capsys, ceiling, floor):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    column(tmp_path, [10e-15, 1000e-15, 5e-15], ceiling=ceiling, floor=floor)
    overexposure.main([])
    found = figures(capsys)
    assert found["out_headroom_mv"] == pytest.approx((SUPPLY - ceiling) * 1e3, abs=0.05)
    assert found["column_fall_mv"] == pytest.approx((0.5 - floor) * 1e3, abs=0.05)
    assert found["recovery_error_mv"] == pytest.approx(0.0, abs=0.05)


def test_too_little_overexposure_fails(tmp_path):
    path = column(tmp_path, [10e-15, 50e-15, 5e-15])
    columns = waveform.read(path)
    with pytest.raises(ValueError, match="ten times"):
        overexposure.recovery_error(*overexposure.readout.pixel_samples(columns))


def test_missing_column_voltage_fails(tmp_path, monkeypatch):
    path = column(tmp_path, [10e-15, 1000e-15, 5e-15])
    waveforms.drop_column(path, "col")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError, match="col"):
        overexposure.main([])


def test_a_missing_window_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    column(tmp_path, [10e-15, 1000e-15])
    with pytest.raises(waveform.WaveformError):
        overexposure.main([])
