"""Offset of the core before and after the trim search in one mismatch sample, with the comparator's own offset."""

import os
import subprocess
import sys
from pathlib import Path

from hawcol import column_decks as decks
from hawcol import model

STEP = 1e-3
BITS = 7
# trim0..trim4 and search at each operating point; search_16 has the dac's quarter-step cell on, as in a pass
CODES = {"code_16": "0 0 0 0 {vdd} 0", "code_0": "0 0 0 0 0 0", "code_31": "{vdd} {vdd} {vdd} {vdd} {vdd} 0",
         "search_16": "0 0 0 0 {vdd} {vdd}"}
LINES = ["vtrim0", "vtrim1", "vtrim2", "vtrim3", "vtrim4", "vsearch"]
PAIR_GATES = ("gatepositive", "gatenegative")
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

# ngspice draws each device's mismatch in netlist order, so the comparator comes first in both decks and
# takes the same draw in each; the core's draws follow it
AMPLIFIER = """\
* core as a follower, with the comparator and the adc capacitor on out and the trim inputs and search on
* sources
vvdd vdda 0 {{vdd}}
vamp inp 0 dc 0.5
xcomp vdda 0 0 0 out inp cmp_q hawcol_comp
xcore vdda 0 0 inp col out vdda search trim0 trim1 trim2 trim3 trim4 hawcol_core
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
{trim_sources}
"""

COMPARATOR = """\
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* comparator: inp from 300 Ohm with the adc capacitor, inn from 1 kOhm
vvdd vdda 0 {{vdd}}
xcomp vdda 0 clk swap cmp_inp cmp_inn q hawcol_comp
vsignal signal 0 dc 0.5
rsignal signal cmp_inp 300
xadcload cmp_inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vreference reference 0 0.5
rreference reference cmp_inn 1k

* one clock edge a decision, swap low, each through a kit buffer
vvccd vccd 0 {{vccd}}
vclock clockdrive 0 pulse(0 {{vccd}} 20n 1n 1n 49n 100n 1)
xclockbuffer clockdrive 0 0 vccd vccd clk sky130_fd_sc_hd__buf_2
xswapbuffer 0 0 0 vccd vccd swap sky130_fd_sc_hd__buf_2

* next stage, a logic input
xqload q 0 0 vccd vccd qbuffered sky130_fd_sc_hd__buf_2

* the default reltol of 1e-3 is 0.5 mV on the inputs, half a step
.option reltol=1e-5 vntol=1e-8
"""

# Each trial is a fresh transient from the operating point at its input level, one decision from reset,
# because a staircase over the whole range took five times as long; q is read 80 ns after the clock edge.
SEARCH = """\
save q
setplot new
set search = $curplot
let low = {low}
let high = {high}
repeat {bits}
let middle = floor((low + high) / 2)
let offset = (middle + 0.5) * {step}
let level = 0.5 + offset
alter vsignal dc = $&level
tran 0.1n 100n 0 0.5n
let decided = v(q)[length(v(q)) - 1]
set done = $curplot
setplot $search
let q_level = {{$done}}.decided
echo "trial $&offset $&q_level"
if q_level > {half}
let high = middle
else
let low = middle + 1
end
end"""


def pair_devices(netlist):
    """Instance names of the comparator's input pair in the netlist, its two schematic devices or the fingers
    that the extraction of the drawn comparator gives, positive side first."""
    lines, inside, found = [], False, {gate: [] for gate in PAIR_GATES}
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", "hawcol_comp"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[0].startswith("x") and words[5] == PAIR_MODEL and words[2] in found:
            found[words[2]].append(words[0])
    if not all(found.values()) or len(found[PAIR_GATES[0]]) != len(found[PAIR_GATES[1]]):
        raise RuntimeError(f"no matched input pair of hawcol_comp in {netlist}: {found}")
    return [device for gate in PAIR_GATES for device in found[gate]]


def probe(device):
    return f"@m.xcomp.{device}.m{PAIR_MODEL}[delvto]"


def draw_lines():
    return [f"print {probe(device)}" for device in pair_devices(os.environ["SIGNOFF_NETLIST"])]


def trim_sources(vdd):
    lines = [f"vtrim{bit} trim{bit} 0 dc {vdd if bit == 4 else 0}" for bit in range(5)]
    return "\n".join(lines + ["vsearch search 0 dc 0"])


def amplifier_deck(vdd):
    """Operating points at codes 16, 0 and 31, and at 16 with search high, each printed with the plot it came from."""
    lines = []
    for name, levels in CODES.items():
        for source, level in zip(LINES, levels.format(vdd=vdd).split(), strict=True):
            lines.append(f"alter {source} dc = {level}")
        lines += ["op", f"let offset_{name} = v(out) - v(inp)", f"print offset_{name}", f"echo \"plot_{name} $curplot\""]
    circuit = AMPLIFIER.format(trim_sources=trim_sources(vdd))
    return f"{decks.includes('core offset at trim codes 16, 0 and 31, and at 16 with search high')}{circuit}\n{decks.control(chr(10).join(lines + draw_lines()))}"


def comparator_deck(vdd, bits=BITS, step=STEP):
    half = 1 << (bits - 1)
    search = SEARCH.format(low=-half, high=half, bits=bits, step=f"{step:.4e}", half=f"{vdd / 2:.4f}")
    circuit = COMPARATOR.format(pdk=os.environ["PDK_ROOT"])
    commands = "\n".join(draw_lines() + [search])
    return f"{decks.includes('comparator offset by successive approximation')}{circuit}\n{decks.control(commands)}"


def plots(output):
    """The plot that each operating point left, which must differ from code to code."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("plot_"):
            found[words[0][len("plot_"):]] = words[1]
    if sorted(found) != sorted(CODES) or len(set(found.values())) != len(CODES):
        raise RuntimeError(f"the operating points at codes 16, 0 and 31 and with search left the plots {found}")
    return found


def draw(output):
    return tuple(decks.value(output, probe(device)) for device in pair_devices(os.environ["SIGNOFF_NETLIST"]))


def trials(output):
    found = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == "trial":
            if len(words) != 3:
                raise RuntimeError(f"unreadable trial line: {line}")
            found.append((float(words[1]), float(words[2])))
    return found


def turn(found, supply, bits=BITS, step=STEP):
    """Input offset at which the decision turns from low to high, replayed from the trials of the search.

    Trial k sits at (k + 0.5) steps, so the turn lies between two tried neighbours, within half a step.
    """
    if len(found) != bits:
        raise RuntimeError(f"{len(found)} trials of the search, expected {bits}")
    low, high = -(1 << (bits - 1)), 1 << (bits - 1)
    for offset, level in found:
        middle = (low + high) // 2
        if abs(offset - (middle + 0.5) * step) > 1e-3 * step:
            raise RuntimeError(f"a trial at {offset * 1e3:.3f} mV, where the search puts {(middle + 0.5) * step * 1e3:.3f} mV")
        if level > 0.8 * supply:
            high = middle
        elif level < 0.2 * supply:
            low = middle + 1
        else:
            raise RuntimeError(f"the decision at {offset * 1e3:.3f} mV is undetermined, q at {level:.3f} V")
    if low in (-(1 << (bits - 1)), 1 << (bits - 1)):
        raise RuntimeError(f"the comparator offset lies outside the search, beyond {low * step * 1e3:.1f} mV")
    return low * step


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    amplifier = decks.run(folder, "amplifier", amplifier_deck(vdd))
    plots(amplifier)
    shifts = {name: decks.value(amplifier, f"offset_{name}") for name in CODES}
    comparator = decks.run(folder, "comparator", comparator_deck(vdd))
    if draw(amplifier) != draw(comparator):
        raise RuntimeError(f"the comparator took other draws in the two decks: {draw(amplifier)}, {draw(comparator)}")

    # a higher code lowers out
    if not shifts["code_0"] > shifts["code_16"] > shifts["code_31"]:
        raise RuntimeError(f"the offsets at codes 0, 16 and 31 do not fall in turn: {shifts}")

    # the quarter-step cell raises out while the search runs
    if not shifts["search_16"] > shifts["code_16"]:
        raise RuntimeError(f"search high does not raise out at code 16: {shifts}")

    # the model adds the comparator offset to out minus vref, so the decision turns at minus that offset
    comparator_offset = -turn(trials(comparator), vdd)
    offset = shifts["code_16"]
    step = (shifts["code_0"] - shifts["code_31"]) / 31
    search_shift = shifts["search_16"] - offset
    code, residual = model.trim_search(offset, comparator_offset, step, search_shift=search_shift)
    print(f"before_mv = {abs(offset) * 1e3:.3f}")
    print(f"before_signed_mv = {offset * 1e3:.3f}")
    print(f"comparator_mv = {comparator_offset * 1e3:.3f}")
    print(f"trim_lsb_mv = {step * 1e3:.3f}")
    print(f"search_shift_lsb = {search_shift / step:.4f}")
    print(f"code = {code}")
    print(f"residual_mv = {abs(residual) * 1e3:.3f}")
    print(f"residual_signed_mv = {residual * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"offset_draws: {error}", file=sys.stderr)
        sys.exit(1)
