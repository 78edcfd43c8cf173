import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_clock_edges_through_unknown_count_once(tmp_path):
    # the cosimulation wrapper must take a clock edge that passes through x as one edge
    binary = tmp_path / "cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/hawcol_ctrl.sv"),
                    str(ROOT / "rtl/hawcol_ctrl_cosim.sv"), str(ROOT / "tests/logic/hawcol_ctrl_cosim_tb.sv")],
                   check=True)
    log = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = re.findall(r"^failures = (\d+)$", log, re.M)
    assert found == ["0"], log
