"""Run folder, caption and page style shared by the datasheet figures."""

import re
import subprocess
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "hawcol"
FIGURES = ROOT / "doc" / "figures"
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100
MAX_BYTES = 100_000

plt.rcParams.update({
    "font.size": 8,
    "axes.grid": True,
    "grid.alpha": 0.3,
    "axes.spines.top": False,
    "axes.spines.right": False,
    "lines.linewidth": 1.0,
})


class RunError(RuntimeError):
    pass


def run_folder(bench, corner="tt"):
    """Folder of the last `signoff sim` run of one bench at one corner, nominal sample."""
    folder = ROOT / "build" / "signoff" / f"{CONFIG}.sim.{bench}" / "spec" / bench / corner
    if not any((folder / log).is_file() for log in ("run.log", "command.log")):
        raise RunError(f"{folder}: no run of bench {bench} at {corner}; run signoff sim first")
    return folder


def netlists(folder):
    """How each cell was simulated in a run, from the headers of its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path}: the run left no cell netlist")
    lines = path.read_text().splitlines()
    kinds = {}
    for header, line in zip(lines, lines[1:]):
        found = re.fullmatch(r"\* (\S+?)(, extracted by \w+)?", header.strip())
        if found and line.lower().startswith(f".subckt {found.group(1).lower()} "):
            kinds[found.group(1)] = "extracted" if found.group(2) else "schematic"
    if not kinds:
        raise RunError(f"{path}: no cell headers found")
    return kinds


def revision():
    """Short hash of HEAD, marked when tracked or new files differ from it (the figures aside)."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", ".", ":!doc/figures")
    return f"{head} + local changes" if dirty else head


def caption(bench, corner, folder, cells=("hawcol_core", "hawcol_pixel_pair", "hawcol_comp"), options=""):
    kinds = netlists(folder)
    missing = [cell for cell in cells if cell not in kinds]
    if missing:
        raise RunError(f"{folder}: the run holds no {', '.join(missing)}")
    extracted = [cell for cell in cells if kinds[cell] == "extracted"]
    schematic = [cell for cell in cells if kinds[cell] == "schematic"]
    parts = [f"{' and '.join(extracted)} extracted"] if extracted else []
    parts += [f"{' and '.join(schematic)} schematic"] if schematic else []
    command = f"signoff sim signoff/{CONFIG}.toml {bench} --corner {corner}{options}"
    return f"{command}, {', '.join(parts)}, revision {revision()}"


def new(rows=1, **options):
    return plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def save(fig, name, text):
    """Write doc/figures/NAME.png with the run named along its foot."""
    lines = textwrap.wrap(text, 120)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    FIGURES.mkdir(parents=True, exist_ok=True)
    path = FIGURES / f"{name}.png"
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise RunError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"{path.relative_to(ROOT)}: {size // 1000} kB")
