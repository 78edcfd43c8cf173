import csv

import pytest

from hawcol import records

FIGURES = ("before_mv = {before:.3f}\nbefore_signed_mv = {before_signed:.3f}\ncomparator_mv = {comparator:.3f}\n"
           "trim_lsb_mv = {step:.3f}\ncode = {code}\nresidual_mv = {residual:.3f}\nresidual_signed_mv = {residual_signed:.3f}\n")


def printed(before, comparator, step, code, residual):
    return FIGURES.format(before=abs(before), before_signed=before, comparator=comparator, step=step, code=code,
                          residual=abs(residual), residual_signed=residual)


def runs(tmp_path, logs):
    for (corner, sample), text in logs.items():
        folder = tmp_path / "spec" / "offset_draws" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return tmp_path


def test_figures_are_read():
    values = records.figures("noise\n" + printed(-7.25, 3.0, 2.01, 12, 0.85), records.OFFSET_FIGURES)
    assert values["before_signed_mv"] == -7.25
    assert values["code"] == 12
    assert values["residual_signed_mv"] == 0.85


@pytest.mark.parametrize("text", [
    printed(-7.25, 3.0, 2.01, 12, 0.85).replace("code = 12", "code = twelve"),
    printed(-7.25, 3.0, 2.01, 12, 0.85).replace("trim_lsb_mv = 2.010\n", ""),
    printed(-7.25, 3.0, 2.01, 12, 0.85) + "code = 13\n",
    printed(-7.25, 3.0, 2.01, 12, 0.85).replace("residual_mv = 0.850", "residual_mv = 1.850"),
    printed(-7.25, 3.0, 2.01, 12, 0.85).replace("comparator_mv = 3.000", "comparator_mv = nan"),
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(records.RecordError):
        records.figures(text, records.OFFSET_FIGURES)


def test_summary_of_known_draws_in_both_orders():
    first = records.Draw("tt", 1, records.figures(printed(-9.0, 3.0, 2.0, 11, -0.5), records.OFFSET_FIGURES))
    second = records.Draw("tt", 2, records.figures(printed(5.0, -12.0, 2.2, 18, 6.5), records.OFFSET_FIGURES))
    third = records.Draw("tt", 3, failure="offset_draws: ngspice failed on comparator")
    for draws in ([first, second, third], [third, second, first]):
        found = records.summary(draws)
        assert found["draws"] == 3
        assert found["failed"] == [third]
        assert found["before_largest"] == -9.0
        assert found["before_sigma"] == pytest.approx(9.899495, abs=1e-5)
        assert found["comparator_largest"] == -12.0
        assert found["comparator_sigma"] == pytest.approx(10.606602, abs=1e-5)
        assert (found["step_min"], found["step_max"]) == (2.0, 2.2)
        assert found["residual_largest"] == 6.5
        assert found["over"] == [second]


def test_failed_and_missing_runs_are_draws(tmp_path):
    logs = {(corner, sample): printed(-3.0, 1.0, 2.0, 15, 0.4) for corner in records.OFFSET_CORNERS for sample in (1, 2)}
    logs[("slow_cold", 2)] = "offset_draws: the comparator offset lies outside the search, beyond -64.0 mV\n"
    logs[("fast_hot", 1)] = None
    draws = records.read_draws(runs(tmp_path, logs), records.OFFSET_CORNERS, 2)
    failed = {(draw.corner, draw.sample): draw.failure for draw in draws if draw.failure}
    assert failed == {("slow_cold", 2): "offset_draws: the comparator offset lies outside the search, beyond -64.0 mV",
                      ("fast_hot", 1): "no run"}
    assert len(draws) == 6


def test_runs_of_another_count_fail(tmp_path):
    logs = {(corner, sample): printed(-3.0, 1.0, 2.0, 15, 0.4) for corner in records.OFFSET_CORNERS for sample in (1, 2, 3)}
    with pytest.raises(records.RecordError, match="outside"):
        records.read_draws(runs(tmp_path, logs), records.OFFSET_CORNERS, 2)
    with pytest.raises(records.RecordError, match="no runs"):
        records.read_draws(tmp_path / "elsewhere", records.OFFSET_CORNERS, 2)


def test_record_lists_the_draw_over_the_limit(tmp_path):
    logs = {(corner, sample): printed(-3.0, 1.0, 2.0, 15, 0.4) for corner in records.OFFSET_CORNERS for sample in (1, 2)}
    logs[("fast_hot", 2)] = printed(8.0, -20.0, 2.6, 19, -6.2)
    draws = records.read_draws(runs(tmp_path, logs), records.OFFSET_CORNERS, 2)
    text = records.offset_markdown(draws, records.OFFSET_CORNERS, 2, 200, "signoff sim", "abc1234", 1)
    assert text.splitlines()[0].endswith("at revision abc1234.")
    assert "| fast_hot | 2 | 0 | 8.00 | 7.78 | -20.0 | 14.85 | 2.000 to 2.600 | -6.20 | 1 |" in text
    assert "| fast_hot | 2 | 8.000 | -20.0 | 2.600 | 19 | -6.200 |" in text
    assert "This run made 2" in text
    records.write_offset_csv(tmp_path / "draws.csv", draws, "signoff sim", "abc1234")
    with open(tmp_path / "draws.csv") as handle:
        assert handle.readline() == ("# Written by python/hawcol/records.py offset in make records-offset, from the "
                                     "runs of `signoff sim` at revision abc1234.\n")
        rows = list(csv.DictReader(handle))
    assert len(rows) == 6
    assert rows[-1]["residual_signed_mv"] == "-6.2"
    assert rows[-1]["code"] == "19"
