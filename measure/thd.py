"""THD and drift of the output tone"""

import os
import sys
from pathlib import Path

from .waves import MeasureError, drift_per_s, harmonics, read_columns, thd_pct

TONE_HZ = 1000.0
CYCLES = 5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, (vout,) = read_columns(folder / "thd_vout.txt", 1)
        amplitudes = harmonics(time, vout, TONE_HZ, CYCLES)
        print(f"thd_pct = {thd_pct(amplitudes):.4g}")
        print(f"vout_peak_v = {amplitudes[0]:.4g}")
        print(f"drift_mv_per_s = {1000 * drift_per_s(time, vout, TONE_HZ):.4g}")
    except MeasureError as error:
        print(f"thd measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
