"""Phase and gain of the real-number model in every state against the code of an 8-bit VT DAC on VDD."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import compile_model, icarus
from phase import MeasureError, fit, wrap

BENCH = "model_phase_tb"
FREQUENCY = 5e6
STATES = 8
FULL_SCALE = 255

# first pass every 8 codes, then every half code across any interval where the model moves
COARSE_CODES = 8
FINE_CODES = 0.5
MOVED_DEG = 0.5
MOVED_DB = 0.05


def supply(parameter_file):
    """VDD of the parameter file's corner, the last point of its lattice table."""
    path = Path(parameter_file)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    points = [line.split() for line in path.read_text().splitlines() if line.startswith("lattice_point ")]
    if len(points) < 2:
        raise MeasureError(f"{path} has no lattice table")
    try:
        return float(points[-1][1])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: can't read '{' '.join(points[-1])}'") from None


def states(run):
    """Each state's (phase in degrees, gain in dB) from the last cycle that the bench writes of it."""
    found = []
    for state in range(STATES):
        rows = run["state"] == state
        if rows.sum() < 2:
            raise MeasureError(f"the model wrote no cycle of state {state}")
        time = run["time"][rows]
        output, output_phase = fit(time, run["out"][rows], FREQUENCY, time[0])
        echo, echo_phase = fit(time, run["src"][rows], FREQUENCY, time[0])
        if echo <= 0 or output <= 1e-3 * echo:
            raise MeasureError(f"no signal in state {state}")
        found.append((wrap(output_phase - echo_phase), 20 * math.log10(output / echo)))
    if set(np.unique(run["state"])) != set(range(STATES)):
        raise MeasureError(f"the model wrote a state outside 0 to {STATES - 1}")
    return found


def point(folder, parameter_file, code, vdd):
    """Each state's (phase, gain) from one model run at a code."""
    run = icarus(folder, parameter_file, f"code{round(2 * code):03d}", [f"+vt={code / FULL_SCALE * vdd:.6f}"], BENCH)
    return states(run)


def moved(before, after):
    return any(abs(wrap(phase - earlier)) > MOVED_DEG or abs(gain - earlier_gain) > MOVED_DB
               for (earlier, earlier_gain), (phase, gain) in zip(before, after))


def refine(coarse):
    """Half codes inside every coarse interval across which a state's phase or gain moves."""
    codes = sorted(coarse)
    fine = []
    for low, high in zip(codes, codes[1:]):
        if moved(coarse[low], coarse[high]):
            fine += list(np.arange(low + FINE_CODES, high, FINE_CODES))
    return fine


def build(parameter_file, corner, folder, jobs):
    vdd = supply(parameter_file)
    folder.mkdir(parents=True, exist_ok=True)
    compile_model(folder, BENCH)

    def sweep(codes):
        with ThreadPoolExecutor(jobs) as pool:
            return dict(zip(codes, pool.map(lambda code: point(folder, parameter_file, code, vdd), codes)))

    coarse = sweep(list(range(0, FULL_SCALE, COARSE_CODES)) + [FULL_SCALE])
    table = coarse | sweep(refine(coarse))
    lines = [f"# written by measure/array_table.py from the real-number model, parameters {parameter_file}",
             f"corner {corner}", f"vdd {vdd:.6g}", "code vt state phase_deg gain_db"]
    for code in sorted(table):
        lines += [f"{code:.1f} {code / FULL_SCALE * vdd:.6f} {state} {phase:.5f} {gain:.5f}"
                  for state, (phase, gain) in enumerate(table[code])]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="the model's parameter file at the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    out = Path(arguments.out)
    try:
        text = build(Path(arguments.params).resolve(), arguments.corner, out.parent / f"runs-{arguments.corner}",
                     max(1, arguments.jobs))
    except MeasureError as error:
        sys.exit(f"array_table: {error}")
    out.write_text(text)


if __name__ == "__main__":
    main()
