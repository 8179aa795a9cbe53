import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "flow" / "report.py"
BENCH = ROOT / "bench" / "sukcco_logic_tb.sv"
RTL = ["rtl/sukcco_gray_counter.sv", "rtl/sukcco_frame.sv", "rtl/sukcco_clock_gate.sv", "rtl/sukcco_decimator.sv",
       "rtl/sukcco_logic.sv"]

# where each file sits in the flow's work folder
PLACES = {
    "5_2_route.json": "logs/ihp-sg13g2/sukcco/base",
    "6_report.json": "logs/ihp-sg13g2/sukcco/base",
    "6_finish_corners.rpt": "reports/ihp-sg13g2/sukcco/base",
    "6_power.rpt": "reports/ihp-sg13g2/sukcco/base",
}

NAMES = ["setup_slack_ns", "hold_slack_ns", "violations", "logic_area_um2", "frame_power_uw", "decimator_power_uw",
         "logic_power_uw"]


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
    assert [line.split(" = ")[0] for line in lines] == NAMES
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



def test_area_and_power_are_read_in_microwatts(tmp_path):
    code, stdout, _ = report(work_folder(tmp_path, "flow_slow_setup"))
    assert code == 0
    found = figures(stdout)
    assert float(found["logic_area_um2"]) == pytest.approx(180427.6)
    assert float(found["frame_power_uw"]) == pytest.approx(210.29)
    assert float(found["decimator_power_uw"]) == pytest.approx(126.77)
    assert float(found["logic_power_uw"]) == pytest.approx(352.49)


@pytest.mark.parametrize("case, says", [
    ("flow_power_no_decimator", "has no power of decimator"),
    ("flow_power_word", "is not a number"),
    ("flow_power_zero", "is not a positive number"),
    ("flow_power_unannotated", "pins have the bench's activity"),
    ("flow_power_slow_corner", "not of the typical corner"),
    ("flow_power_truncated", "has no area"),
    ("flow_power_exceeds_design", "draw more than the design"),
    ("flow_power_twice", "is given twice"),
])
def test_broken_power_reports_fail(tmp_path, case, says):
    code, stdout, stderr = report(work_folder(tmp_path, case))
    assert code != 0
    assert stdout == ""
    assert says in stderr


POWER_LINES = (CASES / "flow_slow_setup" / "6_power.rpt").read_text().splitlines()


@pytest.mark.parametrize("index", range(len(POWER_LINES)), ids=[line.rsplit(" ", 1)[0] for line in POWER_LINES])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_every_power_line_missing_or_garbled_fails(tmp_path, index, damage):
    lines = list(POWER_LINES)
    if damage == "missing":
        del lines[index]
    else:
        lines[index] = lines[index][:-2] + "#?"
    work = work_folder(tmp_path, "flow_slow_setup")
    (work / PLACES["6_power.rpt"] / "6_power.rpt").write_text("\n".join(lines) + "\n")
    code, stdout, stderr = report(work)
    assert code != 0
    assert stdout == ""
    assert "6_power.rpt" in stderr


@pytest.fixture(scope="module")
def activity_bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path_factory.mktemp("bench") / "sukcco_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", "rtl", "-o", str(compiled), str(BENCH), *RTL], cwd=ROOT, check=True,
                   capture_output=True, text=True)
    return compiled


# the last ring edge of the tone stream is a rise of clk1
@pytest.mark.parametrize("damage, says", [
    (lambda lines: lines[:5] + [lines[5] + "x"] + lines[6:], "garbled line"),
    (lambda lines: lines[:-3] + lines[-2:], "end away from their starting levels"),
    (lambda lines: None, "cannot be read"),
])
def test_activity_bench_fails_on_a_broken_stream(activity_bench, tmp_path, damage, says):
    lines = (CASES / "stream_tone.txt").read_text().splitlines()
    assert lines[-3].startswith("1 ")
    stream = tmp_path / "stream.txt"
    if damage(lines) is not None:
        stream.write_text("\n".join(damage(lines)) + "\n")
    done = subprocess.run(["vvp", "-n", str(activity_bench), f"+stream={stream}"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    failures = re.search(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert failures, done.stdout[-2000:]
    assert int(failures.group(1)) == 1, done.stdout[-2000:]
    assert says in done.stdout
