"""Reset-level offset before and after the wake-up calibration, with the search traced decision by decision,
and a summary of a mismatch run's samples."""

import argparse
from pathlib import Path

import numpy as np

from hawcol import waveform

SETTLE_AFTER_READY = 1.0e-6
AVERAGE_WINDOW = 0.5e-6
BITS = 5
MID_CODE = 16
TOP_CODE = 31
COMPARISONS = 2 * BITS

# out is read just before the strobe, away from the kickback of the decision
STROBE_LEAD = 10e-9
STROBE_AVERAGE = 20e-9

# cmp is read just before the strobe ends, where the logic takes its decision
DECISION_LEAD = 5e-9

# the offset before trim is read at code 16 just before search rises, with the dac's quarter-step cell off
SEARCH_LEAD = 20e-9
BEFORE_WINDOW = 200e-9

# the aim for the residual: 0.75 trim step + 1 mV, from the search's quarter step and matched comparator inputs
AIM_STEPS = 0.75
AIM_MARGIN = 1e-3

COLUMNS = ["time", "out", "vref", "search", "cmp_clk", "cmp", "ready", "trim0", "trim1", "trim2", "trim3", "trim4"]


def search_span(columns):
    """Rise and fall of search, which must be high once, through both passes."""
    time, search = columns["time"], columns["search"]
    half = 0.5 * np.max(columns["cmp_clk"])
    rises, falls = waveform.rising_edges(time, search, half), waveform.falling_edges(time, search, half)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise waveform.WaveformError(f"search rose {len(rises)} and fell {len(falls)} times, not once each in turn")
    return float(rises[0]), float(falls[0])


def offsets(columns):
    """Out minus vref (V) at code 16 before the search, at the first comparison, where the search's quarter
    step raises it, and once ready, the residual.
    """
    time = columns["time"]
    difference = columns["out"] - columns["vref"]
    swing = np.max(columns["cmp_clk"])
    first_compare = waveform.rising_edges(time, columns["cmp_clk"], 0.5 * swing)
    ready = waveform.rising_edges(time, columns["ready"], 0.5 * np.max(columns["ready"]))
    if len(first_compare) == 0:
        raise waveform.WaveformError("no comparison was made")
    if len(ready) == 0:
        raise waveform.WaveformError("ready never rose")
    rise, fall = search_span(columns)
    if not (rise < first_compare[0] and fall < ready[0]):
        raise waveform.WaveformError("search is not high from before the first comparison until ready")
    before = float(waveform.mean_over(time, difference, rise - SEARCH_LEAD - BEFORE_WINDOW, rise - SEARCH_LEAD))
    searched = float(waveform.value_at(time, difference, first_compare[0]))
    start = ready[0] + SETTLE_AFTER_READY
    after = float(waveform.mean_over(time, difference, start, start + AVERAGE_WINDOW))
    return before, searched, after


def code_at(columns, when, half):
    """Trim code read from the five trim lines at one instant."""
    return sum(int(waveform.value_at(columns["time"], columns[f"trim{bit}"], when) > half) << bit
               for bit in range(BITS))


def comparisons(columns):
    """Each comparison of the search as (code under trial, out minus vref before the strobe, decision).

    The decision is what the logic keeps: cmp in the first pass and its inverse in the second, where
    the comparator's inputs are exchanged.
    """
    time = columns["time"]
    half = 0.5 * np.max(columns["cmp_clk"])
    rises = waveform.rising_edges(time, columns["cmp_clk"], half)
    falls = waveform.falling_edges(time, columns["cmp_clk"], half)
    falls = falls[falls > rises[0]] if len(rises) else falls
    if len(rises) != COMPARISONS or len(falls) != COMPARISONS:
        raise waveform.WaveformError(f"{len(rises)} strobes and {len(falls)} strobe ends, not {COMPARISONS}")
    difference = columns["out"] - columns["vref"]
    result = []
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        if fall <= rise:
            raise waveform.WaveformError("a strobe ends before it starts")
        if waveform.value_at(time, columns["search"], rise) <= half:
            raise waveform.WaveformError(f"comparison {index + 1} was made with search low")
        level = waveform.mean_over(time, difference, rise - STROBE_LEAD - STROBE_AVERAGE, rise - STROBE_LEAD)
        high = waveform.value_at(time, columns["cmp"], fall - DECISION_LEAD) > half
        decision = bool(high) if index < BITS else not high
        result.append((code_at(columns, rise, half), float(level), decision))
    return result


def pass_codes(trace):
    """Codes that the two passes end on, rebuilt from their decisions, checked against each next trial.

    Returns the two codes and the number of trials whose code does not follow from the decision
    before it, which counts decisions that the logic took differently from what cmp showed.
    """
    codes, mismatches = [], 0
    for start in (0, BITS):
        code = 0
        for position, (trial, _, decision) in enumerate(trace[start:start + BITS]):
            bit = 1 << (BITS - 1 - position)
            if trial != code | bit:
                mismatches += 1
            code = code | bit if decision else code
        codes.append(code)
    return codes[0], codes[1], mismatches


def trim_step(trace, before, residual, final):
    """Offset change of one trim code (V), by a least-squares fit through every settled level.

    The levels are the offset before trim at code 16 and the residual at the final code, both with search
    low, and each level before a strobe at its trial code, with search high. The fit takes a line in the
    code with its own constant for the levels with search high, so the quarter step does not tilt it. A
    higher code lowers out, so the step is positive.
    """
    codes = np.array([MID_CODE] + [trial for trial, _, _ in trace] + [final], dtype=float)
    levels = np.array([before] + [level for _, level, _ in trace] + [residual])
    searched = np.array([0.0] + [1.0] * len(trace) + [0.0])
    if np.ptp(codes[searched > 0]) == 0:
        raise ValueError("every level of the search lies at one code")
    terms = np.column_stack([np.ones_like(codes), codes - MID_CODE, searched])
    slope = np.linalg.lstsq(terms, levels, rcond=None)[0][1]
    if slope >= 0:
        raise ValueError("a higher trim code does not lower out")
    return float(-slope)


def ideal_code(before, step):
    """Code that leaves the smallest residual for an offset before trim and a trim step."""
    if step <= 0:
        raise ValueError("the trim step must be positive")
    return int(np.clip(np.rint(MID_CODE + before / step), 0, TOP_CODE))


def threshold(trace):
    """Level of out minus vref at which a pass starts to keep bits, midway between the highest level it
    dropped and the lowest it kept, or None when every decision went one way."""
    kept = [level for _, level, decision in trace if decision]
    dropped = [level for _, level, decision in trace if not decision]
    if not kept or not dropped:
        return None
    return 0.5 * (max(dropped) + min(kept))


def sample(columns):
    """The figures of one wake-up, by name, in V, steps and codes."""
    before, searched, after = offsets(columns)
    trace = comparisons(columns)
    first, second, mismatches = pass_codes(trace)
    time = columns["time"]
    final = code_at(columns, time[-1], 0.5 * np.max(columns["cmp_clk"]))
    if final != (first + second + 1) // 2:
        raise ValueError(f"final code {final} is not the rounded mean of the passes {first} and {second}")
    step = trim_step(trace, before, after, final)
    ideal = ideal_code(before, step)
    return {"before": before, "searched": searched, "residual": after, "first": first, "second": second,
            "final": final, "step": step, "ideal": ideal, "mismatches": mismatches, "trace": trace}


def summary(samples):
    """Figures over the samples of a mismatch run, each given as the dictionary of sample().

    The mean and the standard deviation (of the sample, n - 1) are of the signed residual; the codes are
    counted against each sample's ideal code.
    """
    if not samples:
        raise ValueError("no sample to summarise")
    residual = np.array([found["residual"] for found in samples])
    step = np.array([found["step"] for found in samples])
    shift = np.array([found["searched"] - found["before"] for found in samples]) / step
    away = np.array([found["final"] - found["ideal"] for found in samples])
    spread = lambda values: float(np.std(values, ddof=1)) if len(values) > 1 else 0.0
    return {"samples": len(samples), "worst_residual_mv": float(np.max(np.abs(residual))) * 1e3,
            "worst_residual_steps": float(np.max(np.abs(residual) / step)),
            "mean_residual_mv": float(np.mean(residual)) * 1e3, "sd_residual_mv": spread(residual) * 1e3,
            "mean_magnitude_mv": float(np.mean(np.abs(residual))) * 1e3,
            "mean_residual_steps": float(np.mean(residual / step)), "sd_residual_steps": spread(residual / step),
            "on_ideal_code": int(np.sum(away == 0)), "one_below_ideal": int(np.sum(away == -1)),
            "one_above_ideal": int(np.sum(away == 1)), "further_from_ideal": int(np.sum(np.abs(away) > 1)),
            "mean_trim_step_mv": float(np.mean(step)) * 1e3, "mean_search_shift_steps": float(np.mean(shift)),
            "over_aim": int(np.sum(np.abs(residual) > AIM_STEPS * step + AIM_MARGIN))}


def summarise(folders):
    """Every calibration.txt under the run folders of a mismatch run, one line a sample, then the summary.

    Returns the number of runs that could not be measured.
    """
    found, failed = [], []
    for path in sorted(file for folder in folders for file in Path(folder).rglob("calibration.txt")):
        try:
            figures = sample(waveform.read(path, COLUMNS))
        except (waveform.WaveformError, ValueError) as error:
            failed.append(path.parent)
            print(f"  {path.parent}: not measured, {error}")
            continue
        found.append(figures)
        step = figures["step"]
        print(f"  {path.parent.name}: residual {figures['residual'] * 1e3:+.3f} mV "
              f"({figures['residual'] / step:+.3f} steps), before {figures['before'] * 1e3:+.3f} mV, "
              f"step {step * 1e3:.3f} mV, code {figures['final']} (passes {figures['first']} {figures['second']}), "
              f"ideal {figures['ideal']}, shift {(figures['searched'] - figures['before']) / step:.3f} steps")
    figures = summary(found)
    figures["failed"] = len(failed)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="calibration.txt")
    parser.add_argument("--summary", nargs="+", metavar="FOLDER",
                        help="summarise every sample under these run folders in place of measuring one run")
    args = parser.parse_args(argv)
    if args.summary:
        if summarise(args.summary):
            raise ValueError("a sample of the run could not be measured")
        return
    found = sample(waveform.read_run(args.file, COLUMNS))
    before, after, step, final, trace = (found[key] for key in ("before", "residual", "step", "final", "trace"))
    print(f"before_mv = {abs(before) * 1e3:.3f}")
    print(f"before_signed_mv = {before * 1e3:.3f}")
    print(f"residual_signed_mv = {after * 1e3:.3f}")
    print(f"residual_mv = {abs(after) * 1e3:.3f}")
    print(f"residual_steps = {after / step:.3f}")
    print(f"pass1_code = {found['first']}")
    print(f"pass2_code = {found['second']}")
    print(f"final_code = {final}")
    print(f"trim_step_mv = {step * 1e3:.3f}")
    print(f"ideal_code = {found['ideal']}")
    print(f"ideal_code_continuous = {MID_CODE + before / step:.3f}")
    print(f"code_from_ideal = {final - found['ideal']}")
    print(f"trace_mismatches = {found['mismatches']}")

    # the dac's quarter-step cell raises out at code 16 from the level before the search to the first comparison
    shift = found["searched"] - before
    print(f"search_shift_mv = {shift * 1e3:.3f}")
    print(f"search_shift_steps = {shift / step:.3f}")

    # both passes start at code 16, the second 0.4 us after a jump from the first pass's last trial,
    # so the change between the two shows what the DAC and the kickback leave unsettled in four clocks
    print(f"code16_repeat_mv = {(trace[BITS][1] - trace[0][1]) * 1e3:.3f}")

    # an offset of the comparator changes sign with the exchange, one tied to out or vref does not
    first_threshold, second_threshold = threshold(trace[:BITS]), threshold(trace[BITS:])
    if first_threshold is not None and second_threshold is not None:
        print(f"pass1_threshold_mv = {first_threshold * 1e3:.3f}")
        print(f"pass2_threshold_mv = {second_threshold * 1e3:.3f}")
        print(f"uncancelled_mv = {0.5 * (first_threshold + second_threshold) * 1e3:.3f}")
    for index, (trial, level, decision) in enumerate(trace):
        print(f"  comparison {index + 1}: code {trial}, out - vref {level * 1e3:+.3f} mV, kept {int(decision)}")


if __name__ == "__main__":
    waveform.command(main, "offset")
