"""Run a block deck at a corner or a crossing"""

import argparse
import os
import subprocess
import sys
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


def kit_models():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SystemExit(f"kit models not found in {path}")
    return path


def header(process, passives, temp, vdd, mismatch=False, seed=None):
    models = kit_models() / "models"
    suffix = "_mismatch" if mismatch else ""
    lines = [f"* {process}, {passives}, {temp} C, {vdd} V",
             f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
             f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
             f".lib {models}/cornerRES.lib res_{passives}",
             f".lib {models}/cornerCAP.lib cap_{passives}",
             ".option gmin=1e-15" + (f" seed={seed}" if seed is not None else ""),
             f".temp {temp}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m blocksim")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, help="mismatch sample (fixed seed)")
    parser.add_argument("--out", help="run folder (default build/blocks/DECK/CORNER)")
    args = parser.parse_args()

    process, passives, temp, vdd = CORNERS[args.corner]
    temp = args.temp if args.temp is not None else temp
    vdd = args.vdd if args.vdd is not None else vdd
    deck = Path(args.deck).resolve()
    tag = f"{args.corner}_{temp:g}C_{vdd:g}V" + (f"_s{args.seed}" if args.seed else "")
    folder = Path(args.out) if args.out else ROOT / "build" / "blocks" / deck.stem / tag
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # title line first, then the corner, then the deck body
    title, _, body = deck.read_text().partition("\n")
    text = title + "\n" + header(process, passives, temp, vdd, args.seed is not None, args.seed)
    run_deck = folder / "run.sp"
    run_deck.write_text(text + body.replace("$ROOT", str(ROOT)))
    print(f"running {deck.name} at {tag} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    if done.returncode != 0:
        print(done.stderr[-3000:], file=sys.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
