"""Settled levels after slow supply ramps, against the operating point"""

import os
import sys
from pathlib import Path

from sim.corners import CornerError
from sim.headers import signoff_header

from .settle import SettleError, settle, solve_operating_point

CODE = 96
AFTER_RAMP_S = 5e-3
RAMPS = {"1ms": 1e-3, "10ms": 10e-3}
NODES = {"inn1": "xdut.xs1.inn", "inp1": "xdut.xs1.inp", "out1": "xdut.out1", "vout": "vout"}


def distances_mv(levels, reference):
    """Distance of each judged node from its operating-point level, in mV."""
    try:
        return {name: 1e3 * abs(levels[node] - reference[node]) for name, node in NODES.items()}
    except KeyError as error:
        raise SettleError(f"no level of {error.args[0]}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = signoff_header()
        ends = {}
        for name, ramp in RAMPS.items():
            print(f"powering up with a {name} supply ramp", flush=True)
            ends[name] = settle(folder / f"ramp_{name}", header, netlist, CODE,
                                ramp=f"{ramp:g}", stop=ramp + AFTER_RAMP_S)

        # the free operating point, started from the end of the slowest ramp
        print("solving the operating point with every node free", flush=True)
        reference = solve_operating_point(folder / "op", header, netlist, CODE, ends["10ms"])
    except (CornerError, SettleError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    for name in RAMPS:
        distances = distances_mv(ends[name], reference)
        for node, value in distances.items():
            print(f"{node}_{name}_mv = {value:.4g}")
        print(f"settled_{name}_mv = {max(distances.values()):.4g}")
    for node, full in NODES.items():
        print(f"{node}_op_v = {reference[full]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
