import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from phase import MeasureError, arc, fit, read_table, relative_phase, sector_error, spread, tagged_lines, widest_gap, wrap
from spectrum import CASES as HD3_CASES, harmonics, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 5e6


def uneven_time(stop, points=4000, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / script), str(folder)], capture_output=True, text=True)


def write_waves(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# wrap and fit

def test_wrap():
    assert wrap(190) == pytest.approx(-170)
    assert wrap(-190) == pytest.approx(170)
    assert wrap(180) == pytest.approx(180)
    assert wrap(-180) == pytest.approx(180)


def test_fit_known_amplitude_and_phase():
    time = uneven_time(1e-6)
    amplitude, phase = fit(time, 0.3 * np.cos(2 * math.pi * FREQUENCY * time + math.radians(37)) + 0.9, FREQUENCY, 0.4e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert phase == pytest.approx(37, abs=0.05)


def test_relative_phase_sign():
    time = uneven_time(1e-6)
    omega = 2 * math.pi * FREQUENCY
    reference = 0.1 * np.sin(omega * time)
    lagging = 0.4 * np.sin(omega * time - math.radians(50))
    assert relative_phase(time, lagging, reference, FREQUENCY, 0.5e-6) == pytest.approx(-50, abs=0.05)
    assert relative_phase(time, reference, lagging, FREQUENCY, 0.5e-6) == pytest.approx(50, abs=0.05)


def test_fit_window_outside_run_fails():
    time = uneven_time(1e-6)
    with pytest.raises(MeasureError):
        fit(time, np.sin(time), FREQUENCY, 0.9e-6)


def test_relative_phase_without_signal_fails():
    time = uneven_time(1e-6)
    with pytest.raises(MeasureError):
        relative_phase(time, 0 * time + 0.9, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 0.2e-6)


# sector error

def test_sector_error_ideal_with_offset():
    assert sector_error([wrap(123 + 45 * k) for k in range(8)]) == pytest.approx(0, abs=1e-9)


def test_sector_error_one_state_off():
    phases = [wrap(10 + 45 * k) for k in range(8)]
    phases[3] = wrap(phases[3] + 16)
    assert sector_error(phases) == pytest.approx(16 * 7 / 8, abs=0.05)


def test_sector_error_unequal_in_both_orders():
    phases = [wrap(45 * k) for k in range(8)]
    phases[1], phases[6] = wrap(phases[1] + 4), wrap(phases[6] - 12)
    swapped = [wrap(45 * k) for k in range(8)]
    swapped[1], swapped[6] = wrap(swapped[1] - 12), wrap(swapped[6] + 4)
    assert sector_error(phases) == pytest.approx(sector_error(swapped), abs=1e-9)
    assert 10 < sector_error(phases) < 13


def test_sector_error_reversed_rotation_is_large():
    assert sector_error([wrap(-45 * k) for k in range(8)]) > 90


# gap and spread

def sweep(start, length, points=9):
    return [wrap(start + length * i / (points - 1)) for i in range(points)]


def test_arc_follows_direction():
    assert arc(sweep(350, 30)) == pytest.approx((350, 30))
    start, length = arc(sweep(20, -30))
    assert (start, length) == pytest.approx((350, 30))


def test_gap_closed_and_open():
    assert widest_gap([arc(sweep(45 * k, 50)) for k in range(8)]) == pytest.approx(0)
    assert widest_gap([arc(sweep(45 * k, 40)) for k in range(8)]) == pytest.approx(5)


def test_gap_unequal_in_both_orders():
    arcs = [arc(sweep(45 * k, 45)) for k in range(8)]
    arcs[2] = arc(sweep(90, 38))
    arcs[6] = arc(sweep(270, 42))
    assert widest_gap(arcs) == pytest.approx(7)
    assert widest_gap(arcs[::-1]) == pytest.approx(7)


def test_gap_of_arc_inside_a_wrapped_one():
    assert widest_gap([(350, 30), (10, 5)]) == pytest.approx(330)


def test_gap_single_and_none():
    assert widest_gap([(100, 60)]) == pytest.approx(300)
    assert widest_gap([]) == 360


def test_spread_both_orders():
    assert spread([-1.0, 2.5, 0.2]) == pytest.approx(3.5)
    assert spread([2.5, 0.2, -1.0]) == pytest.approx(3.5)


# third harmonic

def test_third_harmonic_known_level():
    time = uneven_time(2e-6)
    omega = 2 * math.pi * FREQUENCY
    signal = 0.25 * np.sin(omega * time) + 0.0025 * np.sin(3 * omega * time + 1.0) + 1.0
    first, third = harmonics(time, signal, FREQUENCY, 0.4e-6, 4)
    assert first == pytest.approx(0.25, rel=1e-3)
    assert 20 * math.log10(third / first) == pytest.approx(-40, abs=0.1)


def test_worst_third_harmonic_is_the_highest():
    assert worst({"state1000_mid": -62.0, "state0010_mid": -43.3}) == pytest.approx(-43.3)
    assert worst({"state0010_mid": -43.3, "state1000_mid": -62.0}) == pytest.approx(-43.3)


def test_worst_of_no_cases_fails():
    with pytest.raises(MeasureError):
        worst({})


def write_hd3_cases(folder, levels):
    omega = 2 * math.pi * FREQUENCY
    time = uneven_time(1.4e-6, points=14000)
    for case, level in levels.items():
        third = 0.3 * 10 ** (level / 20)
        write_waves(folder / f"hd3_{case}.txt", time, {"out": 0.3 * np.sin(omega * time) + third * np.sin(3 * omega * time + 0.7) + 0.05})
    (folder / "run.log").write_text("window 6e-07 4\n")


def hd3_figures(folder):
    done = run_post("spectrum.py", folder)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


HD3_LEVELS = (-62.0, -57.8, -45.9, -57.1, -43.3, -55.8, -46.6, -57.0)


@pytest.mark.parametrize("levels", [HD3_LEVELS, HD3_LEVELS[::-1]])
def test_hd3_post_known_cases(tmp_path, levels):
    write_hd3_cases(tmp_path, dict(zip(HD3_CASES, levels)))
    figures = hd3_figures(tmp_path)
    for case, level in zip(HD3_CASES, levels):
        assert figures[f"hd3_{case}_dbc"] == pytest.approx(level, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-43.3, abs=0.1)


def test_hd3_post_missing_case_fails(tmp_path):
    write_hd3_cases(tmp_path, dict(zip(HD3_CASES[:-1], HD3_LEVELS[:-1])))
    assert run_post("spectrum.py", tmp_path).returncode != 0


def test_hd3_post_garbled_fails():
    assert run_post("spectrum.py", CASES / "hd3_garbled").returncode != 0


def write_noise_cases(folder, levels):
    lines = [f"case {index} {level}" for index, level in enumerate(levels)]
    (folder / "run.log").write_text("vt_mid = 1.346\n" + "\n".join(lines) + "\n")


NOISE_LEVELS = (41.8, 39.5, 41.2, 39.0, 20.9, 38.9, 40.3, 38.2)


@pytest.mark.parametrize("levels", [NOISE_LEVELS, NOISE_LEVELS[::-1]])
def test_noise_post_known_cases(tmp_path, levels):
    write_noise_cases(tmp_path, levels)
    done = run_post("noise.py", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    for case, level in zip(HD3_CASES, levels):
        assert figures[f"input_nv_{case}"] == pytest.approx(level)
    assert figures["input_nv"] == pytest.approx(41.8)


def test_noise_post_missing_case_fails(tmp_path):
    write_noise_cases(tmp_path, NOISE_LEVELS[:-1])
    assert run_post("noise.py", tmp_path).returncode != 0


def test_noise_post_garbled_fails(tmp_path):
    lines = [f"case {index} {'nan-ish' if index == 1 else level}" for index, level in enumerate(NOISE_LEVELS)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert run_post("noise.py", tmp_path).returncode != 0


# files and post scripts

def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled" / "rotate.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_garbled_tag_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("point 0 0.1 abc 1.0\n")
    with pytest.raises(MeasureError):
        tagged_lines(tmp_path / "run.log", "point", 4)


def test_coverage_post_known_case():
    done = run_post("coverage.py", CASES / "coverage_gap")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gap_deg"]) == pytest.approx(5, abs=1e-3)
    assert float(figures["spread_db"]) == pytest.approx(2.15, abs=1e-3)


def test_coverage_post_missing_state_fails(tmp_path):
    lines = (CASES / "coverage_gap" / "run.log").read_text().splitlines()
    (tmp_path / "run.log").write_text("\n".join(line for line in lines if not line.startswith("point 4 ")) + "\n")
    assert run_post("coverage.py", tmp_path).returncode != 0


def test_rotate_post_known_case(tmp_path):
    omega = 2 * math.pi * FREQUENCY
    starts = [1.3e-6 + 0.6e-6 * k for k in range(8)]
    time = uneven_time(starts[-1] + 0.3e-6, points=40000)
    reference = 0.1 * np.sin(omega * time)
    phase = np.zeros_like(time)
    offsets = [45 * k + (9 if k == 5 else 0) - 30 for k in range(8)]
    for start, offset in zip(starts, offsets):
        phase[time >= start - 0.1e-6] = math.radians(offset)
    write_waves(tmp_path / "rotate.txt", time, {"out": 0.5 * np.sin(omega * time + phase) + 1.0, "src": reference})
    (tmp_path / "run.log").write_text("".join(f"window {k} {start:.6e}\n" for k, start in enumerate(starts)))
    done = run_post("rotate.py", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["phase_state2_deg"]) == pytest.approx(60, abs=0.1)
    assert float(figures["sector_error_deg"]) == pytest.approx(9 * 7 / 8, abs=0.1)


def test_rotate_post_garbled_fails():
    assert run_post("rotate.py", CASES / "garbled").returncode != 0


def test_wake_post_known_case(tmp_path):
    omega = 2 * math.pi * FREQUENCY
    time = uneven_time(2.1e-6, points=20000)
    drift = np.radians(np.where(time < 1.2e-6, -20.0, -3.0))
    write_waves(tmp_path / "wake.txt", time, {"out": 0.4 * np.sin(omega * time + drift), "src": 0.1 * np.sin(omega * time)})
    (tmp_path / "run.log").write_text("windows 1e-08 1.21e-06 1.81e-06\n")
    done = run_post("wake.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split(" = ")[1]) == pytest.approx(0, abs=0.1)
    (tmp_path / "run.log").write_text("windows 1e-08 0.81e-06 1.81e-06\n")
    assert float(run_post("wake.py", tmp_path).stdout.split(" = ")[1]) == pytest.approx(17, abs=0.1)


def test_post_without_folder_fails(tmp_path):
    assert run_post("wake.py", tmp_path / "absent").returncode != 0
