"""vout over 20 s from the settled channel, against its operating point"""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, read_columns
from sim.corners import CORNERS, CornerError, write_spiceinit
from sim.headers import standalone_header

from .settle import (SettleError, channel_lines, initial_guess, nodeset_lines, run_halving_step, settle, solve_operating_point,
                     weak_levels)

CODE = 96
RECORD_AT_S = (0.0, 1.0, 5.0, 10.0, 20.0)
# vout first, then the nodes that explain it
SAVED = ["vout", "xdut.out1", "xdut.xs1.inn", "xdut.xs1.inp", "xdut.xs2.inn", "xdut.xs2.inp", "xdut.xs2.vfb", "xdut.xs2.gpr", "xdut.xs2.mid",
         "xdut.xs2.hn", "xdut.vcm", "xdut.vpr"]


def hold_deck(header, netlist, levels, seconds, step):
    """The channel from its settled levels, with no stimulus, for the given time.

    The pseudo-resistor nodes start at their settled levels (.ic) and every other
    node at the DC point that those levels give.
    """
    return "\n".join([
        "* channel held from its settled state",
        *channel_lines(header, netlist, CODE),
        nodeset_lines(initial_guess(levels)),
        nodeset_lines(weak_levels(levels), card=".ic"),
        ".option method=gear reltol=1e-4",
        ".control",
        "save " + " ".join(f"v({node})" for node in SAVED),
        f"tran {step} {seconds:g} 0 {step}",
        "wrdata vout_hold.txt " + " ".join(f"v({node})" for node in SAVED),
        ".endc",
        ".end",
        ""])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m powerup.hold")
    parser.add_argument("--corner", default="fast", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seconds", type=float, default=20.0)
    parser.add_argument("--step", default="0.1m", help="largest time step of the long run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = standalone_header(args.corner, args.temp, args.vdd)
        print(f"settling the channel at {args.corner}", flush=True)
        levels = settle(folder / "powerup", header, netlist, CODE)
        reference = solve_operating_point(folder / "op", header, netlist, CODE, levels)
        print(f"holding for {args.seconds:g} s", flush=True)
        write_spiceinit(folder)
        run_halving_step(folder, "hold", lambda step: hold_deck(header, netlist, levels, args.seconds, step),
                         args.step, halvings=2)
        time, waves = read_columns(folder / "vout_hold.txt", len(SAVED))
        vout = waves[0]
    except (CornerError, MeasureError, SettleError) as error:
        print(f"hold run failed: {error}", file=sys.stderr)
        return 1

    print(f"vout_op_v = {reference['vout']:.6g}")
    for moment in RECORD_AT_S:
        if moment <= time[-1]:
            print(f"vout_{moment:g}s_mv = {1e3 * (float(np.interp(moment, time, vout)) - reference['vout']):.4g}")
    print(f"vout_max_mv = {1e3 * float(np.max(np.abs(vout - reference['vout']))):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
