"""Small-signal decks of the column around the core, shared by the noise bench and the model."""

import os
import subprocess

from hawcol.timing import V_AB
from hawcol.waveform import WaveformError

HOLD_RESISTOR = "100G"

# what a bench built on these decks reports as a failed measurement
FAILURES = (RuntimeError, KeyError, ValueError, WaveformError, subprocess.TimeoutExpired)

CIRCUIT = """\
.include {root}/benches/lib/photodiode.spice
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies and reference
vvdd vdda 0 {{vdd}}
vvref vref_src 0 dc 0.5 ac {vref_ac}
rref vref_src vref 1k
vvpix vpix 0 0.5

* core, trim at zero code, search low
xcore vdda 0 0 vref col out amp_rst 0 0 0 0 0 vdda hawcol_core
vrst amp_rst 0 {amp_rst}

* column: wire, pixel 0 selected with its reset at the row driver's low rail v_ab, as in both read
* modes, the other 15 held in reset
cwire col 0 0.2p
xpair0 col sel_on 0 prst_on vdda vpix diode0 diode1 0 hawcol_pixel_pair
xpd0 diode0 0 bench_photodiode
vsel_on sel_on 0 {{vdd}}
vprst_on prst_on 0 {v_ab}
{pixels}
* next stages: adc sampling capacitor and comparator
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcomp vdda 0 0 0 out vref cmp_q hawcol_comp
{extra}

* ngspice's default gmin of 1 pS across every junction would swamp the 100 GOhm hold resistor
.option gmin=1e-15
"""

AMPLIFIER = """\
* amplifier of the core as a follower, reset closed, with the adc capacitor and the comparator on out
vvdd vdda 0 {{vdd}}
* inp is driven without the 1 kohm of vref, so that the fitted input noise and gain are the
* amplifier's own; the model adds that source as a term of its own
vamp inp 0 dc 0.5 ac 1
xcore vdda 0 0 inp col out vdda {search} {trim} hawcol_core
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcomp vdda 0 0 0 out inp cmp_q hawcol_comp
{extra}
"""


def pixel_lines():
    """Pairs 1 to 7 held in reset, and the photodiodes of pixels 1 to 15."""
    lines = [f"xpair{pair} col 0 0 vdda vdda vpix diode{2 * pair} diode{2 * pair + 1} 0 hawcol_pixel_pair"
             for pair in range(1, 8)]
    lines += [f"xpd{k} diode{k} 0 bench_photodiode" for k in range(1, 16)]
    return "\n".join(lines) + "\n"


def control(text):
    return f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{text}\n.endc\n.end\n"


def includes(title):
    return f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def column(title, amp_rst, extra, commands, vref_ac=0):
    """The column around the core: reset closed with amp_rst at {vdd}, integrating with amp_rst at 0."""
    circuit = CIRCUIT.format(root=os.getcwd(), pdk=os.environ["PDK_ROOT"], amp_rst=amp_rst,
                             vref_ac=vref_ac, pixels=pixel_lines(), extra=extra, v_ab=V_AB)
    return f"{includes(title)}{circuit}\n{control(commands)}"


def amplifier(title, commands, extra="", trim="0 0 0 0 vdda", search="0"):
    """The core's amplifier alone as a follower, its trim inputs trim0..trim4 and search on the nets given."""
    return f"{includes(title)}{AMPLIFIER.format(trim=trim, search=search, extra=extra)}\n{control(commands)}"


def replaced(text, old, new):
    """A deck with its one copy of old replaced by new, so that an edit of the deck cannot leave the old line."""
    count = text.count(old)
    if count != 1:
        raise ValueError(f"the deck holds {count} copies of {old!r}, not one")
    return text.replace(old, new)


def hold(leakage):
    """Bench-only operating point of the integrator: 100 GOhm across Cf and the leakage returned to col."""
    return f"rhold col out {HOLD_RESISTOR} noisy=0\nileak 0 col dc {leakage:.6e}"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600)
    output = log.read_text()
    if result.returncode != 0 or "error" in output.lower().replace("errors: 0", ""):
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    return output


def value(output, name):
    for line in output.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].lower() == name:
            return float(words[1])
    raise RuntimeError(f"no value {name} in the ngspice output")
