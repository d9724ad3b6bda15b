"""The channel's phase settling after VT steps on the transistors, to set beside the model bench's own figures."""

import os
import sys
from pathlib import Path

from model import channel, settle_time
from phase import MeasureError, read_table
from run import main, show

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402

# middles of the deck's two VT ramps
RISE_S = 0.5005e-6
TOP_S = 5.5005e-6


def split(table, time):
    """The part of a run before a time."""
    rows = table["time"] < time
    return {name: values[rows] for name, values in table.items()}


def measure(folder):
    """Runs model/decks/vt_step.sp with the corner's header and cells from a finished model bench folder."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing; give a model bench's run folder")

    # ngspice takes the start-up file that signoff wrote for the bench, so that its settings match
    settings = folder.resolve().parents[2] / "spice"
    if not (settings / ".spiceinit").is_file():
        raise MeasureError(f"{settings / '.spiceinit'} is missing")
    os.environ["SPICE_USERINIT_DIR"] = str(settings)
    vt_mid = channel(folder / "channel.log")[0.5][0]
    params.simulate("vt_step", folder, header, netlist, {"vt_mid": vt_mid})
    table = read_table(folder / "vt_step.txt")
    show("vt_mid", vt_mid)
    show("settle_zero_to_mid_us", settle_time(split(table, TOP_S), RISE_S) * 1e6)
    show("settle_mid_to_vdd_us", settle_time(table, TOP_S) * 1e6)


if __name__ == "__main__":
    main(measure)
