"""Waveform files and tone analysis"""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_ascii_raw(path):
    """Names and columns of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    head, marker, body = path.read_text().partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path} has no values")
    names, count = [], None
    in_variables = False
    for line in head.split("\n"):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise MeasureError(f"{path} is not a real plot: {line!r}")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[1])
    if count is None or len(names) != count:
        raise MeasureError(f"{path} lists {len(names)} variables, expected {count}")
    try:
        values = np.array([float(token) for token in body.split()])
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if values.size == 0 or values.size % (count + 1):
        raise MeasureError(f"{path} holds {values.size} values, not whole points of {count}")
    table = values.reshape(-1, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return names, table


def read_columns(path, count):
    """Read an ngspice wrdata file as one time axis and count signals."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numbers: {line!r}") from None
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def harmonics(time, wave, freq_hz, cycles, count=10):
    """Amplitudes of the fundamental and its harmonics over the last whole cycles."""
    period = 1 / freq_hz
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0] - 1e-12:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {cycles} cycles")
    grid = np.linspace(start, stop, 200 * cycles, endpoint=False)
    samples = np.interp(grid, time, wave)
    amplitudes = []
    for order in range(1, count + 1):
        phase = 2 * math.pi * order * freq_hz * grid
        real = 2 * np.mean(samples * np.cos(phase))
        imag = 2 * np.mean(samples * np.sin(phase))
        amplitudes.append(math.hypot(real, imag))
    return amplitudes


def thd_pct(amplitudes):
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 100 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


def drift_per_s(time, wave, freq_hz, settle_cycles=2):
    """Slope of the cycle mean from the first settled cycle to the last."""
    period = 1 / freq_hz
    first = time[0] + settle_cycles * period
    last = time[-1] - period
    if last <= first:
        raise MeasureError("record too short for a drift")

    def cycle_mean(start):
        grid = np.linspace(start, start + period, 200, endpoint=False)
        return float(np.mean(np.interp(grid, time, wave)))

    return (cycle_mean(last) - cycle_mean(first)) / (last - first)


def last_outside(time, wave, level, band):
    """Last time at which wave lies farther than band from level (start of record if never)."""
    outside = np.nonzero(np.abs(wave - level) > band)[0]
    return float(time[0]) if outside.size == 0 else float(time[outside[-1]])
