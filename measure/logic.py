"""Sequencer checks around the real-number model, and the reset test on the RTL and on the synthesised cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

from phase import MeasureError
from run import main, show

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# a little below mid VT, which the rotate bench finds near 1.37 V at tt
VT = 1.35

# each count line and the marker of the lines that it counts
LOGIC = {"logic checks": None, "logic failures": "miss:"}
RESET = {"reset checks": None, "reset failures": "miss:", "unknown_outputs": "unknown:"}

ALARM = re.compile(r"\bfatal\b|\berror\b|assertion failed", re.IGNORECASE)
FINISH = re.compile(r"\$finish called at")


def counts(log, tags):
    """The whole number on each 'TAG N' line of a log, every tag exactly once."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        for tag in tags:
            size = len(tag.split())
            if words[:size] != tag.split():
                continue
            if len(words) != size + 1 or not re.fullmatch(r"\d+", words[size]):
                raise MeasureError(f"can't read '{line.strip()}'")
            if tag in values:
                raise MeasureError(f"'{tag}' is printed twice")
            values[tag] = int(words[size])
    missing = [tag for tag in tags if tag not in values]
    if missing:
        raise MeasureError(f"no '{missing[0]}' line")
    return values


def marked(log, marker):
    return sum(1 for line in log.splitlines() if line.startswith(marker))


def read_bench(log, tags):
    """Counts of a finished bench log that holds no alarm and one marked line for each counted event."""
    markers = tuple(marker for marker in tags.values() if marker)
    for line in log.splitlines():
        if not line.startswith(markers) and ALARM.search(line):
            raise MeasureError(f"the log says '{line.strip()}'")
    if not any(FINISH.search(line) for line in log.splitlines()):
        raise MeasureError("the bench did not reach its end")
    values = counts(log, tags)
    for tag, marker in tags.items():
        if marker and marked(log, marker) != values[tag]:
            raise MeasureError(f"'{tag} {values[tag]}' but {marked(log, marker)} '{marker}' lines")
    checks = next(values[tag] for tag, marker in tags.items() if marker is None)
    if any(values[tag] > checks for tag, marker in tags.items() if marker):
        raise MeasureError(f"more misses than checks in {values}")
    return values


def run(command, log_path):
    try:
        done = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        tail = log.strip().splitlines()[-1:] or ["no output"]
        raise MeasureError(f"{Path(command[0]).name} exited with {done.returncode} ({tail[0]}), see {log_path}")
    return log


def simulate(folder, name, sources, plusargs=(), defines=()):
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", image, *sources], folder / f"{name}.compile.log")
    return run(["vvp", "-n", image, *plusargs], folder / f"{name}.log")


def measure(folder):
    folder = folder.resolve()
    parameters = folder / "model.params"
    run([sys.executable, ROOT / "model/params.py", parameters, folder / "blocks"], folder / "params.log")
    if not parameters.is_file():
        raise MeasureError(f"{parameters} was not written")

    sequencer = ROOT / "rtl/sequencer.sv"
    logic = read_bench(simulate(folder, "logic", [ROOT / "benches/logic_tb.sv", ROOT / "model/rotator.sv", sequencer],
                                [f"+params={parameters}", f"+vt={VT}"]), LOGIC)
    reset = read_bench(simulate(folder, "reset", [ROOT / "benches/reset_tb.sv", sequencer]), RESET)

    # the cell library switches to default_nettype none, so it goes last
    gates = read_bench(simulate(folder, "reset_gates",
                                [ROOT / "benches/reset_tb.sv", ROOT / "build/sequencer.v",
                                 CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"],
                                defines=["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]), RESET)

    show("failures", logic["logic failures"] + reset["reset failures"] + gates["reset failures"])
    show("checks", logic["logic checks"] + reset["reset checks"] + gates["reset checks"])
    show("unknown_outputs", reset["unknown_outputs"] + gates["unknown_outputs"])


if __name__ == "__main__":
    main(measure)
