"""Kit corners and ngspice start-up files for runs outside the sign-off"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# corner name: MOS, passives, temperature, supply
CORNERS = {
    "typical": ("tt", "typ", 27, 1.2),
    "slow": ("ss", "wcs", 0, 1.08),
    "fast": ("ff", "bcs", 70, 1.32),
    "slow_hot": ("ss", "wcs", 70, 1.08),
    "fast_cold": ("ff", "bcs", 0, 1.08),
    "fast_low": ("ff", "bcs", 70, 1.08),
}


class CornerError(RuntimeError):
    pass


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CornerError("PDK_ROOT is not set")
    path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise CornerError(f"kit models not found in {path}")
    return path


def header(corner, temp=None, vdd=None, seed=None):
    """Model, temperature and supply lines of a corner; a seed selects a mismatch sample."""
    if corner not in CORNERS:
        raise CornerError(f"unknown corner {corner!r}")
    process, passives, corner_temp, corner_vdd = CORNERS[corner]
    temp = corner_temp if temp is None else temp
    vdd = corner_vdd if vdd is None else vdd
    suffix = "_mismatch" if seed is not None else ""
    models = kit_models() / "models"
    lines = [f"* corner {corner}, {temp:g} C, {vdd:g} V" + (f", sample {seed}" if seed is not None else ""),
             f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
             f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
             f".lib {models}/cornerRES.lib res_{passives}{suffix}",
             f".lib {models}/cornerCAP.lib cap_{passives}{suffix}",
             ".option gmin=1e-15" + (f" seed={seed}" if seed is not None else ""),
             f".temp {temp:g}",
             f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
