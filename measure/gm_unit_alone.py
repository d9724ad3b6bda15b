"""Third harmonic of one transconductor unit's differential output current, from the gm_unit_alone bench."""

import math

from phase import MeasureError, read_table, tagged_lines
from run import main, show
from spectrum import FREQUENCY, harmonics, worst

CASES = ("straight", "crossed")


def levels(time, current, gate, start, periods):
    """Third harmonic of the current in dBc, the current's fundamental and the gate swing peak to peak."""
    first, third = harmonics(time, current, FREQUENCY, start, periods)
    swing, = harmonics(time, gate, FREQUENCY, start, periods, orders=(1,))
    if first <= 0 or swing <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(third, 1e-15) / first), first, 2 * swing


def measure(folder):
    (start, periods), = tagged_lines(folder / "run.log", "window", 2)
    if periods < 1 or periods != int(periods):
        raise MeasureError("the window is not a whole number of periods")
    thirds = {}
    for case in CASES:
        name = f"gm_unit_{case}.txt"
        waves = read_table(folder / name)
        try:
            time, current, gate = waves["time"], waves["current"], waves["gate"]
        except KeyError as error:
            raise MeasureError(f"{name} has no column {error}") from None
        thirds[case], first, swing = levels(time, current, gate, start, int(periods))
        show(f"hd3_{case}_dbc", thirds[case])
        show(f"current_{case}_ua", first * 1e6)
        show(f"gate_{case}_mvpp", swing * 1e3)
    show("hd3_dbc", worst(thirds))


if __name__ == "__main__":
    main(measure)
