"""Channel response, noise and low corner from the block figures"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from trim.sweep import HALF_POWER

BITS = 8
CODES = np.arange(1, 1 << BITS)
MID_HZ = 1000.0
BAND_HZ = (100.0, 12e3)
TARGET_HZ = 1.0


class ModelError(RuntimeError):
    pass


@dataclass
class Mismatch:
    """One die's deviations from the nominal blocks."""
    bit_ln_error: np.ndarray = field(default_factory=lambda: np.zeros(BITS))  # ln of each bit current's ratio
    replica_dvsg_v: float = 0.0   # replica VSG shift at a given current
    unit_ln_g: float = 0.0        # ln of PR1's unit conductance ratio at a given VSG
    vos1_v: float = 0.0           # AMP1 input offset, which moves PR1's source


def positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise ModelError(f"block figure {name} is {value!r}, not a positive number")
    return value


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise ModelError(f"block figure {name} is {value!r}, not a number")
    return value


def log_interpolator(freq, values, name):
    """Interpolator of a complex or positive curve against log frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 5 or freq.size != values.size:
        raise ModelError(f"block curve {name} is missing or short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))) or np.any(np.diff(freq) <= 0):
        raise ModelError(f"block curve {name} is garbled")
    if np.any(np.abs(values) == 0):
        raise ModelError(f"block curve {name} has a zero")
    x = np.log(freq)
    magnitude = PchipInterpolator(x, np.log(np.abs(values)))
    phase = PchipInterpolator(x, np.unwrap(np.angle(values)))

    def curve(f):
        u = np.log(np.clip(np.asarray(f, dtype=float), freq[0], freq[-1]))
        return np.exp(magnitude(u) + 1j * phase(u))
    return curve


class ChannelModel:
    """The channel as two capacitive-feedback stages with pseudo-resistor corners.

    Each stage is its ideal gain (the capacitor ratio, with the PR's high-pass)
    times T/(1 + T), T being the stage's loop gain from its block run.
    """

    def __init__(self, figures, mismatch=None):
        self.f = figures
        self.mismatch = mismatch or Mismatch()
        self.c0 = positive("C0", figures.c0_f)
        self.c1 = positive("C1", figures.c1_f)
        self.c2in = positive("C2in", figures.c2in_f)
        self.c2fb = positive("C2fb", figures.c2fb_f)
        self.pr2_units = int(positive("PR2 units", figures.pr2_units))
        self.vos1 = 1e-3 * finite("AMP1 offset", figures.vos1_mv) + self.mismatch.vos1_v

        # replica current of each bit, over code 0
        try:
            self.i0 = positive("replica current at code 0", figures.irep_pa[0]) * 1e-12
            self.bit_current = np.array([1e-12 * positive(f"replica current at code {1 << k}",
                                                          figures.irep_pa[1 << k]) for k in range(BITS)])
        except KeyError as missing:
            raise ModelError(f"block figure replica current at code {missing} is missing") from None
        self.bit_current = (self.bit_current - self.i0) * np.exp(self.mismatch.bit_ln_error)
        if np.any(self.bit_current <= 0):
            raise ModelError("a DAC bit adds no replica current")

        # compression at high codes, where the divider's output leaves saturation
        nominal = np.array([figures.irep_pa[1 << k] - figures.irep_pa[0] for k in range(BITS)])
        linear, ratio = [0.0], [1.0]
        for code in sorted(c for c in figures.irep_pa if c > 0):
            bits = (code >> np.arange(BITS)) & 1
            linear.append(1e-12 * (figures.irep_pa[0] + bits @ nominal))
            ratio.append(positive(f"replica current at code {code}", figures.irep_pa[code]) * 1e-12 / linear[-1])
        order = np.argsort(linear)
        self.compression = PchipInterpolator(np.array(linear)[order], np.array(ratio)[order], extrapolate=False)

        # replica VSG against its current, from the same runs
        points = sorted((positive(f"replica current at code {code}", figures.irep_pa[code]),
                         finite(f"replica VSG at code {code}", vsg)) for code, vsg in figures.vsg_v.items())
        if len(points) < 5:
            raise ModelError("too few replica points")
        ln_i = np.log(1e-12 * np.array([p[0] for p in points]))
        vsg = np.array([p[1] for p in points])
        if np.any(np.diff(ln_i) <= 0) or np.any(np.diff(vsg) <= 0):
            raise ModelError("replica VSG does not rise with its current")
        self.replica_curve = PchipInterpolator(ln_i, vsg, extrapolate=True)

        # PR unit conductance against VSG
        unit_vsg = np.asarray(figures.unit_vsg_v, dtype=float)
        unit_g = 1e-12 * np.asarray(figures.unit_g_ps, dtype=float)
        if unit_vsg.size < 5 or unit_vsg.size != unit_g.size or np.any(unit_g <= 0) \
                or not np.all(np.isfinite(unit_g)) or np.any(np.diff(unit_vsg) <= 0):
            raise ModelError("PR unit curve is missing or garbled")
        self.unit_curve = PchipInterpolator(unit_vsg, np.log(unit_g), extrapolate=False)

        self.loop1 = log_interpolator(*figures.loop1, "AMP1 loop gain")
        self.loop2 = log_interpolator(*figures.loop2, "AMP2 loop gain")
        self.noise1 = log_interpolator(*figures.noise1, "stage1 input noise")
        self.noise2 = log_interpolator(*figures.noise2, "stage2 input noise")

    # trim DAC, replica and units
    def replica_current(self, code):
        """Sum of the bits' currents, compressed as the references run shows at high codes."""
        bits = (np.asarray(code)[..., None] >> np.arange(BITS)) & 1
        linear = self.i0 + bits @ self.bit_current
        return linear * self.compression(np.clip(linear, 0.0, self.compression.x[-1]))

    def replica_vsg(self, code):
        return self.replica_curve(np.log(self.replica_current(code))) + self.mismatch.replica_dvsg_v

    def unit_conductance(self, vsg):
        ln_g = self.unit_curve(vsg)
        if np.any(np.isnan(ln_g)):
            raise ModelError(f"VSG {vsg} lies outside the PR unit's characterised range")
        return np.exp(ln_g)

    # corners of each stage
    def low_poles(self, code):
        """PR1's and PR2's corners: each unit conducts g at VDS = 0 and the VSG of its bias."""
        vsg = self.replica_vsg(code)
        g1 = self.unit_conductance(vsg + self.vos1) * math.exp(self.mismatch.unit_ln_g)
        g2 = self.unit_conductance(vsg)
        return g1 / (2 * math.pi * self.c1), g2 / (2 * math.pi * self.pr2_units * self.c2fb)

    def stages(self, freq, code):
        freq = np.asarray(freq, dtype=float)
        f1, f2 = self.low_poles(code)
        s = 1j * freq
        t1, t2 = self.loop1(freq), self.loop2(freq)
        h1 = -(self.c0 / self.c1) * s / (s + f1) * t1 / (1 + t1)
        h2 = -(self.c2in / self.c2fb) * s / (s + f2) * t2 / (1 + t2)
        return h1, h2

    def response(self, freq, code):
        h1, h2 = self.stages(freq, code)
        return h1 * h2

    # figures of the whole channel
    def gain_db(self, code):
        return 20 * math.log10(abs(self.response(MID_HZ, code)))

    def corner(self, code, above, which=None):
        """-3 dB point above or below mid-band, of the channel or of one stage (0 or 1)."""
        def magnitude(freq):
            return np.abs(self.response(freq, code) if which is None else self.stages(freq, code)[which])
        level = float(magnitude(MID_HZ)) * HALF_POWER
        grid = np.logspace(3, 7.5, 200) if above else np.logspace(-4, 3, 300)[::-1]
        outside = np.nonzero(magnitude(grid) < level)[0]
        if outside.size == 0 or outside[0] == 0:
            raise ModelError(f"the model's response never falls 3 dB {'above' if above else 'below'} mid-band")
        k = outside[0]
        return math.exp(brentq(lambda u: float(magnitude(math.exp(u))) - level,
                               math.log(grid[k - 1]), math.log(grid[k]), xtol=1e-9))

    def low_corner(self, code):
        return self.corner(code, above=False)

    def high_corner(self, code):
        return self.corner(code, above=True)

    def noise_uvrms(self, code):
        """Input-referred noise in the band: AMP1's own, and AMP2's divided by stage1's gain."""
        freq = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), 200)
        h1, _ = self.stages(freq, code)
        density = np.abs(self.noise1(freq)) ** 2 + np.abs(self.noise2(freq)) ** 2 / np.abs(h1) ** 2
        return 1e6 * math.sqrt(np.trapezoid(density, freq))

    def pick_code(self, target_hz=TARGET_HZ):
        """Code whose low corner is nearest the target, on a log scale.

        PR1's pole places the code within one step; the channel's corner, with
        PR2 and the loop gains, decides between the neighbours.
        """
        f1, _ = self.low_poles(CODES)
        nearest = int(CODES[np.argmin(np.abs(np.log(f1 / target_hz)))])
        around = [code for code in (nearest - 1, nearest, nearest + 1) if CODES[0] <= code <= CODES[-1]]
        return min(around, key=lambda code: abs(math.log(self.low_corner(code) / target_hz)))
