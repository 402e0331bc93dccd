"""Capacitor and pseudo-resistor counts read from the cells' netlist"""

import math
import re
from collections import Counter


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Instance lines of each subcircuit, by name."""
    cells, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current].append(fields)
    return cells


def parameter(fields, name):
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() == name:
            return value
    raise NetlistError(f"instance {fields[0]} has no {name}")


def capacitor_units(cells, cell, net_a, net_b):
    """Count of cap_cmim units between two nets of a cell, by (w, l)."""
    if cell not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    units = Counter()
    for fields in cells[cell]:
        if len(fields) < 4 or fields[3] != "cap_cmim":
            continue
        if {fields[1], fields[2]} == {net_a, net_b}:
            units[(parameter(fields, "w"), parameter(fields, "l"))] += 1
    if not units:
        raise NetlistError(f"no cap_cmim between {net_a} and {net_b} in {cell}")
    return dict(units)


def gate_count(cells, cell, gate, model):
    """Devices of one model in a cell whose gate is the given net."""
    if cell not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    count = sum(1 for fields in cells[cell] if len(fields) > 5 and fields[2] == gate and fields[5] == model)
    if count == 0:
        raise NetlistError(f"no {model} with its gate on {gate} in {cell}")
    return count


def pr2_replica_units(cells, cell="stage2", gate="gpr", model="sg13_hv_pmos"):
    """PR2's resistance in replica units: the chain's units times the fingers of its hold diode.

    The hold diode is a parallel of the chain's own unit fed one replica unit's
    current, so each chain unit carries that current over the diode's fingers.
    """
    gated = [fields for fields in cells.get(cell, []) if len(fields) > 5 and fields[2] == gate and fields[5] == model]
    diodes = [fields for fields in gated if fields[1] == gate]
    chain = [fields for fields in gated if fields[1] != gate]
    if len(diodes) != 1 or not chain:
        raise NetlistError(f"expected one hold diode and a chain on {gate} in {cell}, "
                           f"found {len(diodes)} and {len(chain)}")
    fingers = int(parameter(diodes[0], "ng"))
    for fields in chain:
        if parameter(fields, "l") != parameter(diodes[0], "l") or not math.isclose(
                si_value(parameter(fields, "w")) * fingers, si_value(parameter(diodes[0], "w")), rel_tol=1e-9):
            raise NetlistError(f"{fields[0]} is not a finger of the hold diode {diodes[0][0]}")
    return len(chain) * fingers


def si_value(text):
    """A SPICE number with an optional scale suffix, such as 25.8u."""
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip(), re.I)
    if not found:
        raise NetlistError(f"unreadable number {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * scale.get(suffix, 1.0)
