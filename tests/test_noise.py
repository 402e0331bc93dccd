"""Block shares of the input-referred noise on records with known answers"""

import math

import numpy as np
import pytest

from measure import noise
from measure.noise import block_shares, device_totals
from measure.waves import read_ascii_raw
from measure.waves import MeasureError

GAIN = 139.0


def record(devices, freq):
    """Names and table of a noise record: each device a flat output density."""
    names = ["frequency", "inoise_spectrum"]
    columns = [freq, None]
    total = np.zeros_like(freq)
    for name, density in devices.items():
        names += [f"onoise_{name}", f"onoise_{name}_thermal", f"onoise_{name}_flicker"]
        columns += [np.full_like(freq, density), np.full_like(freq, density), np.zeros_like(freq)]
        total += density ** 2
    columns[1] = np.sqrt(total) / GAIN
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    return names, np.column_stack(columns)


def write_raw(path, names, table):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


FREQ = np.logspace(2, math.log10(12e3), 60)
DEVICES = {"n.xdut.xs1.xm1.nsg13_hv_pmos": 2e-4, "n.xdut.xs2.xm1.nsg13_hv_pmos": 1e-4,
           "n.xdut.xbias.xm1.nsg13_lv_nmos": 3e-5, "n.xdut.xdac.xm1.nsg13_lv_nmos": 1e-6,
           "n.xdut.xrb.xbn1.nsg13_lv_nmos": 2e-5, "rsig": 5e-5}


def test_shares_of_known_densities():
    shares, total = block_shares(*record(DEVICES, FREQ))
    band = 12e3 - 100
    assert shares["stage1"] == pytest.approx(2e-4 / GAIN * math.sqrt(band), rel=1e-3)
    assert shares["stage2"] == pytest.approx(1e-4 / GAIN * math.sqrt(band), rel=1e-3)
    assert shares["sources"] == pytest.approx(5e-5 / GAIN * math.sqrt(band), rel=1e-3)
    assert math.sqrt(sum(v * v for v in shares.values())) == pytest.approx(total, rel=1e-3)


def test_components_are_not_counted_twice():
    names, _ = record(DEVICES, FREQ)
    assert sorted(device_totals(names)) == sorted(f"onoise_{name}" for name in DEVICES)


def test_the_band_limits_the_integral():
    freq = np.logspace(1, 5, 200)
    shares, _ = block_shares(*record(DEVICES, freq))
    grid = freq[(freq >= 100) & (freq <= 12e3)]
    assert shares["stage1"] == pytest.approx(2e-4 / GAIN * math.sqrt(grid[-1] - grid[0]), rel=1e-3)


def test_command_prints_every_block(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "noise_devices.raw", *record(DEVICES, FREQ))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["vn_stage1_uvrms"]) == pytest.approx(1e6 * 2e-4 / GAIN * math.sqrt(12e3 - 100), rel=1e-3)
    assert float(figures["vn_stage1_uvrms"]) > float(figures["vn_stage2_uvrms"])


def test_missing_block_fails(tmp_path, monkeypatch):
    devices = {k: v for k, v in DEVICES.items() if "xdac" not in k}
    write_raw(tmp_path / "noise_devices.raw", *record(devices, FREQ))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_ascii_raw(tmp_path / "none.raw")
    path = tmp_path / "bad.raw"
    names, table = record(DEVICES, FREQ)
    write_raw(path, names, table)
    path.write_text(path.read_text().replace("\t1.", "\tx.", 1))
    with pytest.raises(MeasureError, match="not a number"):
        read_ascii_raw(path)
    write_raw(path, names, table)
    path.write_text(path.read_text().replace(f"No. Variables: {len(names)}", f"No. Variables: {len(names) + 1}"))
    with pytest.raises(MeasureError, match="variables"):
        read_ascii_raw(path)
    write_raw(path, names, table)
    path.write_text(path.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError, match="whole points"):
        read_ascii_raw(path)
