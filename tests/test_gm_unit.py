import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gm_unit_alone import CASES

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 5e6


def write_unit_cases(folder, levels, amplitude=20e-6, swing=0.13):
    omega = 2 * math.pi * FREQUENCY
    steps = np.random.default_rng(3).uniform(0.2, 1.8, 9000)
    time = 0.59e-6 + np.concatenate([[0.0], np.cumsum(steps)]) * 0.82e-6 / steps.sum()
    for case, level in levels.items():
        third = amplitude * 10 ** (level / 20)
        current = amplitude * np.sin(omega * time + 0.3) + third * np.sin(3 * omega * time - 1.1) + 4e-6
        gate = swing / 2 * np.sin(omega * time)
        rows = np.column_stack([time, current, gate])
        text = "time current gate\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
        (folder / f"gm_unit_{case}.txt").write_text(text)
    (folder / "run.log").write_text("window 6e-07 4\n")


def figures(folder):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "gm_unit_alone.py"), str(folder)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("levels", [(-66.0, -61.0), (-61.0, -66.0)])
def test_known_levels_and_worst(tmp_path, levels):
    write_unit_cases(tmp_path, dict(zip(CASES, levels)))
    found = figures(tmp_path)
    for case, level in zip(CASES, levels):
        assert found[f"hd3_{case}_dbc"] == pytest.approx(level, abs=0.1)
        assert found[f"current_{case}_ua"] == pytest.approx(20.0, rel=0.01)
        assert found[f"gate_{case}_mvpp"] == pytest.approx(130.0, rel=0.01)
    assert found["hd3_dbc"] == pytest.approx(-61.0, abs=0.1)


def test_missing_case_fails(tmp_path):
    write_unit_cases(tmp_path, {CASES[0]: -66.0})
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "gm_unit_alone.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_fails():
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "gm_unit_alone.py"),
                           str(ROOT / "tests" / "cases" / "gm_unit_garbled")], capture_output=True, text=True)
    assert done.returncode != 0
