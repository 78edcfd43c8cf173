import figure
from hawcol import noise, waveform
from hawcol.timing import T_CDS

BENCH, CORNER = "model", "tt"
PHASES = {
    "reset": ("Reset phase, column noise v(col)", "reset_transistor", False),
    "integration": ("Integration phase, output noise v(out)", "integration_transistor", True),
}
TERMS = {
    "reset": ["amplifier_white", "amplifier_1f", "amplifier_output", "reference_source", "reset_switch"],
    "integration": ["amplifier_white", "amplifier_1f", "amplifier_output", "reference_source",
                    "dark_current_shot"],
}

folder = figure.run_folder(BENCH, CORNER)
names = [f"{phase}_{term}" for phase, terms in TERMS.items() for term in terms]
columns = waveform.read(folder / "model_spectra.txt", ["frequency", "reset_transistor", "integration_transistor",
                                                       *names])
frequency = columns["frequency"]

fig, panels = figure.new(2, sharex=True)
for axes, (phase, (title, transistor, weighted)) in zip(panels, PHASES.items()):
    model = sum(columns[f"{phase}_{term}"] ** 2 for term in TERMS[phase]) ** 0.5
    weight = noise.cds_weight(frequency, T_CDS) if weighted else None
    measured = noise.integrate(frequency, columns[transistor], weight) ** 0.5
    predicted = noise.integrate(frequency, model, weight) ** 0.5
    error = 100 * (predicted / measured - 1)
    what = "weighted for the double-sampled read" if weighted else "integrated"
    axes.loglog(frequency, columns[transistor] * 1e9, color="black", linewidth=1.6,
                label=f".noise, {measured * 1e6:.0f} uV rms {what}")
    axes.loglog(frequency, model * 1e9, color="C3", linestyle="--",
                label=f"model, {predicted * 1e6:.0f} uV rms ({error:+.1f}%)")
    axes.set_title(title)
    axes.set_ylabel("nV/rtHz")
    axes.legend(loc="upper right", fontsize=7)
panels[0].set_ylim(0.5, 1e3)
panels[1].set_ylim(0.5, 1e5)
panels[1].set_xlim(10, 1e9)
panels[1].set_xlabel("frequency (Hz)")

figure.save(fig, "model_noise", figure.caption(BENCH, CORNER, folder))
