"""Run a bench deck on the channel, starting from a simulated power-up"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sim.corners import write_spiceinit
from sim.headers import signoff_header
from .settle import (NO_TRANSIENT_OP, ROOT, SettleError, check_operating_point, operating_point_start,
                     run_halving_step, run_ngspice, settle, solve_operating_point)

FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")


def in_loop_fixture(node):
    """Name of a channel node in the deck that opens the feedback loops."""
    return node[len("xdut."):] if node.startswith("xdut.") else node


def run_powerup_deck(folder, text):
    """Run a deck whose transient starts at power-up."""
    write_spiceinit(folder)
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+uic\s*$", text, re.M)
    if not tran:
        raise SettleError("the deck has no power-up transient (tran STEP STOP START MAXSTEP uic)")
    return run_halving_step(
        folder, "bench",
        lambda step: text.replace(tran.group(0), f"tran {step} {tran.group(2)} {tran.group(3)} {step} uic"),
        tran.group(1))


def run_from_settled(folder, args, header, netlist, title, body, code):
    """Power up at the deck's code, then run the deck from the settled levels."""
    print("settling the channel from a power-up", flush=True)
    levels = settle(folder / "powerup", header, netlist, code)
    if args.loop:
        levels["xdut.fb1"] = levels["xdut.out1"]
        levels["fb2"] = levels["vout"]
    if args.free:
        print("solving the operating point held, then free", flush=True)
        held = run_deck_from(folder, "held", args, header, netlist, title, body, levels, hold=True)
        free = run_deck_from(folder, "free", args, header, netlist, title, body, levels, hold=False)
        return free_against_held(held, free)
    return run_deck_from(folder, "bench", args, header, netlist, title, body, levels, hold=True)


def parse_modes(text):
    """Modes as (name, gain pin, band pin); an empty name keeps the deck's own figure names."""
    modes = []
    for item in filter(None, text.split(",")):
        name, _, pins = item.partition("=")
        gain, _, band = pins.partition(":")
        if gain not in ("0", "1") or band not in ("0", "1"):
            raise SettleError(f"unreadable mode {item!r} (NAME=GAIN:BAND, each pin 0 or 1)")
        modes.append((name, gain, band))
    if not modes:
        raise SettleError("--modes lists no mode")
    return modes


def mode_figure(name, mode):
    """A figure's name in one mode: gain_db becomes gain_1100_db."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{mode}_{unit}" if stem else f"{name}_{mode}"


def run_modes(folder, args, header, netlist, title, body, code):
    """Power up and run the deck once in each mode, its pins set from the start.

    Newton does not reach another mode's operating point from the settled
    levels of the default one, so each mode has its own power-up.
    """
    lines = []
    for name, gain, band in parse_modes(args.modes):
        label = name or "default"
        pins = f".param gain_pin={gain} band_pin={band}"
        print(f"settling the channel in mode {label}", flush=True)
        levels = settle(folder / f"powerup_{label}", header, netlist, code, pins=pins)
        if args.loop:
            levels["xdut.fb1"] = levels["xdut.out1"]
            levels["fb2"] = levels["vout"]
        head, marker, control = body.partition("\n.control")
        out = run_deck_from(folder, f"bench_{label}", args, header, netlist, title,
                            head + "\n" + pins + marker + control, levels, hold=True)
        for line in figure_lines(out):
            figure, _, value = line.partition("=")
            figure = figure.strip()
            lines.append(f"{mode_figure(figure, name) if name else figure} = {value.strip()}")
    return "\n".join(lines) + "\n"


def run_deck_from(folder, name, args, header, netlist, title, body, levels, hold):
    """The bench itself, its operating point started from the settled levels."""
    rename = in_loop_fixture if args.loop else (lambda node: node)
    write_spiceinit(folder)
    head, marker, control = body.partition("\n.control")
    if not marker:
        raise SettleError(f"{args.deck} has no control section")
    run_deck = folder / f"{name}.sp"
    run_deck.write_text("\n".join([title, header, netlist, head, "* settled levels",
                                    operating_point_start(levels, rename, hold=hold)])
                        + marker + "\n" + NO_TRANSIENT_OP + control)
    out = run_ngspice(run_deck)
    check_operating_point(folder / f"{name}.log")
    return out


def write_operating_point(folder, header, netlist, code):
    """The free operating point at the deck's code, as node and level lines."""
    print("solving the operating point with every node free", flush=True)
    levels = settle(folder / "powerup", header, netlist, code)
    reference = solve_operating_point(folder / "op", header, netlist, code, levels)
    (folder / "operating_point.txt").write_text("".join(f"{node} {value:.9g}\n" for node, value in reference.items()))


def figure_lines(out):
    """The name = number lines of a run."""
    return [line.strip() for line in out.split("\n") if FIGURE.match(line) and not line.lstrip().startswith("*")]


def figures(out):
    """The name = number lines of a run, by name."""
    return {name.strip(): value.strip() for name, _, value in (line.partition("=") for line in figure_lines(out))}


def free_against_held(held_out, free_out):
    """Each node level free and held, and vout's distance between the two."""
    held, free = figures(held_out), figures(free_out)
    lines = []
    for name, value in free.items():
        if name.endswith("_v") and name in held and name != "vout_injected_v":
            lines.append(f"{name[:-2]}_free_v = {value}")
            lines.append(f"{name[:-2]}_held_v = {held[name]}")
    try:
        vout_free, vout_held = float(free["vout_v"]), float(held["vout_v"])
        injected = float(free["vout_injected_v"])
    except (KeyError, ValueError):
        raise SettleError("the free or held run printed no vout") from None
    lines.append(f"freedc_mv = {1e3 * abs(vout_free - vout_held):.4g}")
    lines.append(f"dvout_per_fa_mv = {1e3 * (injected - vout_free):.4g}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m powerup")
    parser.add_argument("deck")
    parser.add_argument("--post", help="measurement module run on the deck's output folder")
    parser.add_argument("--loop", action="store_true", help="the deck opens the loops of the channel's blocks")
    parser.add_argument("--leaves", default="", help="leaf cells taken from circuits/ rather than from the run")
    parser.add_argument("--free", action="store_true",
                        help="run the deck held and with every pseudo-resistor node free, and compare")
    parser.add_argument("--transient", action="store_true",
                        help="the deck powers the channel up itself in its transient")
    parser.add_argument("--modes", help="run the deck once in each mode, NAME=GAIN:BAND,... (NAME empty: figure names as printed)")
    parser.add_argument("--operating-point", action="store_true",
                        help="also solve the free operating point and write it to operating_point.txt")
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
            if args.operating_point:
                write_operating_point(folder, header, netlist, code.group(1))
        elif args.modes is not None:
            out = run_modes(folder, args, header, netlist, title, body, code.group(1))
        else:
            out = run_from_settled(folder, args, header, netlist, title, body, code.group(1))
    except SettleError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(out):
        print(line)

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
