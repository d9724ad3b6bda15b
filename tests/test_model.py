import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from phase import MeasureError, tagged_lines, wrap

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
from model import channel, model_states, worst_error  # noqa: E402

FREQUENCY = 5e6
CODES = ["1000", "1010", "0010", "1110", "1100", "1111", "0011", "1011"]


def read_parameters(path):
    values, table = {}, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "triode_conductance_s":
            table.append((float(words[1]), float(words[2])))
        else:
            values[words[0]] = float(words[1])
    return values, table


def expected_response(values, table, tuning, code):
    """The model's equations in the frequency domain: gain and phase of the output against the echo."""
    s = 2j * math.pi * FREQUENCY
    triode = np.interp(tuning, [point for point, _ in table], [conductance for _, conductance in table])
    arm = 1 / (1 / values["lattice_resistor_ohm"] + triode)
    capacitor = values["lattice_capacitor_f"]
    lattice = (1 - s * capacitor * arm) / (1 + s * capacitor * (arm + 2 * values["source_resistance_ohm"]))

    gate = 7 * values["unit_input_capacitance_f"]
    output_g = 1 / values["follower_output_resistance_ohm"]
    i_g = 1 / values["quadrature_i_resistor_ohm"]
    q_g = 1 / values["quadrature_q_resistor_ohm"]
    tap_g = 1 / values["quadrature_tap_resistor_ohm"]
    q_cap = values["quadrature_q_capacitor_f"]
    admittance = np.array([
        [output_g + i_g + tap_g + s * (values["follower_output_capacitance_f"] + q_cap), -i_g, -s * q_cap],
        [-i_g, i_g + s * (values["quadrature_i_capacitance_f"] + gate), 0],
        [-s * q_cap, 0, q_g + s * (q_cap + values["quadrature_q_capacitance_f"] + gate)],
    ])
    nodes = np.linalg.solve(admittance, np.array([values["follower_gain"] * output_g, 0, 0]) * lattice)

    d1, d2, d3, d4 = (bit == "1" for bit in code)
    weight_i = (5 if d3 else 7) * (-1 if d2 else 1) if d1 else 0
    weight_q = (5 if d1 else 7) * (-1 if d4 else 1) if d3 else 0
    current = values["unit_transconductance_s"] * (weight_i * nodes[1] + weight_q * nodes[2])
    current /= 1 + s / (2 * math.pi * values["unit_bandwidth_hz"])
    natural = 2 * math.pi * values["transimpedance_natural_hz"]
    response = values["transimpedance_ohm"] * current / (1 + s / (natural * values["transimpedance_q"]) + (s / natural) ** 2)
    return 20 * math.log10(abs(response)), math.degrees(cmath.phase(response))


def run_model(folder, parameter_file, tuning):
    vvp = folder / "model.vvp"
    sources = [ROOT / "model" / "rotator.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / "model_phase_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)], check=True)
    output = folder / "phase.txt"
    return subprocess.run(["vvp", "-n", str(vvp), f"+params={parameter_file}", f"+vt={tuning}", f"+out={output}"],
                          capture_output=True, text=True), output


# the model in icarus

def test_model_follows_its_equations(tmp_path):
    from phase import read_table

    values, table = read_parameters(CASES / "rotator.params")
    run, output = run_model(tmp_path, CASES / "rotator.params", 1.3)
    assert run.returncode == 0, run.stdout + run.stderr
    states = model_states(read_table(output))
    for (phase, gain), code in zip(states, CODES):
        expected_gain, expected_phase = expected_response(values, table, 1.3, code)
        assert abs(wrap(phase - expected_phase)) < 0.2
        assert gain == pytest.approx(expected_gain, abs=0.05)


def test_model_tuning_moves_the_phase(tmp_path):
    values, table = read_parameters(CASES / "rotator.params")
    low = expected_response(values, table, 0.0, "1000")[1]
    high = expected_response(values, table, 1.8, "1000")[1]
    assert abs(wrap(high - low)) > 40


def test_model_stops_without_parameters(tmp_path):
    run, _ = run_model(tmp_path, tmp_path / "absent.params", 1.3)
    assert "FATAL" in run.stdout + run.stderr
    assert "cannot read" in run.stdout + run.stderr


def test_model_stops_on_a_missing_parameter(tmp_path):
    lines = (CASES / "rotator.params").read_text().splitlines()
    short = tmp_path / "short.params"
    short.write_text("\n".join(line for line in lines if not line.startswith("follower_output_resistance_ohm")) + "\n")
    run, _ = run_model(tmp_path, short, 1.3)
    assert "FATAL" in run.stdout + run.stderr
    assert "missing" in run.stdout + run.stderr


def test_model_stops_on_a_garbled_parameter(tmp_path):
    text = (CASES / "rotator.params").read_text().replace("follower_gain 0.96", "follower_gain")
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text)
    run, _ = run_model(tmp_path, garbled, 1.3)
    assert "FATAL" in run.stdout + run.stderr


# comparison

def test_worst_error_known():
    assert worst_error([10, 100, -170], [12, 95, 178]) == pytest.approx(12)


def test_worst_error_either_order():
    assert worst_error([0, 30], [3, 31]) == pytest.approx(3)
    assert worst_error([30, 0], [31, 3]) == pytest.approx(3)
    assert worst_error([3, 31], [0, 30]) == pytest.approx(3)


def test_worst_error_unequal_counts():
    with pytest.raises(MeasureError):
        worst_error([1, 2], [1, 2, 3])
    with pytest.raises(MeasureError):
        worst_error([], [])


def synthetic_table(phases, gains, drop=None):
    rows = []
    for state, (phase, gain) in enumerate(zip(phases, gains)):
        if state == drop:
            continue
        time = 1e-6 * (state + 1) + np.arange(201) * 1e-9
        echo = 0.1 * np.sin(2 * math.pi * FREQUENCY * time)
        out = 0.1 * 10 ** (gain / 20) * np.sin(2 * math.pi * FREQUENCY * time + math.radians(phase))
        rows += [(state, t, o, e) for t, o, e in zip(time, out, echo)]
    rows = np.array(rows)
    return {"state": rows[:, 0], "time": rows[:, 1], "out": rows[:, 2], "src": rows[:, 3]}


def test_model_states_known():
    phases = [30, 75, 120, 165, -150, -105, -60, -15]
    gains = [10.8, 10.9, 10.7, 10.9, 10.8, 10.9, 10.7, 10.9]
    states = model_states(synthetic_table(phases, gains))
    for (phase, gain), expected_phase, expected_gain in zip(states, phases, gains):
        assert phase == pytest.approx(expected_phase, abs=0.05)
        assert gain == pytest.approx(expected_gain, abs=0.02)


def test_model_states_missing_state():
    with pytest.raises(MeasureError):
        model_states(synthetic_table([0] * 8, [0] * 8, drop=5))


def test_channel_log(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text("vt_mid 1.34\n" + "".join(f"state {k} {45 * k - 150} {10 + k / 10}\n" for k in range(8)))
    vt_mid, states = channel(log)
    assert vt_mid == pytest.approx(1.34)
    assert states[3] == pytest.approx((-15, 10.3))


def test_channel_log_missing_state(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text("vt_mid 1.34\n" + "".join(f"state {k} 0 10\n" for k in range(7)))
    with pytest.raises(MeasureError):
        channel(log)


def test_channel_log_garbled(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text("vt_mid 1.34\n" + "".join(f"state {k} 0 10\n" for k in range(7)) + "state 7 nan? 10\n")
    with pytest.raises(MeasureError):
        channel(log)


# parameters from block logs

def test_lattice_log(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text("arm 0 0.00025 2.1e-11\narm 1.2 0.00045 2.1e-11\narm 1.8 0.00325 2.1e-11\n")
    values, table = params.lattice(log)
    assert values["lattice_resistor_ohm"] == pytest.approx(4000)
    assert values["lattice_capacitor_f"] == pytest.approx(2.1e-11)
    assert [point for point, _ in table] == [0, 1.2, 1.8]
    assert [conductance for _, conductance in table] == pytest.approx([0, 0.0002, 0.003])


def test_lattice_log_out_of_order(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text("arm 0 0.00025 2.1e-11\narm 1.8 0.00325 2.1e-11\narm 1.2 0.00045 2.1e-11\n")
    with pytest.raises(MeasureError):
        params.lattice(log)


def test_unit_log_sign_and_lag(tmp_path):
    log = tmp_path / "unit.log"
    log.write_text("transconductance 0.00017 179.7 2.6e-14\noutput 1.3e-06 8.6e-15\n")
    (conductance, capacitance), values = params.unit(log)
    assert values["unit_transconductance_s"] == pytest.approx(-0.00017)
    assert values["unit_bandwidth_hz"] == pytest.approx(FREQUENCY / math.tan(math.radians(0.3)), rel=1e-6)
    assert (conductance, capacitance) == pytest.approx((1.3e-06, 8.6e-15))

    log.write_text("transconductance 0.00017 -0.3 2.6e-14\noutput 1.3e-06 8.6e-15\n")
    _, values = params.unit(log)
    assert values["unit_transconductance_s"] == pytest.approx(0.00017)


def test_unit_log_leading(tmp_path):
    log = tmp_path / "unit.log"
    log.write_text("transconductance 0.00017 -179.7 2.6e-14\noutput 1.3e-06 8.6e-15\n")
    with pytest.raises(MeasureError):
        params.unit(log)


def test_transimpedance_log(tmp_path):
    natural, quality, low = 7.3e7, 0.58, 6000.0
    x = 5e6 / natural
    point = low / complex(1 - x * x, x / quality)
    log = tmp_path / "transimpedance.log"
    log.write_text(f"output_level 0.97 0.99\ntransimpedance {low} 5.5e7\n"
                   f"at_frequency {abs(point)} {math.degrees(cmath.phase(point))}\n")
    values = params.transimpedance(log)
    assert values["transimpedance_natural_hz"] == pytest.approx(natural, rel=1e-6)
    assert values["transimpedance_q"] == pytest.approx(quality, rel=1e-6)
    assert values["transimpedance_ohm"] == pytest.approx(low)
    assert values["output_common_mode_v"] == pytest.approx(0.97)


def test_transimpedance_log_not_low_pass(tmp_path):
    log = tmp_path / "transimpedance.log"
    log.write_text("output_level 0.97 0.99\ntransimpedance 6000 5.5e7\nat_frequency 5000 -1\n")
    with pytest.raises(MeasureError):
        params.transimpedance(log)
    log.write_text("output_level 0.97 0.99\ntransimpedance 6000 5.5e7\nat_frequency 5900 6.8\n")
    with pytest.raises(MeasureError):
        params.transimpedance(log)


def test_transimpedance_log_false_operating_point(tmp_path):
    log = tmp_path / "transimpedance.log"
    log.write_text("output_level 0.547 0.891\ntransimpedance 6600 1.8e7\nat_frequency 6420 -21.7\n")
    with pytest.raises(MeasureError):
        params.transimpedance(log)


def test_reference_log(tmp_path):
    log = tmp_path / "bias.log"
    log.write_text("ref_ok_delay 1.5e-07\n")
    assert params.reference(log) == {"ref_ok_delay_s": pytest.approx(1.5e-07)}
    log.write_text("ref_ok_delay -2e-09\n")
    with pytest.raises(MeasureError):
        params.reference(log)
    log.write_text("ref_ok_delay 1.5e-07\nref_ok_delay 1.6e-07\n")
    with pytest.raises(MeasureError):
        params.reference(log)
    log.write_text("nothing here\n")
    with pytest.raises(MeasureError):
        params.reference(log)


# ngspice's two streams

FAKE_NGSPICE = """#!/bin/sh
printf 'arm 1.2 0.00053'
printf 'Note: Starting dynamic gmin stepping\\n' >&2
printf ' -4.4e-14 2.1e-11\\n'
printf 'Note: Dynamic gmin stepping completed\\n' >&2
"""


def fake_ngspice(folder, text):
    tools = folder / "tools"
    tools.mkdir()
    tool = tools / "ngspice"
    tool.write_text(text)
    tool.chmod(0o755)
    return tools


def test_simulate_keeps_notes_out_of_the_log(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path, FAKE_NGSPICE)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    log = params.simulate("quadrature", run, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert tagged_lines(log, "arm", 4) == [[1.2, 0.00053, -4.4e-14, 2.1e-11]]
    assert "gmin" not in log.read_text()
    assert "gmin stepping" in (run / "quadrature.err").read_text()


def test_simulate_fails_on_an_error_in_either_stream(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path, "#!/bin/sh\necho 'arm 1.2 0.00053 -4.4e-14 2.1e-11'\necho 'Error: no such vector' >&2\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(MeasureError):
        params.simulate("quadrature", run, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_note_inside_an_echoed_line_is_refused(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text("arm 1.2 0.00053Note: Starting dynamic gmin stepping\n -4.4e-14 2.1e-11\n")
    with pytest.raises(MeasureError):
        tagged_lines(log, "arm", 4)
    log.write_text("arm 1.2 0.00053\nNote: Starting dynamic gmin stepping\n -4.4e-14 2.1e-11\n")
    with pytest.raises(MeasureError):
        tagged_lines(log, "arm", 4)
