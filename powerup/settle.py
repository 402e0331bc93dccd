"""Settled levels of every node after a simulated power-up"""

import re
import subprocess
from pathlib import Path

from measure.noise import read_ascii_raw
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCE_NODES = {"vdd", "sig", "refsig", "0"}
POWERUP_S = 3e-3
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
# The solver falls back to stepping and then to a short transient when Newton
# fails from the settled levels; such a point is not a DC solution.
FALLBACK = re.compile(r"gmin stepping|source stepping", re.I)


class SettleError(RuntimeError):
    pass


def powerup_deck(header, netlist, code):
    """The channel in its fixture, from a 10 us supply ramp to the end of the fast settle."""
    return "\n".join([
        "* channel power-up",
        header,
        netlist,
        f".include {ROOT}/circuits/channel.sp",
        f".param code={code}",
        "vsup vdd 0 pwl(0 0 10u {vdd})",
        f".include {ROOT}/benches/sink.sp",
        "vsig sig 0 0",
        f".include {ROOT}/benches/fixture.sp",
        ".option method=gear reltol=1e-4",
        ".control",
        "set filetype=ascii",
        f"tran 1u {POWERUP_S:g} {POWERUP_S - 10e-6:g} 1u uic",
        "write settled.raw",
        ".endc",
        ".end",
        ""])


def run_ngspice(deck_path):
    """Run one deck in its own folder; a failed run raises."""
    deck_path = Path(deck_path)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck_path.parent / f"{deck_path.stem}.log").write_text(log)
    found = FAILURE.search(log)
    if done.returncode != 0 or found:
        raise SettleError(f"ngspice failed on {deck_path}: {found.group(0) if found else done.returncode}")
    return done.stdout


def check_operating_point(log_path):
    found = FALLBACK.search(Path(log_path).read_text())
    if found:
        raise SettleError(f"the operating point was not found from the settled levels ({found.group(0)}, see {log_path})")


def node_levels(raw_path):
    """Last value of every node voltage in an ASCII raw file."""
    try:
        names, table = read_ascii_raw(raw_path)
    except MeasureError as error:
        raise SettleError(str(error)) from None
    levels = {}
    for name, value in zip(names, table[-1]):
        if name.startswith("i(") or "#" in name or name in ("time", "frequency"):
            continue
        node = re.sub(r"^v\((.*)\)$", r"\1", name)
        if node in SOURCE_NODES or re.fullmatch(r"t[0-7]", node):
            continue
        levels[node] = float(value)
    if "vout" not in levels or "xdut.vcm" not in levels:
        raise SettleError(f"{raw_path} holds no channel nodes")
    return levels


# nodes held only by pseudo-resistors, whose DC level the solver cannot find
WEAK = re.compile(r"(xdut\.)?xs1\.(inn|inp)|(xdut\.)?xs2\.(inn|inp|gpr|q\d+|r\d+)")
HOLD_HENRY = 1e18


def hold_name(node):
    return "hold_" + re.sub(r"\W", "_", node)


def hold_lines(levels, rename=lambda node: node):
    """Hold each pseudo-resistor node at its settled level through a DC-only path.

    An inductor of 1e18 H is over 2e17 Ohm at 0.04 Hz, so the hold is open at
    every frequency that the benches analyse, and the current it carries at DC
    is the node's leakage.
    """
    lines = []
    for node, value in levels.items():
        if not WEAK.fullmatch(node):
            continue
        name = hold_name(rename(node))

        # PR2's gate belongs on vpr at DC; its hold diodes take seconds to bring it there
        if node.endswith("xs2.gpr"):
            lines.append(f"l{name} {rename(node)} {rename(node[:-len('xs2.gpr')] + 'vpr')} {HOLD_HENRY:g}")
            continue
        lines.append(f"l{name} {rename(node)} {name} {HOLD_HENRY:g}")
        lines.append(f"v{name} {name} 0 {value:.9g}")
    if not lines:
        raise SettleError("no pseudo-resistor node in the settled levels")
    return "\n".join(lines) + "\n"


def nodeset_lines(levels, rename=lambda node: node):
    items = [f"v({rename(node)})={value:.9g}" for node, value in levels.items()]
    return "\n".join(".nodeset " + " ".join(items[k:k + 4]) for k in range(0, len(items), 4)) + "\n"
