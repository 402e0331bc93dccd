"""Start-up times from the power-up record"""

import os
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, last_outside, read_columns

CURRENT_BAND = 0.05
OUTPUT_BAND = 0.010
FINAL_SHARE = 0.05


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (supply, out1, vout, vcm, vpr, settle) = read_columns(folder / "startup.txt", 6)
        tail = time >= time[-1] * (1 - FINAL_SHARE)
        current = -supply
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
