import numpy as np
import pytest

from hawcol import comparator

SUPPLY = 1.8
PERIOD = 200e-9
HIGH = 100e-9
EDGE = 1e-9


def make_waveform(offsets, swaps, decisions, delays=None, start=100e-9):
    count = len(offsets)
    delays = delays or [10e-9] * count
    time = np.arange(0, start + count * PERIOD + 50e-9, 0.5e-9)
    clock = np.zeros_like(time)
    q = np.zeros_like(time)
    swap = np.zeros_like(time)
    signal = np.full_like(time, 0.5)
    reference = np.full_like(time, 0.5)
    previous = 0
    for index in range(count):
        rise = start + index * PERIOD
        clock += SUPPLY * np.clip((time - rise) / EDGE, 0, 1) * np.clip((rise + HIGH - time) / EDGE, 0, 1)
        window = time >= rise - PERIOD / 2
        swap[window] = SUPPLY * swaps[index]
        signal[window] = 0.5 + offsets[index]
        switch = rise + delays[index]
        level = previous + (decisions[index] - previous) * np.clip((time - switch) / EDGE + 0.5, 0, 1)
        q[window] = SUPPLY * level[window]
        previous = decisions[index]
    return {"time": time, "v(clk)": clock, "v(q)": q, "v(swap)": swap, "v(signal)": signal, "v(reference)": reference}


def write(path, waveform):
    names = list(comparator.COLUMNS)
    data = np.column_stack([waveform[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments=" ")
    return path


OFFSETS = [1e-3, -1e-3, 5e-3, -5e-3, 1e-3, -1e-3, 5e-3, -5e-3]
SWAPS = [0, 0, 0, 0, 1, 1, 1, 1]
EXPECTED = [1, 0, 1, 0, 0, 1, 0, 1]


def test_known_offsets_direct_and_exchanged():
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, EXPECTED))
    assert [record["expected"] for record in records] == EXPECTED
    assert [record["q"] for record in records] == EXPECTED
    assert [record["swap"] for record in records] == SWAPS
    assert records[0]["offset"] == pytest.approx(1e-3, rel=1e-3)
    assert records[3]["offset"] == pytest.approx(-5e-3, rel=1e-3)
    assert comparator.count_wrong(records) == 0


def test_ignored_swap_counts_as_wrong():
    unswapped = [int(offset > 0) for offset in OFFSETS]
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, unswapped))
    assert comparator.count_wrong(records) == 4


def test_inverted_decisions_all_wrong():
    inverted = [1 - value for value in EXPECTED]
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, inverted))
    assert comparator.count_wrong(records) == len(EXPECTED)


def test_late_decision_is_wrong():
    delays = [10e-9] * 8
    delays[1] = 90e-9
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, EXPECTED, delays))
    assert comparator.count_wrong(records) == 1
    delays[1] = 60e-9
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, EXPECTED, delays))
    assert comparator.count_wrong(records) == 0


def test_resolve_time_takes_slowest_in_either_order():
    offsets = [1e-3, -1e-3, 1e-3, 5e-3, -5e-3]
    decisions = [1, 0, 1, 1, 0]
    for delays in ([10e-9, 12e-9, 30e-9, 10e-9, 50e-9], [10e-9, 30e-9, 12e-9, 10e-9, 50e-9]):
        waveform = make_waveform(offsets, [0] * 5, decisions, delays)
        records = comparator.decisions(waveform)
        # measured from the middle of the 1 ns clk edge
        assert comparator.resolve_time(waveform, records, 1e-3) == pytest.approx(29.5e-9, abs=0.1e-9)
        assert comparator.resolve_time(waveform, records, 5e-3) == pytest.approx(49.5e-9, abs=0.1e-9)


def test_main_prints_count(tmp_path, capsys):
    inverted = [1 - value for value in EXPECTED]
    path = write(tmp_path / "comparator.txt", make_waveform(OFFSETS, SWAPS, inverted))
    assert comparator.main([str(path), "--cycles", "8"]) == 0
    assert "wrong_decisions = 8" in capsys.readouterr().out


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write(tmp_path / "comparator.txt", make_waveform(OFFSETS, SWAPS, EXPECTED))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comparator.main(["--cycles", "8"]) == 0
    assert "wrong_decisions = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        comparator.read_waveform(tmp_path / "absent.txt")
    assert comparator.main([str(tmp_path / "absent.txt")]) != 0


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(clk) v(q) v(swap) v(signal) v(reference)\n0 0 0 0 0.5 0.5\n1e-9 x 0 0 0.5 0.5\n")
    with pytest.raises(comparator.WaveformError):
        comparator.read_waveform(path)
    path.write_text(" time v(clk) v(q)\n0 0 0\n1e-9 1 1\n")
    with pytest.raises(comparator.WaveformError):
        comparator.read_waveform(path)
    path.write_text("")
    with pytest.raises(comparator.WaveformError):
        comparator.read_waveform(path)
    assert comparator.main([str(path)]) != 0


def test_wrong_cycle_count_fails(tmp_path):
    path = write(tmp_path / "comparator.txt", make_waveform(OFFSETS, SWAPS, EXPECTED))
    assert comparator.main([str(path), "--cycles", "9"]) != 0


def test_truncated_or_ambiguous_input_raises():
    waveform = make_waveform(OFFSETS, SWAPS, EXPECTED)
    cut = waveform["time"] < 100e-9 + 7 * PERIOD + 40e-9
    short = {name: values[cut] for name, values in waveform.items()}
    with pytest.raises(comparator.WaveformError):
        comparator.decisions(short)
    with pytest.raises(comparator.WaveformError):
        comparator.decisions(make_waveform([1e-3, 0.0], [0, 0], [1, 0]))
    flat = dict(waveform, **{"v(clk)": np.zeros_like(waveform["time"])})
    with pytest.raises(comparator.WaveformError):
        comparator.decisions(flat)


def test_undetermined_decision_counts_as_wrong(tmp_path, capsys):
    # q stops at half the supply after the third edge
    halfway = list(EXPECTED)
    halfway[2] = 0.5
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, halfway))
    assert records[2]["q"] is None
    assert comparator.count_wrong(records) == 1
    path = write(tmp_path / "comparator.txt", make_waveform(OFFSETS, SWAPS, halfway))
    assert comparator.main([str(path), "--cycles", "8"]) == 0
    assert "wrong_decisions = 1" in capsys.readouterr().out


def test_decision_needs_80_percent_of_the_supply_either_way():
    # 65% of the supply where a 1 is expected and 35% where a 0 is expected decide nothing
    weak = list(EXPECTED)
    weak[0], weak[1] = 0.65, 0.35
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, weak))
    assert [records[0]["q"], records[1]["q"]] == [None, None]
    assert comparator.count_wrong(records) == 2
    firm = list(EXPECTED)
    firm[0], firm[1] = 0.85, 0.15
    records = comparator.decisions(make_waveform(OFFSETS, SWAPS, firm))
    assert [records[0]["q"], records[1]["q"]] == [1, 0]
    assert comparator.count_wrong(records) == 0


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_row_that_is_not_a_number_fails(tmp_path, word):
    path = write(tmp_path / "comparator.txt", make_waveform(OFFSETS, SWAPS, EXPECTED))
    lines = path.read_text().splitlines()
    words = lines[40].split()
    words[2] = word
    lines[40] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(comparator.WaveformError):
        comparator.read_waveform(path)
    assert comparator.main([str(path), "--cycles", "8"]) != 0
