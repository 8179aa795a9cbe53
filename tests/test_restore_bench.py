import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)

# an ideal restorer: a comparator at a fraction of vring, then fixed rising and falling delays
STUB = """.subckt sukcco_restore vdda vring vss in out
bx x vss v=0.5*(1+tanh((v(in,vss)-{fraction}*v(vring,vss))/1m))
ax [x] [xd] trip
ay xd yd delay
az [yd] [y] level
bout out vss v=v(y)*v(vdda,vss)
.model trip adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model delay d_buffer(rise_delay={rise}n fall_delay={fall}n)
.model level dac_bridge(out_low=0 out_high={high} t_rise=10p t_fall=10p)
.ends
"""

# rails of the tt corner, plain edges of 3 ns, capsule ramps with their kick
RAILS = (0.55, 0.74)
EDGE = 3.0
ALONE = {"c5": (5.0, 0.6), "c10": (10.0, 0.6), "c20": (20.0, 0.6)}
WHOLE = dict(ALONE, k20=(20.0, 0.2))


def run(tmp_path, deck, fraction=0.6, rise=1.0, fall=1.2, high=1.0):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "stub.sp").write_text(STUB.format(fraction=fraction, rise=rise, fall=fall, high=high))
    text = (ROOT / "bench" / deck).read_text()
    text = text.replace(".include ../ip/sukcco_restore.sp", "")
    text = text.replace(".param vdd=1.2", ".include stub.sp\n.param vdd=1.2", 1)
    (tmp_path / deck).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return {name: value for name, value in RESULT.findall(done.stdout)}


def figure(results, name):
    assert name in results, f"{name} not printed"
    return float(results[name])


def expected(cases, fraction, rise, fall):
    """Skew and capsule difference of the ideal restorer, from the slopes at the comparator's level."""
    skew, capsule = 0.0, 0.0
    for rail in RAILS:
        plain = (fraction - 0.5) * EDGE
        skew = max(skew, abs(2 * plain + rise - fall))
        for ramp, kick in cases.values():
            offset = (fraction - 0.5) * rail * ramp / (rail + kick)
            skew = max(skew, abs(2 * offset + rise - fall))
            capsule = max(capsule, abs(offset - plain))
    return skew, capsule


@pytest.mark.parametrize("fraction, rise, fall", [(0.6, 1.0, 1.2), (0.4, 1.2, 1.0)])
def test_alone_known_delays(tmp_path, fraction, rise, fall):
    results = run(tmp_path, "restore_alone.sp", fraction, rise, fall)
    skew, capsule = expected(ALONE, fraction, rise, fall)
    assert figure(results, "edge_errors") == 0
    assert figure(results, "skew_ns") == pytest.approx(skew, abs=0.05)
    assert figure(results, "capsule_diff_ns") == pytest.approx(capsule, abs=0.05)
    # the delay of the worst edge, 1.2 ns plus the comparator's offset on the slowest ramp
    assert 1.2 < figure(results, "delay_ns") < 1.2 + capsule + 0.35


def test_alone_equal_delays_at_mid_rail(tmp_path):
    results = run(tmp_path, "restore_alone.sp", 0.5, 1.0, 1.0)
    assert figure(results, "skew_ns") < 0.02
    assert figure(results, "capsule_diff_ns") < 0.02


def test_alone_counts_runts_on_both_edges(tmp_path):
    # an output that stops at 60% of the supply misses the 80% level up and down, 17 and 8 edges each way
    results = run(tmp_path, "restore_alone.sp", high=0.6)
    assert figure(results, "edge_errors") == 6 * 2 * 17 + 4 * 2 * 8


def test_alone_dead_output_fails(tmp_path):
    results = run(tmp_path, "restore_alone.sp", fraction=5.0)
    assert results.get("skew_ns") == "failed"
    assert results.get("capsule_diff_ns") == "failed"
    assert figure(results, "edge_errors") == 2 * 3 * (6 * 17 + 4 * 8)


def test_whole_bench_known_delays(tmp_path):
    results = run(tmp_path, "restore.sp", 0.6, 1.0, 1.2)
    skew, capsule = expected(WHOLE, 0.6, 1.0, 1.2)
    assert figure(results, "edge_error") == 0
    assert figure(results, "edges_rise") == figure(results, "edges_fall") == figure(results, "edges_expect")
    assert figure(results, "skew_ns") == pytest.approx(skew, abs=0.05)
    assert figure(results, "capsule_diff_ns") == pytest.approx(capsule, abs=0.05)
    # the slow triangle rises over 100 ns: a comparator at 60% of the rail reads 10% of the larger rail high
    assert figure(results, "trip_mv") == pytest.approx(0.1 * RAILS[1] * 1e3 - 0.1 * RAILS[1] / 100 * 1e3, abs=1.0)
    # with vring at vss the comparator sits at its threshold and the stub's output is undefined, half the supply
    assert figure(results, "pd_float_v") == pytest.approx(0.6, abs=0.01)
