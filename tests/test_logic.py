import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic
from phase import MeasureError, wrap
from test_model import CODES, expected_response, read_parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "model" / "rotator.params"
FAULT = ROOT / "tests" / "faults" / "sync_clear_missing.patch"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"


def case(name):
    return (CASES / name).read_text()


def edited(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new, 1)


# known answers

def test_logic_counts():
    assert logic.read_bench(case("logic.log"), logic.LOGIC) == {"logic checks": 37, "logic failures": 3}


def test_reset_counts():
    counts = logic.read_bench(case("reset.log"), logic.RESET)
    assert counts == {"reset checks": 30, "reset failures": 2, "unknown_outputs": 5}


def test_figures_add_up(tmp_path, monkeypatch, capsys):
    def parameters(command, log_path):
        Path(command[2]).write_text("")
        return ""

    monkeypatch.setattr(logic, "run", parameters)
    monkeypatch.setattr(logic, "simulate", lambda folder, name, *rest, **options: case(f"{name}.log"))
    logic.measure(tmp_path)
    assert capsys.readouterr().out.splitlines() == ["failures = 6", "checks = 91", "unknown_outputs = 5"]


# refusals

@pytest.mark.parametrize("old, new", [
    ("logic failures 3\n", ""),
    ("logic checks 37\n", ""),
    ("logic failures 3", "logic failures 3x"),
    ("logic failures 3", "logic failures"),
    ("logic failures 3", "logic failures 3 4"),
    ("logic failures 3", "logic failures -3"),
    ("logic checks 37", "logic checks 37.0"),
    ("logic checks 37\n", "logic checks 37\nlogic checks 37\n"),
    ("logic checks 37\n", "logic checks 2\n"),
    ("miss: wake-up, edge 3: en_path rst ready 110, 010 expected at 626.0 ns\n", ""),
    ("muted code 0000: gain 0\n", "FATAL: benches/logic_tb.sv:200: logic_tb: give +vt=VOLTS\n"),
    ("muted code 0000: gain 0\n", "ERROR: model/rotator.sv:100: rotator: bad line\n"),
    ("benches/logic_tb.sv:348: $finish called at 32580600 (1ps)\n", ""),
])
def test_bad_logic_log_fails(old, new):
    with pytest.raises(MeasureError):
        logic.read_bench(edited("logic.log", old, new), logic.LOGIC)


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs 5\n", ""),
    ("unknown_outputs 5", "unknown_outputs five"),
    ("unknown: pd high, later, en_path rst ready x00 at 311000\n", ""),
    ("reset checks 30\n", "reset checks 30\nFATAL: benches/reset_tb.sv:40: stopped\n"),
])
def test_bad_reset_log_fails(old, new):
    with pytest.raises(MeasureError):
        logic.read_bench(edited("reset.log", old, new), logic.RESET)


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        logic.read_bench("", logic.LOGIC)


@pytest.mark.parametrize("command", [
    [sys.executable, "-c", "import sys; sys.exit(3)"],
    ["no-such-simulator"],
])
def test_failed_run_fails(tmp_path, command):
    with pytest.raises(MeasureError):
        logic.run(command, tmp_path / "run.log")


def test_parameter_failure_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        logic.measure(tmp_path)
    assert capsys.readouterr().out == ""


# benches in Icarus

def reset_counts(folder, sequencer):
    return logic.read_bench(logic.simulate(folder, "reset", [ROOT / "benches" / "reset_tb.sv", sequencer]), logic.RESET)


def logic_counts(folder, sequencer):
    log = logic.simulate(folder, "logic", [ROOT / "benches" / "logic_tb.sv", ROOT / "model" / "rotator.sv", sequencer],
                         [f"+params={PARAMETERS}", f"+vt={logic.VT}"])
    return logic.read_bench(log, logic.LOGIC)


def test_reset_clean(tmp_path):
    assert reset_counts(tmp_path, SEQUENCER) == {"reset checks": 30, "reset failures": 0, "unknown_outputs": 0}


def test_reset_finds_unclearable_timeline(tmp_path):
    text = SEQUENCER.read_text()
    old = "  always_ff @(posedge gated_clk or negedge clear_n) begin\n    if (!clear_n)   steps <= '0;\n    else if"
    assert old in text
    planted = tmp_path / "sequencer.sv"
    planted.write_text(text.replace(old, "  always_ff @(posedge gated_clk) begin\n    if"))
    assert reset_counts(tmp_path, planted)["unknown_outputs"] > 0


def test_logic_clean(tmp_path):
    log = logic.simulate(tmp_path, "logic", [ROOT / "benches" / "logic_tb.sv", ROOT / "model" / "rotator.sv", SEQUENCER],
                         [f"+params={PARAMETERS}", f"+vt={logic.VT}"])
    counts = logic.read_bench(log, logic.LOGIC)
    assert counts["logic failures"] == 0
    assert counts["logic checks"] > 100

    # the bench's own phase fit against the model's equations in the frequency domain
    values, table = read_parameters(PARAMETERS)
    reference = expected_response(values, table, logic.VT, "1000")[1]
    found = re.findall(r"^state (\d{4}): phase (\S+) deg from state 1000, gain (\S+)$", log, re.M)
    assert [code for code, _, _ in found] == CODES
    for code, phase, gain in found:
        expected_db, expected_phase = expected_response(values, table, logic.VT, code)
        assert abs(wrap(float(phase) - (expected_phase - reference))) < 0.1
        assert float(gain) == pytest.approx(10 ** (expected_db / 20), rel=0.01)


def test_logic_finds_planted_fault(tmp_path):
    assert FAULT.read_text().startswith("This is a deliberate test bug")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    assert logic_counts(tmp_path, tmp_path / "rtl" / "sequencer.sv")["logic failures"] > 0
