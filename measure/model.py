"""The real-number model against the transistors: each state's phase at mid VT, from the model bench."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from phase import MeasureError, read_table, relative_phase, tagged_lines, wrap
from run import main, show

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402

FREQUENCY = 5e6
STATES = 8


def channel(log):
    """Mid VT and each state's (phase, gain) from the channel's AC run."""
    vt_mid, = params.one(log, "vt_mid", 1)
    rows = tagged_lines(log, "state", 3)
    if [int(state) for state, _, _ in rows] != list(range(STATES)):
        raise MeasureError(f"{log}: the states are not 0 to {STATES - 1}")
    return vt_mid, [(phase, gain) for _, phase, gain in rows]


def model_states(table):
    """Each state's (phase, gain) from the model's last cycle of every state, fitted against the echo."""
    found = []
    for state in range(STATES):
        rows = table["state"] == state
        if not rows.any():
            raise MeasureError(f"the model wrote no cycle of state {state}")
        time, output, echo = table["time"][rows], table["out"][rows], table["src"][rows]
        phase = relative_phase(time, output, echo, FREQUENCY, time[0])
        gain = 20 * math.log10(np.ptp(output) / np.ptp(echo))
        found.append((phase, gain))
    if set(np.unique(table["state"])) != set(range(STATES)):
        raise MeasureError("the model wrote a state outside 0 to 7")
    return found


def worst_error(model, transistors):
    """Largest phase distance between the model and the transistors over the states."""
    if len(model) != len(transistors) or not model:
        raise MeasureError(f"{len(model)} model states against {len(transistors)} transistor states")
    return max(abs(wrap(mine - theirs)) for mine, theirs in zip(model, transistors))


def icarus(folder, parameter_file, vt_mid):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), str(ROOT / "model" / "rotator.sv"),
                            str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "benches" / "model_phase_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog: {build.stderr.strip()}")
    output = folder / "model_phase.txt"
    run = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+params={parameter_file}", f"+vt={vt_mid:.6f}",
                          f"+out={output}"], capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise MeasureError(f"the model run failed, see {folder / 'model.log'}")
    return read_table(output)


def measure(folder):
    header, netlist = params.corner_files()
    parameter_file = folder / "rotator.params"
    values, table = params.parameters(folder, header, netlist)
    params.write(parameter_file, values, table, params.corner_name())

    vt_mid, transistors = channel(params.simulate("channel", folder, header, netlist))
    model = model_states(icarus(folder, parameter_file, vt_mid))

    lines = ["state channel_deg model_deg channel_db model_db"]
    lines += [f"{state} {theirs[0]:.4f} {mine[0]:.4f} {theirs[1]:.4f} {mine[1]:.4f}"
              for state, (theirs, mine) in enumerate(zip(transistors, model))]
    (folder / "comparison.txt").write_text("\n".join(lines) + "\n")

    show("vt_mid", vt_mid)
    show("phase_error_deg", worst_error([phase for phase, _ in model], [phase for phase, _ in transistors]))
    show("gain_error_db", max(abs(mine[1] - theirs[1]) for mine, theirs in zip(model, transistors)))


if __name__ == "__main__":
    main(measure)
