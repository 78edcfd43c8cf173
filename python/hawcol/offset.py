"""Reset-level offset before and after the wake-up calibration, with the search traced decision by decision."""

import argparse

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

COLUMNS = ["time", "out", "vref", "cmp_clk", "cmp", "ready", "trim0", "trim1", "trim2", "trim3", "trim4"]


def offsets(columns):
    """Offset at the first comparison (zero trim) and residual once ready, both out minus vref (V)."""
    time = columns["time"]
    difference = columns["out"] - columns["vref"]
    swing = np.max(columns["cmp_clk"])
    first_compare = waveform.rising_edges(time, columns["cmp_clk"], 0.5 * swing)
    ready = waveform.rising_edges(time, columns["ready"], 0.5 * np.max(columns["ready"]))
    if len(first_compare) == 0:
        raise waveform.WaveformError("no comparison was made")
    if len(ready) == 0:
        raise waveform.WaveformError("ready never rose")
    before = float(waveform.value_at(time, difference, first_compare[0]))
    start = ready[0] + SETTLE_AFTER_READY
    after = float(waveform.mean_over(time, difference, start, start + AVERAGE_WINDOW))
    return before, after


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
    """Offset change of one trim code (V), by a least-squares line through every settled level.

    The levels are the offset before trim at code 16, each level before a strobe at its trial code,
    and the residual at the final code. A higher code lowers out, so the step is positive.
    """
    codes = np.array([MID_CODE] + [trial for trial, _, _ in trace] + [final], dtype=float)
    levels = np.array([before] + [level for _, level, _ in trace] + [residual])
    if np.ptp(codes) == 0:
        raise ValueError("every level lies at one code")
    slope = np.polyfit(codes - MID_CODE, levels, 1)[0]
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="calibration.txt")
    args = parser.parse_args(argv)
    columns = waveform.read_run(args.file, COLUMNS)
    before, after = offsets(columns)
    trace = comparisons(columns)
    first, second, mismatches = pass_codes(trace)
    time = columns["time"]
    final = code_at(columns, time[-1], 0.5 * np.max(columns["cmp_clk"]))
    step = trim_step(trace, before, after, final)
    print(f"before_mv = {abs(before) * 1e3:.3f}")
    print(f"before_signed_mv = {before * 1e3:.3f}")
    print(f"residual_signed_mv = {after * 1e3:.3f}")
    print(f"residual_mv = {abs(after) * 1e3:.3f}")
    print(f"pass1_code = {first}")
    print(f"pass2_code = {second}")
    print(f"final_code = {final}")
    print(f"trim_step_mv = {step * 1e3:.3f}")
    print(f"ideal_code = {ideal_code(before, step)}")
    print(f"ideal_code_continuous = {MID_CODE + before / step:.3f}")
    print(f"trace_mismatches = {mismatches}")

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
    if final != (first + second + 1) // 2:
        raise ValueError(f"final code {final} is not the rounded mean of the passes {first} and {second}")


if __name__ == "__main__":
    waveform.command(main, "offset")
