import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic"
DECK = ROOT / "tests" / "cases" / "cosim_bit_order.sp"
SOURCES = [
    "bench/sukcco_frame_cosim.sv",
    "rtl/sukcco_gray_counter.sv",
    "rtl/sukcco_frame.sv",
]
RESULT = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")

# name: (expected, tolerance)
EXPECTED = {
    "pre_rst_low": (0.0, 0.01),
    "pre_en_low": (0.0, 0.01),
    "pre_rise_us": (1.5, 0.01),
    "pre_width_ns": (418.2, 1.0),
    "valid_rise_us": (12.827, 0.01),
    "count_clk1": (1, 0.01),
    "count_clk2": (2, 0.01),
    "count_clk3": (4, 0.01),
    "count_clk4": (8, 0.01),
    "count_clk5": (16, 0.01),
    "count_burst1": (155, 0.01),
    "count_burst2": (100, 0.01),
    "count_en_low": (155, 0.01),
    "valid_en_low": (0.0, 0.01),
    "count_rst_low": (0, 0.01),
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    BUILD.mkdir(parents=True, exist_ok=True)
    compiled = BUILD / "sukcco_frame_cosim.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), *SOURCES],
        cwd=ROOT, check=True, capture_output=True, text=True,
    )

    # ngspice lowercases sim_args, so a path with capitals is copied first
    run = tmp_path_factory.mktemp("cosim")
    if str(compiled) != str(compiled).lower():
        compiled = Path(shutil.copy(compiled, run / "sukcco_frame_cosim.vvp"))
    assert str(compiled) == str(compiled).lower(), f"no lower-case path for {compiled}"

    deck = run / DECK.name
    deck.write_text(DECK.read_text().replace("@cosim_vvp@", str(compiled)))
    done = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=run, capture_output=True, text=True, timeout=300,
    )
    (run / "ngspice.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "failed" not in done.stdout + done.stderr, done.stdout[-2000:]

    values = {}
    for line in done.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.mark.parametrize("name", EXPECTED)
def test_bit_order(results, name):
    expected, tolerance = EXPECTED[name]
    assert name in results, f"{name} was not printed"
    assert abs(results[name] - expected) <= tolerance, f"{name} = {results[name]}"


def test_pre_pulse_length(results):
    assert 363.6 <= results["pre_width_ns"] <= 727.3
