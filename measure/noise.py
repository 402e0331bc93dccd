"""Input-referred noise of each block from the per-device noise record"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, read_ascii_raw

BLOCKS = {"stage1": "xdut.xs1.", "stage2": "xdut.xs2.", "bias": "xdut.xbias.", "trimdac": "xdut.xdac.",
          "refbuf": "xdut.xrb."}
SOURCES = "sources"
BAND_HZ = (100.0, 12e3)


def device_totals(names):
    """Indices of each device's total noise, leaving out its components."""
    devices = {}
    prefixed = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    for index, name in enumerate(names):
        if name not in prefixed or name in devices:
            continue
        if any(other.startswith(name + "_") for other in prefixed):
            devices[name] = index
    return devices


def block_of(device):
    for block, path in BLOCKS.items():
        if path in device:
            return block
    return SOURCES


def block_shares(names, table, band=BAND_HZ):
    """Input-referred rms noise of each block over the band."""
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in names:
            raise MeasureError(f"the noise record has no {needed}")
    freq = table[:, names.index("frequency")]
    gain = table[:, names.index("onoise_spectrum")] / table[:, names.index("inoise_spectrum")]
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError("the noise record does not cover the band")
    devices = device_totals(names)
    if not devices:
        raise MeasureError("the noise record has no device contributions")
    power = {}
    for device, index in devices.items():
        density = table[inside, index] / gain[inside]
        power[block_of(device)] = power.get(block_of(device), 0.0) + np.trapezoid(density ** 2, freq[inside])
    total = np.trapezoid(table[inside, names.index("inoise_spectrum")] ** 2, freq[inside])
    return {block: math.sqrt(value) for block, value in power.items()}, math.sqrt(total)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names, table = read_ascii_raw(folder / "noise_devices.raw")
        shares, total = block_shares(names, table)
        missing = [block for block in list(BLOCKS) + [SOURCES] if block not in shares]
        if missing:
            raise MeasureError(f"no noise contribution from {', '.join(missing)}")
        for block in list(BLOCKS) + [SOURCES]:
            print(f"vn_{block}_uvrms = {1e6 * shares[block]:.4g}")
        print(f"vn_blocks_uvrms = {1e6 * math.sqrt(sum(v * v for v in shares.values())):.4g}")
        print(f"vn_spectrum_uvrms = {1e6 * total:.4g}")
    except MeasureError as error:
        print(f"noise measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
