"""Run a bench deck on the channel, starting from a simulated power-up"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sim.corners import write_spiceinit
from sim.headers import signoff_header
from .settle import (NO_TRANSIENT_OP, ROOT, SettleError, check_operating_point, operating_point_start, pin_lines,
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


def run_from_settled(folder, args, header, netlist, title, body, code, pins=()):
    """Power up at the deck's code and mode, then run the deck from the settled levels."""
    print(f"settling the channel from a power-up{' with ' + ' '.join(pins) if pins else ''}", flush=True)
    levels = settle(folder / "powerup", header, netlist, code, pins=pins)
    if args.loop:
        levels["xdut.fb1"] = levels["xdut.out1"]
        levels["fb2"] = levels["vout"]
    if args.free:
        print("solving the operating point held, then free", flush=True)
        held = run_deck_from(folder, "held", args, header, netlist, title, body, levels, hold=True, pins=pins)
        free = run_deck_from(folder, "free", args, header, netlist, title, body, levels, hold=False, pins=pins)
        return free_against_held(held, free)
    return run_deck_from(folder, "bench", args, header, netlist, title, body, levels, hold=True, pins=pins)


def run_deck_from(folder, name, args, header, netlist, title, body, levels, hold, pins=()):
    """The bench itself, its operating point started from the settled levels."""
    rename = in_loop_fixture if args.loop else (lambda node: node)
    write_spiceinit(folder)
    head, marker, control = body.partition("\n.control")
    if not marker:
        raise SettleError(f"{args.deck} has no control section")
    run_deck = folder / f"{name}.sp"
    run_deck.write_text("\n".join([title, header, netlist, head, *pin_lines(pins), "* settled levels",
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


def parse_mode(text):
    """One --mode: an optional name and a colon, then pin levels such as gain_pin=1,band_pin=0.

    Without a name the deck's figures keep the names it prints.
    """
    name, colon, pins_text = text.rpartition(":")
    if colon and not re.fullmatch(r"\w+", name):
        raise SettleError(f"unreadable mode name in {text!r}")
    pins = pins_text.split(",")
    check_pins(pins)
    return name, pins


def check_pins(pins):
    for pin in pins:
        if not re.fullmatch(r"\w+_pin=[01]", pin):
            raise SettleError(f"a mode is a pin level such as refbuf_pin=1, not {pin!r}")


def mode_folder_name(pins):
    """Folder of one mode's run, such as refbuf_pin_1."""
    check_pins(pins)
    return "_".join(pin.replace("=", "_") for pin in pins)


def mode_figure(name, mode):
    """A figure's name in one mode: gain_db becomes gain_1100_db."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{mode}_{unit}" if stem else f"{name}_{mode}"


def named_figures(out, mode):
    """The figure lines of one mode's run, renamed for that mode."""
    lines = []
    for line in figure_lines(out):
        figure, _, value = line.partition("=")
        lines.append(f"{mode_figure(figure.strip(), mode)} = {value.strip()}")
    return "\n".join(lines) + "\n"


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
    parser.add_argument("--operating-point", action="store_true",
                        help="also solve the free operating point and write it to operating_point.txt")
    parser.add_argument("--mode", action="append", default=[],
                        help="mode pin levels such as refbuf_pin=1, or NAME:gain_pin=1,band_pin=0 to add NAME "
                             "to the figures' names; the deck runs once for each --mode, from a power-up in "
                             "that mode, in a folder of its own")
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
        elif args.mode:
            out = ""
            for mode in args.mode:
                name, pins = parse_mode(mode)
                mode_folder = folder / (name or mode_folder_name(pins))
                mode_folder.mkdir(parents=True, exist_ok=True)
                mode_out = run_from_settled(mode_folder, args, header, netlist, title, body, code.group(1), pins)
                out += named_figures(mode_out, name) if name else mode_out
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
