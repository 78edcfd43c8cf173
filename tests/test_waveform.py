import numpy as np
import pytest

import waveforms
from hawcol import waveform


def table(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    return waveforms.write(tmp_path / "run.txt", time=time, out=0.5 + time * 1e5)


def test_a_clean_table_reads_by_name(tmp_path):
    columns = waveform.read(table(tmp_path), ["time", "OUT"])
    assert columns["out"][-1] == pytest.approx(0.6)


@pytest.mark.parametrize("word", ["nan", "NaN", "inf", "-inf"])
def test_a_row_that_is_not_a_number_fails(tmp_path, word):
    path = table(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = f"{lines[5].split()[0]} {word}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError, match="not finite"):
        waveform.read(path)


def test_a_scale_that_runs_backwards_fails(tmp_path):
    path = waveforms.write(tmp_path / "run.txt", time=[0, 2e-9, 1e-9], out=[0.5, 0.5, 0.5])
    with pytest.raises(waveform.WaveformError, match="backwards"):
        waveform.read(path)
