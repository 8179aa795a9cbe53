import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import counter, decimator, decimator_design, frame_streams, spectrum
from model.decimator import COUNT_GAIN, OUTPUT_RATE, PCM_MAX, PCM_MIN, PERIOD, DecimatorError
from model.streams import CASES_DIR, EDGES

ROOT = Path(__file__).resolve().parents[1]
RATE = counter.FRAME_RATE
DESIGN = decimator.committed_design()
MEAN = 80.3

# frames up to the first valid sample after a restart, and the sample that the DC blocker has left
FILL = (DESIGN.first_output + 1) * PERIOD
SETTLED = 40


def shaped(values):
    """Whole counts whose running sum follows that of values, as the frame counter's are."""
    return np.diff(np.floor(np.concatenate([[0.0], np.cumsum(values)]))).astype(np.int64)


def tone_counts(frequency, amplitude, frames, mean=MEAN):
    time = np.arange(frames) / RATE
    return shaped(mean + amplitude * np.sin(2 * np.pi * frequency * time))


def fitted(frequency, counts, both=True, skip=SETTLED):
    """Complex amplitude of a tone at pcm, in LSB, with the phase of sin(2 pi f t) at the output edges."""
    pcm, strobe = decimator.decimate(counts, np.ones(counts.size, dtype=bool), np.full(counts.size, both))
    edges = np.flatnonzero(strobe)[skip:]
    time = edges / RATE
    basis = np.column_stack([np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time),
                             np.ones(time.size), time])
    sine, cosine, _, _ = np.linalg.lstsq(basis, pcm[edges].astype(float), rcond=None)[0]
    return sine + 1j * cosine


def frames_for(samples):
    return FILL + samples * PERIOD


# gain and scale

def test_tone_of_half_a_count_gives_a_quarter_of_full_scale():
    gain = fitted(1e3, tone_counts(1e3, 0.5, frames_for(600)))
    assert abs(gain) == pytest.approx(0.5 * COUNT_GAIN, rel=0.01)


def test_more_counts_give_positive_pcm():
    counts = np.full(frames_for(120), 80)
    counts[FILL + 20 * PERIOD:] = 81
    pcm = decimator.samples_of(counts)
    assert np.all(np.abs(pcm[:15]) <= 1)
    # the linear-phase filters overshoot a step by a few percent
    assert COUNT_GAIN < pcm.max() < 1.1 * COUNT_GAIN
    assert pcm.min() > -0.1 * COUNT_GAIN


def test_rising_edge_mode_is_scaled_by_two():
    both = fitted(1e3, tone_counts(1e3, 0.5, frames_for(400)))
    rising = fitted(1e3, tone_counts(1e3, 0.25, frames_for(400), mean=MEAN / 2), both=False)
    assert abs(rising) == pytest.approx(0.5 * COUNT_GAIN, rel=0.01)
    assert abs(rising / both - 1) < 0.01


# frequency response

def test_reference_follows_its_linear_response():
    for frequency in (100.0, 1e3, 6.8e3):
        gain = fitted(frequency, tone_counts(frequency, 1.0, frames_for(1600)), skip=600)
        assert abs(gain / decimator.response(frequency) - 1) < 0.005, frequency


def test_passband_is_flat_within_half_a_decibel():
    frequency = np.linspace(100.0, 6.8e3, 3000)
    level = 20 * np.log10(np.abs(decimator.response(frequency)) / COUNT_GAIN)
    assert level.max() - level.min() <= 0.5
    assert abs(20 * np.log10(abs(decimator.response(1e3)) / COUNT_GAIN)) < 0.05


def test_everything_that_folds_into_the_band_is_50_db_down():
    attenuation, worst = decimator_design.alias_rejection(DESIGN)
    assert attenuation >= 50
    assert 50e3 < worst < 65e3


def test_worst_alias_is_50_db_down_through_the_reference():
    alias = 4 * OUTPUT_RATE - 6.8e3
    counts = tone_counts(alias, 20.0, frames_for(1200))
    assert decimator.folded(alias) == pytest.approx(6.8e3)
    gain = fitted(decimator.folded(alias), counts, skip=600)
    assert 20 * np.log10(abs(gain) / (20.0 * COUNT_GAIN)) < -50


def test_group_delay_is_1_ms_or_less():
    delays = decimator.group_delay(np.linspace(100.0, 6.8e3, 600))
    assert delays.max() <= 1e-3
    assert delays.min() > 0.5e-3


def test_group_delay_through_the_reference():
    for frequency, step in ((100.0, 10.0), (1e3, 50.0)):
        phases = [np.angle(fitted(tone, tone_counts(tone, 1.0, frames_for(2400)), skip=1200))
                  for tone in (frequency - step / 2, frequency + step / 2)]
        measured = -np.angle(np.exp(1j * (phases[1] - phases[0]))) / (2 * np.pi * step)
        assert measured == pytest.approx(float(decimator.group_delay(frequency)), abs=5e-6)
        assert measured <= 1e-3


# DC blocker and saturation

def test_level_input_gives_zero_from_the_first_sample():
    assert not np.any(decimator.samples_of(np.full(frames_for(50), 91)))


@pytest.mark.parametrize("change", [2, -2, 1, -1])
def test_dc_step_leaves_no_offset(change):
    counts = np.full(frames_for(3200), 80)
    counts[FILL + 10 * PERIOD:] += change
    pcm = decimator.samples_of(counts)
    assert np.sign(pcm[20:40]).tolist().count(np.sign(change)) > 15
    assert not np.any(pcm[-200:])


@pytest.mark.parametrize("change, limit", [(3, PCM_MAX), (-3, PCM_MIN)])
def test_overload_saturates_without_wrapping(change, limit):
    counts = np.full(frames_for(80), 80)
    counts[FILL + 10 * PERIOD:] += change
    pcm = decimator.samples_of(counts)
    assert np.count_nonzero(pcm == limit) > 20
    assert not np.any(np.sign(pcm[30:]) == -np.sign(change))


def test_tone_overload_clips_at_both_ends():
    pcm = decimator.samples_of(tone_counts(1e3, 4.0, frames_for(200)))
    assert pcm.max() == PCM_MAX and pcm.min() == PCM_MIN
    # a wrapped sample would jump by nearly the whole range
    assert np.abs(np.diff(pcm)).max() < 50000


# restart

GAP = 13


def restarted(before, gap=GAP):
    """A stream that runs, drops frame_valid for gap frames and runs again; before sets the first run's counts."""
    after = tone_counts(1e3, 0.5, FILL + 10 * PERIOD)
    counts = np.concatenate([before, np.full(gap, 40), after])
    valid = np.concatenate([np.ones(before.size), np.zeros(gap), np.ones(after.size)]).astype(bool)
    return counts, valid, before.size + gap


def test_pcm_valid_returns_within_1_5_ms_of_a_restart():
    counts, valid, restart = restarted(tone_counts(1e3, 0.5, FILL + 5 * PERIOD))
    pcm, strobe = decimator.decimate(counts, valid, np.ones(counts.size))
    strobes = np.flatnonzero(strobe)
    later = strobes[strobes >= restart]
    assert np.all(strobes[strobes < restart] < restart - GAP)
    assert (later[0] - restart + 1) / RATE <= 1.5e-3
    assert np.all(np.diff(later) == PERIOD)
    # pcm holds the last sample through the restart, and the first new one is the DC blocker's start
    assert np.all(pcm[strobes[strobes < restart][-1]:later[0]] == pcm[strobes[strobes < restart][-1]])
    assert pcm[later[0]] == 0


def test_first_sample_after_a_restart_holds_only_valid_frames():
    quiet, _, restart = restarted(np.full(FILL + 3 * PERIOD, 80))
    loud, valid, _ = restarted(np.full(FILL + 3 * PERIOD, 255))
    pcm_quiet, _ = decimator.decimate(quiet, valid, np.ones(quiet.size))
    pcm_loud, _ = decimator.decimate(loud, valid, np.ones(loud.size))
    assert np.any(pcm_quiet[restart:])
    assert np.array_equal(pcm_quiet[restart:], pcm_loud[restart:])


def test_reset_state_gives_zero():
    pcm, strobe = decimator.decimate(np.zeros(500), np.zeros(500), np.zeros(500))
    assert not np.any(pcm) and not np.any(strobe)


# garbled input

@pytest.mark.parametrize("counts, valid, both", [
    (["80"] * 10, [1] * 10, [1] * 10),
    (None, [1], [1]),
    ([80] * 9 + [256], [1] * 10, [1] * 10),
    ([80] * 9 + [-1], [1] * 10, [1] * 10),
    ([80.0] * 9 + [np.nan], [1] * 10, [1] * 10),
    ([80.5] * 10, [1] * 10, [1] * 10),
    ([80] * 10, [1] * 9, [1] * 10),
    ([80] * 10, [1] * 10, [1] * 11),
    ([80] * 10, [1] * 9 + [2], [1] * 10),
    ([80] * 10, [1] * 10, [np.nan] * 10),
    ([[80] * 10] * 2, [1] * 10, [1] * 10),
    ([], [], []),
    ([True] * 10, [1] * 10, [1] * 10),
])
def test_garbled_input_raises(counts, valid, both):
    with pytest.raises(DecimatorError):
        decimator.decimate(counts, valid, both)


# SQNR at pcm against the ideal filter

@pytest.mark.parametrize("corner", list(frame_streams.CORNERS))
def test_sqnr_at_pcm_follows_the_ideal_filter_at_each_corner(corner):
    f0, k = frame_streams.CORNERS[corner]
    edges = np.array(EDGES)
    assert decimator.sqnr_pcm_db(f0, k, edges) == pytest.approx(spectrum.sqnr_at(f0, k, edges), abs=0.5)


def test_sqnr_at_pcm_follows_the_ideal_filter_over_the_f0_scan():
    f0, k = frame_streams.CORNERS["tt"]
    edges = np.array(EDGES)
    placements, values = decimator.sqnr_pcm_scan(f0, k, edges)
    assert placements.size == 11
    for placement, value in zip(placements, values):
        assert value == pytest.approx(spectrum.sqnr_at(placement, k, edges), abs=0.5), placement


def test_sqnr_at_pcm_in_the_rising_edge_mode():
    f0, k = frame_streams.CORNERS["tt"]
    rising = counter.rising(np.array(EDGES))
    assert decimator.sqnr_pcm_db(f0, k, rising) == pytest.approx(spectrum.sqnr_at(f0, k, rising), abs=0.5)


# generated files

def test_coefficient_file_is_current():
    text = decimator.COEFFICIENT_FILE.read_text()
    assert decimator.render(decimator_design.design()) == text, "run make decimator-coefficients"


def test_design_meets_its_targets_and_widths():
    figures = decimator_design.checked(DESIGN)
    decimator_design.widths(DESIGN)
    assert figures["restart_ms"] <= 1.5


def test_garbled_coefficient_file_fails(tmp_path):
    text = decimator.COEFFICIENT_FILE.read_text()
    for name, garbled in (("no header", text.split("\n", 1)[1]),
                          ("tap changed", text.replace("16'sd24089", "16'sd24090")),
                          ("tap missing", re.sub(r"\n    5'd16: .*", "", text))):
        path = tmp_path / "coefficients.svh"
        path.write_text(garbled)
        with pytest.raises(DecimatorError):
            design = decimator.read_design(path)
            if design != DESIGN:
                raise DecimatorError(name)


@pytest.mark.parametrize("case", frame_streams.CASES, ids=[case.name for case in frame_streams.CASES])
def test_frame_case_files_are_current(case, tmp_path):
    path, _ = frame_streams.write_case(case, tmp_path)
    assert path.read_text() == (CASES_DIR / path.name).read_text(), f"{path.name} differs, run make decimator-cases"


def test_largest_case_reaches_150_counts():
    data = frame_streams.read_case(CASES_DIR / "frames_largest.txt")
    assert data.counts[data.valid == 1].max() == frame_streams.LARGEST


def test_decimator_bench_fails_on_missing_or_garbled_case_files(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = tmp_path / "sukcco_decimator_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", "rtl", "-o", str(compiled), "bench/sukcco_decimator_tb.sv",
                    "rtl/sukcco_decimator.sv", "rtl/sukcco_clock_gate.sv"],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    cases = tmp_path / "cases"
    cases.mkdir()
    lines = (CASES_DIR / "frames_silence.txt").read_text().splitlines()
    lines[3000] = lines[3000] + "x"
    (cases / "frames_silence.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES_DIR / "frames_step.txt", cases)
    done = subprocess.run(["vvp", "-n", str(compiled), f"+cases={cases}"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    failures = re.search(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert failures, done.stdout[-2000:]
    # seven files missing and one garbled, the step case clean
    assert int(failures.group(1)) == 8, done.stdout[-2000:]
    assert re.search(r"^error .*case silence, line 3001: garbled$", done.stdout, re.MULTILINE), done.stdout[-2000:]
    assert "case step: 6707 frames and 20 samples replayed, 0 mismatches, 0 failures" in done.stdout
