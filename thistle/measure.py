"""Period, duty, settle time, trim choice, drift and supply spread from simulated waveforms."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_table(path, columns):
    """Rows of an ngspice wrdata file as an array, every row `columns` numbers wide."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
    if not rows or any(len(row) != columns for row in rows):
        raise MeasureError(f"{path}: expected {columns} columns in every row")
    return np.array(rows)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale (time, then each vector)."""
    data = read_table(path, 1 + len(names))
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, index + 1]
    if np.any(np.diff(out["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return out


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level on rising or falling edges."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, skip=2):
    """Whole periods between rising crossings, after the first `skip` periods."""
    rises = crossings(time, value, level, "rise")
    if rises.size < skip + 2:
        raise MeasureError(f"{rises.size} rising edges: too few for whole periods after {skip} skipped")
    return np.diff(rises)[skip:], rises[skip:]


# the regulated rail sags about 19 mV when the oscillation starts from the operating point and is back
# within 0.1 mV after 1 us (8 us record at ff, -40 C, code 2); the whole-circuit benches count periods after it
SETTLE = 1.0e-6


def settled_skip(time, value, level, start=SETTLE, skip=2):
    """Periods to skip so that the first one kept starts at or after `start`, and never fewer than `skip`."""
    rises = crossings(time, value, level, "rise")
    return max(skip, int(np.count_nonzero(rises < start)))


def frequency(time, value, level, skip=2):
    """Mean frequency in Hz over whole periods."""
    spans, rises = periods(time, value, level, skip)
    return spans.size / (rises[-1] - rises[0])


def duty_cycle(time, value, level, skip=2):
    """High time over period, in percent, over whole periods from rising edge to rising edge."""
    spans, rises = periods(time, value, level, skip)
    falls = crossings(time, value, level, "fall")
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges inside one period")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])


def mean_over_periods(time, current, clock, level, skip=2):
    """Mean of a current over whole clock periods (trapezoidal)."""
    _, rises = periods(time, clock, level, skip)
    time, current = np.asarray(time, float), np.asarray(current, float)
    grid = np.concatenate(([rises[0]], time[(time > rises[0]) & (time < rises[-1])], [rises[-1]]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (rises[-1] - rises[0]))


def settle_time(time, value, level, tolerance=0.02, settled_periods=5):
    """Start of the first period after which every period lies within tolerance of the settled period.

    The settled period is the mean of the last `settled_periods` periods of the record."""
    rises = crossings(time, value, level, "rise")
    spans = np.diff(rises)
    if spans.size < settled_periods + 1:
        raise MeasureError(f"{spans.size} periods: too few to find a settled period")
    settled = float(np.mean(spans[-settled_periods:]))
    bad = np.nonzero(np.abs(spans / settled - 1.0) > tolerance)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first > spans.size - settled_periods:
        raise MeasureError("the periods never settle within the record")
    return float(rises[first]), settled


def choose_code(frequency_by_code, target):
    """Nearer of the two codes whose frequencies bracket target; needs a frequency monotonic in the code.

    Returns (code, error in percent of target, step in percent at that code), the step being the
    larger relative change to a neighbouring code. Where no pair brackets target, the end code
    nearest to it is returned with its error."""
    codes = sorted(frequency_by_code)
    values = [frequency_by_code[code] for code in codes]
    if len(codes) < 2:
        raise MeasureError("a trim search needs two codes or more")
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasureError("a frequency is missing or not positive")
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("frequency is not monotonic in the code")
    best = min(codes, key=lambda code: abs(frequency_by_code[code] - target))
    position = codes.index(best)
    neighbours = [codes[i] for i in (position - 1, position + 1) if 0 <= i < len(codes)]
    step = max(abs(frequency_by_code[other] / frequency_by_code[best] - 1.0) for other in neighbours)
    error = frequency_by_code[best] / target - 1.0
    return best, 100.0 * error, 100.0 * step


def drift(frequency_by_temp, reference_temp=27):
    """Signed deviation of largest magnitude from the frequency at reference_temp, in percent."""
    if reference_temp not in frequency_by_temp:
        raise MeasureError(f"no frequency at the reference temperature {reference_temp}")
    reference = frequency_by_temp[reference_temp]
    deviations = [100.0 * (value / reference - 1.0) for value in frequency_by_temp.values()]
    if any(not math.isfinite(value) for value in deviations):
        raise MeasureError("a frequency is missing")
    return max(deviations, key=abs)


def supply_spread(frequency_by_vdd, reference_vdd=1.8):
    """Spread (largest minus smallest) of frequency over supplies, in percent of the frequency at reference_vdd."""
    if reference_vdd not in frequency_by_vdd or len(frequency_by_vdd) < 2:
        raise MeasureError("a supply spread needs the reference supply and one more")
    values = list(frequency_by_vdd.values())
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasureError("a frequency is missing or not positive")
    return 100.0 * (max(values) - min(values)) / frequency_by_vdd[reference_vdd]
