"""Block simulations that give the channel model its parameters"""

import re
import subprocess
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from powerup.settle import FAILURE, nodeset_lines
from sim.corners import ROOT, write_spiceinit

from sim import netlist as cells_text
from trim.spice import DEFAULT_MODE, MODES

DECKS = ROOT / "benches" / "model"
BIT_CODES = [1, 2, 4, 8, 16, 32, 64, 128]
HIGH_CODES = [160, 192, 224]
FULL_SCALE = 255
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
# gain and band pins of each mode other than the default that leaves the reference buffer off
MODE_PINS = {name: (gain, band) for name, (gain, band, refbuf) in MODES.items()
             if name != DEFAULT_MODE and not refbuf}
# A block deck starts from a few nodesets only. Newton from there can meet a
# singular matrix on the long degeneration resistors, and gmin or source
# stepping then reaches the operating point at the deck's own gmin. Every
# operating point must end in a completed stepping or in Newton alone; a
# transient operating point is a failure.
DECK_FAILURE = re.compile(FAILURE.pattern + r"|transient op|too many iterations", re.I | re.M)


class BlockError(RuntimeError):
    pass


@dataclass
class BlockFigures:
    """What the block runs give the model, at one corner."""
    vcm_v: float
    ib1_na: float
    ib2_na: float
    irep_pa: dict          # replica current at code 0, each single bit and a few high codes
    vsg_v: dict            # replica VSG at the same codes
    unit_vsg_v: np.ndarray # PR unit conductance at VDS = 0 against its VSG
    unit_g_ps: np.ndarray
    c0_f: float
    c1_f: float
    c2in_f: float
    c2fb_f: float          # in the default mode
    c2gain_f: float        # the units that gain high switches onto out1 (plate gp1)
    c2fb_gain_f: float     # the C2fb units that gain high leaves floating (plate gp2)
    pr2_units: int
    vos1_mv: float = None  # from the stage runs at the model's code
    loop1: tuple = None    # (frequency, complex loop gain)
    loop2: tuple = None
    noise1: tuple = None   # (frequency, input-referred density in V/rtHz)
    noise2: tuple = None
    modes: dict = None     # mode: (loop1, loop2) at the model's code


def run_deck(name, header, netlist, folder, params=None, extra=None, start=""):
    """Run one model deck at the header's corner; returns its printed figures.

    start, nodeset lines, goes in after the deck's own, just before its control section.
    """
    source = DECKS / f"{name}.sp"
    title, _, body = source.read_text().partition("\n")
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    for file_name, text in (extra or {}).items():
        (folder / file_name).write_text(text)
    param_lines = "".join(f".param {key}={value:.9g}\n" for key, value in (params or {}).items())
    deck = folder / "run.sp"
    head, marker, control = body.replace("$ROOT", str(ROOT)).partition("\n.control")
    deck.write_text(title + "\n" + header + param_lines + netlist + head + "\n" + start + marker + control)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = deck_failure(log)
    if done.returncode != 0 or failed:
        raise BlockError(f"model deck {name} failed: {failed or f'exit {done.returncode}'} (see {folder / 'run.log'})")
    return read_figures(done.stdout, name), folder


def deck_failure(log):
    """What went wrong in a block deck's log, or None.

    Each fallback from Newton starts with dynamic gmin stepping and must end
    in one completed stepping (gmin, true gmin or source).
    """
    failed = DECK_FAILURE.search(log)
    if failed:
        return failed.group(0).strip()
    started = len(re.findall(r"Starting dynamic gmin stepping", log, re.I))
    if len(re.findall(r"singular matrix", log, re.I)) > started:
        return "singular matrix"
    if len(re.findall(r"stepping completed", log, re.I)) < started:
        return "stepping failed"
    return None


def read_figures(text, name="deck"):
    figures = {}
    for key, value in FIGURE.findall(text):
        try:
            figures[key] = float(value)
        except ValueError:
            raise BlockError(f"{name} printed {key} = {value!r}, not a number") from None
        if not np.isfinite(figures[key]):
            raise BlockError(f"{name} printed {key} = {value}")
    return figures


def need(figures, key, name):
    if key not in figures:
        raise BlockError(f"{name} printed no {key}")
    return figures[key]


def read_table(path, columns):
    """Columns of a wrdata file with one scale: frequency or sweep, then values."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BlockError(f"{path} holds a line that is not numbers") from None
    if table.shape[1] != columns + 1 or table.shape[0] < 5:
        raise BlockError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"expected {columns + 1} columns")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds a value that is not finite")
    return table


def capacitor_lines(units):
    """Unit capacitors for the caps deck, one probe source each."""
    lines, control = [], []
    for index, (w, l) in enumerate(sorted(units)):
        lines.append(f"vc{index} a c{index} 0\nxc{index} c{index} 0 cap_cmim w={w} l={l}")
        control.append(f"let c{index}_ff = 1e15 * mag(i(vc{index})) / (2 * pi * 1k)\n"
                       f"echo \"c{index}_ff = $&c{index}_ff\"")
    return "\n".join(lines) + "\n", "\n".join(control) + "\n"


def c2fb_units(cells):
    """C2fb in the default mode: the units on fb2 and those switched onto it (gp2) while gain is low."""
    units = Counter(cells_text.capacitor_units(cells, "stage2", "fb2", "inn"))
    units.update(cells_text.capacitor_units(cells, "stage2", "gp2", "inn"))
    return dict(units)


def capacitors(header, netlist_text, netlist, folder):
    """C0, C1, C2in and C2fb from the netlist's units and each unit's value at the corner."""
    cells = cells_text.subcircuits(netlist_text)
    groups = {
        "c0_f": cells_text.capacitor_units(cells, "stage1", "inn", "vin"),
        "c1_f": cells_text.capacitor_units(cells, "stage1", "inn", "fb1"),
        "c2in_f": cells_text.capacitor_units(cells, "stage2", "out1", "inn"),
        "c2fb_f": c2fb_units(cells),
        "c2gain_f": cells_text.capacitor_units(cells, "stage2", "gp1", "inn"),
        "c2fb_gain_f": cells_text.capacitor_units(cells, "stage2", "gp2", "inn"),
    }
    sizes = sorted({size for group in groups.values() for size in group})
    instances, control = capacitor_lines(sizes)
    figures, _ = run_deck("caps", header, netlist, folder,
                          extra={"units.inc": instances, "units.ctl": control})
    unit_f = {size: 1e-15 * need(figures, f"c{index}_ff", "caps") for index, size in enumerate(sizes)}
    values = {name: sum(count * unit_f[size] for size, count in group.items()) for name, group in groups.items()}
    pr2_units = cells_text.pr2_replica_units(cells)
    return values, pr2_units


def references(header, netlist, folder):
    """Common level, stage bias and the replica against code."""
    figures, run_folder = run_deck("references", header, netlist, folder)
    if re.search(r"transient op|DC solution failed", (run_folder / "run.log").read_text(), re.I):
        raise BlockError("the references deck's operating point was not found by Newton and stepping")
    codes = [0] + BIT_CODES + HIGH_CODES + [FULL_SCALE]
    irep = {code: need(figures, f"irep_pa_{code}", "references") for code in codes}
    vsg = {code: need(figures, f"vsg_v_{code}", "references") for code in codes[1:]}
    return (need(figures, "vcm_v", "references"), need(figures, "ib1_na", "references"),
            need(figures, "ib2_na", "references"), irep, vsg)


def pr_unit(header, netlist, folder, vcm_v):
    _, run_folder = run_deck("prunit", header, netlist, folder, params={"vcmv": vcm_v})
    table = read_table(run_folder / "prunit.txt", 1)
    vsg, g = table[:, 0], table[:, 1]
    if np.any(g <= 0) or np.any(np.diff(g) <= 0):
        raise BlockError("PR unit conductance is not positive and rising with VSG")
    return vsg, g


def stage(name, header, netlist, folder, params, start=""):
    figures, run_folder = run_deck(name, header, netlist, folder, params=params, start=start)
    loop = read_table(run_folder / f"{name}_loop.txt", 2)
    noise = read_table(run_folder / f"{name}_noise.txt", 1)
    return figures, (loop[:, 0], loop[:, 1] + 1j * loop[:, 2]), (noise[:, 0], noise[:, 1])


def characterise(header, netlist, netlist_text, folder):
    """Block figures that do not depend on the trim code."""
    vcm_v, ib1_na, ib2_na, irep, vsg = references(header, netlist, folder)
    unit_vsg, unit_g = pr_unit(header, netlist, folder, vcm_v)
    caps, pr2_units = capacitors(header, netlist_text, netlist, folder)
    return BlockFigures(vcm_v=vcm_v, ib1_na=ib1_na, ib2_na=ib2_na, irep_pa=irep, vsg_v=vsg,
                        unit_vsg_v=unit_vsg, unit_g_ps=unit_g, pr2_units=pr2_units, **caps)


def stage1_params(figures, vpr_v, gain=0):
    return {"vcmv": figures.vcm_v, "vprv": vpr_v, "ib1": 1e-9 * figures.ib1_na,
            "c2in": figures.c2in_f + gain * figures.c2gain_f}


def stage2_params(figures, vpr_v, gain=0, band=0):
    return {"vcmv": figures.vcm_v, "vprv": vpr_v, "ib2": 1e-9 * figures.ib2_na,
            "gain_pin": gain, "band_pin": band}


def characterise_stages(figures, header, netlist, folder, vpr_v):
    """Both stages' loop gain and noise with the PR gates at the model's code."""
    stage1, figures.loop1, figures.noise1 = stage("stage1", header, netlist, folder, stage1_params(figures, vpr_v))
    figures.vos1_mv = need(stage1, "vos_mv", "stage1")
    _, figures.loop2, figures.noise2 = stage("stage2", header, netlist, folder, stage2_params(figures, vpr_v))
    return figures


def stage2_start(levels):
    """Nodesets for the stage2 deck from the channel's settled levels in the same mode.

    From its few nodesets alone the stage2 deck finds no operating point with
    the gain slices on. The plates of the gain units that a mode leaves
    floating are held at their settled levels through 1e18 H, as the channel's
    benches hold them.
    """
    prefix = "xdut.xs2."
    inside = {"xs." + node[len(prefix):]: value for node, value in levels.items() if node.startswith(prefix)}
    if not inside:
        raise BlockError("the settled levels hold no stage2 node")
    holds = [f"lhold_{node[3:]} {node} hold_{node[3:]} 1e18\nvhold_{node[3:]} hold_{node[3:]} 0 {value:.9g}\n"
             for node, value in inside.items() if re.fullmatch(r"xs\.gp\d*", node)]
    return nodeset_lines(inside) + "".join(holds)


def characterise_mode(figures, header, netlist, folder, vpr_v, mode, levels):
    """Both stages' loop gain in one mode: AMP1 loaded by the gain units, AMP2 with its pins."""
    gain, band = MODE_PINS[mode]
    mode_folder = Path(folder) / f"mode_{mode}"
    loop1 = figures.loop1
    if gain:
        _, loop1, _ = stage("stage1", header, netlist, mode_folder, stage1_params(figures, vpr_v, gain))
    _, loop2, _ = stage("stage2", header, netlist, mode_folder, stage2_params(figures, vpr_v, gain, band),
                        start=stage2_start(levels))
    if figures.modes is None:
        figures.modes = {}
    figures.modes[mode] = (loop1, loop2)


def mode_figures(figures, mode):
    """The block figures as the channel sees them in a mode."""
    if mode not in (figures.modes or {}):
        raise BlockError(f"the blocks were not characterised in mode {mode}")
    gain, _ = MODE_PINS[mode]
    loop1, loop2 = figures.modes[mode]
    return replace(figures, c2in_f=figures.c2in_f + gain * figures.c2gain_f,
                   c2fb_f=figures.c2fb_f - gain * figures.c2fb_gain_f, loop1=loop1, loop2=loop2)
