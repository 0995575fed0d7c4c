# ------------------------------------------------------------------------------
# plot_lock.py    Lock transient of the transistor loop run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_history(path):
    """Columns edge, time_ns, offset_ps and fine of the loop bench's history."""
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != ["edge", "time_ns", "offset_ps", "fine"]:
        raise ValueError(f"{path} is not a loop history (header {lines[:1]})")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != 4 for row in rows) or not rows:
        raise ValueError(f"{path} has a short or missing row")
    return np.array(rows, dtype=float)


# Edges before this one come before the counters restart and the placed REF
# edge, so their offsets are not phase errors of the loop.
FIRST_COMPARED = 5


def main(history, output, title):
    data = read_history(history)
    compared = data[data[:, 0] >= FIRST_COMPARED]
    figure, (phase, code) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    phase.plot(compared[:, 1], compared[:, 2], "o-", markersize=3)
    phase.axhspan(-10, 10, color="0.9")
    phase.set_ylabel("DIV - REF (ps)")
    phase.set_title(title)
    code.step(data[:, 1], data[:, 3], where="post")
    code.set_ylabel("fine code")
    code.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py HISTORY OUTPUT TITLE")
    main(*sys.argv[1:])
