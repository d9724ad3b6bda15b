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

# the summing nodes' common mode counts as recovered once it stays this close to its level before the edge
COMMON_MODE_TOLERANCE = 0.05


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


def common_mode_excursion(time, positive, negative, edge, tolerance=COMMON_MODE_TOLERANCE, period=1 / FREQUENCY):
    """Largest distance of the common mode after edge from its mean over the cycle before it, and the time
    from edge after which it stays within tolerance of that mean, or None if it ends the run outside."""
    if edge - period < time[0] - 1e-15 or edge > time[-1]:
        raise MeasureError("the cycle before the edge is outside the run")
    common = (positive + negative) / 2
    grid = np.linspace(edge - period, edge, 256, endpoint=False)
    before = np.interp(grid, time, common).mean()
    later = time >= edge
    if np.count_nonzero(later) < 2:
        raise MeasureError("the run ends at the edge")
    distance = np.abs(common[later] - before)
    outside = time[later][distance > tolerance]
    if distance[-1] > tolerance:
        return float(distance.max()), None
    return float(distance.max()), float(outside.max() - edge) if outside.size else 0.0


def worst(values):
    """The largest of the samples' figures, or None if any sample has none."""
    if not values:
        raise MeasureError("no samples")
    if any(value is None for value in values):
        return None
    return max(values)


def step_figures(folder):
    """(name, settling time, final phase, common-mode step, common-mode recovery) of every step of one run.

    A settling or recovery time is None where the run ends before it, and both common-mode figures are
    None where the run holds no summing nodes."""
    figures = []
    for name, edge, final_start in steps(folder / "run.log"):
        waves = read_table(folder / f"step_{name}.txt")
        try:
            time, output, reference = waves["time"], waves["out"], waves["src"]
            summing = (waves["sump"], waves["sumn"]) if "sump" in waves or "sumn" in waves else None
        except KeyError as error:
            raise MeasureError(f"step_{name}.txt has no column {error}") from None
        final, errors = window_errors(time, output, reference, edge, final_start)
        excursion = common_mode_excursion(time, *summing, edge) if summing else (None, None)
        figures.append((name, settling_time(errors, 1 / FREQUENCY), final, *excursion))
    return figures


def failures(figures):
    """The not-settled and not-recovered steps, as one error, or None."""
    words = [f"{name}: the phase does not stay within {TOLERANCE_DEG:g} degrees of its final value for {HOLD * 1e6:g} us before the final window"
             for name, settled, *_ in figures if settled is None]
    words += [f"{name}: the summing nodes' common mode ends the run more than {COMMON_MODE_TOLERANCE * 1e3:g} mV from its level before the edge"
              for name, _, _, step, recovery in figures if step is not None and recovery is None]
    return MeasureError("; ".join(words)) if words else None


def show_step(name, settled, final, step, recovery):
    if settled is not None:
        show(f"{name}_settle_us", settled * 1e6)
    if final is not None:
        show(f"{name}_final_deg", final)
    if step is not None:
        show(f"{name}_sum_cm_step_v", step)
    if recovery is not None:
        show(f"{name}_sum_cm_recover_us", recovery * 1e6)


def measure(folder):
    figures = step_figures(folder)
    for figure in figures:
        show_step(*figure)
    if error := failures(figures):
        raise error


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
        for name, settled, final, step, recovery in figures:
            words = [f"{name}_settle_us = " + (f"{settled * 1e6:.6g}" if settled is not None else "not settled"), f"{name}_final_deg = {final:.6g}"]
            if step is not None:
                words.append(f"{name}_sum_cm_step_v = {step:.6g}")
                words.append(f"{name}_sum_cm_recover_us = " + (f"{recovery * 1e6:.6g}" if recovery is not None else "not recovered"))
            print(f"{sample}: {', '.join(words)}")
    worst_figures = []
    for index, name in enumerate(names[0]):
        settled = worst([figures[index][1] for figures in samples.values()])
        steps_found = [figures[index][3] for figures in samples.values()]
        if None in steps_found and any(step is not None for step in steps_found):
            raise MeasureError(f"{name}: some runs lack the summing nodes")
        step = worst(steps_found) if steps_found[0] is not None else None
        recovery = worst([figures[index][4] for figures in samples.values()]) if step is not None else None
        worst_figures.append((name, settled, None, step, recovery))
        show_step(*worst_figures[-1])
    if error := failures(worst_figures):
        raise error


if __name__ == "__main__":
    if sys.argv[1:2] == ["--samples"]:
        del sys.argv[1]
        main(measure_samples)
    else:
        main(measure)
