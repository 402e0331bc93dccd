"""The free operating point with ideal capacitors on the pseudo-resistor nodes"""

import argparse
import re
import sys
from pathlib import Path
from types import SimpleNamespace

from model.blocks import BlockError, capacitor_lines, need, run_deck
from sim.corners import CORNERS, ROOT, CornerError
from sim.headers import standalone_header
from sim.netlist import logical_lines, parameter

from .__main__ import run_from_settled
from .settle import SettleError

# nodes held only by pseudo-resistors, by leaf
WEAK_NODES = {"stage1": {"inn", "inp"}, "stage2": {"inn", "inp", "gpr", "r1", "r2", "r3"}}


def unit_values(header, netlist, folder, sizes):
    """Capacitance of one cap_cmim unit of each size at the corner."""
    instances, control = capacitor_lines(sizes)
    figures, _ = run_deck("caps", header, netlist, folder, extra={"units.inc": instances, "units.ctl": control})
    return {size: 1e-15 * need(figures, f"c{index}_ff", "caps") for index, size in enumerate(sizes)}


def with_ideal_capacitors(text, weak, values):
    """A leaf's netlist with every cap_cmim on a weak node replaced by an ideal capacitor."""
    lines, replaced = [], 0
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) > 3 and fields[3] == "cap_cmim" and {fields[1], fields[2]} & weak:
            size = (parameter(fields, "w"), parameter(fields, "l"))
            lines.append(f"c{fields[0][1:]} {fields[1]} {fields[2]} {values[size]:.6g}")
            replaced += 1
        else:
            lines.append(line)
    return "\n".join(lines) + "\n", replaced


def main():
    parser = argparse.ArgumentParser(prog="python3 -m powerup.idealcaps")
    parser.add_argument("--corner", default="fast", choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit", action="store_true", help="keep the kit's capacitors, for the same run on the schematic")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = standalone_header(args.corner)
        texts = {leaf: (ROOT / "circuits" / f"{leaf}.sp").read_text() for leaf in WEAK_NODES}
        sizes = sorted({(parameter(f, "w"), parameter(f, "l")) for text in texts.values()
                        for f in (line.split() for line in logical_lines(text)) if len(f) > 3 and f[3] == "cap_cmim"})
        values = unit_values(header, netlist, folder, sizes)
        for leaf, weak in ({} if args.kit else WEAK_NODES).items():
            ideal, replaced = with_ideal_capacitors(texts[leaf], weak, values)
            print(f"{leaf}: {replaced} cap_cmim units on pseudo-resistor nodes made ideal", flush=True)
            (folder / f"{leaf}.sp").write_text(ideal)
            netlist = netlist.replace(f"{ROOT}/circuits/{leaf}.sp", str(folder / f"{leaf}.sp"))
        deck = (ROOT / "benches" / "freedc.sp").read_text()
        title, _, body = deck.partition("\n")
        code = re.search(r"^\.param\s+code\s*=\s*(\d+)", body, re.M).group(1)
        options = SimpleNamespace(loop=False, free=True, deck="benches/freedc.sp")
        out = run_from_settled(folder, options, header, netlist, title, body, code)
    except (BlockError, CornerError, SettleError) as error:
        print(f"ideal-capacitor run failed: {error}", file=sys.stderr)
        return 1
    print(out, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
