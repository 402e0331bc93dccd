"""Trim procedure and corner measurement on synthetic responses"""

import math

import pytest

from trim.procedure import LOW_HZ, MID_HZ, MAX_MEASUREMENTS, Tone, TrimError, corner_from_ratio, search
from trim.sweep import high_corner, low_corner
from trim.spice import read_sweep

GAIN = 139.0


def highpass(freq_hz, corner_hz):
    ratio = freq_hz / corner_hz
    return GAIN * ratio / math.sqrt(1 + ratio ** 2)


class Channel:
    """First-order high-pass whose corner grows in proportion to the code."""

    def __init__(self, corner_at_96=1.0):
        self.corner_at_96 = corner_at_96
        self.calls = []

    def corner(self, code):
        return self.corner_at_96 * code / 96

    def __call__(self, code, freq_hz):
        self.calls.append((code, freq_hz))
        return Tone(freq_hz, highpass(freq_hz, self.corner(code)))


def quiet(line):
    pass


# search on a known corner
@pytest.mark.parametrize("corner_at_96, expected", [(1.0, 96), (0.5, 192), (2.0, 48), (1.0 / 1.3, 125)])
def test_search_finds_known_code(corner_at_96, expected):
    channel = Channel(corner_at_96)
    result = search(channel, log=quiet)
    assert abs(result.code - expected) <= 1
    assert len(channel.calls) <= MAX_MEASUREMENTS
    assert channel.calls[0][1] == MID_HZ
    assert all(freq == LOW_HZ for _, freq in channel.calls[1:])
    assert result.corner_hz == pytest.approx(channel.corner(result.code), rel=0.02)
    assert abs(result.residual_pct) < 1.1 * 100 / expected


def test_search_is_msb_first():
    channel = Channel(1.0)
    search(channel, log=quiet)
    assert [code for code, _ in channel.calls[1:3]] == [128, 64]


def test_residual_sign_follows_corner():
    # code 96 exactly at 1.01 Hz: residual must be +1 %, not -1 % or +2 %
    channel = Channel(1.01)
    result = search(channel, log=quiet)
    assert result.residual_pct == pytest.approx(100 * (channel.corner(result.code) - 1), abs=0.05)


@pytest.mark.parametrize("corner_at_96", [0.99 * 96 / 95.5, 1.01 * 96 / 96.5])
def test_nearer_neighbour_wins_both_ways(corner_at_96):
    channel = Channel(corner_at_96)
    result = search(channel, log=quiet)
    best = min(range(1, 256), key=lambda code: abs(math.log(channel.corner(code))))
    assert result.code == best


def test_corner_from_ratio_first_order():
    assert corner_from_ratio(1 / math.sqrt(2)) == pytest.approx(1.0)
    assert corner_from_ratio(1 / math.sqrt(5)) == pytest.approx(2.0)


# faulty readings must stop the trim
def test_swapped_tone_labels_fail():
    channel = Channel()

    def swapped(code, freq_hz):
        other = LOW_HZ if freq_hz == MID_HZ else MID_HZ
        return channel(code, other)

    with pytest.raises(TrimError, match="out of order"):
        search(swapped, log=quiet)


def test_swapped_tone_amplitudes_fail():
    channel = Channel()

    def swapped(code, freq_hz):
        other = LOW_HZ if freq_hz == MID_HZ else MID_HZ
        return Tone(freq_hz, channel(code, other).amplitude)

    with pytest.raises(TrimError, match="swapped"):
        search(swapped, log=quiet)


@pytest.mark.parametrize("bad", [None, Tone(LOW_HZ, float("nan")), Tone(LOW_HZ, "garbled"),
                                 Tone(LOW_HZ, -1.0), Tone(LOW_HZ, 0.0), (LOW_HZ, 50.0)])
def test_missing_or_garbled_reading_fails(bad):
    channel = Channel()

    def broken(code, freq_hz):
        return bad if freq_hz == LOW_HZ and len(channel.calls) >= 3 else channel(code, freq_hz)

    with pytest.raises(TrimError):
        search(broken, log=quiet)


# corner from a fine sweep
def sweep(corner_hz, points_per_decade=50):
    freqs = [10 ** (k / points_per_decade) for k in range(-2 * points_per_decade, 3 * points_per_decade + 1)]
    return freqs, [highpass(f, corner_hz) for f in freqs]


@pytest.mark.parametrize("corner_hz", [0.5, 1.0, 2.0, 7.3])
def test_low_corner_of_known_sweep(corner_hz):
    assert low_corner(*sweep(corner_hz)) == pytest.approx(corner_hz, rel=0.005)


def test_low_corner_order_of_points_does_not_matter():
    freqs, mags = sweep(1.0)
    assert low_corner(freqs[::-1], mags[::-1]) == pytest.approx(1.0, rel=0.005)


def test_low_corner_needs_a_crossing():
    freqs, mags = sweep(0.001)
    with pytest.raises(TrimError, match="never falls"):
        low_corner(freqs, mags)


@pytest.mark.parametrize("damage", ["short", "nan", "negative"])
def test_low_corner_rejects_bad_sweeps(damage):
    freqs, mags = sweep(1.0)
    if damage == "short":
        freqs, mags = freqs[:5], mags[:5]
    elif damage == "nan":
        mags[40] = float("nan")
    else:
        mags[40] = -mags[40]
    with pytest.raises(TrimError):
        low_corner(freqs, mags)


def test_read_sweep_rejects_garbled_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1.0 2.0\n" * 12 + "1.0 2.0 3.0\n")
    with pytest.raises(TrimError, match="unexpected line"):
        read_sweep(path)
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "missing.txt")


def test_high_corner_of_known_low_pass():
    freqs = [10 ** (2 + k / 50) for k in range(200)]
    mags = [GAIN / math.sqrt(1 + (f / 10e3) ** 2) for f in freqs]
    corner, mid = high_corner(freqs, mags)
    assert corner == pytest.approx(10e3 * math.sqrt(2 * (1 + 0.01) - 1), rel=0.002)
    assert mid == pytest.approx(GAIN / math.sqrt(1.01), rel=1e-4)
    with pytest.raises(TrimError):
        high_corner(freqs[:60], mags[:60])
