import numpy as np

import figure
from hawcol import waveform

BENCH, CORNER = "model", "tt"
TERMS = {
    "integration_amplifier_white": "amplifier, white",
    "integration_amplifier_1f": "amplifier, 1/f",
    "integration_amplifier_output": "amplifier output stage",
    "integration_reference_source": "1 kOhm reference source",
    "integration_dark_current_shot": "dark current shot noise",
}

folder = figure.run_folder(BENCH, CORNER)
columns = waveform.read(folder / "model_spectra.txt", ["frequency", "integration_transistor", *TERMS])
frequency = columns["frequency"]

fig, axes = figure.new()
axes.loglog(frequency, columns["integration_transistor"] * 1e9, color="black", linewidth=1.6,
            label=".noise of the column, total")
model = np.sqrt(sum(columns[name] ** 2 for name in TERMS))
axes.loglog(frequency, model * 1e9, color="C3", linestyle="--", label="model, total")
for index, (name, text) in enumerate(TERMS.items()):
    axes.loglog(frequency, columns[name] * 1e9, color=f"C{index}", linewidth=0.9, label=f"model: {text}")
axes.set_xlim(10, 1e9)
axes.set_ylim(0.1, 1e5)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("output noise at out (nV/rtHz)")
axes.set_title("Output noise of the integration phase, term by term")
axes.legend(loc="upper right", fontsize=7)

figure.save(fig, "noise_spectrum", figure.caption(BENCH, CORNER, folder))
