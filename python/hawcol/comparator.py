import argparse
import os
import sys

import numpy as np

COLUMNS = ("time", "v(clk)", "v(q)", "v(swap)", "v(signal)", "v(reference)")
SAMPLE_DELAY = 80e-9
MINIMUM_OFFSET = 0.1e-3


class WaveformError(ValueError):
    pass


def read_waveform(path):
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty file")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise WaveformError(f"{path}: missing columns {missing}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: unreadable data: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, header.index("time")]) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return {name: data[:, header.index(name)] for name in COLUMNS}


def rising_edges(time, signal, threshold):
    above = signal > threshold
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def decisions(waveform, delay=SAMPLE_DELAY):
    """Return one record per clk rising edge: time, offset, swap, expected, sampled q."""
    time = waveform["time"]
    clock = waveform["v(clk)"]
    supply = clock.max()
    if supply - clock.min() < 0.5:
        raise WaveformError("clk does not toggle")
    threshold = supply / 2
    records = []
    for edge in rising_edges(time, clock, threshold):
        sample = edge + delay
        if sample > time[-1]:
            raise WaveformError(f"waveform ends before the sample of the edge at {edge:.4g} s")
        offset = np.interp(edge, time, waveform["v(signal)"]) - np.interp(
            edge, time, waveform["v(reference)"]
        )
        if abs(offset) < MINIMUM_OFFSET:
            raise WaveformError(f"offset {offset:.3g} V at {edge:.4g} s is too small to judge")
        swap = np.interp(edge, time, waveform["v(swap)"]) > threshold
        level = np.interp(sample, time, waveform["v(q)"])
        if level > 0.8 * supply:
            decision = 1
        elif level < 0.2 * supply:
            decision = 0
        else:
            decision = None
        expected = int((offset > 0) != swap)
        records.append(
            {"edge": edge, "offset": offset, "swap": int(swap), "expected": expected, "q": decision}
        )
    if not records:
        raise WaveformError("no clk rising edge")
    return records


def count_wrong(records):
    return sum(1 for record in records if record["q"] != record["expected"])


def resolve_time(waveform, records, overdrive):
    """Slowest clk-to-q delay among decisions that change q, at offsets within 20% of overdrive."""
    time = waveform["time"]
    q = waveform["v(q)"]
    threshold = waveform["v(clk)"].max() / 2
    worst = None
    previous = None
    for record in records:
        if record["q"] is None:
            return None
        if previous is not None and record["q"] != previous and abs(abs(record["offset"]) - overdrive) < 0.2 * overdrive:
            window = (time >= record["edge"]) & (time <= record["edge"] + SAMPLE_DELAY)
            crossings = np.nonzero(np.diff(q[window] > threshold))[0]
            if len(crossings):
                index = np.nonzero(window)[0][crossings[-1]]
                t0, t1 = time[index], time[index + 1]
                v0, v1 = q[index], q[index + 1]
                crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
                delay = crossing - record["edge"]
                worst = delay if worst is None else max(worst, delay)
        previous = record["q"]
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="count wrong comparator decisions")
    parser.add_argument("path", nargs="?", help="wrdata file (default $SIGNOFF_DIR/comparator.txt)")
    parser.add_argument("--cycles", type=int, default=36, help="decisions the bench makes")
    arguments = parser.parse_args(argv)
    path = arguments.path
    if path is None:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            parser.error("no path given and SIGNOFF_DIR is not set")
        path = os.path.join(directory, "comparator.txt")
    try:
        waveform = read_waveform(path)
        records = decisions(waveform)
    except (OSError, WaveformError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    if len(records) != arguments.cycles:
        print(f"comparator: {len(records)} decisions, expected {arguments.cycles}", file=sys.stderr)
        return 1
    for record in records:
        print(
            f"decision at {record['edge'] * 1e9:8.1f} ns offset {record['offset'] * 1e3:+6.2f} mV"
            f" swap {record['swap']} expected {record['expected']} q {record['q']}"
        )
    print(f"wrong_decisions = {count_wrong(records)}")
    for name, overdrive in (("resolve_ns", 1e-3), ("resolve_500uv_ns", 0.5e-3)):
        resolve = resolve_time(waveform, records, overdrive)
        if resolve is not None:
            print(f"{name} = {resolve * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
