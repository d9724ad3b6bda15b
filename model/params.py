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

from phase import MeasureError, tagged_lines  # noqa: E402

FREQUENCY = 5e6

# the upstream amplifier's differential resistance, as the benches' echo source has it
SOURCE_RESISTANCE_OHM = 200.0

# fixed model step, 400 samples a 5 MHz cycle
STEP_S = 0.5e-9


def one(log, tag, count):
    found = tagged_lines(log, tag, count)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} '{tag}' lines where one was expected")
    return found[0]


def lattice(log):
    points = tagged_lines(log, "arm", 3)
    tunings = [tuning for tuning, _, _ in points]
    if tunings != sorted(tunings) or len(set(tunings)) != len(tunings):
        raise MeasureError("lattice tuning points out of order")
    if tunings[0] != 0.0:
        raise MeasureError("the lattice table does not start at VT = 0")
    poly = points[0][1]
    if poly <= 0:
        raise MeasureError("the lattice arm has no conductance at VT = 0")
    capacitances = [capacitance for _, _, capacitance in points]
    if max(capacitances) - min(capacitances) > 1e-3 * max(capacitances):
        raise MeasureError("the cross-arm capacitance moves with VT")
    table = [(tuning, max(conductance - poly, 0.0)) for tuning, conductance, _ in points]
    return {"lattice_resistor_ohm": 1 / poly, "lattice_capacitor_f": capacitances[0]}, table


def follower(log):
    level, = one(log, "output_level", 1)
    gain, _ = one(log, "gain", 2)
    conductance, capacitance = one(log, "output", 2)
    return level, {
        "follower_gain": gain,
        "follower_output_resistance_ohm": 1 / conductance,
        "follower_output_capacitance_f": capacitance,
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


def unit(log):
    magnitude, degrees, input_capacitance = one(log, "transconductance", 3)
    conductance, capacitance = one(log, "output", 2)

    # the sign is the current into the summing nodes, and the lag a first-order pole
    sign = -1.0 if abs(degrees) > 90 else 1.0
    lag = degrees - 180.0 if degrees > 90 else (degrees + 180.0 if degrees < -90 else degrees)
    if lag >= 0:
        raise MeasureError(f"the unit's transconductance leads by {lag:.3g} degrees")
    return (conductance, capacitance), {
        "unit_transconductance_s": sign * magnitude,
        "unit_bandwidth_hz": FREQUENCY / math.tan(math.radians(-lag)),
        "unit_input_capacitance_f": input_capacitance,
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
    return {
        "transimpedance_ohm": low,
        "transimpedance_natural_hz": FREQUENCY / x,
        "transimpedance_q": x / ratio.imag,
        "output_common_mode_v": level,
    }


def reference(log):
    delay, = one(log, "ref_ok_delay", 1)
    if delay <= 0:
        raise MeasureError("ref_ok rose before power-down was released")
    return {"ref_ok_delay_s": delay}


def simulate(name, folder, header, netlist, values=None):
    """Runs one deck of model/decks with the corner's header and cells, and returns its log's path."""
    text = (DECKS / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    for key, value in (values or {}).items():
        body, count = re.subn(rf"^\.param {key}=\S+", f".param {key}={value:.9g}", body, flags=re.M)
        if count != 1:
            raise MeasureError(f"{name}.sp has no .param {key}")
    body = re.sub(r"^\.include (\S+)", lambda match: f".include \"{(DECKS / match.group(1)).resolve()}\"", body, flags=re.M)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}")

    # ngspice buffers its stdout and writes notes to stderr at once, so a shared file could hold a
    # note inside an echoed line; stdout goes line by line to the log and stderr to a file of its own
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with log.open("w") as out, notes.open("w") as err:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + notes.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^Error|Fatal|aborted|Transient op", text, re.M | re.I):
        raise MeasureError(f"{name} block run failed, see {log} and {notes}")
    return log


def parameters(folder, header, netlist):
    values = {"source_resistance_ohm": SOURCE_RESISTANCE_OHM, "step_s": STEP_S}
    lattice_values, table = lattice(simulate("lattice", folder, header, netlist))
    values |= lattice_values
    level, follower_values = follower(simulate("follower", folder, header, netlist))
    values |= follower_values
    values |= quadrature(simulate("quadrature", folder, header, netlist, {"level": level}))
    (conductance, capacitance), unit_values = unit(simulate("gm_unit", folder, header, netlist, {"level": level}))
    values |= unit_values
    values |= transimpedance(simulate("transimpedance", folder, header, netlist,
                                      {"unit_conductance": conductance, "unit_capacitance": capacitance}))
    values |= reference(simulate("bias", folder, header, netlist))
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        if name != "unit_transconductance_s" and value <= 0:
            raise MeasureError(f"{name} = {value:.4g} is not positive")
    return values, table


def write(path, values, table, corner):
    text = [f"# written by model/params.py from block runs at {corner}"]
    text += [f"{name} {value:.9g}" for name, value in values.items()]
    text += [f"triode_conductance_s {tuning:.9g} {conductance:.9g}" for tuning, conductance in table]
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
