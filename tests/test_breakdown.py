import math
import subprocess
import sys
from pathlib import Path

import pytest

from breakdown import shares, table
from phase import MeasureError
from spectrum import CASES

ROOT = Path(__file__).resolve().parents[1]

# output noise of each entry in V/rtHz; parts of a device repeat its share and must not count twice
DEVICES = {
    "onoise.m.xcore.xfrontend.xlattice.xtp.msky130_fd_pr__nfet_01v8_lvt": 3e-9,
    "onoise.m.xcore.xfrontend.xlattice.xtp.msky130_fd_pr__nfet_01v8_lvt.id": 3e-9,
    "onoise_r.xcore.xfrontend.xquadrature.xrip.rbody": 3e-9,
    "onoise_r.xcore.xfrontend.xquadrature.xrip.rbody_thermal": 3e-9,
    "onoise_r.xcore.xfrontend.xquadrature.xrip.rhead": 4e-9,
    "onoise.m.xcore.xfrontend.xgmi.xunit1.xtail_left.msky130_fd_pr__nfet_01v8": 6e-9,
    "onoise.m.xcore.xfrontend.xgmq.xunit3.xtail_right.msky130_fd_pr__nfet_01v8": 8e-9,
    "onoise_rpd": 1e-12,
}
OUTPUT = math.sqrt(3**2 + 3**2 + 4**2 + 6**2 + 8**2) * 1e-9
GAIN = 4.0


def write(path, devices=DEVICES, output=OUTPUT, gain=GAIN):
    lines = ["frequency = 5.0000000000e+06", f"inoise_spectrum = {output / gain:.10e}"]
    lines += [f"{name} = {value:.10e}" for name, value in devices.items()]
    lines.append(f"onoise_spectrum = {output:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shares_known_case(tmp_path):
    blocks, roles, total = shares(write(tmp_path / "breakdown.txt"))
    assert blocks["lattice"] == pytest.approx(0.75)
    assert blocks["quadrature"] == pytest.approx(1.25)
    assert blocks["transconductor I"] == pytest.approx(1.5)
    assert blocks["transconductor Q"] == pytest.approx(2.0)
    assert roles["xtail"] == pytest.approx(2.5)
    assert total == pytest.approx(OUTPUT / GAIN * 1e9)


def test_shares_follow_the_gain(tmp_path):
    blocks, _, _ = shares(write(tmp_path / "breakdown.txt", gain=2 * GAIN))
    assert blocks["lattice"] == pytest.approx(0.375)


def test_unknown_block_fails(tmp_path):
    devices = DEVICES | {"onoise.m.xcore.xspare.xdevice.msky130_fd_pr__nfet_01v8": 1e-12}
    with pytest.raises(MeasureError):
        shares(write(tmp_path / "breakdown.txt", devices))


def test_devices_short_of_the_total_fail(tmp_path):
    with pytest.raises(MeasureError):
        shares(write(tmp_path / "breakdown.txt", output=1.1 * OUTPUT))


def test_garbled_entry_fails(tmp_path):
    path = write(tmp_path / "breakdown.txt")
    path.write_text(path.read_text().replace("onoise_rpd = 1.0", "onoise_rpd = 1.0x"))
    with pytest.raises(MeasureError):
        shares(path)


def test_missing_case_fails(tmp_path):
    for case in CASES[:-1]:
        write(tmp_path / f"breakdown_{case}.txt")
    with pytest.raises(MeasureError):
        table(tmp_path)


def test_table_of_every_case(tmp_path):
    for case in CASES:
        write(tmp_path / f"breakdown_{case}.txt")
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "breakdown.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()}
    assert rows["block"] == list(CASES)
    assert rows["transconductor_Q"] == ["2.00"] * len(CASES)
    assert float(rows["total"][0]) == pytest.approx(OUTPUT / GAIN * 1e9, abs=0.01)
