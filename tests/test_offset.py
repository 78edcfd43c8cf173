import numpy as np
import pytest

import waveforms
from hawcol import offset, waveform

STEP = 2e-3
FIRST_STROBE = 3.5e-6
READY = 8.7e-6
VCCD = 1.8


def search(before, comparator, exchanged):
    """Ideal pass: keep each bit while out minus vref, plus the comparator offset, reads above zero."""
    code, trace = 0, []
    for position in range(4, -1, -1):
        trial = code | (1 << position)
        level = before - STEP * (trial - 16)
        high = (-level if exchanged else level) + comparator > 0
        keep = not high if exchanged else high
        trace.append((trial, level, high))
        code = trial if keep else code
    return code, trace


def wakeup(tmp_path, before, after, comparator=3e-3, vref=0.5, settle=None, ripple=0.0, kick=0.0):
    """A two-pass search from the first strobe at 3.5 us, then the final code from 8.2 us and ready at 8.7 us.

    Each strobe may kick out by kick for 50 ns from 5 ns after its edge. After ready, out may carry a
    tail that dies out within the settle wait and a ripple of one whole period in the averaging window,
    which a point value would read as a full ripple amplitude.
    """
    time = np.arange(0, 12e-6, 5e-9)
    first, first_trace = search(before, comparator, False)
    second, second_trace = search(before, comparator, True)
    final = (first + second + 1) // 2
    code = np.full(time.shape, 16)
    out = np.full(time.shape, vref + before)
    cmp = np.zeros_like(time)
    strobes = []
    for index, (trial, level, high) in enumerate(first_trace + second_trace):
        strobe = FIRST_STROBE + 0.5e-6 * index
        strobes.append(strobe)
        span = (time >= strobe - 0.4e-6) & (time < strobe + 0.1e-6)
        code[span] = trial
        out[span] = vref + level
        out[(time >= strobe + 5e-9) & (time < strobe + 55e-9)] += kick
        cmp[(time >= strobe + 80e-9) & (time < strobe + 100e-9)] = VCCD if high else 0.0
    done = time >= READY - 0.5e-6
    code[done] = final
    out[done] = vref + after
    since = time - READY
    if settle is not None:
        out += np.where(since > 0, settle * np.exp(-since / 100e-9), 0.0)
    start = READY + offset.SETTLE_AFTER_READY
    out += np.where(since > 0, ripple * np.cos(2 * np.pi * (time - start) / offset.AVERAGE_WINDOW), 0.0)
    trims = {f"trim{bit}": np.where((code >> bit) & 1, VCCD, 0.0) for bit in range(5)}
    return waveforms.write(tmp_path / "calibration.txt", time=time, out=out, vref=np.full_like(time, vref),
                           cmp_clk=waveforms.pulses(time, strobes, 100e-9, VCCD), cmp=cmp,
                           ready=np.where(time > READY, VCCD, 0.0), **trims)


def printed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    offset.main([])
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(number) for name, number in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("before, after", [(12e-3, 1.5e-3), (-12e-3, -1.5e-3), (-7e-3, 2.5e-3), (9e-3, -0.5e-3)])
def test_known_offsets_of_both_signs(tmp_path, before, after):
    found = offset.offsets(waveform.read(wakeup(tmp_path, before, after)))
    assert found[0] == pytest.approx(before, abs=1e-6)
    assert found[1] == pytest.approx(after, abs=1e-6)


def test_printed_residual_is_a_magnitude(tmp_path, monkeypatch, capsys):
    wakeup(tmp_path, 10e-3, -2e-3)
    figures = printed(tmp_path, monkeypatch, capsys)
    assert figures["residual_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["residual_signed_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["before_mv"] == pytest.approx(10.0, abs=1e-3)


def test_residual_waits_for_the_settle_and_averages_its_window(tmp_path):
    # a 5 mV tail of 100 ns reads about 1 mV over a window from ready, and the ripple 1 mV at any edge
    # or the middle of the window, so dropping the wait or taking one point misses by far more than 20 uV
    columns = waveform.read(wakeup(tmp_path, 6e-3, 0.7e-3, settle=5e-3, ripple=1e-3))
    assert offset.offsets(columns)[1] == pytest.approx(0.7e-3, abs=20e-6)


@pytest.mark.parametrize("before, comparator, passes", [(5.3e-3, 3e-3, (20, 17)), (5.3e-3, -3e-3, (17, 20)),
                                                       (-4.1e-3, 5e-3, (16, 11)), (0.9e-3, 0.0, (16, 16))])
def test_pass_codes_and_the_ideal_code(tmp_path, monkeypatch, capsys, before, comparator, passes):
    final = (sum(passes) + 1) // 2
    residual = before - STEP * (final - 16)
    wakeup(tmp_path, before, residual, comparator=comparator)
    figures = printed(tmp_path, monkeypatch, capsys)
    assert (figures["pass1_code"], figures["pass2_code"]) == passes
    assert figures["final_code"] == final
    assert figures["trim_step_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["ideal_code"] == round(16 + before / STEP)
    assert figures["ideal_code_continuous"] == pytest.approx(16 + before / STEP, abs=1e-3)
    assert figures["trace_mismatches"] == 0
    assert figures["code16_repeat_mv"] == pytest.approx(0.0, abs=1e-6)


def test_thresholds_of_a_comparator_offset_cancel(tmp_path, monkeypatch, capsys):
    wakeup(tmp_path, 5.3e-3, -0.7e-3, comparator=3e-3)
    figures = printed(tmp_path, monkeypatch, capsys)
    assert figures["pass1_threshold_mv"] == pytest.approx(-3.7, abs=1e-3)
    assert figures["pass2_threshold_mv"] == pytest.approx(2.3, abs=1e-3)
    assert figures["uncancelled_mv"] == pytest.approx(-0.7, abs=1e-3)


@pytest.mark.parametrize("kick", [4e-3, -4e-3])
def test_levels_are_read_before_the_kickback_of_each_strobe(tmp_path, kick):
    columns = waveform.read(wakeup(tmp_path, 5.3e-3, -0.7e-3, kick=kick))
    expected = search(5.3e-3, 3e-3, False)[1] + search(5.3e-3, 3e-3, True)[1]
    trace = offset.comparisons(columns)
    assert [level for _, level, _ in trace] == pytest.approx([level for _, level, _ in expected], abs=1e-6)
    assert [trial for trial, _, _ in trace] == [trial for trial, _, _ in expected]


def test_a_decision_the_logic_did_not_follow_is_counted(tmp_path):
    columns = waveform.read(wakeup(tmp_path, 5.3e-3, -0.7e-3))
    trace = offset.comparisons(columns)
    trial, level, decision = trace[2]
    trace[2] = (trial, level, not decision)
    assert offset.pass_codes(trace)[2] > 0
    assert offset.pass_codes(offset.comparisons(columns))[2] == 0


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


def test_a_missing_strobe_fails(tmp_path):
    columns = waveform.read(wakeup(tmp_path, 1e-3, 1e-3))
    columns["cmp_clk"][columns["time"] > 7e-6] = 0
    with pytest.raises(waveform.WaveformError):
        offset.comparisons(columns)


def test_a_missing_column_fails(tmp_path, monkeypatch):
    path = wakeup(tmp_path, 1e-3, 1e-3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        offset.main([])
