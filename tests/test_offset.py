import numpy as np
import pytest

import waveforms
from hawcol import offset, waveform

STEP = 2e-3
FIRST_STROBE = 3.5e-6
READY = 8.7e-6
VCCD = 1.8
# the quarter-step cell's rise of out while search is high, a little under a quarter step
SHIFT = 0.47e-3


def search(before, comparator, exchanged, shift=SHIFT):
    """Ideal pass: keep each bit while out minus vref, raised by the search shift, plus the comparator offset,
    reads above zero."""
    code, trace = 0, []
    for position in range(4, -1, -1):
        trial = code | (1 << position)
        level = before + shift - STEP * (trial - 16)
        high = (-level if exchanged else level) + comparator > 0
        keep = not high if exchanged else high
        trace.append((trial, level, high))
        code = trial if keep else code
    return code, trace


def wakeup(tmp_path, before, after, comparator=3e-3, vref=0.5, settle=None, ripple=0.0, kick=0.0, shift=SHIFT,
           drift=0.0):
    """A two-pass search from the first strobe at 3.5 us, with search high from 3.1 us to the end of the last
    strobe at 8.1 us, then the final code from 8.2 us and ready at 8.7 us.

    out sits at before until search rises and is raised by shift while it is high; before that it may
    drift linearly by drift a microsecond, reaching before 0.5 us ahead of the rise of search. Each strobe
    may kick out by kick for 50 ns from 5 ns after its edge. After ready, out may carry a tail that dies out
    within the settle wait and a ripple of one whole period in the averaging window, which a point value
    would read as a full ripple amplitude.
    """
    time = np.arange(0, 12e-6, 5e-9)
    first, first_trace = search(before, comparator, False, shift)
    second, second_trace = search(before, comparator, True, shift)
    final = (first + second + 1) // 2
    code = np.full(time.shape, 16)
    out = np.full(time.shape, vref + before) + drift * np.clip((2.6e-6 - time) / 1e-6, 0.0, None)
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
    searching = (time >= FIRST_STROBE - 0.4e-6) & (time < strobes[-1] + 0.1e-6)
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
                           search=np.where(searching, VCCD, 0.0), cmp_clk=waveforms.pulses(time, strobes, 100e-9, VCCD), cmp=cmp,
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
    assert found[1] == pytest.approx(before + SHIFT, abs=1e-6)
    assert found[2] == pytest.approx(after, abs=1e-6)


def test_offset_before_trim_is_read_with_search_low(tmp_path, monkeypatch, capsys):
    # a level read at the first comparison would be 0.47 mV high, and one read 1.5 us before search rises
    # 0.5 mV away; the step fitted through the levels stays 2 mV
    wakeup(tmp_path, -3.1e-3, -1.1e-3, drift=0.5e-3)
    figures = printed(tmp_path, monkeypatch, capsys)
    assert figures["before_signed_mv"] == pytest.approx(-3.1, abs=1e-3)
    assert figures["search_shift_mv"] == pytest.approx(0.47, abs=1e-3)
    assert figures["search_shift_steps"] == pytest.approx(0.235, abs=1e-3)
    assert figures["trim_step_mv"] == pytest.approx(2.0, abs=1e-3)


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
    assert offset.offsets(columns)[2] == pytest.approx(0.7e-3, abs=20e-6)


# -0.3 mV without a comparator offset ends both passes on code 15 without the search shift, and on 16 with it
@pytest.mark.parametrize("before, comparator, passes", [(5.3e-3, 3e-3, (20, 17)), (5.3e-3, -3e-3, (17, 20)),
                                                       (-4.1e-3, 5e-3, (16, 11)), (0.9e-3, 0.0, (16, 16)),
                                                       (-0.3e-3, 0.0, (16, 16))])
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
    assert figures["code_from_ideal"] == final - round(16 + before / STEP)
    assert figures["residual_steps"] == pytest.approx(residual / STEP, abs=1e-3)
    assert figures["trace_mismatches"] == 0
    assert figures["code16_repeat_mv"] == pytest.approx(0.0, abs=1e-6)


def test_thresholds_of_a_comparator_offset_cancel(tmp_path, monkeypatch, capsys):
    # the levels with search high are 0.47 mV above those without, so each turn moves with them
    wakeup(tmp_path, 5.3e-3, -0.7e-3, comparator=3e-3)
    figures = printed(tmp_path, monkeypatch, capsys)
    assert figures["pass1_threshold_mv"] == pytest.approx(-3.23, abs=1e-3)
    assert figures["pass2_threshold_mv"] == pytest.approx(2.77, abs=1e-3)
    assert figures["uncancelled_mv"] == pytest.approx(-0.23, abs=1e-3)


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


def test_the_step_fit_gives_the_search_levels_their_own_constant():
    # levels of a 2 mV step raised 0.47 mV while searching; one line through all of them tilts
    trace = search(5.3e-3, 3e-3, False)[1] + search(5.3e-3, 3e-3, True)[1]
    trace = [(trial, level, high) for trial, level, high in trace]
    final, residual = 19, 5.3e-3 - STEP * 3
    assert offset.trim_step(trace, 5.3e-3, residual, final) == pytest.approx(STEP, rel=1e-9)
    codes = [16] + [trial for trial, _, _ in trace] + [final]
    levels = [5.3e-3] + [level for _, level, _ in trace] + [residual]
    assert -np.polyfit(np.array(codes) - 16.0, levels, 1)[0] != pytest.approx(STEP, rel=1e-3)


def test_a_comparison_with_search_low_fails(tmp_path):
    columns = waveform.read(wakeup(tmp_path, 5.3e-3, -0.7e-3))
    time = columns["time"]
    columns["search"][(time > 5.0e-6) & (time < 5.55e-6)] = 0.0
    with pytest.raises(waveform.WaveformError):
        offset.comparisons(columns)
    with pytest.raises(waveform.WaveformError):
        offset.offsets(columns)


def test_search_high_after_ready_fails(tmp_path):
    columns = waveform.read(wakeup(tmp_path, 5.3e-3, -0.7e-3))
    columns["search"][columns["time"] > 8.0e-6] = VCCD
    with pytest.raises(waveform.WaveformError):
        offset.offsets(columns)


# three samples, offset before trim and comparator offset: they end with residuals of +0.5, -1.1 and +0.8 mV,
# the second a code above its ideal code of 20
SAMPLES = [(-1.5e-3, 0.0), (8.9e-3, -3e-3), (-5.2e-3, 4e-3)]


def run_folders(tmp_path):
    figures = []
    for index, (before, comparator) in enumerate(SAMPLES):
        folder = tmp_path / f"fast_hot_sample_{index + 1}"
        folder.mkdir()
        first, second = search(before, comparator, False)[0], search(before, comparator, True)[0]
        final = (first + second + 1) // 2
        residual = before - STEP * (final - 16)
        wakeup(folder, before, residual, comparator=comparator)
        figures.append((final, residual))
    return figures


def test_summary_of_unequal_samples(tmp_path, capsys):
    figures = run_folders(tmp_path)
    assert [round(residual * 1e3, 6) for _, residual in figures] == [0.5, -1.1, 0.8]
    assert offset.summarise([tmp_path]) == 0
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1])
               for line in capsys.readouterr().out.splitlines() if " = " in line}
    residuals = np.array([0.5, -1.1, 0.8])
    assert printed["samples"] == 3 and printed["failed"] == 0
    assert printed["worst_residual_mv"] == pytest.approx(1.1, abs=1e-3)
    assert printed["worst_residual_steps"] == pytest.approx(0.55, abs=1e-3)
    assert printed["mean_residual_steps"] == pytest.approx(np.mean(residuals) / 2, abs=1e-3)
    assert (printed["on_ideal_code"], printed["one_above_ideal"], printed["one_below_ideal"]) == (2, 1, 0)
    assert printed["mean_residual_mv"] == pytest.approx(np.mean(residuals), abs=1e-3)
    assert printed["sd_residual_mv"] == pytest.approx(np.std(residuals, ddof=1), abs=1e-3)
    assert printed["mean_magnitude_mv"] == pytest.approx(np.mean(np.abs(residuals)), abs=1e-3)
    assert printed["mean_search_shift_steps"] == pytest.approx(0.235, abs=1e-3)
    assert printed["mean_trim_step_mv"] == pytest.approx(2.0, abs=1e-3)
    assert printed["over_aim"] == 0
    # the aim is 0.75 step + 1 mV of each sample's own step
    assert offset.summary([dict(offset.sample(waveform.read(path)), residual=-2.51e-3)
                           for path in sorted(tmp_path.rglob("calibration.txt"))])["over_aim"] == 3


def test_summary_counts_codes_around_the_ideal(tmp_path):
    # ideal codes: 15 (-1.5 mV), 20 (8.9 mV) and 13 (-5.2 mV)
    run_folders(tmp_path)
    samples = [offset.sample(waveform.read(path)) for path in sorted(tmp_path.rglob("calibration.txt"))]
    assert [(found["final"], found["ideal"]) for found in samples] == [(15, 15), (21, 20), (13, 13)]
    shifted = samples[:2] + [dict(samples[2], final=12), dict(samples[0], final=17)]
    figures = offset.summary(shifted)
    assert (figures["on_ideal_code"], figures["one_above_ideal"], figures["one_below_ideal"],
            figures["further_from_ideal"]) == (1, 1, 1, 1)


def test_summary_fails_on_a_run_that_cannot_be_measured(tmp_path, capsys):
    run_folders(tmp_path)
    waveforms.drop_column(tmp_path / "fast_hot_sample_2" / "calibration.txt", "search")
    assert offset.summarise([tmp_path]) == 1
    assert "failed = 1" in capsys.readouterr().out
    with pytest.raises(ValueError):
        offset.main(["--summary", str(tmp_path)])
    with pytest.raises(ValueError):
        offset.summary([])
