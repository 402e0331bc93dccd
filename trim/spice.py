"""ngspice readings of the channel for the trim"""

import os
import re
import subprocess
from pathlib import Path

from .procedure import Tone, TrimError

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "trimdac", "stage1", "stage2"]

# corner name: MOS, passives, diodes, temperature, supply
CORNERS = {
    "typical": ("tt", "typ", "tt", 27, 1.2),
    "slow": ("ss", "wcs", "ss", 0, 1.08),
    "fast": ("ff", "bcs", "ff", 70, 1.32),
}


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TrimError("PDK_ROOT is not set")
    return Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def standalone_header(corner):
    """Model lines for a corner, for runs outside the sign-off."""
    if corner not in CORNERS:
        raise TrimError(f"unknown corner {corner!r}")
    mos, passive, diode, temp, vdd = CORNERS[corner]
    models = kit_models() / "models"
    lines = [f"* corner {corner}",
             f".lib {models}/cornerMOSlv.lib mos_{mos}",
             f".lib {models}/cornerMOShv.lib mos_{mos}",
             f".lib {models}/cornerRES.lib res_{passive}",
             f".lib {models}/cornerCAP.lib cap_{passive}",
             f".lib {models}/cornerHBT.lib hbt_{passive}",
             f".lib {models}/cornerDIO.lib dio_{diode}",
             ".option gmin=1e-15 rshunt=1e15",
             f".temp {temp}",
             f".param vdd={vdd}"]
    netlist = "\n".join(f".include {ROOT}/circuits/{leaf}.sp" for leaf in LEAVES)
    return "\n".join(lines) + "\n", netlist + "\n"


def signoff_header():
    """Model lines and leaf netlist handed over by the sign-off run."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}\n"
    return header, netlist


def with_temperature(header, temp):
    if not re.search(r"^\.temp\s", header, re.M):
        raise TrimError("header has no .temp line")
    return re.sub(r"^\.temp\s.*$", f".temp {temp:g}", header, flags=re.M)


def write_spiceinit(folder):
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


class Channel:
    """The channel in its test fixture, one ngspice run per reading."""

    def __init__(self, header, netlist, folder, log=print):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.log = log
        self.runs = 0

    def deck(self, code, analysis):
        return "\n".join([
            "* channel trim reading",
            self.header,
            self.netlist,
            f".include {ROOT}/circuits/channel.sp",
            f".param code={code}",
            "vsup vdd 0 {vdd}",
            f".include {ROOT}/benches/sink.sp",
            "vsig sig 0 dc 0 ac 1",
            f".include {ROOT}/benches/fixture.sp",
            ".control",
            "op",
            analysis,
            ".endc",
            ".end",
            ""])

    def run(self, code, analysis, tag):
        if not 0 <= code < 256:
            raise TrimError(f"code {code} is outside 0 to 255")
        self.runs += 1
        name = f"{tag}_{self.runs:02d}"
        path = self.folder / f"{name}.sp"
        path.write_text(self.deck(code, analysis))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                              capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.M | re.I):
            raise TrimError(f"ngspice failed on {path} (see {name}.log)")
        return done.stdout

    def measure(self, code, freq_hz):
        """One .ac point: the output amplitude for a 1 V tone at freq_hz."""
        out = self.run(code, f"ac lin 1 {freq_hz:g} {freq_hz:g}\nlet amp = vm(vout)\nprint amp", "point")
        found = re.search(r"^amp\s*=\s*(\S+)", out, re.M)
        if not found:
            raise TrimError(f"no amplitude in the reading at code {code}, {freq_hz:g} Hz")
        return Tone(freq_hz, float(found.group(1)))

    def sweep(self, code, start_hz=0.02, stop_hz=1000.0, points=100):
        """Fine .ac sweep up to mid-band; returns frequencies and magnitudes."""
        data = self.folder / f"sweep_{self.runs + 1:02d}.txt"
        self.run(code, f"ac dec {points} {start_hz:g} {stop_hz:g}\nwrdata {data.name} vm(vout)", "sweep")
        return read_sweep(data)


def read_sweep(path):
    freqs, mags = [], []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrimError(f"unexpected line in {path}: {line!r}")
        freqs.append(float(fields[0]))
        mags.append(float(fields[1]))
    if len(freqs) < 10:
        raise TrimError(f"sweep in {path} has {len(freqs)} points")
    return freqs, mags
