"""Recovery measurement on records with known answers"""

import numpy as np
import pytest

from measure.recovery import main, recovery
from measure.waves import MeasureError


def record(recover_s=0.4e-3, unsettled=0.3, settle=True, inverted=False, early=False):
    """vout at 0.6 V, off by 0.3 V during the pulse, back with a 0.1 ms time constant."""
    time = np.arange(0, 0.112, 2e-6)
    rise, fall, first, second = 5.95e-3, 6.45e-3, 6.0e-3, 9.0e-3
    if early:
        first = rise - 0.1e-3
    settle_wave = np.where((time >= rise) & (time < fall), 1.2, 0.0) if settle else np.zeros_like(time)
    if inverted:
        settle_wave = 1.2 - settle_wave
    signal = np.where(time >= first, 0.05, 0.0) + np.where(time >= second, 0.05, 0.0)
    vout = np.full_like(time, 0.6)

    # off during the pulse, then an exponential return that enters 10 mV at fall + recover_s
    tau = recover_s / np.log(0.3 / 0.010)
    pulse = (time >= first) & (time < fall)
    vout[pulse] += 0.3
    after = (time >= fall) & (time < second)
    vout[after] += 0.3 * np.exp(-(time[after] - fall) / tau)
    late = time >= second
    vout[late] += unsettled * np.exp(-(time[late] - second) / 1.0)
    return time, vout, settle_wave, signal


@pytest.mark.parametrize("recover_s", [0.2e-3, 1.5e-3])
def test_recovery_time_of_known_return(recover_s):
    time, vout, settle, signal = record(recover_s)
    recovered, unsettled, level = recovery(time, vout, settle, signal)
    assert recovered == pytest.approx(recover_s, abs=5e-6)
    assert level == pytest.approx(0.6)


def test_unsettled_level_after_100_ms():
    time, vout, settle, signal = record(unsettled=-0.2)
    _, unsettled, _ = recovery(time, vout, settle, signal)
    assert unsettled == pytest.approx(-0.2 * np.exp(-0.1), rel=1e-3)


def test_no_return_within_the_window_reads_the_whole_window():
    time, vout, settle, signal = record(recover_s=5e-3)
    recovered, _, _ = recovery(time, vout, settle, signal)
    assert recovered > 2.5e-3


def test_missing_settle_pulse_fails():
    time, vout, settle, signal = record(settle=False)
    with pytest.raises(MeasureError):
        recovery(time, vout, settle, signal)


@pytest.mark.parametrize("case", [{"inverted": True}, {"early": True}])
def test_inverted_pulse_or_step_outside_it_fails(case):
    time, vout, settle, signal = record(**case)
    with pytest.raises(MeasureError):
        recovery(time, vout, settle, signal)


def test_short_record_fails():
    time, vout, settle, signal = record()
    short = time < 0.05
    with pytest.raises(MeasureError):
        recovery(time[short], vout[short], settle[short], signal[short])


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
    (tmp_path / "recovery.txt").write_text("0 0.6 0 0 0 0\nnot numbers\n")
    assert main() == 1
    assert "failed" in capsys.readouterr().err
