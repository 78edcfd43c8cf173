import numpy as np
import pytest

import waveforms
from hawcol import kick, waveform

VCCD = 1.8


def staircase(tmp_path, turn, exchanged=False, glitch=None):
    """41 strobes 500 ns apart on a staircase from +2 mV down to -2 mV; the decision is high once out minus the
    reference input, minus the staircase, passes turn, or low with the inputs exchanged."""
    time = np.arange(0, 21.2e-6, 2e-9)
    levels = np.clip(2e-3 - 1e-4 * np.floor((time - 1e-6) / 0.5e-6 + 1), -2e-3, 2e-3)
    levels[time < 1e-6] = 2e-3
    strobes = 0.9e-6 + 0.5e-6 * np.arange(41)
    decision = np.zeros_like(time)
    for index, strobe in enumerate(strobes):
        level = 2e-3 - 1e-4 * index
        high = -level > turn
        if glitch == index:
            high = not high
        if exchanged:
            high = not high
        decision[(time >= strobe + 80e-9) & (time < strobe + 0.3e-6)] = VCCD if high else 0.0
    return waveforms.write(tmp_path / "kick.txt", time=time, clk=waveforms.pulses(time, strobes, 100e-9, VCCD),
                           decision=decision, stair=levels)


@pytest.mark.parametrize("turn, exchanged", [(0.55e-3, False), (-0.35e-3, True), (1.25e-3, False)])
def test_turn_of_a_known_decision(tmp_path, turn, exchanged):
    found = kick.decisions(waveform.read(staircase(tmp_path, turn, exchanged)))
    assert len(found) == 41
    assert found[0][0] == pytest.approx(2e-3) and found[-1][0] == pytest.approx(-2e-3)
    # the turn lies between the two tried levels around it, within half a step of 0.1 mV
    assert kick.turn(found) == pytest.approx(turn, abs=0.05e-3 + 1e-9)


def test_printed_turn(tmp_path, monkeypatch, capsys):
    staircase(tmp_path, 0.53e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    kick.main([])
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(printed) == ["turn_mv"]
    assert float(printed["turn_mv"]) == pytest.approx(0.55)
    assert "decisions: " + "0" * 26 + "1" * 15 in lines


def test_a_decision_that_turns_twice_fails(tmp_path):
    found = kick.decisions(waveform.read(staircase(tmp_path, 0.55e-3, glitch=10)))
    with pytest.raises(ValueError, match="changed 3 times"):
        kick.turn(found)


def test_a_decision_that_never_turns_fails(tmp_path):
    found = kick.decisions(waveform.read(staircase(tmp_path, 5e-3)))
    with pytest.raises(ValueError, match="changed 0 times"):
        kick.turn(found)
