import numpy as np

import figure
from hawcol import inl, waveform

LIMIT = 0.5
BENCH, CORNER = "inl", "tt"

folder = figure.run_folder(BENCH, CORNER)
columns = waveform.read(folder / "inl.txt", ["time", "out", "iph"])
charge = waveform.running_integral(columns["time"], columns["iph"])
level, deviation = inl.endpoint_deviation(columns["time"], charge, columns["out"])
worst = np.max(np.abs(deviation))

fig, axes = figure.new()
axes.plot(level, deviation, color="C0", label=f"endpoint INL, worst {worst:.4f} %")
for sign in (1, -1):
    axes.axhline(sign * LIMIT, color="C3", linestyle="--", label=f"limit ±{LIMIT} %" if sign > 0 else None)
axes.set_xlim(inl.LOW, inl.HIGH)
axes.set_ylim(-1.2 * LIMIT, 1.2 * LIMIT)
axes.set_xlabel("out (V)")
axes.set_ylabel("deviation from the endpoint line (% of 0.8 V)")
axes.set_title("Integral nonlinearity over the output swing")
axes.legend(loc="upper left")

# the curve is far inside the limit, so a magnified copy shows its shape
inset = axes.inset_axes((0.45, 0.16, 0.5, 0.33))
inset.plot(level, deviation, color="C0")
inset.set_xlim(inl.LOW, inl.HIGH)
inset.set_title("magnified (%)", fontsize=7)
inset.tick_params(labelsize=6)

figure.save(fig, "inl", figure.caption(BENCH, CORNER, folder))
