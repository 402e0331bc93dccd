"""Gain under a common-mode tone, and the reference buffer's noise"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .noise import block_shares
from .waves import MeasureError, read_ascii_raw, read_columns

TONE_HZ = 1000.0
TONE_V = 1e-3
MODES = {"nobuf": "refbuf_pin_0", "buf": "refbuf_pin_1"}


def cycle_amplitudes(time, wave, freq_hz):
    """Amplitude of the tone in each whole cycle of the record but the first.

    The first cycle holds the tone's onset. The common-mode tone leaves a slow
    swing at the output, which would leak into a short window, so each cycle is
    fitted with an offset and a slope together with the tone.
    """
    period = 1 / freq_hz
    count = int(math.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 3:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s holds fewer than three cycles")
    amplitudes = []
    for cycle in range(1, count):
        grid = time[0] + period * (cycle + np.arange(200) / 200)
        samples = np.interp(grid, time, wave)
        phase = 2 * math.pi * freq_hz * grid
        basis = np.column_stack([np.ones_like(grid), (grid - grid.mean()) / period, np.cos(phase), np.sin(phase)])
        coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
        amplitudes.append(math.hypot(coefficients[2], coefficients[3]))
    return np.array(amplitudes)


def gain_change_db(amplitudes, reference_gain, tone_v=TONE_V):
    """Largest change of the gain in any cycle against the small-signal gain, in dB."""
    if reference_gain <= 0 or not math.isfinite(reference_gain):
        raise MeasureError(f"reference gain {reference_gain} is not a gain")
    if np.any(amplitudes <= 0):
        raise MeasureError("a cycle holds no tone")
    return float(np.max(np.abs(20 * np.log10(amplitudes / (reference_gain * tone_v)))))


def read_figure(path, name):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    found = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if not found:
        raise MeasureError(f"{path} has no {name}")
    try:
        value = float(found.group(1))
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def added_noise(with_buffer, without_buffer):
    """Noise the buffer adds, from the totals with and without it."""
    excess = with_buffer ** 2 - without_buffer ** 2
    if excess < -1e-6 * without_buffer ** 2:
        raise MeasureError(f"noise with the buffer ({with_buffer:.4g}) is below the noise without it ({without_buffer:.4g})")
    return math.sqrt(max(excess, 0.0))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        totals = {}
        for mode, name in MODES.items():
            print(f"reading the {name} run", file=sys.stderr)
            time, (vout,) = read_columns(folder / name / "cm_vout.txt", 1)
            reference = read_figure(folder / name / "cm_reference.txt", "gain_1k")
            change = gain_change_db(cycle_amplitudes(time, vout, TONE_HZ), reference)
            print(f"cm_drop{'' if mode == 'nobuf' else '_buf'}_db = {change:.4g}")
            shares, totals[mode] = block_shares(*read_ascii_raw(folder / name / "noise_devices.raw"))
            if mode == "buf":
                if "refbuf" not in shares:
                    raise MeasureError("the noise record with the buffer holds no buffer device")
                print(f"vn_refbuf_block_uvrms = {1e6 * shares['refbuf']:.4g}")
        print(f"vn_refbuf_added_uvrms = {1e6 * added_noise(totals['buf'], totals['nobuf']):.4g}")
    except MeasureError as error:
        print(f"cmrr measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
