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
HELD_WINDOW_S = 20e-6
ASSERTED = 0.95


def trailing_mean(time, wave, window):
    """Mean of wave over the window that ends at each sample."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (wave[1:] + wave[:-1]))))
    start = np.maximum(time - window, time[0])
    area_start = np.interp(start, time, area)
    span = time - start
    mean = np.where(span > 0, (area - area_start) / np.where(span > 0, span, 1), wave)
    return mean


def release_start(time, reset):
    """Last time the fast-settle reset is still fully asserted."""
    held = reset > ASSERTED * np.max(reset)
    if not held.any() or held[-1]:
        raise MeasureError("no complete fast-settle pulse in the record")
    return float(time[np.nonzero(held)[0][-1]])


def bias_settling(time, supply, released):
    """Last time before the release that the supply current is outside 5 % of its held level."""
    current = trailing_mean(time, -supply, WINDOW_S)
    before = time <= released
    held = before & (time >= released - HELD_WINDOW_S)
    if time[0] > released - HELD_WINDOW_S:
        raise MeasureError("the fast settle ends before the bias could settle")
    final = float(np.mean(current[held]))
    if final <= 0:
        raise MeasureError("no settled supply current")
    return last_outside(time[before], current[before], final, CURRENT_BAND * final), final


def read_operating_point(path):
    """Node levels of the free operating point, one 'node level' pair a line."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    levels = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            node, value = fields
            levels[node] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
    return levels


def operating_level(levels, node):
    if node not in levels:
        raise MeasureError(f"the operating point has no level of {node}")
    return levels[node]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (supply, out1, vout, vcm, vpr, reset) = read_columns(folder / "startup.txt", 6)
        levels = read_operating_point(folder / "operating_point.txt")
        out1_op, vout_op = operating_level(levels, "xdut.out1"), operating_level(levels, "vout")
        released = release_start(time, reset)
        t_start, held_current = bias_settling(time, supply, released)

        # outputs against their operating-point levels, through the release
        tail = time >= time[-1] * (1 - FINAL_SHARE)
        print(f"t_start_us = {1e6 * t_start:.4g}")
        print(f"t_out1_us = {1e6 * last_outside(time, out1, out1_op, OUTPUT_BAND):.4g}")
        print(f"t_vout_us = {1e6 * last_outside(time, vout, vout_op, OUTPUT_BAND):.4g}")
        print(f"out1_end_mv = {1e3 * (float(np.mean(out1[tail])) - out1_op):.4g}")
        print(f"vout_end_mv = {1e3 * (float(np.mean(vout[tail])) - vout_op):.4g}")
        print(f"t_release_us = {1e6 * released:.4g}")
        print(f"idd_held_ua = {1e6 * held_current:.4g}")
        print(f"idd_final_ua = {-1e6 * float(np.mean(supply[tail])):.4g}")
        print(f"vcm_final_v = {float(np.mean(vcm[tail])):.4g}")
        print(f"vpr_final_v = {float(np.mean(vpr[tail])):.4g}")
    except MeasureError as error:
        print(f"start-up measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
