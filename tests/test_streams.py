import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.counter import FRAME_RATE
from model.measure import MeasureError
from model.streams import (
    CASES, CASES_DIR, EDGES, F0, K, PICOSECOND, Case, check_order, measure_counts, read_case, stream, write_case,
)

ROOT = Path(__file__).resolve().parents[1]
BY_NAME = {case.name: case for case in CASES}
REST_TEXT = (CASES_DIR / "stream_rest.txt").read_text()


def window_mean(data, start, stop):
    counts = measure_counts(data.edge_ps, data.frame_ps)
    inside = (data.frame_ps[:-1] >= start / PICOSECOND) & (data.frame_ps[1:] <= stop / PICOSECOND)
    return counts[inside].mean()


def test_fixed_frequency_gives_five_f0_over_the_frame_rate():
    frames = 200
    cycles = np.arange(int(F0 * frames / FRAME_RATE) + 2)
    times = np.concatenate([(cycles + edge) / F0 + 1.3e-9 for edge in EDGES])
    counts = measure_counts(times, np.arange(frames + 1) / FRAME_RATE + 0.1e-9)
    assert counts.size == frames
    assert counts.mean() == pytest.approx(5 * F0 / FRAME_RATE, abs=5 / frames)
    lower = int(5 * F0 // FRAME_RATE)
    assert set(counts.tolist()) == {lower, lower + 1}


def test_an_edge_on_a_frame_edge_counts_in_the_frame_before():
    assert measure_counts([1.0, 2.0, 2.5, 3.0], [1.0, 2.0, 3.0]).tolist() == [1, 2]


def test_rest_case_counts_five_f0_over_the_frame_rate():
    data = stream(BY_NAME["rest"])
    valid = data.counts[data.valid == 1]
    assert valid.size > 50
    assert valid.mean() == pytest.approx(5 * F0 / FRAME_RATE, abs=5 / valid.size)


def test_swapped_edge_order_shows():
    data = stream(BY_NAME["rest"])
    check_order(data.phases)
    swapped = np.where(data.phases == 2, 3, np.where(data.phases == 3, 2, data.phases))
    with pytest.raises(MeasureError):
        check_order(swapped)
    with pytest.raises(MeasureError):
        stream(Case("swapped", "clk2 and clk3 swapped", 40, edges=(0.0, 0.2, 0.6, 0.8, 0.4)))


def test_step_sign_shows():
    case = BY_NAME["step"]
    (first, _), (second, _) = case.steps
    end = case.frames / FRAME_RATE
    expected = 5 * K * 18e-15 / FRAME_RATE
    data = stream(case)
    assert window_mean(data, second, end) - window_mean(data, first, second) == pytest.approx(expected, abs=0.25)
    data = stream(dataclasses.replace(case, steps=((first, -9e-15), (second, 9e-15))))
    assert window_mean(data, first, second) - window_mean(data, second, end) == pytest.approx(expected, abs=0.25)


def garbled_copies(text):
    lines = text.splitlines()
    first_edge = next(index for index, line in enumerate(lines) if line[:1] in ("1", "2", "3", "4", "5"))
    moved = lines.copy()
    moved[first_edge] = moved[first_edge] + "0"
    counted = lines.copy()
    frame = next(index for index, line in enumerate(lines) if line.startswith("f "))
    counted[frame] = counted[frame].replace("f ", "f -", 1)
    return {
        "letter in a number": lines[:first_edge] + [lines[first_edge].replace(" ", " 1x", 1)] + lines[first_edge + 1:],
        "truncated": lines[: len(lines) // 2],
        "no first line": lines[1:],
        "edge moved": moved,
        "negative time": counted,
        "blank line": lines[:first_edge] + [""] + lines[first_edge:],
        "line after the last": lines + ["1 500"],
        "count out of range": lines[:frame] + ["f 200000 256 0"] + lines[frame + 1:],
    }


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_case(tmp_path / "stream_missing.txt")


@pytest.mark.parametrize("name", list(garbled_copies(REST_TEXT)))
def test_garbled_case_file_fails(name, tmp_path):
    path = tmp_path / "stream_rest.txt"
    path.write_text("\n".join(garbled_copies(REST_TEXT)[name]) + "\n")
    with pytest.raises(MeasureError):
        read_case(path)


def test_case_file_reads_back():
    data = read_case(CASES_DIR / "stream_rest.txt")
    assert np.array_equal(data.counts, stream(BY_NAME["rest"]).counts)


@pytest.mark.parametrize("case", CASES, ids=[case.name for case in CASES])
def test_case_files_are_current(case, tmp_path):
    path, _ = write_case(case, tmp_path)
    assert path.read_text() == (CASES_DIR / path.name).read_text(), f"{path.name} differs, run make logic-cases"


def test_bench_fails_on_missing_or_garbled_case_files(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path / "sukcco_frame_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), "bench/sukcco_frame_tb.sv", "rtl/sukcco_gray_counter.sv",
         "rtl/sukcco_frame.sv"],
        cwd=ROOT, check=True, capture_output=True, text=True,
    )
    cases = tmp_path / "cases"
    shutil.copytree(CASES_DIR, cases, ignore=shutil.ignore_patterns("stream_tone.txt"))
    garbled = garbled_copies((CASES_DIR / "stream_step.txt").read_text())["letter in a number"]
    (cases / "stream_step.txt").write_text("\n".join(garbled) + "\n")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+cases={cases}"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    failures = re.search(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert failures, done.stdout[-2000:]
    assert int(failures.group(1)) == 2, done.stdout[-2000:]
    assert "case tone:" in done.stdout and "case step, line" in done.stdout
