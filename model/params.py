"""Parameter file of the real-number model, from block runs at the corner that signoff gives a command bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
sys.path.insert(0, str(ROOT / "measure"))

import numpy as np  # noqa: E402

from phase import MeasureError, tagged_lines  # noqa: E402

FREQUENCY = 5e6

# the upstream amplifier's differential resistance, as the benches' echo source has it
SOURCE_RESISTANCE_OHM = 200.0

# fixed model step, 400 samples a 5 MHz cycle
STEP_S = 0.5e-9

# middle of the lattice deck's VT step, and how closely the gate's rise must follow its time constants
GATE_STEP_S = 100.5e-9
GATE_TOLERANCE = 0.05

# follower and unit entries that are negative or near zero by nature
SIGNED = {
    "unit_transconductance_s", "unit_input_conductance_s", "unit_muted_input_conductance_s",
    "follower_input_conductance_s", "follower_reverse_conductance_s", "follower_reverse_capacitance_f",
    "follower_forward_conductance_s", "follower_forward_capacitance_f",
}


def one(log, tag, count):
    found = tagged_lines(log, tag, count)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} '{tag}' lines where one was expected")
    return found[0]


def lattice(log):
    """Cross-arm capacitance, and the arm, the port shunts and the gates' time constant at each tuning point."""
    arms = tagged_lines(log, "arm", 4)
    inputs = tagged_lines(log, "input_port", 3)
    outputs = tagged_lines(log, "output_port", 3)
    gates = tagged_lines(log, "gate", 2)
    tunings = [row[0] for row in arms]
    if tunings != sorted(tunings) or len(set(tunings)) != len(tunings):
        raise MeasureError("lattice tuning points out of order")
    if tunings[0] != 0.0:
        raise MeasureError("the lattice table does not start at VT = 0")
    if any([row[0] for row in rows] != tunings for rows in (inputs, outputs, gates)):
        raise MeasureError("the lattice ports and gates were not measured at the arms' tuning points")
    if arms[0][1] <= 0:
        raise MeasureError("the lattice arm has no conductance at VT = 0")
    cross = [row[3] for row in arms]
    if min(cross) <= 0 or max(cross) - min(cross) > 1e-3 * max(cross):
        raise MeasureError("the cross-arm capacitance is not positive and fixed against VT")
    if min(lag for _, lag in gates) <= 0:
        raise MeasureError("a gate time constant is not positive")

    # a port's shunt to ground is its own admittance less the two arms that meet there
    table = []
    for (tuning, arm_g, arm_c, cross_c), (_, in_g, in_c), (_, out_g, out_c), (_, lag) in zip(arms, inputs, outputs, gates):
        table.append((tuning, arm_g, arm_c, in_g - arm_g, in_c - arm_c - cross_c, out_g - arm_g, out_c - arm_c - cross_c,
                      lag))
    return {"lattice_capacitor_f": cross[0]}, table


def gate_rise(table, start, end, step=1e-9):
    """Times at which a gate that follows dv/dt = (end - v) / tau(v) from start reaches 50% and 99% of the step."""
    tunings = [row[0] for row in table]
    lags = [row[-1] for row in table]
    level, time, crossings = start, 0.0, []
    for target in (0.5, 0.99):
        while (level - start) / (end - start) < target:
            if time > 1000 * max(lags):
                raise MeasureError("the gate does not settle")
            lag = float(np.interp(level, tunings, lags))
            level += (end - level) * (1 - math.exp(-step / lag))
            time += step
        crossings.append(time)
    return crossings


def gate_check(log, table):
    """The gates' transient rise after a VT step against the rise that the table's time constants give."""
    start, end, half, settled = one(log, "gate_step", 4)
    if end - start < 0.5:
        raise MeasureError(f"the gate moved by {end - start:.3g} V in the VT step")
    measured = (half - GATE_STEP_S, settled - GATE_STEP_S)
    if not 0 < measured[0] < measured[1]:
        raise MeasureError(f"the gate reached half its step at {half:.3g} s and 99% at {settled:.3g} s")
    expected = gate_rise(table, start, end)
    for found, wanted in zip(measured, expected):
        if abs(found - wanted) > GATE_TOLERANCE * wanted:
            raise MeasureError(f"the gate rose in {found:.4g} s where its time constants give {wanted:.4g} s")
    return measured


def follower(log):
    """Output level and the admittance matrix at 5 MHz, each entry as a conductance and a capacitance."""
    level, = one(log, "output_level", 1)
    gain_re, gain_im, open_re, open_im = one(log, "forward", 4)
    output_re, output_im, reverse_re, reverse_im = one(log, "reverse", 4)
    omega = 2 * math.pi * FREQUENCY
    gain = complex(gain_re, gain_im)
    output = complex(output_re, output_im)
    reverse = complex(reverse_re, reverse_im)

    # with the output open, the input carries y11 + y12 A and the output y21 + y22 A = 0
    forward = -gain * output
    own = complex(open_re, open_im) - reverse * gain
    if output.real <= 0 or forward.real >= 0:
        raise MeasureError(f"the follower has output conductance {output.real:.4g} S and forward {forward.real:.4g} S")
    return level, {
        "follower_input_conductance_s": own.real,
        "follower_input_capacitance_f": own.imag / omega,
        "follower_reverse_conductance_s": reverse.real,
        "follower_reverse_capacitance_f": reverse.imag / omega,
        "follower_forward_conductance_s": forward.real,
        "follower_forward_capacitance_f": forward.imag / omega,
        "follower_output_conductance_s": output.real,
        "follower_output_capacitance_f": output.imag / omega,
    }


def quadrature(log):
    i_resistance, q_capacitance, tap_conductance = one(log, "series", 3)
    i_capacitance, q_conductance, q_node = one(log, "shunt", 3)
    return {
        "quadrature_i_resistor_ohm": i_resistance,
        "quadrature_i_capacitance_f": i_capacitance,
        "quadrature_q_capacitor_f": q_capacitance,
        "quadrature_q_resistor_ohm": 1 / q_conductance,
        "quadrature_q_capacitance_f": q_node - q_capacitance,
        "quadrature_tap_resistor_ohm": 1 / tap_conductance,
    }


def by_state(log, tag, count):
    """A unit's rows for the enabled (1) and muted (0) unit, keyed by that flag."""
    rows = tagged_lines(log, tag, count + 1)
    if sorted(row[0] for row in rows) != [0.0, 1.0]:
        raise MeasureError(f"{log}: '{tag}' is not given once for the unit on and once muted")
    return {int(row[0]): row[1:] for row in rows}


def unit(log):
    transconductance = by_state(log, "transconductance", 2)
    inputs = by_state(log, "input", 2)
    outputs = by_state(log, "output", 2)
    magnitude, degrees = transconductance[1]
    if transconductance[0][0] > 1e-3 * magnitude:
        raise MeasureError(f"a muted unit still gives {transconductance[0][0]:.3g} S")

    # the sign is the current into the summing nodes, and the lag a first-order pole
    sign = -1.0 if abs(degrees) > 90 else 1.0
    lag = degrees - 180.0 if degrees > 90 else (degrees + 180.0 if degrees < -90 else degrees)
    if lag >= 0:
        raise MeasureError(f"the unit's transconductance leads by {lag:.3g} degrees")
    return outputs, {
        "unit_transconductance_s": sign * magnitude,
        "unit_bandwidth_hz": FREQUENCY / math.tan(math.radians(-lag)),
        "unit_input_conductance_s": inputs[1][0],
        "unit_input_capacitance_f": inputs[1][1],
        "unit_muted_input_conductance_s": inputs[0][0],
        "unit_muted_input_capacitance_f": inputs[0][1],
    }


def transimpedance(log):
    """Closed-loop transimpedance as a second-order low-pass, from its low-frequency value and its value at 5 MHz.

    With H = R / (1 - x^2 + j x / Q), x = f / f0, the ratio R / H(5 MHz) gives 1 - x^2 as its real part and x / Q
    as its imaginary part, so both follow from one point without a search.
    """
    level, reference = one(log, "output_level", 2)
    if abs(level - reference) > 0.05:
        raise MeasureError(f"the OTA's output common mode settled at {level:.3f} V against vcm at {reference:.3f} V")
    low, _ = one(log, "transimpedance", 2)
    magnitude, degrees = one(log, "at_frequency", 2)
    ratio = low / magnitude * complex(math.cos(math.radians(-degrees)), math.sin(math.radians(-degrees)))
    square = 1 - ratio.real
    if square <= 0 or ratio.imag <= 0:
        raise MeasureError(f"the transimpedance at 5 MHz ({magnitude:.4g} Ohm, {degrees:.3g} deg) is no low-pass")
    x = math.sqrt(square)
    return {"ohm": low, "natural_hz": FREQUENCY / x, "q": x / ratio.imag, "output_common_mode_v": level}


def reference(log):
    delay, = one(log, "ref_ok_delay", 1)
    if delay <= 0:
        raise MeasureError("ref_ok rose before power-down was released")
    return {"ref_ok_delay_s": delay}


def simulate(name, folder, header, netlist, values=None, run=None, lines=None):
    """Runs one deck of model/decks with the corner's header and cells, and returns its log's path.

    values sets .param lines, and lines replaces whole lines of the deck, each found exactly once.
    """
    run = run or name
    text = (DECKS / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    for key, value in (values or {}).items():
        body, count = re.subn(rf"^\.param {key}=\S+", f".param {key}={value:.9g}", body, flags=re.M)
        if count != 1:
            raise MeasureError(f"{name}.sp has no .param {key}")
    for old, new in (lines or {}).items():
        body, count = re.subn(rf"^{re.escape(old)}$", new, body, flags=re.M)
        if count != 1:
            raise MeasureError(f"{name}.sp has {count} lines '{old}'")
    body = re.sub(r"^\.include (\S+)", lambda match: f".include \"{(DECKS / match.group(1)).resolve()}\"", body, flags=re.M)
    body = body.replace("$ROOT", str(ROOT))
    deck = folder / f"{run}.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")

    # ngspice buffers its stdout and writes notes to stderr at once, so a shared file could hold a
    # note inside an echoed line; stdout goes line by line to the log and stderr to a file of its own
    log = folder / f"{run}.log"
    notes = folder / f"{run}.err"
    with log.open("w") as out, notes.open("w") as err:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + notes.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^Error|Fatal|aborted|Transient op", text, re.M | re.I):
        raise MeasureError(f"{run} block run failed, see {log} and {notes}")
    return log


def parameters(folder, header, netlist):
    values = {"source_resistance_ohm": SOURCE_RESISTANCE_OHM, "step_s": STEP_S}
    lattice_log = simulate("lattice", folder, header, netlist)
    lattice_values, table = lattice(lattice_log)
    gate_check(lattice_log, table)
    values |= lattice_values
    level, follower_values = follower(simulate("follower", folder, header, netlist))
    values |= follower_values
    values |= quadrature(simulate("quadrature", folder, header, netlist, {"level": level}))
    outputs, unit_values = unit(simulate("gm_unit", folder, header, netlist, {"level": level}))
    values |= unit_values

    # summing nodes as an axis state (7 units on) and a diagonal state (10 on) load them
    loads = {"on_conductance": outputs[1][0], "on_capacitance": outputs[1][1],
             "muted_conductance": outputs[0][0], "muted_capacitance": outputs[0][1]}
    for group, units_on in (("axis", 7), ("diagonal", 10)):
        found = transimpedance(simulate("transimpedance", folder, header, netlist, loads | {"units_on": units_on},
                                        run=f"transimpedance_{group}"))
        values |= {f"transimpedance_{group}_{key}": found[key] for key in ("ohm", "natural_hz", "q")}
    values["output_common_mode_v"] = found["output_common_mode_v"]
    values |= reference(simulate("bias", folder, header, netlist))

    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        if name not in SIGNED and value <= 0:
            raise MeasureError(f"{name} = {value:.4g} is not positive")
    for row in table:
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"the lattice point at {row[0]:.4g} V is not finite")
        if row[1] <= 0:
            raise MeasureError(f"the lattice arm has no conductance at {row[0]:.4g} V")
    return values, table


def write(path, values, table, corner):
    text = [f"# written by model/params.py from block runs at {corner}"]
    text += [f"{name} {value:.9g}" for name, value in values.items()]
    text += ["lattice_point " + " ".join(f"{value:.9g}" for value in row) for row in table]
    Path(path).write_text("\n".join(text) + "\n")


def corner_files():
    """The header and cells that signoff gives a command bench."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name, "")
        if not path or not Path(path).is_file():
            raise MeasureError(f"${name} names no file")
        files.append(Path(path))
    return files


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "an unnamed corner")


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: params.py OUTPUT [FOLDER]")
    output = Path(sys.argv[1]).resolve()
    folder = Path(sys.argv[2]).resolve() if len(sys.argv) == 3 else output.parent
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = corner_files()
        values, table = parameters(folder, header, netlist)
    except MeasureError as error:
        sys.exit(f"params.py: {error}")
    write(output, values, table, corner_name())


if __name__ == "__main__":
    main()
