import numpy as np
import pytest

import waveforms
from hawcol import timing, transfer, waveform

WINDOW = 2.3e-6
FIRST_FALL = 2.0e-6
LEAD = 0.2e-6
SWITCH = 60e-3
DARK = 0.4e-9
ECLIPSE_LIGHT = 100e-9
ECLIPSE_TOP = 1.6


def fall(window):
    return FIRST_FALL + window * WINDOW


def read(tmp_path, lights, cf=20e-15, errors=(0, 0, 0, 0), delay=timing.TRANSFER_SELECT_DELAY, dark=DARK,
         order=(0, 1, 2, 3, 0, 1, 2, 3, 4, 4), leads=(LEAD, LEAD, LEAD, LEAD), eclipse=ECLIPSE_LIGHT):
    """Four pixels under steady light (A) and dark current, and the eclipse pixel 4, read in the windows given
    by order, the first read of each after the global release and the second after its own release, leads (s)
    ahead of the amp_rst fall. Each read steps out by the select's charge and the diode's collected charge over
    cf, with errors (V) added to the first reads, and out clips at ECLIPSE_TOP."""
    lights = list(lights) + [eclipse]
    leads = list(leads) + [LEAD]
    time = np.arange(0, fall(len(order)) + 0.1e-6, 2e-9)
    columns = {"time": time, "out": np.full_like(time, 0.5), "amp_rst": np.ones_like(time),
               "overflow": np.full_like(time, 100e-9), "neighbour": np.full_like(time, 0.05)}
    for pixel in range(5):
        columns[f"light{pixel}"] = np.full_like(time, lights[pixel])
        columns[f"junction{pixel}"] = np.full_like(time, dark)
        columns[f"sel{pixel}"] = np.zeros_like(time)
        columns[f"prst{pixel}"] = np.ones_like(time)
    releases = {}
    resets, samples = [], []
    for window, pixel in enumerate(order):
        start = fall(window)
        release = FIRST_FALL - LEAD if pixel not in releases else start - leads[pixel]
        if pixel in releases:
            columns[f"prst{pixel}"][(time >= release - 0.15e-6) & (time < release)] = 1
        else:
            columns[f"prst{pixel}"][time >= release] = 0
        reset = start + timing.TRANSFER_T_PRE
        select = reset + delay
        sample = reset + timing.TRANSFER_T_CDS
        columns["amp_rst"][(time >= start) & (time < sample + 0.1e-6)] = 0
        columns[f"sel{pixel}"][(time >= select) & (time < sample + 0.2e-6)] = 1
        current = lights[pixel] + dark
        held = (time >= select) & (time < sample + 0.1e-6)
        step = SWITCH + current * (time[held] - release) / cf
        if pixel not in releases and pixel < 4:
            step = step + errors[pixel]
        columns["out"][held] = np.minimum(0.5 + step, ECLIPSE_TOP)
        releases[pixel] = release
        resets.append(reset)
        samples.append(sample)
    columns["strobe_reset"] = waveforms.pulses(time, resets, 20e-9)
    columns["strobe_sample"] = waveforms.pulses(time, samples, 20e-9)
    return waveforms.write(tmp_path / "transfer.txt", **columns)


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_values_follow_the_collected_charge(tmp_path):
    lights = [0, 0.5e-9, 0, 1e-9]
    reads = transfer.pixel_reads(waveform.read(read(tmp_path, lights)))
    # pixel 3 is read 0.2 + 3 * 2.3 + 0.7 us after the release, and its reference 0.9 us after its own
    assert reads[3]["exposure"] == pytest.approx(7.8e-6, abs=5e-9)
    assert reads[3]["reference_exposure"] == pytest.approx(0.9e-6, abs=5e-9)
    assert reads[3]["charge"] == pytest.approx(1.4e-9 * 7.8e-6, rel=1e-3)
    assert reads[3]["reference_charge"] == pytest.approx(1.4e-9 * 0.9e-6, rel=1e-3)
    # the select's charge drops out, and what is left is the exposure between the two select edges
    assert reads[3]["value"] == pytest.approx(1.4e-9 * 6.9e-6 / 20e-15, abs=0.2e-3)
    assert np.max(transfer.errors(reads)) < 0.2e-3


def test_junction_current_is_collected_charge(tmp_path):
    # a dark pixel at 125 C: 0.4 nA over the 7.8 us of pixel 3 is 3.1 fC, 156 mV on 20 fF
    reads = transfer.pixel_reads(waveform.read(read(tmp_path, [0, 0, 0, 0])))
    assert reads[3]["value"] == pytest.approx(DARK * 6.9e-6 / 20e-15, abs=0.2e-3)
    assert np.max(transfer.errors(reads)) < 0.2e-3


def test_the_gain_is_the_nominal_cf(tmp_path):
    # cf 10% large: pixel 3 reads 10% of its 1.4 nA over 6.9 us low against 20 fF
    reads = transfer.pixel_reads(waveform.read(read(tmp_path, [0, 0.5e-9, 0, 1e-9], cf=22e-15)))
    expected = 1.4e-9 * 6.9e-6 * (1 / 20e-15 - 1 / 22e-15)
    assert transfer.errors(reads)[3] == pytest.approx(expected, rel=0.01)


def test_worst_error_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for errors in ((3e-3, 0, 0, -7e-3), (-7e-3, 0, 0, 3e-3)):
        read(tmp_path, [0, 0.5e-9, 0, 1e-9], errors=errors)
        transfer.main([])
        found = figures(capsys)
        assert found["own_gain_error_mv"] == pytest.approx(7.0, abs=0.05)
        assert found["nominal_error_mv"] == pytest.approx(0.0, abs=0.2)
        assert found["last_read_us"] == pytest.approx(7.8, abs=0.01)
        assert found["brightest_charge_fc"] == pytest.approx(1.4e-9 * 7.8e-6 * 1e15, rel=1e-3)


def test_nominal_error_is_the_pixel_at_the_nominal_range(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    read(tmp_path, [0, 0.5e-9, 0, 1e-9], errors=(0, 5e-3, 0, 9e-3))
    transfer.main([])
    found = figures(capsys)
    assert found["nominal_error_mv"] == pytest.approx(5.0, abs=0.05)
    assert found["own_gain_error_mv"] == pytest.approx(9.0, abs=0.05)
    assert found["nominal_range_fc"] == pytest.approx(0.9e-9 * 3.2e-6 * 1e15, rel=1e-3)


def test_own_gain_removes_the_spread_of_cf(tmp_path):
    # cf 10% large reads every value 9% low against 20 fF, and not at all against the gain of pixel 2
    reads = transfer.pixel_reads(waveform.read(read(tmp_path, [0.3e-9, 0.5e-9, 0.2e-9, 1e-9], cf=22e-15)))
    assert transfer.errors(reads)[3] > 20e-3
    assert np.max(transfer.own_gain_errors(reads)) < 0.2e-3


def test_own_gain_needs_charge_on_its_pixel(tmp_path):
    reads = transfer.pixel_reads(waveform.read(read(tmp_path, [0, 0.5e-9, 0, 1e-9], dark=0)))
    with pytest.raises(ValueError, match="pixel 2"):
        transfer.own_gain_errors(reads)


def test_first_differences_of_the_top_and_eclipse_pixels(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the first difference is the select's charge and the charge from the release to the signal sample,
    # 1.9 us for pixel 0 and 8.8 us for pixel 3; the eclipse pixel clips at ECLIPSE_TOP in both of its reads
    for lights in ([4e-9, 0, 0, 0.5e-9], [0.5e-9, 0, 0, 4e-9]):
        read(tmp_path, lights)
        transfer.main([])
        found = figures(capsys)
        top = max(SWITCH + (lights[0] + DARK) * 1.9e-6 / 20e-15, SWITCH + (lights[3] + DARK) * 8.8e-6 / 20e-15)
        assert found["top_first_difference_mv"] == pytest.approx(min(top, ECLIPSE_TOP - 0.5) * 1e3, abs=0.5)
        assert found["eclipse_first_difference_mv"] == pytest.approx((ECLIPSE_TOP - 0.5) * 1e3, abs=0.5)
        assert found["eclipse_value_mv"] == pytest.approx(0, abs=0.5)


def test_dark_charge_of_the_last_pixel(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    read(tmp_path, [1e-9, 0.5e-9, 0, 1e-9])
    transfer.main([])
    found = figures(capsys)
    assert found["last_dark_charge_fc"] == pytest.approx(DARK * 7.8e-6 * 1e15, rel=1e-3)
    assert found["dark_current_pa"] == pytest.approx(DARK * 1e12, rel=1e-3)


def test_reads_in_another_order(tmp_path):
    # pixel 1 read last and referenced at once: the 7.8 us of its first read against the 0.9 us of its reference
    order = (0, 2, 3, 1, 1, 0, 2, 3)
    reads = transfer.pixel_reads(waveform.read(read(tmp_path, [0, 0.5e-9, 0, 1e-9], order=order)))
    assert reads[1]["exposure"] == pytest.approx(7.8e-6, abs=5e-9)
    assert reads[1]["value"] == pytest.approx(0.9e-9 * 6.9e-6 / 20e-15, abs=0.2e-3)
    assert np.max(transfer.errors(reads)) < 0.2e-3


@pytest.mark.parametrize("leads", [(0.1e-6, 0.25e-6, 0.2e-6, 0.15e-6), (0.15e-6, 0.2e-6, 0.25e-6, 0.1e-6)])
def test_longest_reference_exposure_in_either_order(tmp_path, monkeypatch, capsys, leads):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = read(tmp_path, [0, 0.5e-9, 0, 1e-9], leads=leads)
    reads = transfer.pixel_reads(waveform.read(path))
    exposures = [pixel["reference_exposure"] for pixel in reads]
    assert exposures == pytest.approx([lead + 0.7e-6 for lead in leads], abs=5e-9)
    assert np.max(transfer.errors(reads)) < 0.2e-3

    # the longest lead, 0.25 us, and the 0.7 us from the amp_rst fall to the select edge
    transfer.main([])
    assert figures(capsys)["reference_exposure_us"] == pytest.approx(0.95, abs=0.005)


def test_overflow_current_and_neighbour_dip(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = read(tmp_path, [0, 0.5e-9, 0, 1e-9])
    columns = waveform.read(path)
    time = columns["time"]

    # overflow current rising from 20 to 100 nA, the neighbour's diode dipping from 0.4 V to -0.15 V and back
    columns["overflow"] = np.interp(time, [0, 3e-6, 4e-6], [20e-9, 20e-9, 100e-9])
    columns["neighbour"] = np.interp(time, [0, 5e-6, 6e-6, 9e-6, 10e-6], [0.4, 0.4, -0.15, -0.15, 0.4])
    waveforms.write(path, **columns)

    transfer.main([])
    found = figures(capsys)
    assert found["overflow_na"] == pytest.approx(100.0, abs=0.01)
    assert found["neighbour_diode_v"] == pytest.approx(-0.15, abs=1e-4)


def test_amp_rst_pulse_inside_a_read_fails(tmp_path):
    columns = waveform.read(read(tmp_path, [0, 0.5e-9, 0, 1e-9]))
    time = columns["time"]

    # 50 ns of amp_rst between the reset and signal samples of pixel 2's first read
    reset = fall(2) + timing.TRANSFER_T_PRE
    columns["amp_rst"][(time >= reset + 0.5e-6) & (time < reset + 0.55e-6)] = 1
    with pytest.raises(waveform.WaveformError, match="amp_rst rises"):
        transfer.pixel_reads(columns)


def test_release_after_the_amp_rst_fall_fails(tmp_path):
    path = read(tmp_path, [0, 0.5e-9, 0, 1e-9], leads=(LEAD, LEAD, -0.1e-6, LEAD))
    with pytest.raises(waveform.WaveformError, match="pixel 2 is released after"):
        transfer.pixel_reads(waveform.read(path))


def test_select_edge_off_the_timing_table_fails(tmp_path):
    path = read(tmp_path, [0, 0.5e-9, 0, 1e-9], delay=timing.TRANSFER_SELECT_DELAY + 0.1e-6)
    with pytest.raises(waveform.WaveformError, match="select edge"):
        transfer.pixel_reads(waveform.read(path))


def test_a_pixel_without_its_reference_fails(tmp_path):
    path = read(tmp_path, [0, 0.5e-9, 0, 1e-9], order=(0, 1, 2, 3, 0, 1, 2))
    with pytest.raises(waveform.WaveformError, match="pixel 3"):
        transfer.pixel_reads(waveform.read(path))


def test_missing_junction_meter_fails(tmp_path, monkeypatch):
    path = read(tmp_path, [0, 0.5e-9, 0, 1e-9])
    waveforms.drop_column(path, "junction2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError, match="junction2"):
        transfer.main([])


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = read(tmp_path, [0, 0.5e-9, 0, 1e-9])
    waveforms.garble(path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveformError):
        transfer.main([])


def fake_read(charge, value, reference_charge=0.0):
    return {"charge": charge, "reference_charge": reference_charge, "value": value}


@pytest.mark.parametrize("brightest", [0, 3])
def test_clamp_loss_of_the_brightest_pixel(brightest):
    # pixel 2 gives 50 mV/fC; the brightest, 7 fC less 0.2 fC of reference, reads 306 mV against 340 mV
    reads = [fake_read(1e-15, 50e-3), fake_read(2e-15, 100e-3), fake_read(3.5e-15, 165e-3, 0.2e-15),
             fake_read(1e-15, 50e-3)]
    reads[brightest] = fake_read(7e-15, 306e-3, 0.2e-15)
    assert transfer.clamp_loss(reads) == pytest.approx(0.1, rel=1e-6)
    assert np.max(transfer.own_gain_errors(reads)) == pytest.approx(34e-3, rel=1e-6)


def test_eclipse_first_difference_is_its_first_read(tmp_path, monkeypatch, capsys):
    # at 2 nA the eclipse pixel's first read, 20.3 us after the release, clips at ECLIPSE_TOP, while its
    # reference, 1.9 us after its own release, reads the select's charge and 2.4 nA over 1.9 us
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    read(tmp_path, [0, 0.5e-9, 0, 1e-9], eclipse=2e-9)
    transfer.main([])
    found = figures(capsys)
    reference = SWITCH + (2e-9 + DARK) * 1.9e-6 / 20e-15
    assert found["eclipse_first_difference_mv"] == pytest.approx((ECLIPSE_TOP - 0.5) * 1e3, abs=0.5)
    assert found["eclipse_value_mv"] == pytest.approx((ECLIPSE_TOP - 0.5 - reference) * 1e3, abs=0.5)
