# ==============================================================================
# plots.py  Draws the datasheet curves from one sign-off run
# ==============================================================================
"""Draws the datasheet's curves from the logs of one sign-off run.

Usage: plots.py [RUN] [--out DIR]. RUN is the run folder of
`signoff run signoff/filcount.toml` (default build/signoff/filcount).
A missing or garbled file or value stops the script before any picture
is written.
"""

import argparse
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
EVENTS = [0, 10, 20, 30, 40]
STEP_SAMPLES = 30
CODE_MAX = 1023
NOISE_TERMS = [
    ("reset_events", "reset"),
    ("readout_events", "readout"),
    ("clamp_events", "clamp"),
    ("comparator_events", "comparator"),
    ("quantisation_events", "quantisation"),
    ("noise_events", "total"),
]
MARKERS = ["o", "s", "^", "D"]
SIZE_INCHES = (8, 5)
DPI = 100
PALETTE_COLOURS = 256


class DataError(Exception):
    """A file or value of the run is missing or garbled."""


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def read_lines(path):
    if not path.is_file():
        raise DataError(f"{path}: file missing")
    return path.read_text(errors="replace").splitlines()


def printed_value(log, name):
    """Returns the one value that LOG prints as 'NAME = number'."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S*)")
    values = set()
    for line in read_lines(log):
        match = pattern.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise DataError(f"{log}: {name} is '{match.group(1)}', not a number")
        if not math.isfinite(value):
            raise DataError(f"{log}: {name} is {match.group(1)}")
        values.add(value)
    if not values:
        raise DataError(f"{log}: no line '{name} = number'")
    if len(values) > 1:
        raise DataError(f"{log}: {name} printed with different values {sorted(values)}")
    return values.pop()


def positive(log, name):
    value = printed_value(log, name)
    if value <= 0:
        raise DataError(f"{log}: {name} = {value} is not positive")
    return value


def sample_logs(bench_dir, corner, count):
    """Returns the logs of samples 1 to COUNT, and no others may exist."""
    found = {}
    for folder in bench_dir.glob(f"{corner}_sample_*"):
        suffix = folder.name[len(corner) + len("_sample_"):]
        if not suffix.isdigit():
            raise DataError(f"{folder}: not a sample folder")
        found[int(suffix)] = folder / "run.log"
    wanted = set(range(1, count + 1))
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise DataError(f"{bench_dir}: {corner} samples should be 1 to {count}, "
                        f"missing {missing}, unexpected {extra}")
    return [found[number] for number in sorted(found)]


def read_histogram(path):
    """Returns exposures, mean events, codes and counts of the model's histogram."""
    lines = read_lines(path)
    header = re.fullmatch(r"#\s*code count,\s*(\d+) exposures at a mean of ([0-9.]+) events",
                          lines[0].strip()) if lines else None
    if not header:
        raise DataError(f"{path}: first line is not '# code count, N exposures at a mean of M events'")
    exposures, mean = int(header.group(1)), float(header.group(2))
    counts = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise DataError(f"{path}:{number}: '{line}' is not 'code count'")
        code, count = int(fields[0]), int(fields[1])
        if code > CODE_MAX or code in counts:
            raise DataError(f"{path}:{number}: code {code} out of range or repeated")
        counts[code] = count
    if sum(counts.values()) != exposures:
        raise DataError(f"{path}: counts add up to {sum(counts.values())}, not {exposures}")
    codes = sorted(counts)
    return exposures, mean, codes, [counts[code] for code in codes]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_figure(title):
    fig, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    return fig, axes


def plot_count_codes(run):
    fig, axes = new_figure("Output code against events, with least-squares lines")
    for corner, marker in zip(CORNERS, MARKERS):
        log = run / "spec" / "count" / corner / "run.log"
        codes = [printed_value(log, f"code_events_{events}") for events in EVENTS]
        for code in codes:
            if not 0 <= code <= CODE_MAX:
                raise DataError(f"{log}: code {code} outside 0 to {CODE_MAX}")
        slope, offset = np.polyfit(EVENTS, codes, 1)
        line = axes.plot(EVENTS, [offset + slope * events for events in EVENTS], "-",
                         marker=marker, markevery=[], label=f"{corner}: {slope:.2f} codes/event, "
                         f"offset {offset:.1f}")[0]
        axes.plot(EVENTS, codes, linestyle="none", marker=marker, color=line.get_color())
    axes.set_xlabel("Events")
    axes.set_ylabel("Output code (LSB)")
    axes.set_xticks(EVENTS)
    axes.legend(title="Corner")
    return fig


def plot_step_histogram(run):
    logs = sample_logs(run / "spec" / "step", "tt", STEP_SAMPLES)
    steps = np.array([positive(log, "step_mv") for log in logs])
    mean, sigma = steps.mean(), steps.std(ddof=1)
    fig, axes = new_figure(f"Pixel step per event over {len(steps)} mismatch samples at tt")
    axes.hist(steps, bins=10, edgecolor="black", label="tt samples")
    axes.axvline(mean, color="black", linestyle="--",
                 label=f"mean {mean:.3f} mV, sigma/mean {100 * sigma / mean:.2f} %")
    axes.set_xlabel("Step on the counter capacitor (mV)")
    axes.set_ylabel("Samples")
    axes.legend()
    return fig


def plot_poisson_histogram(run):
    path = run / "spec" / "model" / "tt" / "histogram.txt"
    exposures, mean, codes, counts = read_histogram(path)
    fig, axes = new_figure(f"Model histogram of {exposures} exposures at a mean of {mean:g} events")
    axes.bar(codes, counts, width=1.0, label="tt")
    axes.set_xlabel("Output code (LSB)")
    axes.set_ylabel("Exposures")
    axes.legend(title="Corner")
    return fig


def plot_noise_budget(run):
    fig, axes = new_figure("Read-noise budget by term")
    width = 0.8 / len(CORNERS)
    places = np.arange(len(NOISE_TERMS))
    for index, corner in enumerate(CORNERS):
        log = run / "spec" / "noise" / corner / "run.log"
        values = [positive(log, name) for name, _ in NOISE_TERMS]
        axes.bar(places + (index - (len(CORNERS) - 1) / 2) * width, values, width, label=corner)
    axes.set_xticks(places, [label for _, label in NOISE_TERMS])
    axes.set_xlabel("Term")
    axes.set_ylabel("Noise (events rms)")
    axes.legend(title="Corner")
    return fig


def save(fig, path):
    """Writes FIG as a PNG with a small palette."""
    # Keep each picture well under 60 kB by writing a palette PNG, since
    # antialiased lines in full colour come out larger.
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(PALETTE_COLOURS)
    picture.save(path, optimize=True)


PLOTS = [
    ("count_codes.png", plot_count_codes),
    ("step_histogram.png", plot_step_histogram),
    ("poisson_histogram.png", plot_poisson_histogram),
    ("noise_budget.png", plot_noise_budget),
]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet curves from one sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/filcount",
                        help="run folder of signoff run (default build/signoff/filcount)")
    parser.add_argument("--out", default="doc", help="folder for the pictures (default doc)")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)

    # Draw every figure before saving any, so a bad run leaves the old set whole.
    try:
        if not (run / "spec").is_dir():
            raise DataError(f"{run}: no spec folder, not a run of signoff")
        figures = [(name, draw(run)) for name, draw in PLOTS]
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, fig in figures:
        save(fig, out / name)
        print(f"plots: wrote {out / name} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
