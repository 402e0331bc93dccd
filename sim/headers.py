"""Model lines and leaf netlists for the channel's decks"""

import os
import re
from pathlib import Path

from .corners import ROOT, CornerError, header

LEAVES = ["bias", "trimdac", "stage1", "stage2", "refbuf"]


def standalone_header(corner, temp=None, vdd=None, seed=None):
    """Model lines and leaf netlist for a corner, for runs outside the sign-off."""
    lines = header(corner, temp, vdd, seed)
    netlist = "\n".join(f".include {ROOT}/circuits/{leaf}.sp" for leaf in LEAVES)
    return lines, netlist + "\n"


def signoff_header():
    """Model lines and leaf netlist handed over by the sign-off run."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise CornerError(f"{name} is not set; run this through signoff")
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}\n"
    return header_text, netlist


def with_temperature(header_text, temp):
    if not re.search(r"^\.temp\s", header_text, re.M):
        raise CornerError("header has no .temp line")
    return re.sub(r"^\.temp\s.*$", f".temp {temp:g}", header_text, flags=re.M)
