"""Run a bench deck from the channel's settled power-up state"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from trim.spice import signoff_header, write_spiceinit
from .settle import (ROOT, SettleError, check_operating_point, hold_lines, node_levels, nodeset_lines,
                     powerup_deck, run_ngspice)

FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")


def in_loop_fixture(node):
    """Name of a channel node in the deck that opens the feedback loops."""
    return node[len("xdut."):] if node.startswith("xdut.") else node


def main():
    parser = argparse.ArgumentParser(prog="python3 -m powerup")
    parser.add_argument("deck")
    parser.add_argument("--post", help="measurement module run on the deck's output folder")
    parser.add_argument("--loop", action="store_true", help="the deck opens the loops of the channel's blocks")
    parser.add_argument("--leaves", default="", help="leaf cells taken from circuits/ rather than from the run")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = signoff_header()
    netlist += "".join(f".include {ROOT}/circuits/{leaf}.sp\n" for leaf in filter(None, args.leaves.split(",")))
    deck_text = (ROOT / args.deck).read_text()
    title, _, body = deck_text.partition("\n")
    code = re.search(r"^\.param\s+code\s*=\s*(\d+)", body, re.M)
    if not code:
        print(f"{args.deck} sets no trim code", file=sys.stderr)
        return 1

    try:
        # power up at the deck's own trim code
        print("settling the channel from a power-up", flush=True)
        settle_folder = folder / "powerup"
        settle_folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(settle_folder)
        (settle_folder / "powerup.sp").write_text(powerup_deck(header, netlist, code.group(1)))
        run_ngspice(settle_folder / "powerup.sp")
        levels = node_levels(settle_folder / "settled.raw")
        if args.loop:
            levels["xdut.fb1"] = levels["xdut.out1"]
            levels["fb2"] = levels["vout"]
        rename = in_loop_fixture if args.loop else (lambda node: node)

        # the bench itself, its operating point started from the settled levels
        write_spiceinit(folder)
        settled = nodeset_lines(levels, rename) + hold_lines(levels, rename)
        head, marker, control = body.partition("\n.control")
        if not marker:
            raise SettleError(f"{args.deck} has no control section")
        run_deck = folder / "bench.sp"
        run_deck.write_text("\n".join([title, header, netlist, head, "* settled levels", settled,
                                        ".option itl1=1000 abstol=1e-15"]) + marker + control)
        out = run_ngspice(run_deck)
        check_operating_point(folder / "bench.log")
    except SettleError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for line in out.split("\n"):
        if FIGURE.match(line) and not line.lstrip().startswith("*"):
            print(line.strip())

    if args.post:
        done = subprocess.run([sys.executable, "-m", args.post], cwd=ROOT, text=True, capture_output=True,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)})
        print(done.stdout, end="")
        if done.returncode != 0:
            print(done.stderr, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
