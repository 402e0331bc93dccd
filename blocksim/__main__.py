"""Run a block deck at a corner or a crossing"""

import argparse
import subprocess
import sys
from pathlib import Path

from sim.corners import CORNERS, ROOT, header, write_spiceinit


def main():
    parser = argparse.ArgumentParser(prog="python3 -m blocksim")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, help="mismatch sample (fixed seed)")
    parser.add_argument("--out", help="run folder (default build/blocks/DECK/CORNER)")
    args = parser.parse_args()

    _, _, temp, vdd = CORNERS[args.corner]
    temp = args.temp if args.temp is not None else temp
    vdd = args.vdd if args.vdd is not None else vdd
    deck = Path(args.deck).resolve()
    tag = f"{args.corner}_{temp:g}C_{vdd:g}V" + (f"_s{args.seed}" if args.seed else "")
    folder = Path(args.out) if args.out else ROOT / "build" / "blocks" / deck.stem / tag
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # title line first, then the corner, then the deck body
    title, _, body = deck.read_text().partition("\n")
    text = title + "\n" + header(args.corner, temp, vdd, args.seed)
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
