"""Gain under a common-mode tone and the buffer's added noise, on signals with known answers"""

import math

import numpy as np
import pytest

from measure import cmrr
from measure.cmrr import added_noise, cycle_amplitudes, gain_change_db, read_figure
from measure.waves import MeasureError

GAIN = 135.0


def record(squeeze=0.0, cm_leak=0.0, stop=20e-3, points=4000):
    """vout for a 1 mV, 1 kHz tone whose gain falls by squeeze at the peak of a 50 Hz swing."""
    time = np.linspace(0, stop, int(points * stop / 1e-3) + 1)
    common = np.sin(2 * math.pi * 50 * time)
    gain = GAIN * (1 - squeeze * np.clip(common, 0, None))
    return time, 0.6 + 1e-3 * gain * np.sin(2 * math.pi * 1e3 * time) + cm_leak * common


def test_steady_tone_reads_its_amplitude():
    time, wave = record(cm_leak=0.01)
    amplitudes = cycle_amplitudes(time, wave, 1e3)
    assert len(amplitudes) == 19
    assert amplitudes == pytest.approx(GAIN * 1e-3, rel=1e-4)
    assert gain_change_db(amplitudes, GAIN) < 1e-3


def test_squeezed_gain_reads_its_drop():
    time, wave = record(squeeze=0.5)
    change = gain_change_db(cycle_amplitudes(time, wave, 1e3), GAIN)
    assert change == pytest.approx(-20 * math.log10(0.5), abs=0.3)


def test_gain_above_the_reference_counts_too():
    time, wave = record()
    assert gain_change_db(cycle_amplitudes(time, wave, 1e3), GAIN / 2) == pytest.approx(20 * math.log10(2), rel=1e-3)


def test_short_record_and_bad_reference_fail():
    time, wave = record(stop=2e-3)
    with pytest.raises(MeasureError, match="cycles"):
        cycle_amplitudes(time, wave, 1e3)
    time, wave = record()
    with pytest.raises(MeasureError, match="gain"):
        gain_change_db(cycle_amplitudes(time, wave, 1e3), float("nan"))
    with pytest.raises(MeasureError, match="no tone"):
        gain_change_db(np.zeros(5), GAIN)


def test_added_noise_is_the_quadrature_difference():
    assert added_noise(5e-6, 4e-6) == pytest.approx(3e-6)
    assert added_noise(4e-6, 4e-6) == 0.0
    with pytest.raises(MeasureError, match="below"):
        added_noise(3e-6, 4e-6)


def test_reference_file_must_hold_the_figure(tmp_path):
    path = tmp_path / "cm_reference.txt"
    with pytest.raises(MeasureError, match="missing"):
        read_figure(path, "gain_1k")
    path.write_text("gain_1k = 135.1\n")
    assert read_figure(path, "gain_1k") == pytest.approx(135.1)
    path.write_text("gain_1k = \n")
    with pytest.raises(MeasureError, match="no gain_1k"):
        read_figure(path, "gain_1k")
    path.write_text("gain_1k = nan\n")
    with pytest.raises(MeasureError, match="finite"):
        read_figure(path, "gain_1k")


def test_command_fails_without_the_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmrr.main() == 1
