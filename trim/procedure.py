"""Trim search for the low corner"""

import math
from dataclasses import dataclass, field

MID_HZ = 1000.0
LOW_HZ = 1.0
TARGET_RATIO = 10 ** (-3.0103 / 20)
BITS = 8
MAX_MEASUREMENTS = 1 + BITS
LOW_MIN_HZ = 0.85
LOW_MAX_HZ = 1.15


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tone:
    """One amplitude reading of the output at a test tone."""
    freq_hz: float
    amplitude: float


@dataclass
class Result:
    code: int
    corner_hz: float
    residual_pct: float
    mid_amplitude: float
    readings: list = field(default_factory=list)


def check_tone(tone, freq_hz):
    if not isinstance(tone, Tone):
        raise TrimError(f"reading at {freq_hz:g} Hz is missing or not a tone record: {tone!r}")
    try:
        amplitude = float(tone.amplitude)
        got_hz = float(tone.freq_hz)
    except (TypeError, ValueError):
        raise TrimError(f"reading at {freq_hz:g} Hz is garbled: {tone!r}") from None
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise TrimError(f"reading at {freq_hz:g} Hz has no usable amplitude: {tone.amplitude!r}")
    if not math.isfinite(got_hz) or abs(got_hz - freq_hz) > 1e-6 * freq_hz:
        raise TrimError(f"asked for {freq_hz:g} Hz but the reading is of {got_hz:g} Hz; tones out of order")
    return amplitude


def corner_from_ratio(ratio, freq_hz=LOW_HZ):
    """Corner of a first-order high-pass whose response at freq_hz is ratio of mid-band."""
    if not ratio > 0:
        raise TrimError(f"1 Hz response is {ratio!r} of mid-band")
    if ratio >= 1:
        return 0.0
    return freq_hz * math.sqrt(1 / ratio ** 2 - 1)


def distance(ratio):
    corner = corner_from_ratio(ratio)
    return abs(math.log(corner / LOW_HZ)) if corner > 0 else math.inf


def search(measure, log=print):
    """Binary search of the code, MSB first, in at most nine readings.

    measure(code, freq_hz) returns a Tone. A higher code gives more DAC
    current, a lower pseudo-resistance and so a higher corner.
    """
    readings = []

    def read(code, freq_hz):
        if len(readings) == MAX_MEASUREMENTS:
            raise TrimError("more readings than the procedure allows")
        amplitude = check_tone(measure(code, freq_hz), freq_hz)
        readings.append((code, freq_hz, amplitude))
        log(f"reading {len(readings)}: code {code:3d} at {freq_hz:g} Hz, amplitude {amplitude:.6g}")
        return amplitude

    # mid-band reference at the middle code
    start = 1 << (BITS - 1)
    mid = read(start, MID_HZ)

    # successive approximation on the 1 Hz ratio
    code = 0
    ratios = {}
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        ratio = read(trial, LOW_HZ) / mid
        if ratio > 1.05:
            raise TrimError(f"1 Hz response {ratio:.3f} times mid-band at code {trial}; tones swapped?")
        ratios[trial] = ratio
        if ratio > TARGET_RATIO:
            code = trial

    # pick the nearer of the two codes around the crossing
    candidates = [c for c in (code, code + 1) if c in ratios]
    if not candidates:
        raise TrimError("no reading at or next to the final code")
    best = min(candidates, key=lambda c: distance(ratios[c]))
    corner = corner_from_ratio(ratios[best])
    return Result(code=best, corner_hz=corner, residual_pct=100 * (corner / LOW_HZ - 1),
                  mid_amplitude=mid, readings=readings)
