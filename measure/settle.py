"""Settling of the output phase after a step on VT or on the state pins, from the vtstep and unmute benches."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from phase import NUMBER, MeasureError, read_table, relative_phase, wrap
from run import main, show

FREQUENCY = 5e6
TOLERANCE_DEG = 2.0

# a step counts as settled only if the phase then holds for this long before the final window,
# because a phase that drifts to the end of the run always meets its own final value
HOLD = 1e-6


def steps(path):
    """(name, edge, start of the final window) of every 'step' line of the run log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0] != "step":
            continue
        if len(words) != 4 or not re.fullmatch(r"\w+", words[1]) or not all(re.fullmatch(NUMBER, word) for word in words[2:]):
            raise MeasureError(f"{path}: can't read '{line.strip()}'")
        name, edge, final = words[1], float(words[2]), float(words[3])
        if not edge < final:
            raise MeasureError(f"{path}: the final window of {name} does not follow its edge")
        found.append((name, edge, final))
    if not found:
        raise MeasureError(f"{path} has no 'step' lines")
    names = [name for name, _, _ in found]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} names a step twice")
    return found


def window_errors(time, output, reference, edge, final_start, frequency=FREQUENCY):
    """Final phase, and each one-cycle window's distance from it, for the whole windows from edge to final_start."""
    final = relative_phase(time, output, reference, frequency, final_start)
    count = math.floor((final_start - edge) * frequency + 1e-6)
    errors = [abs(wrap(relative_phase(time, output, reference, frequency, edge + k / frequency) - final)) for k in range(count)]
    return final, errors


def settling_time(errors, period, tolerance=TOLERANCE_DEG, hold=HOLD):
    """Time from the edge to the end of the last window outside the tolerance, or None if the phase does not hold after it."""
    if not errors:
        raise MeasureError("no windows between the edge and the final window")
    outside = [k for k, error in enumerate(errors) if error > tolerance]
    settled = (outside[-1] + 1) * period if outside else 0.0
    if len(errors) * period - settled < hold - 1e-3 * period:
        return None
    return settled


def common_mode_step(time, positive, negative, edge, period=1 / FREQUENCY):
    """Largest distance of the common mode after edge from its mean over the cycle before it."""
    if edge - period < time[0] - 1e-15 or edge > time[-1]:
        raise MeasureError("the cycle before the edge is outside the run")
    common = (positive + negative) / 2
    grid = np.linspace(edge - period, edge, 256, endpoint=False)
    before = np.interp(grid, time, common).mean()
    after = common[time >= edge]
    if len(after) < 2:
        raise MeasureError("the run ends at the edge")
    return float(np.max(np.abs(after - before)))


def worst(values):
    """The largest of the samples' figures, or None if any sample did not settle."""
    if not values:
        raise MeasureError("no samples")
    if any(value is None for value in values):
        return None
    return max(values)


def step_figures(folder):
    """(name, settling time or None, final phase, summing-node step or None) of every step of one run."""
    figures = []
    for name, edge, final_start in steps(folder / "run.log"):
        waves = read_table(folder / f"step_{name}.txt")
        try:
            time, output, reference = waves["time"], waves["out"], waves["src"]
            summing = (waves["sump"], waves["sumn"]) if "sump" in waves or "sumn" in waves else None
        except KeyError as error:
            raise MeasureError(f"step_{name}.txt has no column {error}") from None
        final, errors = window_errors(time, output, reference, edge, final_start)
        cm_step = common_mode_step(time, *summing, edge) if summing else None
        figures.append((name, settling_time(errors, 1 / FREQUENCY), final, cm_step))
    return figures


def not_settled(names):
    return MeasureError(f"{', '.join(names)}: the phase does not stay within {TOLERANCE_DEG:g} degrees of its final value for {HOLD * 1e6:g} us before the final window")


def measure(folder):
    figures = step_figures(folder)
    for name, settled, final, cm_step in figures:
        if settled is not None:
            show(f"{name}_settle_us", settled * 1e6)
        show(f"{name}_final_deg", final)
        if cm_step is not None:
            show(f"{name}_sum_cm_step_v", cm_step)
    if unsettled := [name for name, settled, _, _ in figures if settled is None]:
        raise not_settled(unsettled)


def measure_samples(folder):
    """Each sample's figures and the worst over the samples, from a bench's folder of runs."""
    runs = sorted(place for place in folder.iterdir() if (place / "run.log").is_file())
    if not runs:
        raise MeasureError(f"{folder} holds no runs")
    samples = {run.name: step_figures(run) for run in runs}
    names = [[name for name, *_ in figures] for figures in samples.values()]
    if any(found != names[0] for found in names):
        raise MeasureError("the runs name different steps")
    for sample, figures in samples.items():
        for name, settled, final, cm_step in figures:
            settle_words = f"{settled * 1e6:.6g}" if settled is not None else "not settled"
            cm_words = f", {name}_sum_cm_step_v = {cm_step:.6g}" if cm_step is not None else ""
            print(f"{sample}: {name}_settle_us = {settle_words}, {name}_final_deg = {final:.6g}{cm_words}")
    unsettled = []
    for index, name in enumerate(names[0]):
        settled = worst([figures[index][1] for figures in samples.values()])
        if settled is None:
            unsettled.append(name)
        else:
            show(f"{name}_settle_us", settled * 1e6)
        cm_steps = [figures[index][3] for figures in samples.values()]
        if any(value is not None for value in cm_steps):
            if None in cm_steps:
                raise MeasureError(f"{name}: some runs lack the summing nodes")
            show(f"{name}_sum_cm_step_v", worst(cm_steps))
    if unsettled:
        raise not_settled(unsettled)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--samples"]:
        del sys.argv[1]
        main(measure_samples)
    else:
        main(measure)
