#!/usr/bin/env python3
"""Apply each listed slip to a scratch copy of the project and run pytest on it: every slip must fail a test."""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name, file, text, slipped text
MUTATIONS = [
    ("noise gain without 1 +", "python/hawcol/model.py",
     "return 1 + self.c_col / self.cf", "return self.c_col / self.cf"),
    ("reset switch term without |D|^2", "python/hawcol/model.py",
     'terms["reset switch"] = np.abs(load) ** 2 * column.thermal', 'terms["reset switch"] = column.thermal'),
    ("sign of jw R_o C_col in the reset phase", "python/hawcol/model.py",
     "+ jw * amp.output_resistance * column.c_col) ** 2", "- jw * amp.output_resistance * column.c_col) ** 2"),
    ("e_o doubled", "python/hawcol/model.py",
     '"amplifier output": amp.output_noise / denominator', '"amplifier output": 2 * amp.output_noise / denominator'),
    ("reference term doubled", "python/hawcol/model.py",
     '"reference source": input_path', '"reference source": 2 * input_path'),
    ("sign of bypass", "python/hawcol/model.py",
     "bypass = gain - jw", "bypass = gain + jw"),
    ("Cf dropped from D'", "python/hawcol/model.py",
     "(column.c_load + column.cf)", "(column.c_load)"),
    ("C_pd replaced by Cf in read_noise_electrons", "python/hawcol/model.py",
     "temp_k, cf, c_pd)", "temp_k, cf, cf)"),
    ("sign of the G term in inl_pct", "python/hawcol/model.py",
     "- noise_gain * (column_voltage", "+ noise_gain * (column_voltage"),
    ("span check of the model bench disabled", "python/hawcol/model_bench.py",
     "if output[0] > LOW_END or output[-1] < TOP_END:", "if False:"),
    ("ngspice error scan dropped", "python/hawcol/column_decks.py",
     'if result.returncode != 0 or "error" in output.lower().replace("errors: 0", ""):',
     "if result.returncode != 0:"),
    ("value() accepting extra words", "python/hawcol/column_decks.py",
     "if len(words) == 2 and", "if len(words) >= 2 and"),
    ("deck replacement unchecked", "python/hawcol/column_decks.py",
     "    if count != 1:\n        raise ValueError(f\"the deck holds", "    if False:\n        raise ValueError(f\"the deck holds"),
    ("max for min in the trim range", "python/hawcol/trim.py",
     "return min(shift_code0, -shift_code31)", "return max(shift_code0, -shift_code31)"),
    ("operating-point check of the noise bench disabled", "python/hawcol/noise_bench.py",
     "if not math.isfinite(error) or error > OP_TOLERANCE:", "if False:"),
    ("C_col without the -1", "python/hawcol/noise_bench.py",
     "return cf * (gain - 1)", "return cf * gain"),
    ("amp_white_nv without removing 1/f", "python/hawcol/noise_bench.py",
     "white = white_density(noise.density_at(frequency, columns[\"inoise_spectrum\"], 1e6),\n"
     "                          noise.density_at(frequency, flicker, 1e6))",
     "white = noise.density_at(frequency, columns[\"inoise_spectrum\"], 1e6)"),
    ("settle wait after ready dropped", "python/hawcol/offset.py",
     "start = ready[0] + SETTLE_AFTER_READY", "start = ready[0]"),
    ("point value for the 0.5 us mean after ready", "python/hawcol/offset.py",
     "after = float(waveform.mean_over(time, difference, start, start + AVERAGE_WINDOW))",
     "after = float(waveform.value_at(time, difference, start))"),
    ("max for min in the trim range, arguments exchanged", "python/hawcol/trim.py",
     "return min(shift_code0, -shift_code31)", "return max(-shift_code31, shift_code0)"),
    ("undetermined comparator decision ignored", "python/hawcol/comparator.py",
     'if record["q"] != record["expected"])', 'if record["q"] is not None and record["q"] != record["expected"])'),
    ("comparator high threshold at half supply", "python/hawcol/comparator.py",
     "if level > 0.8 * supply:", "if level > 0.5 * supply:"),
    ("comparator low threshold at half supply", "python/hawcol/comparator.py",
     "elif level < 0.2 * supply:", "elif level < 0.5 * supply:"),
    ("NaN row accepted by the waveform reader", "python/hawcol/waveform.py",
     "if not np.all(np.isfinite(data)):", "if False:"),
    ("NaN row accepted by the comparator reader", "python/hawcol/comparator.py",
     "if not np.all(np.isfinite(data)):", "if False:"),
    ("T_cds tolerance widened tenfold", "python/hawcol/readout.py",
     "STROBE_TOLERANCE = 20e-9", "STROBE_TOLERANCE = 200e-9"),
    ("first and last crossing swapped in the INL", "python/hawcol/inl.py",
     "t_low, t_high = up_low[0], up_high[-1]", "t_low, t_high = up_low[-1], up_high[0]"),
    ("log-log interpolation made linear", "python/hawcol/noise.py",
     "return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))",
     "return float(np.interp(at, frequency, density))"),
    ("highest neighbour diode voltage for the lowest", "python/hawcol/transfer.py",
     "np.min(columns['neighbour'])", "np.max(columns['neighbour'])"),
    ("overflow current in pA for nA", "python/hawcol/transfer.py",
     "np.max(columns['overflow']) * 1e9", "np.max(columns['overflow']) * 1e12"),
    ("shortest reference exposure for the longest", "python/hawcol/transfer.py",
     "max(read['reference_exposure'] for read in reads)", "min(read['reference_exposure'] for read in reads)"),
    ("amp_rst rise inside a transfer read ignored", "python/hawcol/transfer.py",
     "    if np.any((rises > falls[-1]) & (rises < sample)):\n"
     "        raise waveform.WaveformError(f\"amp_rst rises before the signal sample at {sample * 1e6:.3f} us\")\n", ""),
    ("release after the amp_rst fall ignored", "python/hawcol/transfer.py",
     "    if releases[-1] > falls[-1]:\n"
     "        raise waveform.WaveformError(f\"pixel {pixel} is released after the amp_rst fall\")\n", ""),
    ("overexposure clip margin tenfold", "python/hawcol/overexposure.py",
     "CLIP_MARGIN = 0.15", "CLIP_MARGIN = 1.5"),
    ("overexposure column fall halved", "python/hawcol/overexposure.py",
     "EXCURSION = 0.1", "EXCURSION = 0.05"),
    ("Cf and C_pd exchanged in the transfer read noise", "python/hawcol/noise_bench.py",
     "def transfer_read_noise(q_cds, unsettled, temp_k, cf, c_pd):",
     "def transfer_read_noise(q_cds, unsettled, temp_k, c_pd, cf):"),
    ("transfer read weighted at the direct-integration T_cds", "python/hawcol/noise_bench.py",
     'transfer_cds = noise.cds_charge_electrons(cf, frequency, columns["onoise_spectrum"], TRANSFER_T_CDS)',
     'transfer_cds = noise.cds_charge_electrons(cf, frequency, columns["onoise_spectrum"], T_CDS)'),
    ("offset trace read after the strobe", "python/hawcol/offset.py",
     "rise - STROBE_LEAD - STROBE_AVERAGE, rise - STROBE_LEAD)",
     "rise + STROBE_LEAD, rise + STROBE_LEAD + STROBE_AVERAGE)"),
    ("smallest DNL for the worst", "python/hawcol/trim.py",
     '"worst_dnl": float(np.max(np.abs(steps / lsb - 1)))', '"worst_dnl": float(np.min(np.abs(steps / lsb - 1)))'),
    ("nominal error over every pixel", "python/hawcol/transfer.py",
     'print(f"nominal_error_mv = {worst[NOMINAL_PIXEL] * 1e3:.3f}")', 'print(f"nominal_error_mv = {np.max(worst) * 1e3:.3f}")'),
    ("lowest first difference for the top pixel's", "python/hawcol/transfer.py",
     "max(read['first_difference'] for read in reads)", "min(read['first_difference'] for read in reads)"),
    ("eclipse first difference from its reference read", "python/hawcol/transfer.py",
     'print(f"eclipse_first_difference_mv = {eclipse[0] * 1e3:.2f}")', 'print(f"eclipse_first_difference_mv = {eclipse[1] * 1e3:.2f}")'),
    ("clamp loss of the dimmest pixel", "python/hawcol/transfer.py",
     'brightest = max(reads, key=lambda read: read["charge"])', 'brightest = min(reads, key=lambda read: read["charge"])'),
    ("dark charge of the first pixel read", "python/hawcol/transfer.py",
     'last = max(reads, key=lambda read: read["exposure"])', 'last = min(reads, key=lambda read: read["exposure"])'),
    ("own gain from the brightest pixel", "python/hawcol/transfer.py",
     "MID_PIXEL = 2", "MID_PIXEL = 3"),
    ("offset before trim read at the first comparison", "python/hawcol/offset.py",
     "rise - SEARCH_LEAD - BEFORE_WINDOW, rise - SEARCH_LEAD))", "first_compare[0] - BEFORE_WINDOW, first_compare[0]))"),
    ("search levels without their own constant in the step fit", "python/hawcol/offset.py",
     "codes - MID_CODE, searched])", "codes - MID_CODE])"),
    ("population standard deviation for the sample's", "python/hawcol/offset.py",
     "np.std(values, ddof=1)", "np.std(values)"),
    ("codes above the ideal counted as below", "python/hawcol/offset.py",
     '"one_above_ideal": int(np.sum(away == 1))', '"one_above_ideal": int(np.sum(away == -1))'),
    ("search shift left out of the model's passes", "python/hawcol/model.py",
     "if sense(offset + search_shift - (trial - middle) * step):", "if sense(offset - (trial - middle) * step):"),
    ("search shift taken the wrong way round", "python/hawcol/trim.py",
     "return (searched - settled) / lsb", "return (settled - searched) / lsb"),
    ("kick turn of the wrong sign", "python/hawcol/kick.py",
     "return -0.5 * (found[index][0] + found[index - 1][0])", "return 0.5 * (found[index][0] + found[index - 1][0])"),
]


def copy_project(folder):
    """The committed and changed files of the project, as a repository of their own for the tests that read git."""
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.split("\0")
    for name in filter(None, files):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(source.read_bytes())
    for command in (["git", "init", "-q"], ["git", "add", "-A"],
                    ["git", "-c", "user.name=mutations", "-c", "user.email=mutations@localhost", "commit", "-qm", "copy"]):
        subprocess.run(command, cwd=folder, check=True)


def failing_tests(folder):
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider"], cwd=folder,
                            capture_output=True, text=True)
    failed = [line.split(" - ")[0].removeprefix("FAILED ") for line in result.stdout.splitlines()
              if line.startswith(("FAILED", "ERROR"))]
    if result.returncode != 0 and not failed:
        failed = [f"pytest exit {result.returncode}"]
    return failed


def main():
    survived = 0
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        copy_project(folder)
        if failing_tests(folder):
            print("the unchanged copy already fails a test")
            return 1
        for name, path, text, slipped in MUTATIONS:
            target = folder / path
            original = target.read_text()
            if original.count(text) != 1:
                print(f"{name}: the text to change is not in {path} exactly once")
                survived += 1
                continue
            target.write_text(original.replace(text, slipped))
            try:
                failed = failing_tests(folder)
            finally:
                target.write_text(original)
            if failed:
                print(f"{name}: caught by {', '.join(failed)}")
            else:
                print(f"{name}: SURVIVED")
                survived += 1
    print(f"{len(MUTATIONS)} mutations, {survived} not caught")
    return 1 if survived else 0


if __name__ == "__main__":
    sys.exit(main())
