"""ngspice readings of the channel for the trim"""

import re
import subprocess
from pathlib import Path

from powerup.settle import (FALLBACK, NO_TRANSIENT_OP, OP_FAILURE, SettleError, channel_lines, operating_point_start,
                            settle)

from .procedure import BITS, Tone, TrimError

# mode pins (gain, band, refbuf) as the fixture's parameters
MODES = {
    "139": (0, 0, 0),
    "1100": (1, 0, 0),
    "4k7": (0, 1, 0),
    "1100_4k7": (1, 1, 0),
    "refbuf": (0, 0, 1),
}
MODE_PINS = ("gain_pin", "band_pin", "refbuf_pin")
DEFAULT_MODE = "139"


def bits(code):
    if not 0 <= code < 1 << BITS:
        raise TrimError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


class Channel:
    """The channel in its test fixture, one interactive ngspice for each code.

    ngspice cannot find the channel's operating point from scratch, so each code
    is first powered up in a transient; the readings at that code then start
    their operating point from the settled levels, with the pseudo-resistor
    nodes held there through DC-only paths.
    """

    def __init__(self, header, netlist, folder, log=print):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = log
        self.commands = 0
        self.code = None
        self.mode = DEFAULT_MODE
        self.levels = None
        self.process = None
        self.transcript = None

    @staticmethod
    def deck(header, netlist, code, settled, pins=()):
        return "\n".join([
            "* channel trim readings",
            *channel_lines(header, netlist, code, signal="vsig sig 0 dc 0 ac 1", pins=pins),
            "* settled levels",
            settled,
            ".end",
            ""])

    def settle(self, code, mode=DEFAULT_MODE):
        """Power the channel up at a code and mode and hold an interactive ngspice on its settled levels.

        Each mode has its own power-up, with its pins held from the supply ramp
        on, because an operating point solved across a mode change from another
        mode's levels does not always converge.
        """
        bits(code)
        if mode not in MODES:
            raise TrimError(f"unknown mode {mode!r}")
        self.close()
        pins = [f"{name}={level}" for name, level in zip(MODE_PINS, MODES[mode])]
        folder = self.folder / (f"code{code:03d}" if mode == DEFAULT_MODE else f"code{code:03d}_{mode}")
        try:
            levels = settle(folder, self.header, self.netlist, code, pins=pins)
        except SettleError as error:
            raise TrimError(f"power-up at code {code} in mode {mode} failed: {error}") from None
        self.levels = levels
        (folder / "channel.sp").write_text(
            self.deck(self.header, self.netlist, code, operating_point_start(levels), pins))
        self.transcript = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "channel.sp"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.code = code
        self.mode = mode
        self.command(NO_TRANSIENT_OP)

    def command(self, text):
        """Send lines to ngspice and return what it printed for them."""
        self.commands += 1
        marker = f"reading-done-{self.commands}"
        log_path = Path(self.transcript.name)
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TrimError(f"ngspice has stopped (see {log_path})") from None
        lines = []
        for line in self.process.stdout:
            self.transcript.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise TrimError(f"ngspice ended during '{text.splitlines()[0]}' (see {log_path})")
        self.transcript.flush()
        out = "".join(lines)
        if FALLBACK.search(out):
            raise TrimError(f"the operating point was not found from the settled levels during "
                            f"'{text.splitlines()[0]}' (see {log_path})")
        if OP_FAILURE.search(out):
            raise TrimError(f"ngspice failed on '{text.splitlines()[0]}': {OP_FAILURE.search(out).group(0)} "
                            f"(see {log_path})")
        return out

    def set_mode(self, mode):
        """Drive the mode pins from a power-up in that mode, at the code already set."""
        if self.code is None:
            raise TrimError("no code is set, so the channel is not powered up")
        if mode != self.mode:
            self.settle(self.code, mode)

    def set_code(self, code):
        if code != self.code:
            self.settle(code, self.mode)

    def measure(self, code, freq_hz):
        """One .ac point: the output amplitude for a 1 V tone at freq_hz."""
        self.set_code(code)
        out = self.command(f"ac lin 1 {freq_hz:g} {freq_hz:g}\nprint vm(vout)")
        found = re.search(r"^vm\(vout\)\s*=\s*(\S+)", out, re.M)
        if not found:
            raise TrimError(f"no amplitude in the reading at code {code}, {freq_hz:g} Hz")
        return Tone(freq_hz, float(found.group(1)))

    def sweep(self, code, start_hz=0.02, stop_hz=1000.0, points=100):
        """Fine .ac sweep up to mid-band; returns frequencies and magnitudes."""
        self.set_code(code)
        data = Path(self.transcript.name).parent / "sweep.txt"
        data.unlink(missing_ok=True)
        self.command(f"ac dec {points} {start_hz:g} {stop_hz:g}\nwrdata {data.name} vm(vout)")
        return read_sweep(data)

    def noise(self, code, start_hz=100.0, stop_hz=12e3, points=20):
        """Input-referred density and its rms over the band, from .noise at the settled levels."""
        self.set_code(code)
        data = Path(self.transcript.name).parent / "noise.txt"
        data.unlink(missing_ok=True)
        out = self.command(f"noise v(vout) vsig dec {points} {start_hz:g} {stop_hz:g}\n"
                           "print inoise_total\nsetplot previous\n"
                           f"wrdata {data.name} inoise_spectrum")
        found = re.search(r"^inoise_total\s*=\s*(\S+)", out, re.M)
        if not found:
            raise TrimError(f"no input noise total at code {code}")
        freqs, density = read_sweep(data)
        return float(found.group(1)), freqs, density

    def operating_point(self, code, nodes):
        """DC levels of the named nodes at a code."""
        self.set_code(code)
        out = self.command("op\n" + "\n".join(f"print v({node})" for node in nodes))
        levels = {}
        for node in nodes:
            found = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", out, re.M)
            if not found:
                raise TrimError(f"no level of {node} in the operating point")
            levels[node] = float(found.group(1))
        return levels

    def close(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        if self.transcript is not None:
            self.transcript.close()
        self.process = None
        self.transcript = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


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
