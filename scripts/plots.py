#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders that `make plots` leaves under build/signoff."""

import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from phase import read_table, tagged_lines  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc/plots")
STYLE = {"figsize": (5.5, 3.4), "dpi": 110}


def run_folder(bench):
    folder = RUNS / f"rotator.sim.{bench}" / "spec" / bench / "tt"
    if not folder.is_dir():
        sys.exit(f"plots: run `make sim BENCH={bench}` first ({folder} is missing)")
    return folder


def coverage():
    states = defaultdict(list)
    for state, tuning, phase, gain in tagged_lines(run_folder("coverage") / "run.log", "point", 4):
        states[int(state)].append((tuning, phase % 360, gain))
    figure, axes = plt.subplots(**STYLE)
    for state, sweep in sorted(states.items()):
        phases = np.degrees(np.unwrap(np.radians([point[1] for point in sweep])))
        axes.plot([point[0] for point in sweep], phases, marker="o", markersize=3, label=f"state {state}")
    axes.set_xlabel("VT (V)")
    axes.set_ylabel("output phase at 5 MHz (deg)")
    axes.set_ylim(0, 450)
    axes.set_yticks(range(0, 451, 45))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=4)
    figure.tight_layout()
    figure.savefig(OUT / "phase_vs_vt.png")

    figure, axes = plt.subplots(**STYLE)
    for state, sweep in sorted(states.items()):
        axes.plot([point[0] for point in sweep], [point[2] for point in sweep], marker="o", markersize=3,
                  label=f"state {state}")
    axes.set_xlabel("VT (V)")
    axes.set_ylabel("gain at 5 MHz (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=4)
    figure.tight_layout()
    figure.savefig(OUT / "gain_vs_vt.png")


def bandwidth():
    figure, axes = plt.subplots(**STYLE)
    for state in ("axis", "diagonal", "mute"):
        table = read_table(run_folder("bandwidth") / f"bandwidth_{state}.txt")
        axes.semilogx(table["frequency"], table["zdb"], label=state)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dB Ohm)")
    axes.set_xlim(1e5, 1e9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "transimpedance.png")


def wake():
    table = read_table(run_folder("wake") / "wake.txt")
    figure, axes = plt.subplots(**STYLE)
    axes.plot(table["time"] * 1e6, table["out"], linewidth=0.8, label="OUTP - OUTN")
    axes.plot(table["time"] * 1e6, table["src"], linewidth=0.8, label="echo source")
    axes.axvline(0.02025, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us), PD released at 0.02 us")
    axes.set_ylabel("differential voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "wake.png")


def model():
    figure, axes = plt.subplots(**STYLE)
    for corner, marker, color in (("tt", "o", "C0"), ("ss_cold", "s", "C1"), ("ff_hot", "^", "C2")):
        folder = Path(f"build/sim-plots-model-{corner}/spec/model/{corner}")
        if not folder.is_dir():
            sys.exit(f"plots: run `make plots` first ({folder} is missing)")
        table = read_table(folder / "comparison.txt")
        for share, style in ((0.25, ":"), (0.5, "-"), (0.75, "--")):
            rows = table["share"] == share
            error = (table["model_deg"][rows] - table["channel_deg"][rows] + 180) % 360 - 180
            label = corner if share == 0.5 else None
            axes.plot(table["state"][rows], error, marker=marker, linestyle=style, markersize=3, color=color, label=label)
    axes.set_xlabel("state (solid mid VT, dotted and dashed the quarter points)")
    axes.set_ylabel("model minus transistors (deg)")
    axes.set_ylim(-0.2, 0.2)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "model_error.png")


if __name__ == "__main__":
    OUT.mkdir(parents=True, exist_ok=True)
    coverage()
    bandwidth()
    wake()
    model()
