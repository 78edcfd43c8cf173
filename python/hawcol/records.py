"""Records too long for CI, written from the sample runs that signoff sim leaves."""

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hawcol import offset_draws

RESIDUAL_LIMIT_MV = 6.0
OFFSET_CORNERS = ("tt", "slow_cold", "fast_hot")
OFFSET_FIGURES = ("before_mv", "before_signed_mv", "comparator_mv", "trim_lsb_mv", "code", "residual_mv",
                  "residual_signed_mv")
OFFSET_CONFIG = "signoff/records/hawcol_records.toml"
OFFSET_ROW = "offset_draws_residual"
LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
FOLDER = re.compile(r"(\w+)_sample_(\d+)")


class RecordError(ValueError):
    pass


@dataclass
class Draw:
    corner: str
    sample: int
    values: dict = field(default_factory=dict)
    failure: str = ""


def figures(text, names):
    """The figures printed as 'name = number', each once, finite, with magnitudes that match their signed values."""
    values = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if not match or match[1] not in names:
            continue
        if match[1] in values:
            raise RecordError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise RecordError(f"{match[1]} is not finite")
        values[match[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordError(f"no {', '.join(missing)} in the output")
    for magnitude in [name for name in names if f"{name[:-3]}_signed_mv" in names]:
        if abs(values[magnitude] - abs(values[f"{magnitude[:-3]}_signed_mv"])) > 1e-3:
            raise RecordError(f"{magnitude} is not the magnitude of its signed value")
    return values


def failure_reason(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    told = [line for line in lines if line.startswith("offset_draws:")]
    return (told or lines or ["an empty log"])[-1]


def read_draws(runs, corners, samples, bench="offset_draws", names=OFFSET_FIGURES):
    """One draw for every corner and sample; a missing or unreadable run is a failed draw."""
    folder = Path(runs) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: no runs of bench {bench}")
    expected = {f"{corner}_sample_{sample}" for corner in corners for sample in range(1, samples + 1)}
    unexpected = sorted(path.name for path in folder.iterdir() if path.name not in expected)
    if unexpected:
        raise RecordError(f"{folder} holds runs outside {samples} samples at {', '.join(corners)}: {unexpected[:4]}")
    draws = []
    for corner in corners:
        for sample in range(1, samples + 1):
            log = folder / f"{corner}_sample_{sample}" / "command.log"
            draw = Draw(corner, sample)
            if not log.is_file():
                draw.failure = "no run"
            else:
                text = log.read_text(errors="replace")
                try:
                    draw.values = figures(text, names)
                except RecordError as error:
                    reason = failure_reason(text)
                    draw.failure = reason if reason.startswith("offset_draws:") else str(error)
            draws.append(draw)
    return draws


def largest(numbers):
    return max(numbers, key=abs) if numbers else None


def summary(draws, limit=RESIDUAL_LIMIT_MV):
    """Figures of one corner's draws; those of a corner with too few good draws are None."""
    good = [draw for draw in draws if not draw.failure]
    before = [draw.values["before_signed_mv"] for draw in good]
    comparator = [draw.values["comparator_mv"] for draw in good]
    steps = [draw.values["trim_lsb_mv"] for draw in good]
    return {
        "draws": len(draws),
        "failed": [draw for draw in draws if draw.failure],
        "before_largest": largest(before),
        "before_sigma": statistics.stdev(before) if len(before) > 1 else None,
        "comparator_largest": largest(comparator),
        "comparator_sigma": statistics.stdev(comparator) if len(comparator) > 1 else None,
        "step_min": min(steps) if steps else None,
        "step_max": max(steps) if steps else None,
        "residual_largest": largest([draw.values["residual_signed_mv"] for draw in good]),
        "over": [draw for draw in good if abs(draw.values["residual_signed_mv"]) > limit],
    }


def number(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def revision(root):
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if described.returncode != 0 or not described.stdout.strip():
        raise RecordError(f"git can't name the revision: {described.stderr.strip()}")
    return described.stdout.strip()


def planned_samples(config):
    with open(config, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == OFFSET_ROW:
            return int(row["samples"])
    raise RecordError(f"{config} has no row {OFFSET_ROW}")


def draw_row(draw):
    values = draw.values
    return (f"| {draw.corner} | {draw.sample} | {values['before_signed_mv']:.3f} | {values['comparator_mv']:.1f} "
            f"| {values['trim_lsb_mv']:.3f} | {values['code']:.0f} | {values['residual_signed_mv']:.3f} |")


def written_by(command, written_at):
    return (f"Written by python/hawcol/records.py offset in make records-offset, from the runs of `{command}` "
            f"at revision {written_at}.")


def offset_markdown(draws, corners, samples, planned, command, written_at, status):
    lines = [written_by(command, written_at), "",
             "# Offset before and after trim over mismatch draws", "",
             "Each draw is one mismatch sample of the `offset_draws` bench at one corner. The bench finds the offset "
             "of the extracted core as a follower at trim code 16, its shifts at codes 0 and 31 and the rise of out "
             "at code 16 with `search` high, where the DAC's quarter-step cell is on, from operating "
             "points, and the offset of the schematic comparator in the same draw by a successive-approximation "
             f"search of {offset_draws.BITS} decisions on {offset_draws.STEP * 1e3:g} mV steps. The model's two-pass trim search, with out raised by that "
             "rise during both passes, then gives the code and the residual offset. Offsets are out minus vref. The comparator offset is the voltage that the comparator "
             "adds to inp minus inn, as the model takes it.", ""]
    if samples < planned:
        lines += [f"The row `{OFFSET_ROW}` asks for {planned} draws at each corner. This run made {samples}, the "
                  "number that fits in 25 minutes on four cores.", ""]
    lines += [f"signoff sim exited with status {status}. It exits with another status when a run fails or a "
              "residual is over 6 mV.", "", "## Results", "",
              "| Corner | Draws | Failed runs | Largest offset before trim (mV) | Standard deviation before trim (mV) "
              "| Largest comparator offset (mV) | Standard deviation of the comparator offset (mV) | Trim step (mV) "
              "| Largest residual (mV) | Residuals over 6 mV |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    summaries = {corner: summary([draw for draw in draws if draw.corner == corner]) for corner in corners}
    for corner, found in summaries.items():
        step = "none" if found["step_min"] is None else f"{found['step_min']:.3f} to {found['step_max']:.3f}"
        lines.append(f"| {corner} | {found['draws']} | {len(found['failed'])} | {number(found['before_largest'])} "
                     f"| {number(found['before_sigma'])} | {number(found['comparator_largest'], 1)} "
                     f"| {number(found['comparator_sigma'])} | {step} "
                     f"| {number(found['residual_largest'])} | {len(found['over'])} |")
    lines += ["", "Largest means largest in magnitude, with its sign. The row's limit on the residual is 6 mV.", "",
              "## Residuals over 6 mV", ""]
    over = [draw for found in summaries.values() for draw in found["over"]]
    if over:
        lines += ["| Corner | Sample | Offset before trim (mV) | Comparator offset (mV) | Trim step (mV) | Code "
                  "| Residual (mV) |", "|---|---|---|---|---|---|---|"] + [draw_row(draw) for draw in over]
    else:
        lines.append("No draw left a residual over 6 mV.")
    lines += ["", "## Failed runs", ""]
    failed = [draw for found in summaries.values() for draw in found["failed"]]
    if failed:
        lines += ["| Corner | Sample | Reason |", "|---|---|---|"]
        lines += [f"| {draw.corner} | {draw.sample} | {draw.failure.replace('|', '/')} |" for draw in failed]
    else:
        lines.append("Every run gave its figures.")
    lines += ["", "Every draw is listed in offset_draws.csv beside this file.", ""]
    return "\n".join(lines)


def write_offset_csv(path, draws, command, written_at):
    """Every draw, under a first line starting with # that names the generator, the command and the revision."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# {written_by(command, written_at)}\n")
        table = csv.writer(handle)
        table.writerow(["corner", "sample", "before_signed_mv", "comparator_mv", "trim_lsb_mv", "code",
                        "residual_signed_mv", "failure"])
        for draw in draws:
            values = [draw.values.get(name, "") for name in ("before_signed_mv", "comparator_mv", "trim_lsb_mv")]
            code = draw.values.get("code", "")
            table.writerow([draw.corner, draw.sample, *values, int(code) if code != "" else "",
                            draw.values.get("residual_signed_mv", ""), draw.failure])


def offset(arguments):
    draws = read_draws(arguments.runs, OFFSET_CORNERS, arguments.samples)
    written_at = revision(Path.cwd())
    text = offset_markdown(draws, OFFSET_CORNERS, arguments.samples, planned_samples(OFFSET_CONFIG),
                           arguments.command, written_at, arguments.status)
    folder = Path(arguments.output)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset_draws.md").write_text(text)
    write_offset_csv(folder / "offset_draws.csv", draws, arguments.command, written_at)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    records = parser.add_subparsers(dest="record", required=True)
    offset_parser = records.add_parser("offset", help="offset before and after trim over mismatch draws")
    offset_parser.add_argument("--runs", required=True, help="the --out folder of signoff sim")
    offset_parser.add_argument("--samples", type=int, required=True)
    offset_parser.add_argument("--command", required=True, help="the command that made the runs")
    offset_parser.add_argument("--status", type=int, required=True, help="its exit status")
    offset_parser.add_argument("--output", default="doc/records")
    arguments = parser.parse_args(argv)
    try:
        offset(arguments)
    except (RecordError, OSError, KeyError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
