import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from phase import MeasureError, read_table, relative_phase, tagged_lines, wrap

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
from model import STEP_TIME_S, channel, channel_runs, model_states, settle_time, worst_error, worst_gain_error  # noqa: E402

FREQUENCY = 5e6
CODES = ["1000", "1010", "0010", "1110", "1100", "1111", "0011", "1011"]


def read_parameters(path):
    values, table = {}, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "lattice_point":
            table.append(tuple(float(word) for word in words[1:]))
        else:
            values[words[0]] = float(words[1])
    return values, table


def weights(code):
    d1, d2, d3, d4 = (bit == "1" for bit in code)
    weight_i = (5 if d3 else 7) * (-1 if d2 else 1) if d1 else 0
    weight_q = (5 if d1 else 7) * (-1 if d4 else 1) if d3 else 0
    return weight_i, weight_q


def path_admittance(values, table, tuning, code, s, follower_input=True, muted_gates=True):
    """The model's nodal admittance matrix: lattice input and output, follower output, I and Q."""
    points = [row[0] for row in table]
    arm_g, arm_c, in_g, in_c, out_g, out_c = (np.interp(tuning, points, [row[k] for row in table]) for k in range(1, 7))
    arm = arm_g + s * arm_c
    cross = s * values["lattice_capacitor_f"]
    source = 2 / values["source_resistance_ohm"]

    def entry(name):
        return values[f"follower_{name}_conductance_s"] + s * values[f"follower_{name}_capacitance_f"]

    def gates(units):
        enabled = values["unit_input_conductance_s"] + s * values["unit_input_capacitance_f"]
        muted = values["unit_muted_input_conductance_s"] + s * values["unit_muted_input_capacitance_f"]
        return units * enabled + (7 - units) * (muted if muted_gates else enabled)

    own = entry("input") if follower_input else 0
    reverse = entry("reverse") if follower_input else 0
    i_g = 1 / values["quadrature_i_resistor_ohm"]
    q_g = 1 / values["quadrature_q_resistor_ohm"]
    tap_g = 1 / values["quadrature_tap_resistor_ohm"]
    q_cap = s * values["quadrature_q_capacitor_f"]
    weight_i, weight_q = weights(code)
    return np.array([
        [source + arm + cross + in_g + s * in_c, cross - arm, 0, 0, 0],
        [cross - arm, arm + cross + out_g + s * out_c + own, reverse, 0, 0],
        [0, entry("forward"), entry("output") + i_g + tap_g + q_cap, -i_g, -q_cap],
        [0, 0, -i_g, i_g + s * values["quadrature_i_capacitance_f"] + gates(abs(weight_i)), 0],
        [0, 0, -q_cap, 0, q_g + q_cap + s * values["quadrature_q_capacitance_f"] + gates(abs(weight_q))],
    ]), source


def expected_response(values, table, tuning, code, **leave_out):
    """The model's equations in the frequency domain: gain and phase of the output against the echo."""
    s = 2j * math.pi * FREQUENCY
    admittance, source = path_admittance(values, table, tuning, code, s, **leave_out)
    nodes = np.linalg.solve(admittance, np.array([source, 0, 0, 0, 0]))

    weight_i, weight_q = weights(code)
    group = "diagonal" if weight_i and weight_q else "axis"
    current = values["unit_transconductance_s"] * (weight_i * nodes[3] + weight_q * nodes[4])
    current /= 1 + s / (2 * math.pi * values["unit_bandwidth_hz"])
    natural = 2 * math.pi * values[f"transimpedance_{group}_natural_hz"]
    quality = values[f"transimpedance_{group}_q"]
    response = values[f"transimpedance_{group}_ohm"] * current / (1 + s / (natural * quality) + (s / natural) ** 2)
    return 20 * math.log10(abs(response)), math.degrees(cmath.phase(response))


def gate_path(table, start, end, duration, step=0.5e-9):
    """A gate that follows dv/dt = (end - v) / tau(v) from start, sampled every step."""
    points = [row[0] for row in table]
    lags = [row[-1] for row in table]
    levels = [start]
    for _ in range(int(round(duration / step))):
        level = levels[-1]
        levels.append(level + (end - level) * (1 - math.exp(-step / np.interp(level, points, lags))))
    return np.arange(len(levels)) * step, np.array(levels)


def run_bench(folder, bench, arguments):
    vvp = folder / f"{bench}.vvp"
    sources = [ROOT / "model" / "rotator.sv", ROOT / "rtl" / "sequencer.sv", ROOT / "benches" / f"{bench}.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)], check=True)
    output = folder / f"{bench}.txt"
    return subprocess.run(["vvp", "-n", str(vvp), *arguments, f"+out={output}"], capture_output=True, text=True), output


def run_model(folder, parameter_file, tuning):
    return run_bench(folder, "model_phase_tb", [f"+params={parameter_file}", f"+vt={tuning}"])


def run_step(folder, parameter_file, start, end):
    run, output = run_bench(folder, "model_vt_step_tb", [f"+params={parameter_file}", f"+from={start}", f"+to={end}"])
    assert run.returncode == 0 and "FATAL" not in run.stdout + run.stderr, run.stdout + run.stderr
    return read_table(output)


def edited_parameters(folder, old, new):
    text = (CASES / "rotator.params").read_text()
    assert old in text
    path = folder / "edited.params"
    path.write_text(text.replace(old, new))
    return path


# the model in icarus

@pytest.mark.parametrize("tuning", [1.15, 1.3])
def test_model_follows_its_equations(tmp_path, tuning):
    values, table = read_parameters(CASES / "rotator.params")
    run, output = run_model(tmp_path, CASES / "rotator.params", tuning)
    assert run.returncode == 0, run.stdout + run.stderr
    states = model_states(read_table(output))
    for (phase, gain), code in zip(states, CODES):
        expected_gain, expected_phase = expected_response(values, table, tuning, code)
        assert abs(wrap(phase - expected_phase)) < 0.03
        assert gain == pytest.approx(expected_gain, abs=0.01)


def test_equations_carry_the_follower_input_and_muted_gates():
    values, table = read_parameters(CASES / "rotator.params")
    for code in CODES:
        phase = expected_response(values, table, 1.3, code)[1]
        assert abs(wrap(expected_response(values, table, 1.3, code, follower_input=False)[1] - phase)) > 0.5
    for code in ("1010", "1110"):
        phase = expected_response(values, table, 1.3, code)[1]
        assert abs(wrap(expected_response(values, table, 1.3, code, muted_gates=False)[1] - phase)) > 0.2


def test_model_tuning_moves_the_phase():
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
    short.write_text("\n".join(line for line in lines if not line.startswith("follower_reverse_capacitance_f")) + "\n")
    run, _ = run_model(tmp_path, short, 1.3)
    assert "FATAL" in run.stdout + run.stderr
    assert "missing" in run.stdout + run.stderr


def test_model_stops_on_a_garbled_parameter(tmp_path):
    run, _ = run_model(tmp_path, edited_parameters(tmp_path, "unit_muted_input_capacitance_f 1.4e-14",
                                                   "unit_muted_input_capacitance_f"), 1.3)
    assert "FATAL" in run.stdout + run.stderr


def test_model_stops_on_a_short_lattice_point(tmp_path):
    run, _ = run_model(tmp_path, edited_parameters(tmp_path, "2.4e-13 4.1e-06 2.3e-13 4.9e-07",
                                                   "2.4e-13 4.1e-06 2.3e-13"), 1.3)
    assert "FATAL" in run.stdout + run.stderr
    assert "bad line" in run.stdout + run.stderr


def test_model_stops_on_lattice_points_out_of_order(tmp_path):
    run, _ = run_model(tmp_path, edited_parameters(tmp_path, "lattice_point 1.4 ", "lattice_point 1.25 "), 1.3)
    assert "FATAL" in run.stdout + run.stderr
    assert "out of order" in run.stdout + run.stderr


# vt lag

def test_gate_follows_its_time_constants(tmp_path):
    _, table = read_parameters(CASES / "rotator.params")
    run = run_step(tmp_path, CASES / "rotator.params", 0.0, 1.3)
    after = run["time"] >= STEP_TIME_S
    time = run["time"][after] - run["time"][after][0]
    gate = run["gate"][after]
    assert run["gate"][~after] == pytest.approx(0.0, abs=1e-12)
    assert np.all(np.diff(gate) >= 0) and gate[-1] == pytest.approx(1.3, abs=2e-4)

    # against the same law in python, and against a gate twice as slow or fast
    reference_time, reference = gate_path(table, 0.0, 1.3, 5e-6)
    expected = np.interp(time, reference_time, reference)
    assert np.max(np.abs(gate - expected)) < 0.01
    for factor in (0.5, 2.0):
        scaled = [row[:-1] + (row[-1] * factor,) for row in table]
        other_time, other = gate_path(scaled, 0.0, 1.3, 5e-6)
        assert np.max(np.abs(gate - np.interp(time, other_time, other))) > 0.1


def test_gate_time_constant_from_a_small_step(tmp_path):
    run = run_step(tmp_path, CASES / "rotator.params", 1.6, 1.7)
    after = run["time"] > STEP_TIME_S
    time = run["time"][after] - STEP_TIME_S
    remaining = 1.7 - run["gate"][after]
    window = (time > 0.1e-6) & (time < 1.5e-6)
    slope = np.polyfit(time[window], np.log(remaining[window]), 1)[0]
    assert -1 / slope == pytest.approx(5e-7, rel=0.02)


def test_gate_falls_as_it_rises(tmp_path):
    run = run_step(tmp_path, CASES / "rotator.params", 1.7, 1.6)
    after = run["time"] > STEP_TIME_S
    time = run["time"][after] - STEP_TIME_S
    assert np.interp(5e-7, time, run["gate"][after]) == pytest.approx(1.6 + 0.1 * math.exp(-1), abs=1e-3)


def test_phase_follows_the_gate(tmp_path):
    values, table = read_parameters(CASES / "rotator.params")
    run = run_step(tmp_path, CASES / "rotator.params", 1.1, 1.4)
    final = relative_phase(run["time"], run["out"], run["src"], FREQUENCY, run["time"][-1] - 1 / FREQUENCY)
    expected_final = expected_response(values, table, 1.4, "1000")[1]

    # the path trails the gate by some 20 ns, so the phase is taken where the gate has slowed down
    for delay in (1e-6, 1.5e-6):
        phase = relative_phase(run["time"], run["out"], run["src"], FREQUENCY, STEP_TIME_S + delay - 0.5 / FREQUENCY)
        misses = []
        for factor in (1.0, 0.5, 2.0):
            scaled = [row[:-1] + (row[-1] * factor,) for row in table]
            gate_time, gate = gate_path(scaled, 1.1, 1.4, delay)
            expected = expected_response(values, table, gate[-1], "1000")[1]
            misses.append(abs(wrap((phase - final) - (expected - expected_final))))
        assert misses[0] < 0.4
        assert min(misses[1:]) > 1.0


def test_settle_time_known():
    time = np.arange(0, 7e-6, 1e-9)
    echo = 0.1 * np.sin(2 * math.pi * FREQUENCY * time)
    lag = np.where(time < STEP_TIME_S, 20.0, 20.0 * np.exp(-np.clip(time - STEP_TIME_S, 0, None) / 0.5e-6))
    out = 0.3 * np.sin(2 * math.pi * FREQUENCY * time + np.radians(lag))
    found = settle_time({"time": time, "out": out, "src": echo})
    assert found == pytest.approx(0.5e-6 * math.log(10), abs=0.02e-6)


def test_settle_time_takes_the_last_excursion():
    time = np.arange(0, 7e-6, 1e-9)
    echo = 0.1 * np.sin(2 * math.pi * FREQUENCY * time)
    lag = np.where((time > STEP_TIME_S + 1.0e-6) & (time < STEP_TIME_S + 1.4e-6), 5.0, 0.0)
    lag = np.where(time < STEP_TIME_S + 0.2e-6, 8.0, lag)
    out = 0.3 * np.sin(2 * math.pi * FREQUENCY * time + np.radians(lag))
    found = settle_time({"time": time, "out": out, "src": echo})
    assert 1.4e-6 < found < 1.6e-6


def test_settle_time_refuses_a_run_that_ends_unsettled():
    time = np.arange(0, 3e-6, 1e-9)
    echo = 0.1 * np.sin(2 * math.pi * FREQUENCY * time)
    lag = 20.0 * np.exp(-np.clip(time - STEP_TIME_S, 0, None) / 0.5e-6)
    out = 0.3 * np.sin(2 * math.pi * FREQUENCY * time + np.radians(lag))
    with pytest.raises(MeasureError):
        settle_time({"time": time, "out": out, "src": echo})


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


def channel_text(shares=(0.5, 0.25, 0.75), states=8, extra=""):
    text = ""
    for index, share in enumerate(shares):
        text += f"tuning {share} {1.1 + 0.1 * index}\n"
        text += "".join(f"state {share} {k} {45 * k - 150 + index} {10 + k / 10}\n" for k in range(states))
    return text + extra


def test_channel_log(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text(channel_text())
    found = channel(log)
    assert list(found) == [0.5, 0.25, 0.75]
    assert found[0.25][0] == pytest.approx(1.2)
    assert found[0.75][1][3] == pytest.approx((-13, 10.3))


def test_channel_log_missing_state(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text(channel_text(states=7))
    with pytest.raises(MeasureError):
        channel(log)


def test_channel_log_missing_share(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text(channel_text(shares=(0.5, 0.25)))
    with pytest.raises(MeasureError):
        channel(log)


def test_channel_log_garbled(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text(channel_text(extra="state 0.5 7 nan? 10\n"))
    with pytest.raises(MeasureError):
        channel(log)


def test_worst_gain_error_either_order():
    assert worst_gain_error([11.0, 11.2], [11.05, 11.0]) == pytest.approx(0.2)
    assert worst_gain_error([11.2, 11.0], [11.0, 11.05]) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        worst_gain_error([1.0], [1.0, 2.0])


# parameters from block logs

def lattice_text(points=((0, 0.00027, 4e-7), (1.2, 0.00053, 4.8e-7), (1.8, 0.00314, 5e-7)), cross=2.1e-11):
    text = ""
    for tuning, conductance, lag in points:
        text += f"arm {tuning} {conductance} -4.4e-14 {cross}\n"
        text += f"input_port {tuning} {conductance + 4e-6} {cross + 0.19e-12}\n"
        text += f"output_port {tuning} {conductance + 4e-6} {cross + 0.18e-12}\n"
        text += f"gate {tuning} {lag}\n"
    return text


def test_lattice_log(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text(lattice_text())
    values, table = params.lattice(log)
    assert values["lattice_capacitor_f"] == pytest.approx(2.1e-11)
    assert [row[0] for row in table] == [0, 1.2, 1.8]
    assert [row[1] for row in table] == pytest.approx([0.00027, 0.00053, 0.00314])
    assert table[1][2] == pytest.approx(-4.4e-14)
    assert table[1][3:7] == pytest.approx((4e-6, 0.234e-12, 4e-6, 0.224e-12), rel=1e-6)
    assert [row[7] for row in table] == pytest.approx([4e-7, 4.8e-7, 5e-7])


def test_lattice_log_out_of_order(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text(lattice_text(((0, 0.00027, 4e-7), (1.8, 0.00314, 5e-7), (1.2, 0.00053, 4.8e-7))))
    with pytest.raises(MeasureError):
        params.lattice(log)


def test_lattice_log_missing_gate(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text("\n".join(line for line in lattice_text().splitlines() if line != "gate 1.2 4.8e-07") + "\n")
    with pytest.raises(MeasureError):
        params.lattice(log)


def test_lattice_log_moving_cross_arm(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text(lattice_text().replace("arm 1.8 0.00314 -4.4e-14 2.1e-11", "arm 1.8 0.00314 -4.4e-14 2.2e-11"))
    with pytest.raises(MeasureError):
        params.lattice(log)


def gate_table(lag):
    return [(tuning, 0, 0, 0, 0, 0, 0, lag) for tuning in (0.0, 0.9, 1.8)]


def test_gate_rise_of_a_fixed_time_constant():
    half, settled = params.gate_rise(gate_table(5e-7), 0.0, 1.8)
    assert half == pytest.approx(5e-7 * math.log(2), rel=0.01)
    assert settled == pytest.approx(5e-7 * math.log(100), rel=0.01)


def test_gate_check(tmp_path):
    log = tmp_path / "lattice.log"
    half, settled = 100.5e-9 + 5e-7 * math.log(2), 100.5e-9 + 5e-7 * math.log(100)
    log.write_text(f"gate_step 0 1.8 {half} {settled}\n")
    assert params.gate_check(log, gate_table(5e-7)) == pytest.approx((5e-7 * math.log(2), 5e-7 * math.log(100)))
    for table in (gate_table(2.5e-7), gate_table(1e-6)):
        with pytest.raises(MeasureError):
            params.gate_check(log, table)
    log.write_text(f"gate_step 0 1.8 {settled} {half}\n")
    with pytest.raises(MeasureError):
        params.gate_check(log, gate_table(5e-7))
    log.write_text(f"gate_step 1.8 0 {half} {settled}\n")
    with pytest.raises(MeasureError):
        params.gate_check(log, gate_table(5e-7))


def follower_text(own, reverse, forward, output, level=1.12):
    """The follower deck's lines for a known admittance matrix: inputs driven with the output open, then the reverse."""
    gain = -forward / output
    open_input = own + reverse * gain
    return (f"output_level {level}\nforward {gain.real} {gain.imag} {open_input.real} {open_input.imag}\n"
            f"reverse {output.real} {output.imag} {reverse.real} {reverse.imag}\n")


def test_follower_log(tmp_path):
    omega = 2 * math.pi * FREQUENCY
    own, reverse = complex(4e-8, omega * 3.28e-12), complex(-4e-8, -omega * 3.24e-12)
    forward, output = complex(-5.57e-3, -omega * 2.5e-12), complex(5.67e-3, omega * 2.94e-12)
    log = tmp_path / "follower.log"
    log.write_text(follower_text(own, reverse, forward, output))
    level, values = params.follower(log)
    assert level == pytest.approx(1.12)
    assert values["follower_input_capacitance_f"] == pytest.approx(3.28e-12, rel=1e-9)
    assert values["follower_input_conductance_s"] == pytest.approx(4e-8, rel=1e-6)
    assert values["follower_reverse_capacitance_f"] == pytest.approx(-3.24e-12, rel=1e-9)
    assert values["follower_forward_conductance_s"] == pytest.approx(-5.57e-3, rel=1e-9)
    assert values["follower_forward_capacitance_f"] == pytest.approx(-2.5e-12, rel=1e-9)
    assert values["follower_output_conductance_s"] == pytest.approx(5.67e-3, rel=1e-9)
    assert values["follower_output_capacitance_f"] == pytest.approx(2.94e-12, rel=1e-9)


def test_follower_log_inverted(tmp_path):
    omega = 2 * math.pi * FREQUENCY
    log = tmp_path / "follower.log"
    log.write_text(follower_text(complex(0, omega * 3e-12), complex(0, -omega * 3e-12), complex(5.57e-3, 0),
                                 complex(5.67e-3, 0)))
    with pytest.raises(MeasureError):
        params.follower(log)


def test_follower_log_missing_line(tmp_path):
    log = tmp_path / "follower.log"
    log.write_text("output_level 1.12\nforward 0.98 -0.002 -2e-7 2.9e-6\n")
    with pytest.raises(MeasureError):
        params.follower(log)


UNIT = ("transconductance 1 0.000324 179.66\ninput 1 8.5e-09 1.95e-13\noutput 1 7.2e-06 4.6e-14\n"
        "transconductance 0 1e-14 -16\ninput 0 5.2e-12 1.36e-14\noutput 0 4.8e-08 6.3e-14\n")


def test_unit_log_sign_and_lag(tmp_path):
    log = tmp_path / "unit.log"
    log.write_text(UNIT)
    outputs, values = params.unit(log)
    assert values["unit_transconductance_s"] == pytest.approx(-0.000324)
    assert values["unit_bandwidth_hz"] == pytest.approx(FREQUENCY / math.tan(math.radians(0.34)), rel=1e-6)
    assert values["unit_input_capacitance_f"] == pytest.approx(1.95e-13)
    assert values["unit_muted_input_capacitance_f"] == pytest.approx(1.36e-14)
    assert values["unit_muted_input_conductance_s"] == pytest.approx(5.2e-12)
    assert outputs[1] == pytest.approx([7.2e-06, 4.6e-14])
    assert outputs[0] == pytest.approx([4.8e-08, 6.3e-14])

    log.write_text(UNIT.replace("0.000324 179.66", "0.000324 -0.34"))
    _, values = params.unit(log)
    assert values["unit_transconductance_s"] == pytest.approx(0.000324)


def test_unit_log_leading(tmp_path):
    log = tmp_path / "unit.log"
    log.write_text(UNIT.replace("0.000324 179.66", "0.000324 -179.66"))
    with pytest.raises(MeasureError):
        params.unit(log)


def test_unit_log_not_muted(tmp_path):
    log = tmp_path / "unit.log"
    log.write_text(UNIT.replace("transconductance 0 1e-14", "transconductance 0 2e-5"))
    with pytest.raises(MeasureError):
        params.unit(log)


def test_unit_log_one_state_missing(tmp_path):
    log = tmp_path / "unit.log"
    log.write_text(UNIT.replace("input 0 5.2e-12 1.36e-14\n", ""))
    with pytest.raises(MeasureError):
        params.unit(log)
    log.write_text(UNIT.replace("input 0 ", "input 1 "))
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
    assert values["natural_hz"] == pytest.approx(natural, rel=1e-6)
    assert values["q"] == pytest.approx(quality, rel=1e-6)
    assert values["ohm"] == pytest.approx(low)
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


# prints the share of the deck's loop as its tuning, and each state's phase 45 degrees apart
FAKE_CHANNEL = """#!/bin/sh
share=$(sed -n 's/^foreach share //p' "$2")
echo "tuning $share 1.$(echo $share | tr -d .)"
for k in 0 1 2 3 4 5 6 7; do echo "state $share $k $((45 * k)) 10"; done
"""


def test_channel_runs_one_share_each(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path, FAKE_CHANNEL)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    found = channel(channel_runs(run, tmp_path / "header.spice", tmp_path / "cells.spice"))
    assert list(found) == [0.5, 0.25, 0.75]
    assert [found[share][0] for share in found] == [1.05, 1.025, 1.075]
    assert found[0.25][1][3] == (135, 10)
    assert "foreach share 0.75\n" in (run / "channel_three_quarter.sp").read_text()
    assert "0.5 0.25" not in (run / "channel_quarter.sp").read_text()


def test_simulate_refuses_a_line_it_cannot_find(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path, FAKE_CHANNEL)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(MeasureError):
        params.simulate("channel", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                        lines={"foreach share 0.5 0.75": "foreach share 0.5"})


def test_note_inside_an_echoed_line_is_refused(tmp_path):
    log = tmp_path / "lattice.log"
    log.write_text("arm 1.2 0.00053Note: Starting dynamic gmin stepping\n -4.4e-14 2.1e-11\n")
    with pytest.raises(MeasureError):
        tagged_lines(log, "arm", 4)
    log.write_text("arm 1.2 0.00053\nNote: Starting dynamic gmin stepping\n -4.4e-14 2.1e-11\n")
    with pytest.raises(MeasureError):
        tagged_lines(log, "arm", 4)


# transistor VT steps

def test_vt_step_split():
    from vt_step import split

    table = {"time": np.array([0.0, 1e-6, 2e-6, 3e-6]), "out": np.array([1.0, 2.0, 3.0, 4.0])}
    part = split(table, 2e-6)
    assert list(part["time"]) == [0.0, 1e-6]
    assert list(part["out"]) == [1.0, 2.0]


def test_vt_step_refuses_a_folder_without_cells(tmp_path):
    from vt_step import measure

    with pytest.raises(MeasureError):
        measure(tmp_path)
