import numpy as np


def write(path, **columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def pulses(time, starts, width, high=1.0):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = high
    return signal


def drop_column(path, name):
    """Rewrite a recorded run without the column called name."""
    lines = path.read_text().splitlines()
    drop = lines[0].split().index(name)
    path.write_text("\n".join(" ".join(w for i, w in enumerate(line.split()) if i != drop) for line in lines) + "\n")


def garble(path, line=100):
    """Rewrite a recorded run with one number of the given line made unreadable."""
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
