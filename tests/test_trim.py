import numpy as np
import pytest

import waveforms
from hawcol import trim, waveform

CODES = np.arange(32)


def settled(step=2e-3, low_step=None, level=0.5):
    """out of the follower at each code: code 16 at level, each code one step lower, low_step below code 16."""
    out = level - (CODES - 16) * step
    below = CODES < 16
    out[below] = level + (16 - CODES[below]) * (step if low_step is None else low_step)
    return out


def test_range_is_the_smaller_shift_in_either_order():
    assert trim.trim_range(32.2e-3, -30.0e-3) == pytest.approx(30.0e-3)
    assert trim.trim_range(27.8e-3, -29.9e-3) == pytest.approx(27.8e-3)


def test_figures_of_a_straight_dac():
    result = trim.figures(CODES, settled())
    assert result["lsb"] == pytest.approx(2e-3)
    assert result["shift"][0] == pytest.approx(32e-3) and result["shift"][-1] == pytest.approx(-30e-3)
    assert result["range"] == pytest.approx(30e-3)
    assert result["worst_dnl"] == pytest.approx(0.0, abs=1e-9)


def test_range_takes_the_code_0_side_when_it_is_shorter():
    # code 0 only 26 mV above code 16, against 30 mV below at code 31
    result = trim.figures(CODES, settled(low_step=1.625e-3))
    assert result["range"] == pytest.approx(26e-3)
    assert result["lsb"] == pytest.approx(56e-3 / 31)
    assert result["smallest_step"] == pytest.approx(1.625e-3)
    assert trim.figures(CODES, settled(low_step=1.9e-3))["range"] == pytest.approx(30e-3)


@pytest.mark.parametrize("wide, narrow", [(5, 20), (20, 5)])
def test_worst_dnl_in_either_order(wide, narrow):
    # one step of 3 mV and one of 1.5 mV among 2 mV steps: an lsb of 62.5 / 31 mV
    out = settled()
    out[wide + 1:] -= 1e-3
    out[narrow + 1:] += 0.5e-3
    result = trim.figures(CODES, out)
    assert result["lsb"] == pytest.approx(62.5e-3 / 31)
    assert result["worst_dnl"] == pytest.approx(3 * 31 / 62.5 - 1)
    assert result["smallest_step"] == pytest.approx(1.5e-3)


def test_a_dac_that_steps_the_wrong_way_has_no_range():
    out = settled()
    out[20], out[21] = out[21], out[20]
    result = trim.figures(CODES, out)
    assert result["range"] == 0.0
    assert result["smallest_step"] == pytest.approx(-2e-3)
    with pytest.raises(waveform.WaveformError):
        trim.figures(CODES, settled(step=-2e-3))


def test_missing_or_reordered_codes_fail():
    with pytest.raises(waveform.WaveformError):
        trim.figures(CODES[:31], settled()[:31])
    with pytest.raises(waveform.WaveformError):
        trim.figures(CODES[::-1], settled())


def searched(out, lsb):
    """out with search high: 0.23 step higher at code 16, 0.21 at code 0 and 0.27 at code 31, linear between."""
    return out + lsb * np.interp(CODES, [0, 16, 31], [0.21, 0.23, 0.27])


def test_search_shift_in_steps_at_each_code():
    out = settled()
    shift = trim.search_shift(out, searched(out, 2e-3), 2e-3)
    assert shift[16] == pytest.approx(0.23)
    assert (np.min(shift), np.max(shift)) == (pytest.approx(0.21), pytest.approx(0.27))
    # a cell that lowers out reads negative
    assert trim.search_shift(out, out - 0.5e-3, 2e-3)[16] == pytest.approx(-0.25)
    with pytest.raises(waveform.WaveformError):
        trim.search_shift(out, out[:31], 2e-3)
    with pytest.raises(waveform.WaveformError):
        trim.search_shift(out, out, 0.0)


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    out = settled(low_step=1.625e-3)
    waveforms.write(tmp_path / "trim.txt", codes=CODES, settled=out, searched=searched(out, 56e-3 / 31))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    trim.main([])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["range_mv"]) == pytest.approx(26.0)
    assert float(printed["shift_code0_mv"]) == pytest.approx(26.0)
    assert float(printed["shift_code31_mv"]) == pytest.approx(-30.0)
    assert float(printed["lsb_mv"]) == pytest.approx(56 / 31, abs=1e-4)
    assert float(printed["search_shift_lsb"]) == pytest.approx(0.23, abs=1e-4)
    assert float(printed["search_shift_mv"]) == pytest.approx(0.23 * 56 / 31, abs=1e-4)
    assert float(printed["search_shift_least_lsb"]) == pytest.approx(0.21, abs=1e-4)
    assert float(printed["search_shift_most_lsb"]) == pytest.approx(0.27, abs=1e-4)


def test_command_fails_without_the_searched_levels(tmp_path, monkeypatch):
    waveforms.write(tmp_path / "trim.txt", codes=CODES, settled=settled())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        trim.main([])


def test_command_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        trim.main([])
    out = settled()
    out[5] = np.nan
    waveforms.write(tmp_path / "trim.txt", codes=CODES, settled=out, searched=out + 0.5e-3)
    with pytest.raises(waveform.WaveformError):
        trim.main([])
