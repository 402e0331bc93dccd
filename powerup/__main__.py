"""Run a bench deck on the channel, starting from a simulated power-up"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from trim.spice import signoff_header, write_spiceinit
from .settle import ROOT, SettleError, check_operating_point, hold_lines, nodeset_lines, run_ngspice, settle

FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")


def in_loop_fixture(node):
    """Name of a channel node in the deck that opens the feedback loops."""
    return node[len("xdut."):] if node.startswith("xdut.") else node


def run_powerup_deck(folder, text):
    """Run a deck whose transient starts at power-up, halving its step once if the solver stalls."""
    write_spiceinit(folder)
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+uic\s*$", text, re.M)
    if not tran:
        raise SettleError("the deck has no power-up transient (tran STEP STOP START MAXSTEP uic)")
    step = tran.group(1)
    for attempt in range(2):
        deck = folder / f"bench{attempt or ''}.sp"
        line = f"tran {step} {tran.group(2)} {tran.group(3)} {step} uic"
        deck.write_text(text.replace(tran.group(0), line))
        try:
            return run_ngspice(deck)
        except SettleError as error:
            if "timestep too small" not in str(error).lower() or attempt:
                raise
        step = f"{float(re.sub('u$', '', step)) / 2:g}u"


def run_from_settled(folder, args, header, netlist, title, body, code):
    """Power up at the deck's code, then run the deck from the settled levels."""
    print("settling the channel from a power-up", flush=True)
    settle_folder = folder / "powerup"
    settle_folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(settle_folder)
    levels = settle(settle_folder, header, netlist, code)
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
                                    ".option itl1=1000 abstol=1e-15 gminsteps=0 srcsteps=0"]) + marker + control)
    out = run_ngspice(run_deck)
    check_operating_point(folder / "bench.log")
    return out


def main():
    parser = argparse.ArgumentParser(prog="python3 -m powerup")
    parser.add_argument("deck")
    parser.add_argument("--post", help="measurement module run on the deck's output folder")
    parser.add_argument("--loop", action="store_true", help="the deck opens the loops of the channel's blocks")
    parser.add_argument("--leaves", default="", help="leaf cells taken from circuits/ rather than from the run")
    parser.add_argument("--transient", action="store_true",
                        help="the deck powers the channel up itself in its transient")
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
        if args.transient:
            out = run_powerup_deck(folder, "\n".join([title, header, netlist, body]))
        else:
            out = run_from_settled(folder, args, header, netlist, title, body, code.group(1))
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
