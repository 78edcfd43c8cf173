import numpy as np
import pytest

import waveforms
from hawcol import model_bench, waveform


def transfer(tmp_path, low, high):
    """A dc sweep of the hold current that moves out from low to high, with col 1 mV lower at the top."""
    current = np.linspace(-9e-12, 1e-12, 101)
    output = np.linspace(high, low, 101)
    column = 0.5 - 1e-3 * (output - low) / (high - low)
    return waveforms.write(tmp_path / "transfer.txt", **{"i-sweep": current}, output=output, column=column)


def test_static_transfer_is_read_over_the_swing_in_either_sweep_order(tmp_path):
    levels, column = model_bench.static_transfer(transfer(tmp_path, 0.45, 1.35))
    assert levels[0] == pytest.approx(0.5) and levels[-1] == pytest.approx(1.3) and len(levels) == 81
    assert column[0] == pytest.approx(0.5 - 1e-3 * 0.05 / 0.9)
    assert column[-1] == pytest.approx(0.5 - 1e-3 * 0.85 / 0.9)


@pytest.mark.parametrize("low, high", [(0.52, 1.35), (0.45, 1.28)])
def test_static_transfer_short_of_the_swing_fails(tmp_path, low, high):
    with pytest.raises(RuntimeError, match="short of the swing"):
        model_bench.static_transfer(transfer(tmp_path, low, high))


def test_missing_or_garbled_transfer_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        model_bench.static_transfer(tmp_path / "transfer.txt")
    path = transfer(tmp_path, 0.45, 1.35)
    path.write_text(path.read_text().replace("output", "out", 1))
    with pytest.raises(waveform.WaveformError):
        model_bench.static_transfer(path)
