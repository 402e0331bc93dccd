"""Area of stage1 as drawn, and of the blocks not drawn as estimated from stage1's density"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim.netlist import parameter, si_value, subcircuits  # noqa: E402

CELLS = ["bias", "trimdac", "stage1", "stage2", "refbuf"]
DEVICES = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim", "rppd")


def device_area_um2(instances):
    """Sum of the gate, plate and resistor areas of a cell's devices."""
    total = 0.0
    for fields in instances:
        if not any(field in DEVICES for field in fields):
            continue
        total += si_value(parameter(fields, "w")) * si_value(parameter(fields, "l")) * 1e12
    return total


def drawn_area_um2(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height(), box.width(), box.height()


def main():
    gds = ROOT / "build" / "stage1.gds"
    if not gds.exists():
        print("build/stage1.gds is missing; run make layout first", file=sys.stderr)
        return 1
    text = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)
    cells = subcircuits(text)
    devices = {cell: device_area_um2(cells[cell]) for cell in CELLS}

    # stage1's drawn area over its device area sets the density of the others
    drawn, width, height = drawn_area_um2(gds)
    ratio = drawn / devices["stage1"]
    print(f"stage1 drawn: {width:.1f} x {height:.1f} um = {drawn / 1e6:.4f} mm2, "
          f"{ratio:.2f} times its device area of {devices['stage1']:.0f} um2")
    total = drawn
    for cell in ("bias", "trimdac", "stage2", "refbuf"):
        estimate = ratio * devices[cell]
        total += estimate
        print(f"{cell} estimated: {estimate / 1e6:.4f} mm2 from {devices[cell]:.0f} um2 of devices")
    print(f"macro estimated: {total / 1e6:.3f} mm2, stage1 drawn and the rest estimated, before top-level wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
