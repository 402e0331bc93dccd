"""Command line of the channel model: bench, run and yield"""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from sim.corners import ROOT, CornerError
from sim.headers import signoff_header, standalone_header
from sim.netlist import NetlistError
from trim.procedure import TrimError
from trim.spice import Channel
from trim.sweep import high_corner, low_corner

from .blocks import MODE_PINS, BlockError, characterise, characterise_mode, characterise_stages, mode_figures
from .channel import CODES, ModelError, ChannelModel
from .mismatch import predict_yield, seed_deviations, spread_of


def progress(line):
    print(line, flush=True)


def netlist_text(netlist):
    """Text of the cells behind the header's include lines."""
    text = []
    for line in netlist.split("\n"):
        if line.lower().startswith(".include"):
            text.append(Path(line.split(None, 1)[1].strip().strip("'\"")).read_text())
    if not text:
        raise NetlistError("the netlist includes no cells")
    return "\n".join(text)


def build_model(header, netlist, folder):
    """Characterise the blocks, pick the code, and run the stages near it."""
    progress("characterising the references, the PR unit and the capacitors")
    figures = characterise(header, netlist, netlist_text(netlist), folder)

    # ideal stages place the first code; the stage runs then refine it
    figures.vos1_mv = 0.0
    figures.loop1 = figures.loop2 = (np.logspace(-1, 8, 10), np.full(10, 1e9 + 0j))
    figures.noise1 = figures.noise2 = (np.logspace(2, 4.1, 10), np.full(10, 1e-9))
    code = ChannelModel(figures).pick_code()

    # The stages' loop gain, offset and noise move little over a code step, so
    # they are run once at the first code and the code is then picked again.
    vpr = figures.vcm_v - float(ChannelModel(figures).replica_vsg(code))
    progress(f"characterising both stages with the PR gates at code {code} (vpr {vpr:.4f} V)")
    characterise_stages(figures, header, netlist, folder, vpr)
    model = ChannelModel(figures)
    return model, model.pick_code()


def write_columns(path, names, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        writer.writerows(zip(*columns))


def compare(model, code, header, netlist, folder):
    """Simulate the channel at the model's code and at half and twice it; print both sides."""
    folder = Path(folder)
    others = sorted({max(1, code // 2), min(255, 2 * code)} - {code})
    results = {}
    with Channel(header, netlist, folder / "channel", log=progress) as channel:
        for trial in [code] + others:
            low_freqs, low_mags = channel.sweep(trial)
            high_freqs, high_mags = channel.sweep(trial, 100.0, 1e6, 40)
            results[trial] = (low_corner(low_freqs, low_mags), low_freqs, low_mags, high_freqs, high_mags)
            if trial == code:
                noise_total, noise_freqs, noise_density = channel.noise(code)
                fhi, mid = high_corner(high_freqs, high_mags)
            progress(f"code {trial}: transistors {results[trial][0]:.4g} Hz, model {model.low_corner(trial):.4g} Hz")

    # the figures at the model's code
    flo = results[code][0]
    flo_model = model.low_corner(code)
    f1, f2 = model.low_poles(code)
    print(f"code = {code}")
    print(f"flo_model_hz = {flo_model:.5g}")
    print(f"flo_hz = {flo:.5g}")
    print(f"flo_err_pct = {100 * abs(flo_model / flo - 1):.4g}")
    print(f"gain_model_db = {model.gain_db(code):.5g}")
    print(f"gain_db = {20 * math.log10(mid):.5g}")
    print(f"fhi_model_khz = {model.high_corner(code) / 1e3:.5g}")
    print(f"fhi_khz = {fhi / 1e3:.5g}")
    print(f"fhi_err_139_pct = {100 * (model.high_corner(code) / fhi - 1):.4g}")
    print(f"noise_model_uvrms = {model.noise_uvrms(code):.4g}")
    print(f"noise_uvrms = {1e6 * noise_total:.4g}")

    # poles of each stage
    print(f"stage1_low_hz = {f1:.5g}")
    print(f"stage2_low_hz = {f2:.5g}")
    print(f"stage1_high_khz = {model.corner(code, above=True, which=0) / 1e3:.5g}")
    print(f"stage2_high_khz = {model.corner(code, above=True, which=1) / 1e3:.5g}")
    for trial in others:
        name = "half" if trial < code else "double"
        print(f"flo_{name}_code_err_pct = {100 * abs(model.low_corner(trial) / results[trial][0] - 1):.4g}")

    # gain and upper corner in every other mode, model beside transistors
    vpr = model.f.vcm_v - float(model.replica_vsg(code))
    with Channel(header, netlist, folder / "modes", log=progress) as channel:
        for mode in MODE_PINS:
            channel.settle(code, mode)
            progress(f"characterising both stages in mode {mode} at code {code}")
            characterise_mode(model.f, header, netlist, folder, vpr, mode, channel.levels)
            mode_model = ChannelModel(mode_figures(model.f, mode))
            high_freqs, high_mags = channel.sweep(code, 100.0, 1e6, 40)
            fhi_mode, mid_mode = high_corner(high_freqs, high_mags)
            gain_model, fhi_model = mode_model.gain_db(code), mode_model.high_corner(code)
            progress(f"mode {mode}: transistors {20 * math.log10(mid_mode):.4g} dB, {fhi_mode / 1e3:.4g} kHz; "
                     f"model {gain_model:.4g} dB, {fhi_model / 1e3:.4g} kHz")
            print(f"gain_model_{mode}_db = {gain_model:.5g}")
            print(f"gain_{mode}_db = {20 * math.log10(mid_mode):.5g}")
            print(f"fhi_model_{mode}_khz = {fhi_model / 1e3:.5g}")
            print(f"fhi_{mode}_khz = {fhi_mode / 1e3:.5g}")
            print(f"fhi_err_{mode}_pct = {100 * (fhi_model / fhi_mode - 1):.4g}")

    # records for the datasheet's plots
    write_columns(folder / "model_corner.csv", ["code", "flo_model_hz"],
                  [CODES, [model.low_corner(c) if c % 8 == 0 or c in results else math.nan for c in CODES]])
    write_columns(folder / "channel_corner.csv", ["code", "flo_hz"],
                  [list(results), [results[c][0] for c in results]])
    for trial, (_, low_freqs, low_mags, high_freqs, high_mags) in results.items():
        freqs = list(low_freqs) + [x for x in high_freqs if x > low_freqs[-1]]
        mags = list(low_mags) + [m for x, m in zip(high_freqs, high_mags) if x > low_freqs[-1]]
        write_columns(folder / f"response_code{trial:03d}.csv", ["freq_hz", "gain", "gain_model"],
                      [freqs, mags, np.abs(model.response(np.array(freqs), trial))])
    h1, _ = model.stages(noise_freqs, code)
    density_model = np.sqrt(np.abs(model.noise1(noise_freqs)) ** 2 + np.abs(model.noise2(noise_freqs)) ** 2
                            / np.abs(h1) ** 2)
    write_columns(folder / "noise_density.csv", ["freq_hz", "density_v", "density_model_v"],
                  [noise_freqs, noise_density, density_model])


def bench(args):
    header, netlist = signoff_header()
    folder = Path(os.environ["SIGNOFF_DIR"])
    model, code = build_model(header, netlist, folder)
    compare(model, code, header, netlist, folder)


def run(args):
    header, netlist = standalone_header(args.corner, args.temp, args.vdd)
    folder = ROOT / "build" / "model" / args.corner
    progress(f"model at the {args.corner} corner in {folder}")
    model, code = build_model(header, netlist, folder)
    compare(model, code, header, netlist, folder)


def die_deviations(task):
    """Mismatch terms of one seed at the slow corner, for a worker process."""
    figures, netlist, folder, seed, vsg_at, vpr = task
    header, _ = standalone_header("slow", seed=seed)
    return seed, seed_deviations(ChannelModel(figures), header, netlist, folder / f"seed{seed:04d}", vsg_at, vpr)


def predicted_yield(args):
    header, netlist = standalone_header("slow")
    folder = ROOT / "build" / "model-yield"
    progress(f"nominal model at the slow corner in {folder}")
    model, code = build_model(header, netlist, folder / "nominal")
    vsg_at = float(model.replica_vsg(code))
    vpr = model.f.vcm_v - vsg_at

    # each term's spread from seeded runs of the blocks
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    progress(f"block runs of {len(seeds)} mismatch seeds, {seeds[0]} to {seeds[-1]}, {args.jobs} at a time")
    rows = []
    tasks = [(model.f, netlist, folder, seed, vsg_at, vpr) for seed in seeds]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for seed, row in pool.map(die_deviations, tasks):
            rows.append(row)
            progress(f"seed {seed}: DAC {100 * row[0]:+.2f} %, replica {1e3 * row[2]:+.2f} mV, "
                     f"PR unit {100 * row[3]:+.1f} %, AMP1 offset {1e3 * row[4]:+.3f} mV")
    spread = spread_of(rows)
    print(f"sigma_dac_gain_pct = {100 * spread.dac_gain:.3g}")
    print(f"sigma_dac_bit_pct = {' '.join(f'{100 * x:.3g}' for x in spread.dac_bits)}")
    print(f"sigma_replica_vsg_mv = {1e3 * spread.replica_vsg_v:.3g}")
    print(f"sigma_unit_g_pct = {100 * spread.unit_ln_g:.3g}")
    print(f"sigma_vos1_mv = {1e3 * spread.vos1_v:.3g}")

    # the production search on each drawn die
    progress(f"trimming {args.dies} drawn dies on the model, draw seed {args.draw_seed}")
    share, codes, corners = predict_yield(model.f, spread, args.dies, args.draw_seed)
    trimmed = codes[codes > 0]
    print(f"nominal_code = {code}")
    print(f"predicted_yield_pct = {100 * share:.4g}")
    print(f"code_median = {np.median(trimmed):.4g}")
    print(f"code_p1 = {np.percentile(trimmed, 1):.4g}")
    print(f"code_p99 = {np.percentile(trimmed, 99):.4g}")
    print(f"code_sigma_ln = {np.std(np.log(trimmed)):.3g}")
    print(f"dies_at_full_scale = {int(np.sum(codes == 255))}")
    write_columns(folder / "dies.csv", ["code", "flo_hz"], [codes, corners])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    verbs = parser.add_subparsers(dest="verb", required=True)
    verbs.add_parser("bench", help="model bench under the sign-off")
    verb = verbs.add_parser("run", help="model and channel at one corner outside the sign-off")
    verb.add_argument("--corner", default="typical")
    verb.add_argument("--temp", type=float)
    verb.add_argument("--vdd", type=float)
    verb = verbs.add_parser("yield", help="trim yield at the slow corner from the blocks' mismatch")
    verb.add_argument("--seeds", type=int, default=100)
    verb.add_argument("--first-seed", type=int, default=3001)
    verb.add_argument("--dies", type=int, default=20000)
    verb.add_argument("--draw-seed", type=int, default=7)
    verb.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    try:
        {"bench": bench, "run": run, "yield": predicted_yield}[args.verb](args)
    except (BlockError, CornerError, ModelError, NetlistError, TrimError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
