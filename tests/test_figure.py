import pytest

import figure

CELLS = """* The cells of bench inl
* hawcol_core, extracted by Magic
.subckt hawcol_core vdda vss pd vref col out amp_rst search trim0 trim1 trim2 trim3 trim4
.ends hawcol_core

* hawcol_pixel_pair
.subckt hawcol_pixel_pair col sel0 sel1 prst0 prst1 vpix diode0 diode1 vss
.ends hawcol_pixel_pair

* hawcol_comp
.subckt hawcol_comp vdda vss clk swap inp inn q
.ends hawcol_comp
"""


def run(tmp_path, text=CELLS):
    (tmp_path / "cells.spice").write_text(text)
    return tmp_path


def test_extracted_and_schematic_cells(tmp_path):
    kinds = figure.netlists(run(tmp_path))
    assert kinds == {"hawcol_core": "extracted", "hawcol_pixel_pair": "schematic", "hawcol_comp": "schematic"}


def test_caption_names_the_run(tmp_path):
    text = figure.caption("inl", "tt", run(tmp_path))
    assert text.startswith("signoff sim signoff/hawcol.toml inl --corner tt, hawcol_core extracted, "
                           "hawcol_pixel_pair and hawcol_comp schematic, revision ")


def test_caption_names_the_options_of_the_run(tmp_path):
    text = figure.caption("calibration", "tt", run(tmp_path), options=" --samples 0")
    assert text.startswith("signoff sim signoff/hawcol.toml calibration --corner tt --samples 0, ")


def test_schematic_core_is_not_called_extracted(tmp_path):
    text = CELLS.replace("* hawcol_core, extracted by Magic", "* hawcol_core")
    assert figure.netlists(run(tmp_path, text))["hawcol_core"] == "schematic"


def test_run_without_netlist_fails(tmp_path):
    with pytest.raises(figure.RunError):
        figure.netlists(tmp_path)


def test_run_without_the_comparator_fails(tmp_path):
    with pytest.raises(figure.RunError):
        figure.caption("inl", "tt", run(tmp_path, CELLS.split("* hawcol_comp")[0]))


def test_missing_run_fails():
    with pytest.raises(figure.RunError):
        figure.run_folder("inl", "no_such_corner")
