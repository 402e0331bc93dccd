"""Settled levels of every node after a simulated power-up"""

import re
import subprocess
from pathlib import Path

from measure.waves import MeasureError, read_ascii_raw
from sim.corners import write_spiceinit
from sim.netlist import si_value

ROOT = Path(__file__).resolve().parent.parent
SOURCE_NODES = {"vdd", "sig", "refsig", "setsig", "0"}
POWERUP_S = 5.5e-3
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
# The solver falls back to stepping and then to a short transient when Newton
# fails from the settled levels; such a point is not a DC solution.
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.I)
# A reading's operating point also fails on a singular matrix, even where ngspice goes on.
OP_FAILURE = re.compile(FAILURE.pattern + r"|singular matrix", re.I | re.M)

# Newton from the settled levels, bounded by its iteration count
OP_OPTIONS = ".option itl1=1000 abstol=1e-15 gminsteps=0 srcsteps=0"
# ngspice runs a transient operating point after a failed Newton by default, which
# can stall for the rest of the run; a step of 0 turns it off.
NO_TRANSIENT_OP = "optran 1 0 0 0 1u 0"


class SettleError(RuntimeError):
    pass


def channel_lines(header, netlist, code, supply="vsup vdd 0 {vdd}", signal="vsig sig 0 0", pins=""):
    """The channel in its test fixture, with the tester's supply, sink and signal.

    pins, a .param line after the fixture, sets the mode pins.
    """
    return [header, netlist, f".include {ROOT}/circuits/channel.sp", f".param code={code}", supply,
            f".include {ROOT}/benches/sink.sp", signal, f".include {ROOT}/benches/fixture.sp", pins]


def powerup_deck(header, netlist, code, step, ramp="10u", stop=POWERUP_S, pins=""):
    """The channel in its fixture, from a supply ramp to the end of the fast settle.

    Only the last 10 us are kept, with every node, as the settled levels.
    """
    return "\n".join([
        "* channel power-up",
        *channel_lines(header, netlist, code, supply=f"vsup vdd 0 pwl(0 0 {ramp} {{vdd}})", pins=pins),
        ".option method=gear reltol=1e-4",
        ".control",
        "set filetype=ascii",
        f"tran {step} {stop:g} {stop - 10e-6:g} {step} uic",
        "write settled.raw",
        ".endc",
        ".end",
        ""])


def settle(folder, header, netlist, code, ramp="10u", stop=POWERUP_S, pins=""):
    """Levels of every node at the end of a power-up, run in its own folder.

    A 1 us step settles every corner in about 60 % of the time that 0.5 us takes;
    a stalled run falls back to 0.5 us, then to 0.25 us.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    run_halving_step(folder, "powerup", lambda step: powerup_deck(header, netlist, code, step, ramp, stop, pins),
                     "1u", halvings=2)
    return node_levels(folder / "settled.raw")


def run_halving_step(folder, name, deck_for_step, step, halvings=1):
    """Run a transient deck, and again with half the step each time the solver stalls.

    The supply ramp and the release of the fast settle are hard on the transient
    solver; a stall after the last halving is a failure.
    """
    for attempt in range(halvings + 1):
        deck = Path(folder) / f"{name}_{step}.sp"
        deck.write_text(deck_for_step(step))
        try:
            return run_ngspice(deck)
        except SettleError as error:
            if "timestep too small" not in str(error).lower() or attempt == halvings:
                raise
        step = f"{si_value(step) / 2:g}"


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
WEAK = re.compile(r"(xdut\.)?xs1\.(inn|inp)|(xdut\.)?xs2\.(inn|inp|q\d+|r\d+|gp\d*)|(xdut\.)?xrb\.ing")
CHAIN = re.compile(r"(?:xdut\.)?xs2\.r(\d+)")
HOLD_HENRY = 1e18


def hold_name(node):
    return "hold_" + re.sub(r"\W", "_", node)


def weak_levels(levels):
    """Settled level of each pseudo-resistor node.

    PR2's inner nodes relax only through the whole chain, for seconds; they are
    taken on the straight line between its ends, its zero-current level.
    """
    chain = sorted((int(m.group(1)), node) for node in levels if (m := CHAIN.fullmatch(node)))
    if chain:
        prefix = chain[0][1][:chain[0][1].rindex("r")]
        first, last = levels[prefix + "inn"], levels[prefix + "vfb"]
        units = len(chain) + 1
    weak = {}
    for node, value in levels.items():
        if not WEAK.fullmatch(node):
            continue
        found = CHAIN.fullmatch(node)
        weak[node] = first + (last - first) * int(found.group(1)) / units if found else value
    if not weak:
        raise SettleError("no pseudo-resistor node in the settled levels")
    return weak


def hold_lines(levels, rename=lambda node: node):
    """Hold each pseudo-resistor node at its settled level through a DC-only path.

    An inductor of 1e18 H is over 2e17 Ohm at 0.04 Hz, so the hold is open at
    every frequency that the benches analyse, and the current it carries at DC
    is the node's leakage.
    """
    lines = []
    for node, value in weak_levels(levels).items():
        name = hold_name(rename(node))
        lines.append(f"l{name} {rename(node)} {name} {HOLD_HENRY:g}")
        lines.append(f"v{name} {name} 0 {value:.9g}")
    return "\n".join(lines) + "\n"


def initial_guess(levels):
    """Settled levels, mended where the power-up ends far from DC.

    hn charges from one PR unit's current, under a pA at slow, 0 C, and is still
    rising when the power-up ends; Newton started there overshoots on the
    sub-threshold diode and diverges, so hn starts from 0 V. gpr would follow
    hn for several ms more; it starts at its DC level, one replica VSG below vfb.
    """
    guess = dict(levels)
    for node in [node for node in guess if node.endswith("xs2.hn")]:
        del guess[node]
    for node in [node for node in guess if node.endswith("xs2.gpr")]:
        prefix = node[:-len("xs2.gpr")]
        guess[node] = guess[prefix + "xs2.vfb"] - (guess[prefix + "vcm"] - guess[prefix + "vpr"])
    return guess


def operating_point_start(levels, rename=lambda node: node, hold=True):
    """Nodesets, holds and options that start a bench's operating point from the settled levels.

    Without the holds the pseudo-resistor nodes are free, and the solution is
    the channel's own DC point, or none.
    """
    holds = hold_lines(levels, rename) if hold else ""
    return nodeset_lines(initial_guess(levels), rename) + holds + OP_OPTIONS + "\n"


def operating_point_deck(header, netlist, code, start):
    """The channel in its fixture at DC, started from the given lines; writes op.raw."""
    return "\n".join([
        "* channel operating point",
        *channel_lines(header, netlist, code),
        "* settled levels",
        start,
        ".control",
        NO_TRANSIENT_OP,
        "set filetype=ascii",
        "op",
        "write op.raw",
        ".endc",
        ".end",
        ""])


def solve_operating_point(folder, header, netlist, code, levels):
    """Levels of every node at the channel's DC point, solved from the settled levels.

    No node is held: a solver that does not converge from the settled levels
    fails here and is never replaced by the held point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / "op.sp"
    deck.write_text(operating_point_deck(header, netlist, code, operating_point_start(levels, hold=False)))
    out = run_ngspice(deck)
    check_operating_point(folder / "op.log")
    if re.search(r"operating point could not|too many iterations|singular matrix", out + (folder / "op.log").read_text(), re.I):
        raise SettleError(f"no operating point from the settled levels (see {folder / 'op.log'})")
    return node_levels(folder / "op.raw")


def nodeset_lines(levels, rename=lambda node: node, card=".nodeset"):
    items = [f"v({rename(node)})={value:.9g}" for node, value in levels.items()]
    return "\n".join(f"{card} " + " ".join(items[k:k + 4]) for k in range(0, len(items), 4)) + "\n"
