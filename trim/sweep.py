"""Low and upper corners from a swept response"""

import math

from .procedure import TrimError

HALF_POWER = 10 ** (-3.0103 / 20)


def interpolate_log(x, x0, x1, y0, y1):
    """Value at x on the straight line between two points of a log-log plot."""
    t = (math.log(x) - math.log(x0)) / (math.log(x1) - math.log(x0))
    return math.exp(math.log(y0) + t * (math.log(y1) - math.log(y0)))


def mid_band(freqs, mags, mid_hz):
    """Sorted points of a checked sweep, and its level at mid_hz."""
    if len(freqs) != len(mags) or len(freqs) < 10:
        raise TrimError("sweep is missing or short")
    points = sorted(zip(freqs, mags))
    for freq, mag in points:
        if not (math.isfinite(freq) and math.isfinite(mag)) or freq <= 0 or mag <= 0:
            raise TrimError(f"sweep has an unusable point ({freq!r}, {mag!r})")
    if not points[0][0] < mid_hz <= points[-1][0]:
        raise TrimError(f"sweep {points[0][0]:g} to {points[-1][0]:g} Hz does not reach {mid_hz:g} Hz")
    for (f0, m0), (f1, m1) in zip(points, points[1:]):
        if f0 < mid_hz <= f1:
            mid = interpolate_log(mid_hz, f0, f1, m0, m1)
    return points, mid


def crossing(f0, f1, m0, m1, level):
    """Frequency where the log-log line between two points meets level."""
    t = (math.log(level) - math.log(m0)) / (math.log(m1) - math.log(m0))
    return math.exp(math.log(f0) + t * (math.log(f1) - math.log(f0)))


def low_corner(freqs, mags, mid_hz=1000.0):
    """Highest frequency below mid_hz where the response is 3.01 dB under its value at mid_hz."""
    points, mid = mid_band(freqs, mags, mid_hz)
    level = mid * HALF_POWER

    # last crossing below mid-band
    below = [(f, m) for f, m in points if f <= mid_hz]
    for (f0, m0), (f1, m1) in reversed(list(zip(below, below[1:]))):
        if m0 < level <= m1:
            return crossing(f0, f1, m0, m1, level)
    raise TrimError(f"response never falls 3 dB below mid-band above {points[0][0]:g} Hz")


def high_corner(freqs, mags, mid_hz=1000.0):
    """Lowest frequency above mid_hz where the response is 3.01 dB under its value at mid_hz; also that value."""
    points, mid = mid_band(freqs, mags, mid_hz)
    level = mid * HALF_POWER

    # first crossing above mid-band
    above = [(f, m) for f, m in points if f >= mid_hz]
    for (f0, m0), (f1, m1) in zip(above, above[1:]):
        if m0 >= level > m1:
            return crossing(f0, f1, m0, m1, level), mid
    raise TrimError(f"response never falls 3 dB above mid-band below {points[-1][0]:g} Hz")
