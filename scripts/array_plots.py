#!/usr/bin/env python3
"""Draw the array study's curves from the tables and settings that `make array` leaves in build/array."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from phase import MeasureError  # noqa: E402
from steering import CORNERS, array_factor, load, weights_of  # noqa: E402

RUNS = Path("build/array")
OUT = Path("doc/plots")
STYLE = {"figsize": (5.5, 3.4), "dpi": 110}
SHOWN = (-45, 0, 30)


def settings():
    """Per corner, {target: (error, states, codes)} of one VT per channel."""
    path = RUNS / "steer-independent.txt"
    if not path.is_file():
        sys.exit(f"array_plots: run `make array` first ({path} is missing)")
    found = {corner: {} for corner in CORNERS}
    for line in path.read_text().splitlines()[1:]:
        corner, dac, target, _, error, _, _, _, states, codes = line.split()
        if dac != "vdd":
            continue
        found[corner][int(target)] = (float(error), [int(state) for state in states.split(",")],
                                      [int(code) for code in codes.split(",")])
    return found


def main():
    tables = load(RUNS)
    chosen = settings()
    worst = max(CORNERS[1:], key=lambda corner: max(abs(item[0]) for item in chosen[corner].values()))

    figure, axes = plt.subplots(**STYLE)
    angles = np.arange(-90, 90.01, 0.1)
    for index, target in enumerate(SHOWN):
        _, states, codes = chosen["tt"][target]
        for corner, line in (("tt", "-"), (worst, "--")):
            weights = weights_of(tables[corner], list(zip(states, codes)))
            level = 20 * np.log10(np.maximum(np.abs(array_factor(weights, angles)) / np.abs(weights).sum(), 1e-4))
            axes.plot(angles, level, line, color=f"C{index}", linewidth=1,
                      label=f"{target} deg, {corner}")
    axes.set_xlabel("angle (deg)")
    axes.set_ylabel("array factor (dB)")
    axes.set_ylim(-40, 1)
    axes.set_xlim(-90, 90)
    axes.set_xticks(range(-90, 91, 30))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(OUT / "array_factor.png")

    figure, axes = plt.subplots(**STYLE)
    for corner in CORNERS:
        targets = sorted(chosen[corner])
        axes.plot(targets, [chosen[corner][target][0] for target in targets], linestyle="none", marker="o",
                  markersize=2.5, label=corner)
    axes.set_xlabel("target angle (deg)")
    axes.set_ylabel("pointing error (deg)")
    axes.set_xticks(range(-60, 61, 20))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(OUT / "pointing_error.png")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"array_plots: {error}")
