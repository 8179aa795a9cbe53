import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "flow" / "report.py"

# where each file sits in the flow's work folder
PLACES = {
    "5_2_route.json": "logs/ihp-sg13g2/sukcco/base",
    "6_report.json": "logs/ihp-sg13g2/sukcco/base",
    "6_finish_corners.rpt": "reports/ihp-sg13g2/sukcco/base",
}


def work_folder(tmp_path, case, leave_out=None):
    for name, place in PLACES.items():
        folder = tmp_path / place
        folder.mkdir(parents=True, exist_ok=True)
        if name != leave_out:
            shutil.copy(CASES / case / name, folder / name)
    return tmp_path


def report(work):
    result = subprocess.run([sys.executable, str(REPORT), str(work)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["setup_slack_ns", "hold_slack_ns", "violations"]
    return {name: value for name, value in (line.split(" = ") for line in lines)}


def test_setup_worse_at_slow_and_hold_worse_at_fast(tmp_path):
    code, stdout, _ = report(work_folder(tmp_path, "flow_slow_setup"))
    assert code == 0
    found = figures(stdout)
    assert float(found["setup_slack_ns"]) == pytest.approx(23.7783)
    assert float(found["hold_slack_ns"]) == pytest.approx(0.1069)
    assert found["violations"] == "0"


def test_setup_worse_at_fast_and_hold_worse_at_slow(tmp_path):
    code, stdout, _ = report(work_folder(tmp_path, "flow_fast_setup"))
    assert code == 0
    found = figures(stdout)
    assert float(found["setup_slack_ns"]) == pytest.approx(23.9504)
    assert float(found["hold_slack_ns"]) == pytest.approx(0.0871)


def test_violations_are_read_as_counted(tmp_path):
    code, stdout, _ = report(work_folder(tmp_path, "flow_violations"))
    assert code == 0
    assert figures(stdout)["violations"] == "3"


@pytest.mark.parametrize("name", list(PLACES))
def test_a_missing_report_fails(tmp_path, name):
    code, stdout, stderr = report(work_folder(tmp_path, "flow_slow_setup", leave_out=name))
    assert code != 0
    assert stdout == ""
    assert name in stderr


def test_an_unfinished_flow_fails(tmp_path):
    code, _, stderr = report(work_folder(tmp_path, "flow_slow_setup", leave_out="6_report.json"))
    assert code != 0
    assert "did not finish" in stderr


@pytest.mark.parametrize("case, says", [
    ("flow_truncated_corners", "fast has no worst min slack"),
    ("flow_one_corner", "no corner fast"),
    ("flow_truncated_metrics", "not valid JSON"),
    ("flow_not_a_number", "no slack of a timed path"),
    ("flow_word_slack", "is not a number"),
    ("flow_stale_corners", "disagrees"),
])
def test_broken_reports_fail(tmp_path, case, says):
    code, stdout, stderr = report(work_folder(tmp_path, case))
    assert code != 0
    assert stdout == ""
    assert says in stderr

