"""Command line of the trim: run, bench, drift and mc"""

import argparse
import os
import sys
from pathlib import Path

from .procedure import TrimError, search
from .spice import ROOT, Channel, signoff_header, standalone_header, with_temperature
from .sweep import low_corner

LOW_MIN_HZ = 0.85
LOW_MAX_HZ = 1.15
TRIM_TEMP = 27


def trim_and_sweep(channel, log):
    result = search(channel.measure, log=log)
    freqs, mags = channel.sweep(result.code)
    flo = low_corner(freqs, mags)
    return result, flo


def report(result, flo):
    print(f"flo_hz = {flo:.5g}")
    print(f"code = {result.code}")
    print(f"residual_pct = {result.residual_pct:.4g}")
    print(f"in_range = {int(LOW_MIN_HZ <= flo <= LOW_MAX_HZ)}")


def progress(line):
    print(line, flush=True)


def run(args):
    header, netlist = standalone_header(args.corner)
    channel = Channel(header, netlist, ROOT / "build" / "trim" / args.corner, log=progress)
    progress(f"trimming the channel at the {args.corner} corner")
    result, flo = trim_and_sweep(channel, progress)
    progress(f"chosen code {result.code}, corner estimate {result.corner_hz:.4g} Hz, "
             f"residual {result.residual_pct:+.2f} %, swept corner {flo:.4g} Hz")
    report(result, flo)


def bench(args):
    header, netlist = signoff_header()
    channel = Channel(header, netlist, os.environ["SIGNOFF_DIR"], log=progress)
    result, flo = trim_and_sweep(channel, progress)
    report(result, flo)


def drift(args):
    header, netlist = signoff_header()
    folder = Path(os.environ["SIGNOFF_DIR"])
    trimmed = Channel(with_temperature(header, TRIM_TEMP), netlist, folder / "trim", log=progress)
    result = search(trimmed.measure, log=progress)
    print(f"code = {result.code}")
    for temp, name in ((0, "flo_0c_hz"), (70, "flo_70c_hz")):
        swept = Channel(with_temperature(header, temp), netlist, folder / f"t{temp}", log=progress)
        freqs, mags = swept.sweep(result.code)
        print(f"{name} = {low_corner(freqs, mags):.5g}")


def monte_carlo(args):
    header, netlist = standalone_header("slow")
    header = header.replace("mos_ss\n", "mos_ss_mismatch\n").replace("res_wcs\n", "res_wcs_mismatch\n")
    header = header.replace("cap_wcs\n", "cap_wcs_mismatch\n")
    misses = 0
    for sample in range(1, args.samples + 1):
        seeded = header + f".option seed={sample}\n"
        channel = Channel(seeded, netlist, ROOT / "build" / "trim-mc" / f"s{sample:03d}", log=lambda line: None)
        try:
            result, flo = trim_and_sweep(channel, lambda line: None)
        except TrimError as error:
            misses += 1
            progress(f"sample {sample:3d}: failed, {error}")
            continue
        hit = LOW_MIN_HZ <= flo <= LOW_MAX_HZ
        misses += not hit
        progress(f"sample {sample:3d}: code {result.code:3d}, residual {result.residual_pct:+6.2f} %, "
                 f"corner {flo:.4g} Hz{'' if hit else '  MISS'}")
    progress(f"{args.samples - misses} of {args.samples} samples trimmed into "
             f"{LOW_MIN_HZ} to {LOW_MAX_HZ} Hz; {misses} misses")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim")
    verbs = parser.add_subparsers(dest="verb", required=True)
    verb = verbs.add_parser("run", help="trim at one corner outside the sign-off")
    verb.add_argument("--corner", default="typical")
    verbs.add_parser("bench", help="trim bench under the sign-off")
    verbs.add_parser("drift", help="trim at 27 C, sweep at 0 and 70 C, under the sign-off")
    verb = verbs.add_parser("mc", help="trim fixed-seed mismatch samples at the slow corner")
    verb.add_argument("--samples", type=int, default=200)
    args = parser.parse_args()
    try:
        {"run": run, "bench": bench, "drift": drift, "mc": monte_carlo}[args.verb](args)
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
