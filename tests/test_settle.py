import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from phase import MeasureError
from settle import common_mode_excursion, settling_time, steps, window_errors, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 5e6
PERIOD = 1 / FREQUENCY
EDGE = 0.4e-6
FINAL = 6.2e-6


def uneven_time(stop, points=30000, seed=3):
    increments = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(increments)]) * stop / increments.sum()


def echo(time, phase_deg):
    omega = 2 * math.pi * FREQUENCY
    return 0.4 * np.sin(omega * time + np.radians(phase_deg)) + 0.9, 0.1 * np.sin(omega * time)


def write_run(folder, name, time, columns, edge=EDGE, final=FINAL):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / f"step_{name}.txt").write_text(text)
    with open(folder / "run.log", "a") as log:
        log.write(f"vt_mid = 1.27\nstep {name} {edge:.6e} {final:.6e}\n")


def run_post(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "settle.py"), *map(str, arguments)], capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines() if ":" not in line)}


def settled_phase(time, start, final, delay, tau):
    """Phase that holds at start for delay after the edge, then decays towards final with time constant tau."""
    moving = np.clip(time - EDGE - delay, 0, None)
    return final + (start - final) * np.exp(-moving / tau)


# settling time

def test_phase_step_at_known_time():
    time = uneven_time(6.4e-6)
    output, reference = echo(time, np.where(time < 1.7e-6, -25.0, 30.0))
    final, errors = window_errors(time, output, reference, EDGE, FINAL)
    assert final == pytest.approx(30, abs=0.05)
    assert settling_time(errors, PERIOD) == pytest.approx(1.3e-6, abs=PERIOD)


def test_delayed_exponential_settles_where_it_enters_the_tolerance():
    time = uneven_time(6.4e-6)
    output, reference = echo(time, settled_phase(time, -21.75, 30.74, 0.5e-6, 0.5e-6))
    final, errors = window_errors(time, output, reference, EDGE, FINAL)
    expected = 0.5e-6 + 0.5e-6 * math.log(52.49 / 2)
    assert settling_time(errors, PERIOD) == pytest.approx(expected, abs=PERIOD)


def test_falling_phase_settles_like_a_rising_one():
    time = uneven_time(6.4e-6)
    rising = window_errors(time, *echo(time, settled_phase(time, -20, 30, 0, 0.4e-6)), EDGE, FINAL)[1]
    falling = window_errors(time, *echo(time, settled_phase(time, 80, 30, 0, 0.4e-6)), EDGE, FINAL)[1]
    assert settling_time(rising, PERIOD) == pytest.approx(settling_time(falling, PERIOD))
    assert settling_time(rising, PERIOD) == pytest.approx(0.4e-6 * math.log(25), abs=PERIOD)


def test_phase_across_the_wrap_is_no_step():
    time = uneven_time(6.4e-6)
    final, errors = window_errors(time, *echo(time, np.where(time < 1e-6, 179.5, -179.5)), EDGE, FINAL)
    assert abs(final) == pytest.approx(179.5, abs=0.05)
    assert settling_time(errors, PERIOD) == 0


def test_drift_to_the_end_is_not_settled():
    time = uneven_time(6.4e-6)
    ramp = 5e6 * np.clip(time - EDGE, 0, None)
    _, errors = window_errors(time, *echo(time, ramp), EDGE, FINAL)
    assert settling_time(errors, PERIOD) is None


def test_settling_within_the_hold_before_the_final_window_is_not_settled():
    assert settling_time([10.0] * 25 + [0.5] * 4, PERIOD) is None
    assert settling_time([10.0] * 25 + [0.5] * 5, PERIOD) == pytest.approx(25 * PERIOD)


def test_no_windows_fails():
    with pytest.raises(MeasureError):
        settling_time([], PERIOD)


# summing-node common mode

def recovering(time, level, step, tau=0.1e-6, edge=3e-6):
    return level + np.where(time < edge, 0.0, step * np.exp(-np.clip(time - edge, 0, None) / tau))


def test_common_mode_step_and_recovery_ignore_the_differential_signal():
    time = uneven_time(5e-6)
    differential = 0.3 * np.sin(2 * math.pi * FREQUENCY * time)
    common = recovering(time, 0.89, 0.38)
    step, recovery = common_mode_excursion(time, common + differential, common - differential, 3e-6)
    assert step == pytest.approx(0.38, abs=0.005)
    assert recovery == pytest.approx(0.1e-6 * math.log(0.38 / 0.05), abs=5e-9)


def test_common_mode_step_downward_counts_as_large():
    time = uneven_time(5e-6)
    common = recovering(time, 0.89, -0.41)
    step, recovery = common_mode_excursion(time, common, common, 3e-6)
    assert step == pytest.approx(0.41, abs=0.005)
    assert recovery == pytest.approx(0.1e-6 * math.log(0.41 / 0.05), abs=5e-9)


def test_common_mode_held_at_a_rail_is_not_recovered():
    time = uneven_time(5e-6)
    common = np.where(time < 3e-6, 0.89, 0.02)
    step, recovery = common_mode_excursion(time, common, common, 3e-6)
    assert step == pytest.approx(0.87)
    assert recovery is None


def test_common_mode_step_before_the_run_fails():
    time = uneven_time(5e-6)
    with pytest.raises(MeasureError):
        common_mode_excursion(time, time, time, 0.1e-6)


# worst of the samples

def test_worst_in_both_orders():
    assert worst([0.2e-6, 0.6e-6, 0.4e-6]) == pytest.approx(0.6e-6)
    assert worst([0.4e-6, 0.6e-6, 0.2e-6][::-1]) == pytest.approx(0.6e-6)


def test_worst_with_a_sample_that_did_not_settle():
    assert worst([None, 0.2e-6]) is None
    assert worst([0.2e-6, None]) is None


def test_worst_of_no_samples_fails():
    with pytest.raises(MeasureError):
        worst([])


# post script on runs

def write_vtstep(folder):
    time = uneven_time(6.4e-6)
    output, reference = echo(time, settled_phase(time, -21.75, 30.74, 0.5e-6, 0.5e-6))
    write_run(folder, "mid", time, {"out": output, "src": reference})
    output, reference = echo(time, settled_phase(time, 30.74, 80.64, 0, 0.25e-6))
    write_run(folder, "vdd", time, {"out": output, "src": reference})


def test_post_on_two_steps(tmp_path):
    write_vtstep(tmp_path)
    found = figures(run_post(tmp_path))
    assert found["mid_settle_us"] == pytest.approx(0.5 + 0.5 * math.log(52.49 / 2), abs=0.2)
    assert found["vdd_settle_us"] == pytest.approx(0.25 * math.log(49.9 / 2), abs=0.2)
    assert found["mid_final_deg"] == pytest.approx(30.74, abs=0.05)
    assert found["vdd_final_deg"] == pytest.approx(80.64, abs=0.05)
    assert "mid_sum_cm_step_v" not in found


def test_post_reports_a_step_that_does_not_settle(tmp_path):
    time = uneven_time(6.4e-6)
    write_run(tmp_path, "drift", time, dict(zip(("out", "src"), echo(time, 5e6 * time))))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "drift: the phase does not stay within 2 degrees" in done.stderr
    assert "drift_settle_us" not in done.stdout


def write_unmute(folder, delay, cm_step, tau=0.1e-6):
    time = uneven_time(5e-6)
    after = np.clip(time - 3e-6, 0, None)
    output, reference = echo(time, np.where(after < delay, -60.0, 45.0))
    output = np.where(time < 3e-6, 0.55, output)
    common = recovering(time, 0.89, -cm_step, tau)
    write_run(folder, "state1010", time, {"out": output, "src": reference, "sump": common, "sumn": common}, 3e-6, 4.8e-6)


def test_post_on_an_unmute_run(tmp_path):
    write_unmute(tmp_path, 0.3e-6, 0.38)
    found = figures(run_post(tmp_path))
    assert found["state1010_settle_us"] == pytest.approx(0.3, abs=0.2)
    assert found["state1010_final_deg"] == pytest.approx(45, abs=0.05)
    assert found["state1010_sum_cm_step_v"] == pytest.approx(0.38, abs=0.005)
    assert found["state1010_sum_cm_recover_us"] == pytest.approx(0.1 * math.log(0.38 / 0.05), abs=0.005)


def test_post_reports_summing_nodes_held_at_a_rail(tmp_path):
    write_unmute(tmp_path, 0.1e-6, 0.87, tau=1)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "common mode ends the run more than 50 mV" in done.stderr
    assert "state1010_sum_cm_recover_us" not in done.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_samples_take_the_worst_in_both_orders(tmp_path, order):
    cases = [(0.1e-6, 0.35, 0.05e-6), (0.5e-6, 0.38, 0.1e-6), (0.3e-6, 0.41, 0.07e-6)][::order]
    for seed, (delay, cm_step, tau) in enumerate(cases, 1):
        (tmp_path / f"ss_cold_{seed}").mkdir()
        write_unmute(tmp_path / f"ss_cold_{seed}", delay, cm_step, tau)
    done = run_post("--samples", tmp_path)
    found = figures(done)
    assert found["state1010_settle_us"] == pytest.approx(0.5, abs=0.2)
    assert found["state1010_sum_cm_step_v"] == pytest.approx(0.41, abs=0.005)
    assert found["state1010_sum_cm_recover_us"] == pytest.approx(0.1 * math.log(0.38 / 0.05), abs=0.005)
    assert done.stdout.count("ss_cold_") == 3


def test_samples_with_one_that_does_not_settle(tmp_path):
    for seed, delay in enumerate((0.1e-6, 1.5e-6), 1):
        (tmp_path / f"ff_hot_{seed}").mkdir()
        write_unmute(tmp_path / f"ff_hot_{seed}", delay, 0.38)
    done = run_post("--samples", tmp_path)
    assert done.returncode != 0
    assert "ff_hot_2: state1010_settle_us = not settled" in done.stdout
    assert "state1010: the phase does not stay" in done.stderr


def test_samples_in_an_empty_folder_fail(tmp_path):
    assert run_post("--samples", tmp_path).returncode != 0


# missing and garbled inputs

def test_missing_wave_file_fails(tmp_path):
    write_vtstep(tmp_path)
    (tmp_path / "step_vdd.txt").unlink()
    assert run_post(tmp_path).returncode != 0


def test_missing_run_log_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_step_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("step mid 4e-07 6.2e-06 extra\n")
    with pytest.raises(MeasureError):
        steps(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("step mid 6.2e-06 4e-07\n")
    with pytest.raises(MeasureError):
        steps(tmp_path / "run.log")


def test_garbled_wave_file_fails():
    assert run_post(CASES / "settle_garbled").returncode != 0


def test_summing_node_without_its_pair_fails(tmp_path):
    write_unmute(tmp_path, 0.1e-6, 0.38)
    text = (tmp_path / "step_state1010.txt").read_text().splitlines()
    (tmp_path / "step_state1010.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in text) + "\n")
    assert run_post(tmp_path).returncode != 0
