"""Third harmonic of the output against its fundamental, from the hd3 bench's transients."""

import math

import numpy as np

from phase import MeasureError, read_table, tagged_lines
from run import main, show

FREQUENCY = 5e6
# every state up to polarity, at mid VT and at VT = VDD
STATES = ("1000", "1010", "0010", "1110")
CASES = tuple(f"state{state}_{tuning}" for state in STATES for tuning in ("mid", "vdd"))


def harmonics(time, signal, frequency, start, periods, orders=(1, 3)):
    """Amplitudes of the given harmonics over whole periods from start."""
    stop = start + periods / frequency
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is outside the run")
    points = 512 * periods
    grid = start + (stop - start) * np.arange(points) / points
    values = np.interp(grid, time, signal)
    values = values - values.mean()
    return [2 * abs(np.sum(values * np.exp(-2j * math.pi * order * frequency * grid))) / points for order in orders]


def third_dbc(time, signal, start, periods):
    first, third = harmonics(time, signal, FREQUENCY, start, periods)
    if first <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(third, 1e-12) / first)


def worst(levels):
    """The highest third harmonic of the cases, in dBc."""
    if not levels:
        raise MeasureError("no cases")
    return max(levels.values())


def measure(folder):
    (start, periods), = tagged_lines(folder / "run.log", "window", 2)
    if periods < 1 or periods != int(periods):
        raise MeasureError("the window is not a whole number of periods")
    levels = {}
    for case in CASES:
        name = f"hd3_{case}.txt"
        waves = read_table(folder / name)
        try:
            time, output = waves["time"], waves["out"]
        except KeyError as error:
            raise MeasureError(f"{name} has no column {error}") from None
        levels[case] = third_dbc(time, output, start, int(periods))
    for case, level in levels.items():
        show(f"hd3_{case}_dbc", level)
    show("hd3_dbc", worst(levels))


if __name__ == "__main__":
    main(measure)
