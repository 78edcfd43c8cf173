"""Turn of the comparator's decision on the follower, from a staircase of its reference input.

The bench holds the reference input at vref plus the follower's offset plus a staircase that falls from
+2 mV, so that at each strobe out minus the reference input is minus the staircase. The comparator's offset
flips its sign with the exchange of the inputs, an error that the kick leaves on out or vref does not, so
half the sum of the turns with the inputs direct and exchanged is the part that the search does not cancel.
"""

import argparse

import numpy as np

from hawcol import waveform

COLUMNS = ["time", "clk", "decision", "stair"]

# the staircase is read just before each strobe, the decision just before the strobe ends
LEVEL_LEAD = 20e-9
DECISION_LEAD = 5e-9


def decisions(columns):
    """(staircase level, decision high) at each strobe."""
    time = columns["time"]
    half = 0.5 * np.max(columns["clk"])
    rises = waveform.rising_edges(time, columns["clk"], half)
    falls = waveform.falling_edges(time, columns["clk"], half)
    if len(rises) == 0:
        raise waveform.WaveformError("no strobe")
    falls = falls[falls > rises[0]]
    if len(falls) < len(rises):
        rises = rises[:len(falls)]
    return [(float(waveform.value_at(time, columns["stair"], rise - LEVEL_LEAD)),
             bool(waveform.value_at(time, columns["decision"], fall - DECISION_LEAD) > half))
            for rise, fall in zip(rises, falls)]


def turn(found):
    """out minus the reference input (V) at which the decision turns, midway between the two levels around
    its one change; a decision that changes more than once, or never, fails."""
    if len(found) < 2:
        raise ValueError("too few decisions")
    changes = [index for index in range(1, len(found)) if found[index][1] != found[index - 1][1]]
    if len(changes) != 1:
        raise ValueError(f"the decision changed {len(changes)} times on the staircase, not once")
    index = changes[0]
    return -0.5 * (found[index][0] + found[index - 1][0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="kick.txt")
    args = parser.parse_args(argv)
    found = decisions(waveform.read_run(args.file, COLUMNS))
    print(f"turn_mv = {turn(found) * 1e3:.3f}")
    print("decisions: " + "".join("1" if high else "0" for _, high in found))


if __name__ == "__main__":
    waveform.command(main, "kick")
