import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loop import STATES, bandwidth, phase_margin
from phase import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def db_and_phase(loop):
    return 20 * np.log10(abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def exact_margin(gain, first, second):
    fine = np.logspace(3, 10, 2_000_001)
    loop = two_pole(gain, first, second, fine)
    index = np.argmax(abs(loop) < 1)
    return 180 + np.degrees(np.angle(loop[index]))


def write_sweep(path, columns):
    names = ["frequency", *columns]
    rows = np.column_stack([FREQUENCY, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / script), str(folder)], capture_output=True, text=True)


def test_two_pole_margin_known():
    for second in (50e6, 150e6):
        margin, _ = phase_margin(FREQUENCY, *db_and_phase(two_pole(1000, 1e5, second)))
        assert margin == pytest.approx(exact_margin(1000, 1e5, second), abs=0.3)


def test_margin_crossover_frequency():
    _, crossing = phase_margin(FREQUENCY, *db_and_phase(two_pole(1000, 1e5, 1e9)))
    assert crossing == pytest.approx(1e8, rel=0.01)


def test_positive_feedback_fails():
    for sign in (1, -1):
        gain_db, phase = db_and_phase(-two_pole(1000, 1e5, 50e6))
        with pytest.raises(MeasureError):
            phase_margin(FREQUENCY, gain_db, sign * phase)


def test_rising_phase_counts_as_lag():
    gain_db = 40 - 20 * np.log10(FREQUENCY / 1e3) / 2
    phase = np.interp(np.log10(FREQUENCY), [3, 7, 10], [0, 230, 230])
    margin, _ = phase_margin(FREQUENCY, gain_db, phase)
    assert margin == pytest.approx(230 + 180 - 360, abs=0.5)


def test_lag_beyond_a_turn_stays_negative():
    gain_db = 40 - 20 * np.log10(FREQUENCY / 1e3) / 2
    phase = np.interp(np.log10(FREQUENCY), [3, 7, 10], [0, -400, -400])
    assert phase_margin(FREQUENCY, gain_db, phase)[0] == pytest.approx(-220, abs=0.5)


def test_margin_without_crossing_fails():
    gain_db, phase = db_and_phase(two_pole(0.5, 1e5, 50e6))
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, gain_db, phase)


def test_single_pole_bandwidth():
    response = 6000 / (1 + 1j * FREQUENCY / 30e6)
    assert bandwidth(FREQUENCY, 20 * np.log10(abs(response))) == pytest.approx(30e6, rel=0.01)
    response = 6000 / (1 + 1j * FREQUENCY / 60e6)
    assert bandwidth(FREQUENCY, 20 * np.log10(abs(response))) == pytest.approx(60e6, rel=0.01)


def stability_folder(folder, second_poles):
    for loop in ("diff", "cm", "sum"):
        for state, second in zip(STATES, second_poles):
            gain_db, phase = db_and_phase(two_pole(1000, 1e5, second))
            write_sweep(folder / f"stability_{loop}_{state}.txt", {"tdb": gain_db, "tph": phase})


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_stability_post_picks_worst_in_both_orders(tmp_path):
    worst = exact_margin(1000, 1e5, 40e6)
    stability_folder(tmp_path, (300e6, 120e6, 40e6))
    assert figures(run_post("stability.py", tmp_path))["pm_diff_deg"] == pytest.approx(worst, abs=0.3)
    stability_folder(tmp_path, (40e6, 120e6, 300e6))
    assert figures(run_post("stability.py", tmp_path))["pm_sum_cm_deg"] == pytest.approx(worst, abs=0.3)


def test_stability_post_missing_file_fails(tmp_path):
    stability_folder(tmp_path, (300e6, 120e6, 40e6))
    (tmp_path / "stability_cm_mute.txt").unlink()
    assert run_post("stability.py", tmp_path).returncode != 0


def test_bandwidth_post_picks_worst_in_both_orders(tmp_path):
    for order in ((80e6, 35e6, 50e6), (35e6, 80e6, 50e6)):
        for state, pole in zip(STATES, order):
            write_sweep(tmp_path / f"bandwidth_{state}.txt", {"zdb": 20 * np.log10(abs(6000 / (1 + 1j * FREQUENCY / pole)))})
        assert figures(run_post("bandwidth.py", tmp_path))["bw_mhz"] == pytest.approx(35, rel=0.01)


def test_bandwidth_post_garbled_fails(tmp_path):
    (tmp_path / "bandwidth_axis.txt").write_text("frequency zdb\n1e5 75.5\n2e5 nan-ish\n")
    assert run_post("bandwidth.py", tmp_path).returncode != 0


def test_ota_loop_post_known_margin(tmp_path):
    for second in (40e6, 150e6):
        gain_db, phase = db_and_phase(two_pole(1000, 1e5, second))
        write_sweep(tmp_path / "ota_loop_diff.txt", {"tdb": gain_db, "tph": phase})
        found = figures(run_post("ota_loop.py", tmp_path))
        assert found["pm_diff_deg"] == pytest.approx(exact_margin(1000, 1e5, second), abs=0.3)
        assert found["loop_gain_db"] == pytest.approx(60, abs=0.1)


def test_ota_loop_post_missing_or_garbled_fails(tmp_path):
    assert run_post("ota_loop.py", tmp_path).returncode != 0
    (tmp_path / "ota_loop_diff.txt").write_text("frequency tdb tph\n1e3 60 -0.1\n2e3 sixty -0.2\n")
    assert run_post("ota_loop.py", tmp_path).returncode != 0
