import os
import stat

import pytest

from hawcol import column_decks as decks

CLEAN = """\
Circuit: amplifier noise, follower

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
offset = 1.312500e-03
No. of Data Rows : 1
"""


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the log it is given and exits with the code it is given."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\ncat "$FAKE_LOG"\nexit "$FAKE_CODE"\n')
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    def answer(log, code=0):
        (tmp_path / "log.txt").write_text(log)
        monkeypatch.setenv("FAKE_LOG", str(tmp_path / "log.txt"))
        monkeypatch.setenv("FAKE_CODE", str(code))
        return tmp_path
    return answer


def test_a_clean_run_returns_its_log(ngspice):
    folder = ngspice(CLEAN)
    output = decks.run(folder, "offset", "deck\n.end\n")
    assert decks.value(output, "offset") == pytest.approx(1.3125e-3)
    assert (folder / "offset.sp").read_text() == "deck\n.end\n"


def test_an_error_in_the_log_fails_the_run_even_with_exit_0(ngspice):
    folder = ngspice(CLEAN + "Error: no such vector v(out)\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        decks.run(folder, "offset", "deck\n.end\n")


def test_a_non_zero_exit_fails_the_run(ngspice):
    folder = ngspice(CLEAN, code=1)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        decks.run(folder, "offset", "deck\n.end\n")


def test_value_reads_a_name_and_a_number_alone():
    assert decks.value("cf = 2.011900e-14\n", "cf") == pytest.approx(20.119e-15)
    assert decks.value("CF=2.0e-14\n", "cf") == pytest.approx(20e-15)


@pytest.mark.parametrize("text", ["cf = 2.0e-14 at 10 kHz\n", "cf = 2.0e-14 2.1e-14\n", "leakage = 3e-12\n", "",
                                  "cf = garbled\n"])
def test_value_of_a_line_with_more_words_or_none_fails(text):
    with pytest.raises((RuntimeError, ValueError)):
        decks.value(text, "cf")


def test_replacement_in_a_deck_must_happen_once():
    deck = "vamp inp 0 dc 0.5 ac 1\nxcore vdda 0 0 inp col out hawcol_core\n"
    assert decks.replaced(deck, "dc 0.5 ac 1", "dc 0.5") == "vamp inp 0 dc 0.5\nxcore vdda 0 0 inp col out hawcol_core\n"
    with pytest.raises(ValueError):
        decks.replaced(deck, "dc 0.6 ac 1", "dc 0.6")
    with pytest.raises(ValueError):
        decks.replaced(deck + deck, "dc 0.5 ac 1", "dc 0.5")
