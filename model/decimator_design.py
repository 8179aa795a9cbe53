"""Float design of the decimator's FIRs, their fixed-point taps and schedule, and the coefficient file that
rtl/sukcco_decimator.sv includes and model/decimator.py reads."""

import sys
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import decimator  # noqa: E402
from model.decimator import (  # noqa: E402
    CIC_BITS, CIC_STAGES, COUNT_BITS, COUNT_GAIN, DROPPED_BITS, FRACTION_BITS, OUTPUT_RATE, PERIOD, RATIO,
    DecimatorError, Design,
)
from model.counter import FRAME_RATE  # noqa: E402

PASSBAND = (100.0, 6.8e3)
TONE = 1e3

# targets at pcm
RIPPLE_DB = 0.5
REJECTION_DB = 50.0
DELAY = 1e-3
RESTART = 1.5e-3

HALF_TAPS = 11
HALF_SHIFT = 15
COMPENSATOR_TAPS = 34
COMPENSATOR_SHIFT = 8

# weighted least squares, reweighted towards equal ripple (Lawson), on a grid of the passband and of the stopband
# that folds onto it at the output rate
STOP_WEIGHT = 10.0
LAWSON_STEPS = 300
GRID = 2000


def cic_gain(frequency):
    """CIC magnitude at frequencies in Hz, 1 at DC."""
    angle = np.pi * np.asarray(frequency, dtype=float) / FRAME_RATE
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.where(angle == 0, 1.0, np.sin(RATIO * angle) / (RATIO * np.sin(angle)))
    return np.abs(ratio) ** CIC_STAGES


def fir_gain(taps, frequency, rate):
    positions = np.arange(len(taps))
    return np.abs(np.exp(-2j * np.pi * np.outer(np.asarray(frequency) / rate, positions)) @ np.asarray(taps, float))


def half_band():
    """Half-band taps in units of 2^-HALF_SHIFT, every other tap zero, the centre 1/2 and the sum exactly 1."""
    edge = PASSBAND[1] / decimator.COMB_RATE
    taps = signal.remez(HALF_TAPS, [0, edge, 0.5 - edge, 0.5], [1, 0], fs=1)
    centre = (HALF_TAPS - 1) // 2
    scaled = np.zeros(HALF_TAPS, dtype=np.int64)
    for tap in range(0, centre, 2):
        scaled[tap] = scaled[HALF_TAPS - 1 - tap] = round(taps[tap] * 2 ** HALF_SHIFT)
    scaled[centre] = 2 ** (HALF_SHIFT - 1)
    # the inner pair takes the rounding, so the DC gain is exactly 1
    inner = centre - 1
    scaled[inner] = scaled[HALF_TAPS - 1 - inner] = (2 ** HALF_SHIFT - scaled[centre] - (scaled.sum() - scaled[
        centre] - 2 * scaled[inner])) // 2
    if scaled.sum() != 2 ** HALF_SHIFT:
        raise DecimatorError("the half-band's taps do not sum to 1")
    return scaled


def compensator(half):
    """Compensator taps in units of 2^-COMPENSATOR_SHIFT, flat through CIC, half-band and compensator together."""
    passband = np.linspace(0, PASSBAND[1], GRID // 2)
    stopband = np.linspace(OUTPUT_RATE - PASSBAND[1], decimator.HALF_RATE / 2, GRID // 2)
    frequency = np.concatenate([passband, stopband])
    droop = cic_gain(passband) * fir_gain(half / 2 ** HALF_SHIFT, passband, decimator.COMB_RATE)
    desired = np.concatenate([1 / droop, np.zeros(stopband.size)])
    weight = np.concatenate([np.ones(passband.size), np.full(stopband.size, STOP_WEIGHT)])

    # amplitude of an even-length symmetric filter as a cosine series
    middle = (COMPENSATOR_TAPS - 1) / 2
    basis = 2 * np.cos(2 * np.pi * np.outer(frequency / decimator.HALF_RATE,
                                            middle - np.arange(COMPENSATOR_TAPS // 2)))
    emphasis = weight.copy()
    for _ in range(LAWSON_STEPS):
        root = np.sqrt(emphasis)
        half_taps = np.linalg.lstsq(basis * root[:, None], desired * root, rcond=None)[0]
        emphasis *= np.abs(basis @ half_taps - desired) * weight
        emphasis /= emphasis.sum()
    taps = np.concatenate([half_taps, half_taps[::-1]])

    # gain exactly 1 at the test tone, then COUNT_GAIN pcm LSB a count with FRACTION_BITS below the LSB
    chain = cic_gain(TONE) * fir_gain(half / 2 ** HALF_SHIFT, [TONE], decimator.COMB_RATE)[0] * fir_gain(
        taps, [TONE], decimator.HALF_RATE)[0]
    gain = COUNT_GAIN * 2 ** FRACTION_BITS * 2 ** DROPPED_BITS / RATIO ** CIC_STAGES
    return np.round(taps / chain * gain * 2 ** COMPENSATOR_SHIFT).astype(np.int64)


def schedule(half, taps):
    """Phases of the comb, half-band, compensator and output edges, the comb at phase 0."""
    half_steps = (len(half) + 1) // 4 + 1
    late = 3 * RATIO + 1
    first_half = (CIC_STAGES + len(half) - 1 - 1) // 2
    return dict(comb_phase=0, half_early=RATIO + 1, half_late=late, compensator_first=late + half_steps + 1,
                output_phase=late + half_steps + 1 + len(taps) // 2,
                first_output=(first_half + len(taps) - 1 - 1) // 2)


def design():
    half = half_band()
    taps = compensator(half)
    result = Design(tuple(half.tolist()), tuple(taps.tolist()), HALF_SHIFT, COMPENSATOR_SHIFT, **schedule(half, taps))
    decimator.check_schedule(result)
    return result


# ranges and widths

def fir_range(taps, low, high):
    """Least and largest sum of taps times inputs from low to high."""
    taps = np.asarray(taps, dtype=object)
    largest = sum(tap * (high if tap > 0 else low) for tap in taps)
    least = sum(tap * (low if tap > 0 else high) for tap in taps)
    return least, largest


def step_ranges(steps, low, high):
    """Range of every partial sum of the multiplier's steps, and of its products."""
    ranges, total = [], (0, 0)
    for _, second, value in steps:
        factor = 1 if second is None else 2
        product = sorted((value * factor * low, value * factor * high))
        total = (total[0] + product[0], total[1] + product[1])
        ranges += [tuple(product), total]
    return ranges


def widths(result):
    """Every register's range, keyed by name, with the width that holds it; fails if the RTL's width is short."""
    counts = 2 ** COUNT_BITS - 1
    cic = counts * RATIO ** CIC_STAGES
    half_input = (0, cic >> DROPPED_BITS)
    half_sum = fir_range(result.half, *half_input)
    half_output = (half_sum[0] >> result.half_shift, half_sum[1] >> result.half_shift)
    compensator_sum = fir_range(result.compensator, *half_output)
    sample = (compensator_sum[0] >> (result.compensator_shift - 1), compensator_sum[1] >> (
        result.compensator_shift - 1))
    error = (sample[0] - sample[1], sample[1] - sample[0] + 1)
    products = step_ranges(decimator.half_steps_of(result.half), *half_input) + step_ranges(
        decimator.compensator_steps_of(result.compensator), *half_output)
    accumulator = (min(low for low, _ in products), max(high for _, high in products))
    pairs = (min(0, 2 * half_output[0]), max(2 * half_input[1], 2 * half_output[1]))
    table = {
        "cic": ((0, cic), CIC_BITS, False),
        "half input": (half_input, decimator.HALF_INPUT_BITS, False),
        "pair": (pairs, decimator.PAIR_BITS, True),
        "accumulator": (accumulator, decimator.ACCUMULATOR_BITS, True),
        "half output": (half_output, decimator.HALF_OUTPUT_BITS, True),
        "sample": (sample, decimator.SAMPLE_BITS, True),
        "error": (error, decimator.ERROR_BITS, True),
    }
    checked = {}
    for name, ((low, high), bits, signed) in table.items():
        needed = decimator.signed_bits(low, high) if signed else max(1, int(high).bit_length())
        if needed > bits:
            raise DecimatorError(f"the {name} register needs {needed} bits for {low} to {high}, the RTL has {bits}")
        checked[name] = (low, high, needed)
    return checked


# figures at pcm

def passband_ripple(result):
    frequency = np.linspace(*PASSBAND, 2000)
    level = 20 * np.log10(np.abs(decimator.response(frequency, result)) / COUNT_GAIN)
    return level.max() - level.min(), level.min(), level.max()


def alias_rejection(result):
    """Least attenuation of every frequency up to FRAME_RATE / 2 that folds into 0 to 6.8 kHz at the output rate,
    against the gain at 1 kHz, without the DC blocker, and the frequency where it is least."""
    centres = np.arange(1, int(FRAME_RATE / 2 // OUTPUT_RATE) + 1) * OUTPUT_RATE
    offsets = np.linspace(-PASSBAND[1], PASSBAND[1], 401)
    frequency = (centres[:, None] + offsets[None, :]).ravel()
    frequency = frequency[(frequency > PASSBAND[1]) & (frequency <= FRAME_RATE / 2)]
    reference = abs(decimator.response(TONE, result, blocker=False))
    attenuation = 20 * np.log10(reference / np.abs(decimator.response(frequency, result, blocker=False)))
    worst = int(np.argmin(attenuation))
    return attenuation[worst], frequency[worst]


def largest_delay(result):
    frequency = np.linspace(*PASSBAND, 400)
    delay = decimator.group_delay(frequency, result)
    worst = int(np.argmax(delay))
    return delay[worst], frequency[worst]


def restart_time(result):
    """From the frame clock edge of the first valid frame to the edge that raises pcm_valid."""
    return (result.first_output * PERIOD + result.output_phase) / FRAME_RATE


def figures(result):
    ripple, _, _ = passband_ripple(result)
    rejection, alias = alias_rejection(result)
    delay, delay_at = largest_delay(result)
    return {
        "passband_ripple_db": ripple,
        "alias_rejection_db": rejection,
        "alias_worst_khz": alias / 1e3,
        "group_delay_ms": delay * 1e3,
        "group_delay_worst_hz": delay_at,
        "group_delay_1khz_ms": float(decimator.group_delay(TONE, result)) * 1e3,
        "restart_ms": restart_time(result) * 1e3,
    }


def checked(result):
    values = figures(result)
    for name, bad in (("passband_ripple_db", values["passband_ripple_db"] > RIPPLE_DB),
                      ("alias_rejection_db", values["alias_rejection_db"] < REJECTION_DB),
                      ("group_delay_ms", values["group_delay_ms"] > DELAY * 1e3),
                      ("restart_ms", values["restart_ms"] > RESTART * 1e3)):
        if bad:
            raise DecimatorError(f"{name} of {values[name]:.4g} misses its target")
    if max(abs(tap) for tap in result.half + result.compensator) > 2 ** (decimator.COEFFICIENT_BITS - 1) - 1:
        raise DecimatorError("a tap does not fit the coefficient width")
    return values


def main():
    result = design()
    values = checked(result)
    ranges = widths(result)
    decimator.COEFFICIENT_FILE.write_text(decimator.render(result))
    print(f"{decimator.COEFFICIENT_FILE.name}: half-band {list(result.half)}, compensator {list(result.compensator)}")
    for name, (low, high, bits) in ranges.items():
        print(f"{name}: {low} to {high}, {bits} bits")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except DecimatorError as error:
        sys.exit(f"decimator_design: {error}")
