#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py    Phase noise by source from a model bench run
# ------------------------------------------------------------------------------
# Usage: plot_phase_noise.py RUN_FOLDER OUTPUT.png

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CURVES = (
    ("oscillator_white_dbc", "oscillator, white device noise", "C0", "--"),
    ("oscillator_tank_dc_dbc", "oscillator, tank noise near DC", "C1", "--"),
    ("oscillator_tail_dc_dbc", "oscillator, tail noise near DC", "C2", "--"),
    ("oscillator_dbc", "oscillator, free running", "C3", "-"),
)


def main(folder, output):
    path = os.path.join(folder, "phase_noise.json")
    with open(path) as handle:
        data = json.load(handle)
    for key in ("offset_hz", "loop_offset_hz", "loop_dbc", "rj_rms_ps", "corner", "carrier_hz",
                "reference_hz", "detector_rms_fs") + tuple(c[0] for c in CURVES):
        if key not in data:
            raise SystemExit(f"{path} holds no {key}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    offset = np.asarray(data["offset_hz"])
    for key, label, colour, style in CURVES:
        axes.semilogx(offset, data[key], style, color=colour, label=label, linewidth=1.2)

    # the loop's output, smoothed over tenth-decade bins
    loop_offset = np.asarray(data["loop_offset_hz"])
    loop_dbc = np.asarray(data["loop_dbc"])
    edges = np.geomspace(1e4, loop_offset.max(), 41)
    centres, levels = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (loop_offset >= low) & (loop_offset < high)
        if inside.any():
            centres.append(np.sqrt(low * high))
            levels.append(10 * np.log10(np.mean(10 ** (loop_dbc[inside] / 10))))
    axes.semilogx(centres, levels, "-", color="k", linewidth=1.8, label="closed loop, all sources")

    # white timing noise of a decision, as the output follows it in band
    sigma = data["detector_rms_fs"] * 1e-15
    inband = 10 * np.log10((2 * np.pi * data["carrier_hz"] * sigma) ** 2 / data["reference_hz"])
    axes.semilogx([1e4, 2e6], [inband, inband], ":", color="C4", linewidth=1.2,
                  label="detector and reference, in band")

    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-170, -60)
    axes.set_xlabel("Offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {data['corner']}, estimate from device noise (schematic)", fontsize=10)
    axes.text(0.02, 0.04, f"integrated 10 kHz to 100 MHz: {data['rj_rms_ps']:.3f} ps rms",
              transform=axes.transAxes, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
