"""Command line of the trim: run, bench, drift and mc"""

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sim.corners import ROOT, CornerError
from sim.headers import signoff_header, standalone_header, with_temperature

from .procedure import LOW_MAX_HZ, LOW_MIN_HZ, TrimError, search
from .spice import DEFAULT_MODE, MODES, Channel
from .sweep import low_corner

TRIM_TEMP = 27


def progress(line):
    print(line, flush=True)


def trim_and_sweep(channel, log):
    result = search(channel.measure, log=log)
    freqs, mags = channel.sweep(result.code)
    return result, low_corner(freqs, mags)


def report(channel, result, flo):
    print(f"flo_hz = {flo:.5g}")
    print(f"code = {result.code}")
    print(f"residual_pct = {result.residual_pct:.4g}")
    print(f"in_range = {int(LOW_MIN_HZ <= flo <= LOW_MAX_HZ)}")

    # replica bias at the chosen code
    levels = channel.operating_point(result.code, ["xdut.vcm", "xdut.vpr"])
    print(f"vpr_v = {levels['xdut.vpr']:.5g}")
    print(f"vsg_replica_v = {levels['xdut.vcm'] - levels['xdut.vpr']:.5g}")
    print(f"readings = {len(result.readings)}")


def run(args):
    header, netlist = standalone_header(args.corner, args.temp, args.vdd)
    folder = ROOT / "build" / "trim" / f"{args.corner}_{args.temp}_{args.vdd}"
    progress(f"trimming the channel at the {args.corner} corner in {folder}")
    with Channel(header, netlist, folder, log=progress) as channel:
        result, flo = trim_and_sweep(channel, progress)
        progress(f"chosen code {result.code}, corner estimate {result.corner_hz:.4g} Hz, "
                 f"residual {result.residual_pct:+.2f} %, swept corner {flo:.4g} Hz")
        report(channel, result, flo)


def corners_in_modes(channel, code, flo_default):
    """Low corner at the trimmed code in every mode, each other mode from its own power-up."""
    for mode in MODES:
        if mode == DEFAULT_MODE:
            flo = flo_default
        else:
            channel.set_mode(mode)
            freqs, mags = channel.sweep(code, 0.1, 1000.0, 25)
            flo = low_corner(freqs, mags)
        progress(f"mode {mode}: {flo:.4g} Hz at code {code}")
        print(f"flo_{mode}_hz = {flo:.5g}")
        print(f"in_range_{mode} = {int(LOW_MIN_HZ <= flo <= LOW_MAX_HZ)}")


def bench(args):
    header, netlist = signoff_header()
    with Channel(header, netlist, os.environ["SIGNOFF_DIR"], log=progress) as channel:
        progress(f"trimming in mode {DEFAULT_MODE} (gain, band and refbuf low)")
        result, flo = trim_and_sweep(channel, progress)
        report(channel, result, flo)
        if args.modes:
            corners_in_modes(channel, result.code, flo)


def drift(args):
    header, netlist = signoff_header()
    folder = Path(os.environ["SIGNOFF_DIR"])
    with Channel(with_temperature(header, TRIM_TEMP), netlist, folder / "trim", log=progress) as trimmed:
        result = search(trimmed.measure, log=progress)
        freqs, mags = trimmed.sweep(result.code)
    print(f"code = {result.code}")
    print(f"flo_27c_hz = {low_corner(freqs, mags):.5g}")
    for temp, name in ((0, "flo_0c_hz"), (70, "flo_70c_hz")):
        with Channel(with_temperature(header, temp), netlist, folder / f"t{temp}", log=progress) as swept:
            freqs, mags = swept.sweep(result.code)
        print(f"{name} = {low_corner(freqs, mags):.5g}")


def trim_sample(seed):
    """Trim one mismatch sample at the slow corner; returns its line of the record."""
    seeded, netlist = standalone_header("slow", seed=seed)
    folder = ROOT / "build" / "trim-mc" / f"seed{seed:04d}"
    try:
        with Channel(seeded, netlist, folder, log=lambda line: None) as channel:
            result, flo = trim_and_sweep(channel, lambda line: None)
    except (CornerError, TrimError) as error:
        return {"seed": seed, "mode": DEFAULT_MODE, "code": "", "residual_pct": "", "flo_hz": "", "in_range": 0,
                "failure": str(error)}
    return {"seed": seed, "mode": DEFAULT_MODE, "code": result.code, "residual_pct": f"{result.residual_pct:.4g}",
            "flo_hz": f"{flo:.5g}", "in_range": int(LOW_MIN_HZ <= flo <= LOW_MAX_HZ), "failure": ""}


def sample_line(row):
    if row["failure"]:
        return f"seed {row['seed']:4d}: MISS, trim failed: {row['failure']}"
    miss = "" if row["in_range"] else "  MISS"
    return (f"seed {row['seed']:4d}: code {row['code']:3d}, residual {float(row['residual_pct']):+6.2f} %, "
            f"corner {float(row['flo_hz']):.4g} Hz{miss}")


def monte_carlo(args):
    seeds = list(range(args.first_seed, args.first_seed + args.samples))
    folder = ROOT / "build" / "trim-mc"
    folder.mkdir(parents=True, exist_ok=True)
    report = open(folder / "report.txt", "w")

    def progress(line):
        print(line, flush=True)
        report.write(line + "\n")
        report.flush()

    progress(f"trimming {len(seeds)} mismatch samples at the slow corner in mode {DEFAULT_MODE} "
             f"(gain, band and refbuf low), seeds {seeds[0]} to {seeds[-1]}, {args.jobs} at a time")

    # run the samples in parallel, one ngspice each
    rows = []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for row in pool.map(trim_sample, seeds):
            rows.append(row)
            progress(f"[{len(rows):3d}/{len(seeds)}] {sample_line(row)}")

    # record every sample, then the yield
    record = folder / "samples.csv"
    with open(record, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    misses = [row for row in rows if not row["in_range"]]
    progress(f"== {len(rows)} samples in mode {DEFAULT_MODE}, seeds {seeds[0]} to {seeds[-1]}, recorded in {record}")
    for row in misses:
        progress(f"miss: {sample_line(row)}")
    trimmed = len(rows) - len(misses)
    progress(f"trim yield {trimmed} of {len(rows)} ({100 * trimmed / len(rows):.1f} %) into "
             f"{LOW_MIN_HZ} to {LOW_MAX_HZ} Hz; {len(misses)} misses")

    # a sample whose simulation failed counts as a miss, and the run fails
    failed = sum(1 for row in misses if row["failure"])
    if failed:
        progress(f"{failed} samples failed to simulate; they are counted as misses above")
    report.close()
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim")
    verbs = parser.add_subparsers(dest="verb", required=True)
    verb = verbs.add_parser("run", help="trim at one corner outside the sign-off")
    verb.add_argument("--corner", default="typical")
    verb.add_argument("--temp", type=float)
    verb.add_argument("--vdd", type=float)
    verb = verbs.add_parser("bench", help="trim bench under the sign-off")
    verb.add_argument("--modes", action="store_true",
                      help="then read the low corner at the trimmed code in every mode")
    verbs.add_parser("drift", help="trim at 27 C, sweep at 0 and 70 C, under the sign-off")
    verb = verbs.add_parser("mc", help="trim fixed-seed mismatch samples at the slow corner")
    verb.add_argument("--samples", type=int, default=200)
    verb.add_argument("--first-seed", type=int, default=1001)
    verb.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    try:
        return {"run": run, "bench": bench, "drift": drift, "mc": monte_carlo}[args.verb](args) or 0
    except (CornerError, TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
