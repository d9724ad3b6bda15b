import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KNOWN = ROOT / "tests" / "cases" / "flow" / "known"
LOGS = Path("logs/sky130hd/sequencer/base")
FINAL = LOGS / "6_report.json"
ROUTE = LOGS / "5_2_route.json"


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "flow.py"), str(folder)], capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def copy_known(folder):
    shutil.copytree(KNOWN, folder, dirs_exist_ok=True)
    return folder


def edit(path, change):
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def assert_fails(done):
    assert done.returncode != 0
    assert done.stdout == ""


# known answer

def test_known_reports():
    values = figures(run_post(KNOWN))
    assert list(values) == ["setup_slack_ns", "hold_slack_ns", "route_violations"]
    assert values["setup_slack_ns"] == pytest.approx(3.125)
    assert values["hold_slack_ns"] == pytest.approx(-0.0375)
    assert values["route_violations"] == 3


# refusals

def test_missing_folder_fails(tmp_path):
    assert_fails(run_post(tmp_path / "absent"))


@pytest.mark.parametrize("report", [FINAL, ROUTE])
def test_missing_report_fails(tmp_path, report):
    (copy_known(tmp_path) / report).unlink()
    assert_fails(run_post(tmp_path))


@pytest.mark.parametrize("report, key", [
    (FINAL, "finish__timing__setup__ws"),
    (FINAL, "finish__timing__hold__ws"),
    (ROUTE, "detailedroute__route__drc_errors"),
])
def test_missing_key_fails(tmp_path, report, key):
    edit(copy_known(tmp_path) / report, lambda values: values.pop(key))
    assert_fails(run_post(tmp_path))


@pytest.mark.parametrize("report, key, value", [
    (FINAL, "finish__timing__setup__ws", "3.125 ns"),
    (FINAL, "finish__timing__setup__ws", None),
    (FINAL, "finish__timing__setup__ws", float("nan")),
    (FINAL, "finish__timing__hold__ws", float("-inf")),
    (FINAL, "finish__timing__hold__ws", 1e30),
    (FINAL, "finish__timing__hold__ws", True),
    (ROUTE, "detailedroute__route__drc_errors", "ERR"),
    (ROUTE, "detailedroute__route__drc_errors", -1),
    (ROUTE, "detailedroute__route__drc_errors", 2.5),
])
def test_garbled_value_fails(tmp_path, report, key, value):
    edit(copy_known(tmp_path) / report, lambda values: values.update({key: value}))
    assert_fails(run_post(tmp_path))


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": 3.1', "[3.125]", ""])
def test_garbled_report_fails(tmp_path, text):
    (copy_known(tmp_path) / FINAL).write_text(text)
    assert_fails(run_post(tmp_path))


# run script, with a stand-in for the flow

STAND_IN = """\
finish:
\ttest -f "$(DESIGN_CONFIG)"
\t{action}
"""


def run_script(tmp_path, action):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(STAND_IN.format(action=action))
    folder = tmp_path / "run"
    environment = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(flow_home), "SIGNOFF_DIR": str(folder)}
    return subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, env=environment, capture_output=True, text=True), folder


def test_script_reads_its_own_work_folder(tmp_path):
    done, folder = run_script(tmp_path, f'mkdir -p "$(WORK_HOME)" && cp -r "{KNOWN}/logs" "$(WORK_HOME)/"')
    assert figures(done)["setup_slack_ns"] == pytest.approx(3.125)
    assert (folder / "orfs" / FINAL).is_file()


def test_script_fails_with_the_flow(tmp_path):
    done, _ = run_script(tmp_path, f'mkdir -p "$(WORK_HOME)" && cp -r "{KNOWN}/logs" "$(WORK_HOME)/" && false')
    assert_fails(done)


def test_script_fails_without_reports(tmp_path):
    done, _ = run_script(tmp_path, 'mkdir -p "$(WORK_HOME)"')
    assert_fails(done)
