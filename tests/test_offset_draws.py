import pytest

from hawcol import offset_draws

SUPPLY = 1.8


def search(threshold, bits=offset_draws.BITS, step=offset_draws.STEP, undetermined=None):
    """The trials that the deck's search makes on a comparator that turns high above threshold."""
    low, high = -(1 << (bits - 1)), 1 << (bits - 1)
    found = []
    for _ in range(bits):
        middle = (low + high) // 2
        offset = (middle + 0.5) * step
        level = SUPPLY if offset > threshold else 0.0
        if undetermined is not None and abs(offset - undetermined) < 1e-9:
            level = 0.9
        found.append((offset, level))
        if level > SUPPLY / 2:
            high = middle
        else:
            low = middle + 1
    return found


@pytest.mark.parametrize("threshold", [4.7e-3, -4.7e-3, 12.2e-3, -31.9e-3, 0.2e-3])
def test_turn_within_half_a_step_of_either_sign(threshold):
    assert offset_draws.turn(search(threshold), SUPPLY) == pytest.approx(threshold, abs=0.5e-3)


def test_output_lines_are_read():
    output = "note\ntrial 0.0005 1.79998\ntrial -0.0315 3.6E-06\n"
    assert offset_draws.trials(output) == [(0.0005, 1.79998), (-0.0315, 3.6e-06)]


@pytest.mark.parametrize("threshold", [70e-3, -70e-3])
def test_offset_outside_the_search_fails(threshold):
    with pytest.raises(RuntimeError, match="outside"):
        offset_draws.turn(search(threshold), SUPPLY)


def test_undetermined_decision_fails():
    with pytest.raises(RuntimeError, match="undetermined"):
        offset_draws.turn(search(4.7e-3, undetermined=0.5e-3), SUPPLY)


def test_missing_or_misplaced_trial_fails():
    found = search(4.7e-3)
    with pytest.raises(RuntimeError, match="trials"):
        offset_draws.turn(found[:-1], SUPPLY)
    found[2] = (found[2][0] + 1e-3, found[2][1])
    with pytest.raises(RuntimeError, match="where the search puts"):
        offset_draws.turn(found, SUPPLY)


def test_unreadable_trial_line_fails():
    with pytest.raises(RuntimeError):
        offset_draws.trials("trial 0.0005\n")
    with pytest.raises(ValueError):
        offset_draws.trials("trial 0.0005 high\n")


def test_stale_operating_point_fails():
    output = "plot_code_16 op1\nplot_code_0 op2\nplot_code_31 op3\nplot_search_16 op3\n"
    with pytest.raises(RuntimeError, match="plots"):
        offset_draws.plots(output)
    with pytest.raises(RuntimeError, match="plots"):
        offset_draws.plots("plot_code_16 op1\nplot_code_0 op2\nplot_code_31 op3\n")
    found = offset_draws.plots("plot_code_16 op1\nplot_code_0 op2\nplot_code_31 op3\nplot_search_16 op4\n")
    assert (found["code_31"], found["search_16"]) == ("op3", "op4")


SCHEMATIC_PAIR = """\
.subckt hawcol_comp vdda vss clk swap inp inn q
xinputpositive drainpositive gatepositive tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xinputnegative drainnegative gatenegative tail vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5
xlatchppositive outpositive outnegative drainpositive vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3
.ends
"""

# two fingers a side as an extraction writes them, negative side first, with a dummy on the tail
EXTRACTED_PAIR = """\
.subckt hawcol_comp vdda vss clk swap inp inn q
X4 tail tail tail vdda sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=1.86 as=7.92 ps=55.52 w=1.5 l=1.5
X15 drainnegative gatenegative tail vdda sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=1.86 as=0.27 ps=1.86
+ w=1.5 l=1.5
X21 tail gatepositive drainpositive vdda sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=1.86 as=0.27 ps=1.86 w=1.5 l=1.5
X20 drainnegative gatenegative tail vdda sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=1.86 as=0.27 ps=1.86 w=1.5 l=1.5
X39 drainpositive gatepositive tail vdda sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=1.86 as=0.27 ps=1.86 w=1.5 l=1.5
.ends
"""


def test_pair_devices_of_the_schematic_and_of_the_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_PAIR)
    assert offset_draws.pair_devices(netlist) == ["xinputpositive", "xinputnegative"]
    netlist.write_text(EXTRACTED_PAIR)
    assert offset_draws.pair_devices(netlist) == ["x21", "x39", "x15", "x20"]


def test_missing_or_unequal_pair_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_PAIR.replace("gatenegative tail", "gatenegativ tail"))
    with pytest.raises(RuntimeError, match="input pair"):
        offset_draws.pair_devices(netlist)
    netlist.write_text("\n".join(line for line in EXTRACTED_PAIR.splitlines() if not line.startswith("X39")))
    with pytest.raises(RuntimeError, match="input pair"):
        offset_draws.pair_devices(netlist)
    netlist.write_text(SCHEMATIC_PAIR.replace("hawcol_comp", "hawcol_other"))
    with pytest.raises(RuntimeError, match="input pair"):
        offset_draws.pair_devices(netlist)


def canned_runs(monkeypatch, tmp_path, shifts, threshold, comparator_draw=(-6.2e-3, -3.6e-3)):
    devices = ("xinputpositive", "xinputnegative")
    draw_lines = "\n".join(f"@m.xcomp.{device}.msky130_fd_pr__pfet_01v8_lvt[delvto] = {value:.9e}"
                           for device, value in zip(devices, (-6.2e-3, -3.6e-3)))
    amplifier = "\n".join(f"offset_{name} = {value:.9e}\nplot_{name} op{index + 1}"
                          for index, (name, value) in enumerate(shifts.items())) + "\n" + draw_lines
    comparator_lines = "\n".join(f"@m.xcomp.{device}.msky130_fd_pr__pfet_01v8_lvt[delvto] = {value:.9e}"
                                 for device, value in zip(devices, comparator_draw))
    comparator = comparator_lines + "\n" + "\n".join(f"trial {offset} {level}" for offset, level in search(threshold))
    outputs = {"amplifier": amplifier, "comparator": comparator}
    monkeypatch.setattr(offset_draws.decks, "run", lambda folder, name, text: outputs[name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    (tmp_path / "cells.spice").write_text(SCHEMATIC_PAIR)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_printed_figures_of_a_known_draw(monkeypatch, tmp_path, capsys):
    # search raises out by 0.46 mV, 0.23 of the 2 mV step, so the passes keep one more bit: code 13, not 12
    shifts = {"code_16": -7.1e-3, "code_0": 25.0e-3, "code_31": -37.0e-3, "search_16": -6.64e-3}
    canned_runs(monkeypatch, tmp_path, shifts, threshold=4.7e-3)
    offset_draws.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    step = 62.0e-3 / 31
    code, residual = offset_draws.model.trim_search(-7.1e-3, -5e-3, step, search_shift=0.46e-3)
    assert offset_draws.model.trim_search(-7.1e-3, -5e-3, step, search_shift=0.0)[0] == 12
    assert float(printed["comparator_mv"]) == pytest.approx(-5.0)
    assert float(printed["trim_lsb_mv"]) == pytest.approx(2.0)
    assert float(printed["before_mv"]) == pytest.approx(7.1)
    assert float(printed["before_signed_mv"]) == pytest.approx(-7.1)
    assert float(printed["search_shift_lsb"]) == pytest.approx(0.23, abs=1e-4)
    assert int(printed["code"]) == code == 13
    assert float(printed["residual_signed_mv"]) == pytest.approx(residual * 1e3, abs=1e-3)
    assert float(printed["residual_mv"]) == pytest.approx(abs(residual) * 1e3, abs=1e-3)


def test_other_comparator_draw_fails(monkeypatch, tmp_path):
    shifts = {"code_16": -7.1e-3, "code_0": 25.0e-3, "code_31": -37.0e-3, "search_16": -6.64e-3}
    canned_runs(monkeypatch, tmp_path, shifts, threshold=4.7e-3, comparator_draw=(-3.6e-3, -6.2e-3))
    with pytest.raises(RuntimeError, match="other draws"):
        offset_draws.main()


def test_trim_that_does_not_lower_out_fails(monkeypatch, tmp_path):
    shifts = {"code_16": -7.1e-3, "code_0": -37.0e-3, "code_31": 25.0e-3, "search_16": -6.64e-3}
    canned_runs(monkeypatch, tmp_path, shifts, threshold=4.7e-3)
    with pytest.raises(RuntimeError, match="fall in turn"):
        offset_draws.main()


def test_search_that_does_not_raise_out_fails(monkeypatch, tmp_path):
    shifts = {"code_16": -7.1e-3, "code_0": 25.0e-3, "code_31": -37.0e-3, "search_16": -7.56e-3}
    canned_runs(monkeypatch, tmp_path, shifts, threshold=4.7e-3)
    with pytest.raises(RuntimeError, match="does not raise out"):
        offset_draws.main()
