"""Start-up times from the power-up record"""

import os
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, last_outside, read_columns

CURRENT_BAND = 0.05
OUTPUT_BAND = 0.010
FINAL_SHARE = 0.05
WINDOW_S = 10e-6


def trailing_mean(time, wave, window):
    """Mean of wave over the window that ends at each sample."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (wave[1:] + wave[:-1]))))
    start = np.maximum(time - window, time[0])
    area_start = np.interp(start, time, area)
    span = time - start
    mean = np.where(span > 0, (area - area_start) / np.where(span > 0, span, 1), wave)
    return mean


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (supply, out1, vout, vcm, vpr, settle) = read_columns(folder / "startup.txt", 6)
        tail = time >= time[-1] * (1 - FINAL_SHARE)
        # bias current as the supply current averaged over 10 us, so the charge of a
        # logic edge (the settle flip) is not read as a bias current
        current = trailing_mean(time, -supply, WINDOW_S)
        final = float(np.mean(current[tail]))
        if final <= 0:
            raise MeasureError("no settled supply current")
        band = CURRENT_BAND * final
        high = settle > 0.5 * np.max(settle)
        if not high.any() or high[-1]:
            raise MeasureError("no complete fast-settle pulse in the record")
        released = float(time[np.nonzero(high)[0][-1]])
        print(f"t_start_us = {1e6 * last_outside(time, current, final, band):.4g}")
        print(f"t_out1_us = {1e6 * last_outside(time, out1, float(np.mean(vcm[tail])), OUTPUT_BAND):.4g}")
        print(f"t_vout_us = {1e6 * last_outside(time, vout, float(np.mean(vcm[tail])), OUTPUT_BAND):.4g}")
        print(f"t_release_us = {1e6 * released:.4g}")
        print(f"idd_final_ua = {1e6 * final:.4g}")
    except MeasureError as error:
        print(f"start-up measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
