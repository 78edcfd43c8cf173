import numpy as np
import pytest

import waveforms
from hawcol import offset, waveform


def wakeup(tmp_path, before, after, vref=0.5):
    """Offset held until the first comparison at 3.5 us, then the trimmed residual from ready at 8.7 us."""
    time = np.arange(0, 12e-6, 5e-9)
    out = np.where(time < 5e-6, vref + before, vref + after)
    cmp_clk = waveforms.pulses(time, [3.5e-6 + 0.5e-6 * k for k in range(10)], 100e-9, 1.8)
    ready = np.where(time > 8.7e-6, 1.8, 0.0)
    return waveforms.write(tmp_path / "calibration.txt", time=time, out=out,
                           vref=np.full_like(time, vref), cmp_clk=cmp_clk, ready=ready)


@pytest.mark.parametrize("before, after", [(12e-3, 1.5e-3), (-12e-3, -1.5e-3), (-7e-3, 2.5e-3), (9e-3, -0.5e-3)])
def test_known_offsets_of_both_signs(tmp_path, before, after):
    found = offset.offsets(waveform.read(wakeup(tmp_path, before, after)))
    assert found[0] == pytest.approx(before, abs=1e-6)
    assert found[1] == pytest.approx(after, abs=1e-6)


def test_printed_residual_is_a_magnitude(tmp_path, monkeypatch, capsys):
    wakeup(tmp_path, 10e-3, -2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    offset.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_mv"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["residual_signed_mv"]) == pytest.approx(-2.0, abs=1e-3)
    assert float(printed["before_mv"]) == pytest.approx(10.0, abs=1e-3)


def test_no_ready_fails(tmp_path):
    columns = waveform.read(wakeup(tmp_path, 1e-3, 1e-3))
    columns["ready"][:] = 0
    with pytest.raises(waveform.WaveformError):
        offset.offsets(columns)


def test_ready_too_late_for_the_window_fails(tmp_path):
    columns = waveform.read(wakeup(tmp_path, 1e-3, 1e-3))
    columns["ready"][:] = np.where(columns["time"] > 11.5e-6, 1.8, 0.0)
    with pytest.raises(waveform.WaveformError):
        offset.offsets(columns)
