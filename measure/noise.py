"""Input-referred noise of each case and the worst, from the noise bench's .noise runs."""

from phase import MeasureError, tagged_lines
from run import main, show
from spectrum import CASES


def worst(levels):
    """The highest input-referred noise of the cases, in nV/rtHz."""
    if not levels:
        raise MeasureError("no cases")
    return max(levels.values())


def measure(folder):
    rows = tagged_lines(folder / "run.log", "case", 2)
    if [int(index) for index, _ in rows] != list(range(len(CASES))):
        raise MeasureError(f"the run names cases {[index for index, _ in rows]}, not 0 to {len(CASES) - 1}")
    levels = {case: level for case, (_, level) in zip(CASES, rows)}
    if min(levels.values()) <= 0:
        raise MeasureError("a noise level is not positive")
    for case, level in levels.items():
        show(f"input_nv_{case}", level)
    show("input_nv", worst(levels))


if __name__ == "__main__":
    main(measure)
