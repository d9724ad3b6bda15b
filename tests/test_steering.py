import math
from pathlib import Path

import numpy as np
import pytest

import array_table
import steering
from model import compile_model, icarus
from phase import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "steering"
PARAMETERS = ROOT / "tests" / "cases" / "model" / "rotator.params"


def ideal_table(path, shift_deg=90.0):
    """Eight states 45 degrees apart at 0 dB, all turned by shift_deg from code 100 to code 200."""
    lines = ["corner tt", "vdd 1.8", "code vt state phase_deg gain_db"]
    for code in range(256):
        turn = shift_deg * min(max((code - 100) / 100, 0), 1)
        lines += [f"{code:.1f} {code / 255 * 1.8:.6f} {state} {(45 * state + turn + 180) % 360 - 180:.5f} 0.0"
                  for state in range(8)]
    path.write_text("\n".join(lines) + "\n")
    return steering.read(path)


# array factor of known arrays

def test_equal_phases_point_broadside_with_textbook_sidelobe():
    found = steering.beam(np.ones(4))
    assert found.angle == pytest.approx(0, abs=0.01)
    assert found.level_db == pytest.approx(0, abs=1e-6)
    assert found.sidelobe_db == pytest.approx(-11.30, abs=0.02)


def test_progressive_phase_points_at_its_angle():
    found = steering.beam(np.exp(1j * np.radians([0, -90, -180, -270])))
    assert found.angle == pytest.approx(30, abs=0.01)
    assert found.sidelobe_db == pytest.approx(-11.30, abs=0.02)


def test_wrong_sign_of_progression_moves_the_beam_to_the_other_side():
    assert steering.beam(np.exp(1j * np.radians([0, 90, 180, 270]))).angle == pytest.approx(-30, abs=0.01)


def test_progression_for_a_target():
    assert steering.progressive(30) == pytest.approx([0, -90, -180, -270])
    assert steering.beam(np.exp(1j * np.radians(steering.progressive(-42)))).angle == pytest.approx(-42, abs=0.01)


def test_phase_error_lowers_the_main_lobe():
    found = steering.beam(np.exp(1j * np.radians([0, 60, 60, 0])))
    assert found.angle == pytest.approx(0, abs=0.01)
    assert found.level_db == pytest.approx(20 * math.log10(abs(2 + 2 * np.exp(1j * math.pi / 3)) / 4), abs=0.01)


def test_array_factor_follows_equation_one():
    weights = np.array([1, 0.5j, -0.25, 2])
    angle = 17.0
    x = math.pi * math.sin(math.radians(angle))
    expected = sum(weight * np.exp(1j * m * x) for m, weight in enumerate(weights))
    assert steering.array_factor(weights, [angle])[0] == pytest.approx(expected)


def test_newton_finds_the_peak_of_a_tilted_array():
    weights = np.exp(1j * np.radians([0, -70, -150, -200])) * np.array([1, 0.8, 1.2, 0.9])
    coupling = [sum(weights[m + k] * np.conj(weights[m]) for m in range(4 - k)) for k in range(1, 4)]
    x = steering.newton_peak([np.array(c) for c in coupling])
    assert math.degrees(math.asin(x / math.pi)) == pytest.approx(steering.beam(weights).angle, abs=0.01)


# worst and spans

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert steering.worst([0.2, -0.7]) == -0.7
    assert steering.worst([-0.7, 0.2]) == -0.7
    assert steering.worst([(1.0, 5), (3.0, -2)], key=lambda item: item[0]) == (3.0, -2)
    assert steering.worst([(3.0, -2), (1.0, 5)], key=lambda item: item[0]) == (3.0, -2)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        steering.worst([])


def test_spans_join_consecutive_targets():
    assert steering.spans([5, 1, 2, 3, -4]) == "-4, 1 to 3, 5"
    assert steering.spans([]) == "none"


# tables

def test_table_reads_and_interpolates():
    table = steering.read(CASES / "short_table.txt")
    assert table.corner == "tt" and table.vdd == 1.8
    gains = table.at([0, 255])
    assert np.degrees(np.angle(gains[2])) == pytest.approx([90, 90])
    assert np.abs(gains) == pytest.approx(np.ones((8, 2)))


@pytest.mark.parametrize("name", ["garbled_table.txt", "state_missing_table.txt", "no_header_table.txt", "absent.txt"])
def test_bad_table_fails(name):
    with pytest.raises(MeasureError):
        steering.read(CASES / name)


def test_code_outside_the_table_fails():
    with pytest.raises(MeasureError):
        steering.read(CASES / "short_table.txt").at([256])


def test_load_needs_every_corner(tmp_path):
    ideal_table(tmp_path / "table-tt.txt")
    with pytest.raises(MeasureError):
        steering.load(tmp_path)


# settings

@pytest.mark.parametrize("target", [-60, -17, 0, 23, 60])
def test_settings_from_an_ideal_table_point_at_the_target(tmp_path, target):
    table = ideal_table(tmp_path / "table.txt")
    settings = steering.choose(table, target)
    found = steering.beam(steering.weights_of(table, settings))
    assert found.angle == pytest.approx(target, abs=0.15)
    assert found.level_db > -0.01


def test_settings_follow_the_progression_not_its_mirror(tmp_path):
    table = ideal_table(tmp_path / "table.txt")
    phases = np.degrees(np.angle(steering.weights_of(table, steering.choose(table, 30))))
    steps = (np.diff(phases) + 180) % 360 - 180
    assert steps == pytest.approx([-90, -90, -90], abs=1.0)


def test_one_shared_vt_reaches_only_what_its_states_allow(tmp_path):
    table = ideal_table(tmp_path / "table.txt")
    groups = ((0, 1, 2, 3),)
    chosen = steering.settle(table, groups, steering.search(table, groups, jobs=2))
    for target in (0, 14, 30, 49):
        assert chosen[target] is not None
        assert abs(steering.beam(steering.weights_of(table, chosen[target])).angle - target) <= 0.5
    codes = {code for code in (code for _, code in chosen[30])}
    assert len(codes) == 1
    assert chosen[2] is None and chosen[-2] is None


def test_groups_must_hold_every_channel_once(tmp_path):
    table = ideal_table(tmp_path / "table.txt")
    with pytest.raises(MeasureError):
        steering.search(table, ((0, 1), (1, 3)))


# model runs

def synthetic_run(gain, lag_deg):
    time = np.arange(0, 8 * 201) % 201 * 1e-9 + np.repeat(np.arange(8), 201) * 1e-6
    state = np.repeat(np.arange(8), 201)
    echo = 0.1 * np.sin(2 * math.pi * 5e6 * time)
    out = gain * 0.1 * np.sin(2 * math.pi * 5e6 * time - np.radians(lag_deg + 10 * state))
    return {"state": state, "time": time, "out": out, "src": echo}


def test_table_point_gain_and_phase_from_a_known_signal():
    found = array_table.states(synthetic_run(2.0, 30))
    assert found[0] == pytest.approx((-30, 20 * math.log10(2)), abs=1e-3)
    assert found[3][0] == pytest.approx(-60, abs=1e-3)


def test_table_point_without_a_state_fails():
    run = synthetic_run(1.0, 0)
    keep = run["state"] != 5
    with pytest.raises(MeasureError):
        array_table.states({name: values[keep] for name, values in run.items()})


def test_refinement_covers_only_moving_intervals():
    still = [(0.0, 0.0)] * 8
    coarse = {0: still, 8: still, 16: [(2.0, 0.0)] + still[1:], 24: [(2.1, 0.0)] + still[1:]}
    assert array_table.refine(coarse) == pytest.approx(list(np.arange(8.5, 16, 0.5)))


def test_supply_is_the_last_lattice_point():
    assert array_table.supply(PARAMETERS) == pytest.approx(
        float([line for line in PARAMETERS.read_text().splitlines() if line.startswith("lattice_point")][-1].split()[1]))
    with pytest.raises(MeasureError):
        array_table.supply(CASES / "absent.params")


def test_echo_amplitude_of_a_known_sum():
    time = np.arange(0, 401) * 1e-9 + 3e-6
    run = {"time": time, "sum": 0.37 * np.sin(2 * math.pi * 5e6 * time + 1.0),
           "echo": 0.1 * np.sin(2 * math.pi * 5e6 * time)}
    assert steering.echo_amplitude(run) == pytest.approx(3.7, rel=1e-4)


def test_echo_bench_follows_the_array_factor(tmp_path):
    """Four model channels in states 0 to 3 at one code: the summed echo against the single channels' gains."""
    compile_model(tmp_path, array_table.BENCH)
    compile_model(tmp_path, steering.ECHO_BENCH)
    vdd = array_table.supply(PARAMETERS)
    code = 180
    gains = [10 ** (gain / 20) * np.exp(1j * math.radians(phase))
             for phase, gain in array_table.point(tmp_path, PARAMETERS, code, vdd)[:4]]
    arguments = []
    for channel in range(4):
        arguments += [f"+state{channel}={channel}", f"+vt{channel}={code / 255 * vdd:.6f}"]
    found = {}
    for arrival in (-14.5, 14.5):
        run = icarus(tmp_path, PARAMETERS, f"echo{arrival}", [*arguments, f"+arrival={arrival}"], steering.ECHO_BENCH)
        found[arrival] = steering.echo_amplitude(run)
        expected = abs(steering.array_factor(gains, [arrival])[0])
        assert found[arrival] == pytest.approx(expected, rel=0.01)
    assert abs(found[-14.5] - found[14.5]) > 0.2 * max(found.values())


def test_echo_bench_without_settings_fails(tmp_path):
    compile_model(tmp_path, steering.ECHO_BENCH)
    with pytest.raises(MeasureError):
        icarus(tmp_path, PARAMETERS, "unset", ["+arrival=0"], steering.ECHO_BENCH)


def test_fixed_reference_scales_codes_and_holds_full_scale(tmp_path):
    table = ideal_table(tmp_path / "table.txt")
    settings = [(0, 150), (0, 240)]
    scaled = steering.weights_of(table, settings, 1.8 / 1.62)
    assert np.degrees(np.angle(scaled)) == pytest.approx([90 * (150 * 1.8 / 1.62 - 100) / 100, 90], abs=1e-6)
    assert np.degrees(np.angle(steering.weights_of(table, settings))) == pytest.approx([45, 90], abs=1e-6)


def test_summary_takes_the_worst_target_in_either_order():
    ideal = {10: -11.3, 20: -11.0}
    first = {10: steering.Beam(10.3, -0.1, -12.0), 20: steering.Beam(19.0, -0.5, -9.0)}
    second = dict(reversed(list(first.items())))
    line = steering.summary("tt", first, ideal)
    assert line == steering.summary("tt", second, ideal)
    assert line.split() == ["tt", "1", "-1.00", "20", "-0.50", "20", "-9.00", "20", "2.00", "20"]
