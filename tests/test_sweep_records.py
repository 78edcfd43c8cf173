from pathlib import Path

import pytest

from hawcol import sweep_records


def test_figures_reads_name_number_lines_only():
    text = "amp_white_nv = 15.82\nlargest noise sources:\n  gain_db = 60.61\nmodel: a message\n"
    assert sweep_records.figures(text) == {"amp_white_nv": 15.82, "gain_db": 60.61}


def test_garbled_figure_line_fails():
    with pytest.raises(ValueError):
        sweep_records.figures("gain_db = 6O.61\n")


def test_run_point_of_a_failed_run_keeps_its_reason(tmp_path):
    folder = tmp_path / "fast_hot_temp_-40.0"
    folder.mkdir()
    (folder / "command.log").write_text("amp_white_nv = 16.9\nmodel: ngspice failed on reset; see reset.log\n")
    corner, temp, values, reason = sweep_records.run_point(folder)
    assert (corner, temp, values) == ("fast_hot", -40.0, None)
    assert "ngspice failed on reset" in reason


def test_run_point_of_a_folder_without_log_is_a_failure(tmp_path):
    folder = tmp_path / "slow_cold_temp_125.0"
    folder.mkdir()
    assert sweep_records.run_point(folder)[3] is not None


def test_run_point_rejects_a_foreign_folder():
    with pytest.raises(ValueError):
        sweep_records.run_point(Path("tt"))
