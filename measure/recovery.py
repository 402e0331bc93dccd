"""Recovery of vout after an input step, with and without the settle pin"""

import os
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, last_outside, read_columns

BAND = 0.010
LEVEL_WINDOW_S = 50e-6
STEP = 0.025
UNSETTLED_AFTER_S = 100e-3


def edges(time, wave, threshold, rising):
    """Times at which wave crosses threshold in one direction."""
    above = wave > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    return [float(time[k + 1]) for k in change if above[k + 1] == rising]


def level_before(time, wave, moment):
    """Mean of wave over the window that ends at moment."""
    window = (time >= moment - LEVEL_WINDOW_S) & (time < moment)
    if not window.any():
        raise MeasureError(f"no samples before {moment:g} s")
    return float(np.mean(wave[window]))


def recovery(time, vout, settle, signal):
    """Time from settle's fall until vout stays within 10 mV of its level before the
    first step, and vout's distance from its level 100 ms after the second step."""
    high = 0.5 * float(np.max(settle))
    rises, falls = edges(time, settle, high, True), edges(time, settle, high, False)
    steps = edges(time, signal, STEP, True) + edges(time, signal, 3 * STEP, True)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"expected one settle pulse, found {len(rises)} rises and {len(falls)} falls")
    if len(steps) != 2 or not rises[0] < steps[0] < falls[0] < steps[1]:
        raise MeasureError("expected one step inside the settle pulse and one after it")

    level = level_before(time, vout, rises[0])
    window = (time >= falls[0]) & (time < steps[1])
    recovered = last_outside(time[window], vout[window], level, BAND) - falls[0]

    # the step without settle
    unsettled_at = steps[1] + UNSETTLED_AFTER_S
    if time[-1] < unsettled_at:
        raise MeasureError(f"record ends at {time[-1]:g} s, before {unsettled_at:g} s")
    level_second = level_before(time, vout, steps[1])
    unsettled = float(np.interp(unsettled_at, time, vout)) - level_second
    return recovered, unsettled, level


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (vout, settle, signal) = read_columns(folder / "recovery.txt", 3)
        recovered, unsettled, level = recovery(time, vout, settle, signal)
    except MeasureError as error:
        print(f"recovery measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"recovery_us = {1e6 * recovered:.4g}")
    print(f"unsettled_100ms_mv = {1e3 * unsettled:.4g}")
    print(f"vout_level_v = {level:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
