#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py    Oscillator tuning curves from the osc bench table
# ------------------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DEFAULT_TABLE = "build/signoff-sim/spec/osc/tt/tuning.txt"
DEFAULT_IMAGE = "doc/tuning_curves_tt.png"
COVERAGE_GHZ = (3.85, 4.03)


def read_table(path):
    """Rows of the osc table as {band: [(fine code, GHz)]}, each band sorted by code."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split()[:3] != ["band", "fine_code", "freq_mhz"]:
        raise ValueError(f"{path}: no osc table header")
    curves = defaultdict(list)
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            band, code, freq = int(float(words[0])), int(float(words[1])), float(words[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: unreadable row '{line}'") from None
        curves[band].append((code, freq / 1000))
    if not curves:
        raise ValueError(f"{path}: the table has no rows")
    return {band: sorted(points) for band, points in sorted(curves.items())}


def plot(curves, image):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = plt.cm.viridis([band / max(15, max(curves)) for band in curves])
    for (band, points), colour in zip(curves.items(), colours):
        codes, freqs = zip(*points)
        axes.plot(codes, freqs, "-o", color=colour, markersize=2.5, linewidth=1.2, label=f"{band}")
    for limit in COVERAGE_GHZ:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, loaded oscillator, tt")
    axes.set_xlim(0, 127)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=DEFAULT_TABLE)
    parser.add_argument("image", nargs="?", default=DEFAULT_IMAGE)
    args = parser.parse_args()
    try:
        curves = read_table(args.table)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_tuning: {error}")
    plot(curves, args.image)


if __name__ == "__main__":
    main()
