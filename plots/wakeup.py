import numpy as np

import figure
from hawcol import waveform

BITS = 5
PASSES = 2
BENCH, CORNER = "calibration", "tt"

folder = figure.run_folder(BENCH, CORNER)
names = ["time", "out", "vref", "cmp_clk", "ready"] + [f"trim{bit}" for bit in range(BITS)]
columns = waveform.read(folder / "calibration.txt", names)
time = columns["time"] * 1e6
logic_high = np.max(columns["ready"])
if logic_high <= 0:
    raise waveform.WaveformError("ready never rose")
code = sum((columns[f"trim{bit}"] > 0.5 * logic_high).astype(int) << bit for bit in range(BITS))

# one comparison a bit, so each pass is BITS clock edges
compares = waveform.rising_edges(time, columns["cmp_clk"], 0.5 * np.max(columns["cmp_clk"]))
ready = waveform.rising_edges(time, columns["ready"], 0.5 * logic_high)
if len(compares) != BITS * PASSES or len(ready) == 0:
    raise waveform.WaveformError(f"{len(compares)} comparisons and {len(ready)} ready edges, not {BITS * PASSES} and one")
period = compares[1] - compares[0]

fig, (analog, logic) = figure.new(2, sharex=True)
analog.plot(time, columns["out"], color="C0", label="out")
analog.plot(time, columns["vref"], color="C1", linestyle="--", label="vref")
analog.set_ylabel("V")
analog.set_title("Wake-up and offset calibration")
analog.legend(loc="center left", bbox_to_anchor=(0.16, 0.6))

# the search moves out by millivolts, so a magnified copy shows it
search = (time > compares[0] - period) & (time < ready[0] + period)
zoom = analog.inset_axes((0.4, 0.3, 0.58, 0.62))
zoom.plot(time[search], 1e3 * columns["out"][search], color="C0")
zoom.plot(time[search], 1e3 * columns["vref"][search], color="C1", linestyle="--")
zoom.set_ylabel("mV", fontsize=7)
zoom.tick_params(labelsize=6)

logic.step(time, code, where="post", color="C2", label="trim code")
logic.set_ylim(-1, 33)
logic.set_yticks([0, 8, 16, 24, 31])
logic.set_ylabel("trim code")
logic.set_xlabel("time (us)")
for number in range(PASSES):
    start = compares[number * BITS]
    logic.axvspan(start - 0.15 * period, start + (BITS - 0.6) * period, color="0.9", zorder=0)
    logic.text(start + 0.5 * (BITS - 1) * period, 29, f"pass {number + 1}", ha="center", fontsize=7)
ready_axis = logic.twinx()
ready_axis.plot(time, columns["ready"], color="C3", label="ready")
ready_axis.set_ylabel("ready (V)")
ready_axis.spines["right"].set_visible(True)
ready_axis.grid(False)
logic.legend(handles=logic.lines + ready_axis.lines, loc="center left")
logic.set_xlim(time[0], time[-1])

figure.save(fig, "wakeup", figure.caption(BENCH, CORNER, folder, options=" --samples 0"))
