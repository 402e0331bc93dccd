"""Waveform measurements on signals with known answers"""

import math

import numpy as np
import pytest

from measure import startup, thd
from measure.waves import MeasureError, drift_per_s, harmonics, last_outside, read_columns, thd_pct


def tone(h2=0.0, h3=0.0, slope=0.0, cycles=10, freq=1000.0, points=4000):
    time = np.linspace(0, cycles / freq, points * cycles // 10 + 1)
    phase = 2 * math.pi * freq * time
    wave = 0.5 + 0.2 * np.sin(phase) + h2 * 0.2 * np.sin(2 * phase + 0.3) + h3 * 0.2 * np.sin(3 * phase)
    return time, wave + slope * time


def write(path, time, *waves):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.12e} {w[k]:.12e}" for w in waves) + "\n")


# distortion
@pytest.mark.parametrize("h2, h3", [(0.01, 0.0), (0.0, 0.02), (0.006, 0.008)])
def test_thd_of_known_tone(h2, h3):
    time, wave = tone(h2, h3)
    amplitudes = harmonics(time, wave, 1000.0, 5)
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-3)
    assert thd_pct(amplitudes) == pytest.approx(100 * math.hypot(h2, h3), rel=0.01)


def test_thd_of_clean_tone_is_small():
    time, wave = tone()
    assert thd_pct(harmonics(time, wave, 1000.0, 5)) < 0.01


def test_thd_needs_enough_cycles():
    time, wave = tone(cycles=3)
    with pytest.raises(MeasureError, match="shorter"):
        harmonics(time, wave, 1000.0, 5)


# drift
@pytest.mark.parametrize("slope", [0.05, -0.2])
def test_drift_of_known_ramp(slope):
    time, wave = tone(slope=slope)
    assert drift_per_s(time, wave, 1000.0) == pytest.approx(slope, rel=1e-3)


# settling
def test_last_outside_band():
    time = np.linspace(0, 1, 1001)
    wave = np.exp(-time / 0.1)
    assert last_outside(time, wave, 0.0, 0.01) == pytest.approx(0.1 * math.log(100), abs=2e-3)
    assert last_outside(time, -wave, 0.0, 0.01) == pytest.approx(0.1 * math.log(100), abs=2e-3)
    assert last_outside(time, 0 * wave, 0.0, 0.01) == 0.0


# files
def test_read_columns_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_columns(tmp_path / "none.txt", 1)
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n" * 20 + "0 x\n")
    with pytest.raises(MeasureError, match="not numbers"):
        read_columns(path, 1)
    path.write_text("0 1 0 2\n" * 20)
    with pytest.raises(MeasureError, match="columns"):
        read_columns(path, 1)
    path.write_text("0 nan\n" * 20)
    with pytest.raises(MeasureError, match="finite"):
        read_columns(path, 1)


def test_thd_command_prints_figures(tmp_path, monkeypatch, capsys):
    time, wave = tone(0.01, cycles=10)
    write(tmp_path / "thd_vout.txt", time, wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main() == 0
    out = capsys.readouterr().out
    assert "thd_pct = 1" in out
    (tmp_path / "thd_vout.txt").unlink()
    assert thd.main() == 1


def write_operating_point(path, out1=0.5, vout=0.5):
    path.write_text(f"xdut.out1 {out1}\nvout {vout}\nxdut.vcm 0.5\n")


def test_startup_command(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3e-3, 3001)
    current = -30e-6 * (1 - np.exp(-time / 20e-6))
    settle = np.where((time > 50e-6) & (time < 1.05e-3), 1.2, 0.0)
    vcm = np.full_like(time, 0.5)
    out1 = 0.5 + 0.1 * np.exp(-time / 100e-6)
    vout = 0.5 - 0.2 * np.exp(-time / 300e-6)
    write(tmp_path / "startup.txt", time, current, out1, vout, vcm, vcm - 0.1, settle)
    write_operating_point(tmp_path / "operating_point.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # trailing 10 us mean of I (1 - exp(-t/tau)) is 5 % short at tau ln(20 tau (exp(W/tau) - 1) / W)
    tau, window = 20.0, 10.0
    expected = tau * math.log(20 * tau * (math.exp(window / tau) - 1) / window)
    assert float(figures["t_start_us"]) == pytest.approx(expected, abs=1.5)
    assert float(figures["t_out1_us"]) == pytest.approx(100 * math.log(10), abs=2)
    assert float(figures["t_vout_us"]) == pytest.approx(300 * math.log(20), abs=2)
    assert float(figures["t_release_us"]) == pytest.approx(1050, abs=2)


def test_startup_without_settle_pulse_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 3e-3, 3001)
    flat = np.full_like(time, 0.5)
    write(tmp_path / "startup.txt", time, -flat * 1e-5, flat, flat, flat, flat, 0 * flat)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1


def startup_figures(tmp_path, monkeypatch, capsys, current):
    time = np.linspace(0, 3e-3, 3001)
    settle = np.where((time > 50e-6) & (time < 1.05e-3), 1.2, 0.0)
    flat = np.full_like(time, 0.5)
    write(tmp_path / "startup.txt", time, current(time), flat, flat, flat, flat, settle)
    write_operating_point(tmp_path / "operating_point.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def test_startup_ignores_a_short_edge_spike(tmp_path, monkeypatch, capsys):
    def current(time):
        wave = np.full_like(time, -30e-6)
        wave[1500] = -45e-6
        return wave

    figures = startup_figures(tmp_path, monkeypatch, capsys, current)
    assert float(figures["t_start_us"]) == 0.0


def test_startup_sees_a_long_current_step(tmp_path, monkeypatch, capsys):
    figures = startup_figures(tmp_path, monkeypatch, capsys, lambda time: np.where(time < 1e-3, -36e-6, -30e-6))
    assert float(figures["t_start_us"]) == pytest.approx(1007.5, abs=1.5)


def test_startup_ignores_a_step_after_the_release(tmp_path, monkeypatch, capsys):
    figures = startup_figures(tmp_path, monkeypatch, capsys, lambda time: np.where(time < 1.2e-3, -30e-6, -36e-6))
    assert float(figures["t_start_us"]) == 0.0
    assert float(figures["idd_held_ua"]) == pytest.approx(30, rel=1e-3)
    assert float(figures["idd_final_ua"]) == pytest.approx(36, rel=1e-3)


def outputs_against(tmp_path, monkeypatch, capsys, vout_op):
    time = np.linspace(0, 3e-3, 3001)
    settle = np.where((time > 50e-6) & (time < 1.05e-3), 1.2, 0.0)
    vcm = np.full_like(time, 0.45)
    out1 = 0.452 + 0.05 * np.exp(-time / 200e-6)
    vout = 0.62 - 0.1 * np.exp(-time / 100e-6)
    write(tmp_path / "startup.txt", time, np.full_like(time, -20e-6), out1, vout, vcm, vcm - 0.2, settle)
    write_operating_point(tmp_path / "operating_point.txt", out1=0.452, vout=vout_op)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def test_startup_outputs_settle_to_the_operating_point(tmp_path, monkeypatch, capsys):
    figures = outputs_against(tmp_path, monkeypatch, capsys, vout_op=0.62)
    assert float(figures["t_out1_us"]) == pytest.approx(200 * math.log(5), abs=2)
    assert float(figures["t_vout_us"]) == pytest.approx(100 * math.log(10), abs=2)
    assert float(figures["vout_end_mv"]) == pytest.approx(0, abs=0.1)


def test_startup_output_away_from_the_operating_point_never_settles(tmp_path, monkeypatch, capsys):
    figures = outputs_against(tmp_path, monkeypatch, capsys, vout_op=0.64)
    assert float(figures["t_vout_us"]) == pytest.approx(3000, abs=2)
    assert float(figures["vout_end_mv"]) == pytest.approx(-20, abs=0.1)


@pytest.mark.parametrize("text", [None, "vout\n", "vout high\n", "xdut.out1 0.45\n"])
def test_startup_needs_a_readable_operating_point(tmp_path, monkeypatch, text):
    time = np.linspace(0, 3e-3, 3001)
    flat = np.full_like(time, 0.5)
    settle = np.where((time > 50e-6) & (time < 1.05e-3), 1.2, 0.0)
    write(tmp_path / "startup.txt", time, -flat * 1e-5, flat, flat, flat, flat, settle)
    if text is not None:
        (tmp_path / "operating_point.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1


def test_startup_needs_a_settled_window_before_the_release(tmp_path, monkeypatch):
    time = np.linspace(0, 3e-3, 3001)
    flat = np.full_like(time, 0.5)
    settle = np.where(time < 10e-6, 1.2, 0.0)
    write(tmp_path / "startup.txt", time, -flat * 1e-5, flat, flat, flat, flat, settle)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
