"""Loop gain and phase margin from a double injection across a loop's break resistor."""
import math
from pathlib import Path

import numpy as np

from thistle import measure
from thistle.measure import MeasureError


def read_ac(path, names):
    """Complex columns of an ngspice wrdata file of an ac plot written with wr_singlescale."""
    data = measure.read_table(path, 1 + 2 * len(names))
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than two rows, or a value that is not finite")
    out = {"frequency": data[:, 0]}
    if out["frequency"][0] <= 0 or np.any(np.diff(out["frequency"]) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    for index, name in enumerate(names):
        out[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return out


def return_ratio(series, shunt, resistance):
    """Loop gain by Middlebrook's double injection at the forward end of a break resistor.

    `series` holds the voltages at the break's forward node and return node with 1 A injected across
    the resistor toward the forward node, and `shunt` the same with 1 A injected into the forward node.
    Across the resistor that current is a series source of 1 A times its resistance, so `resistance` must
    be the resistor's own; the voltage across it also carries the current that the rest of the loop draws."""
    if not np.array_equal(series["frequency"], shunt["frequency"]):
        raise MeasureError("the series and shunt runs have different frequencies")
    if not resistance > 0:
        raise MeasureError(f"break resistance {resistance!r} is not positive")
    voltage = -(series["forward"] - resistance) / series["forward"]
    back = (shunt["forward"] - shunt["back"]) / resistance
    current = back / (1 - back)
    return (voltage * current - 1) / (voltage + current + 2)


def stability(frequency, loop, min_gain=1.0):
    """Low-frequency gain in dB, unity-gain frequency and phase margin of a loop gain.

    The phase is followed continuously from the lowest frequency, where a negative-feedback loop sits near
    zero. Where the magnitude crosses one more than once, the smallest margin is returned, with its
    frequency."""
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise MeasureError("frequency and loop gain must be equal arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    magnitude = np.abs(loop)
    if not magnitude[0] >= min_gain:
        raise MeasureError(f"loop gain {magnitude[0]:.4g} at the lowest frequency, below {min_gain:g}")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at the lowest frequency: "
                           "the feedback is not negative")

    log_magnitude = np.log(magnitude)
    log_frequency = np.log(frequency)
    found = []
    for index in np.nonzero((log_magnitude[:-1] >= 0) != (log_magnitude[1:] >= 0))[0]:
        weight = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        unity = math.exp(log_frequency[index] + weight * (log_frequency[index + 1] - log_frequency[index]))
        cross = phase[index] + weight * (phase[index + 1] - phase[index])
        found.append((180.0 - abs(cross), unity))
    if not found:
        raise MeasureError(f"the loop gain does not fall to one by {frequency[-1]:.4g} Hz")
    margin, unity = min(found)
    return {"dc_gain_db": 20 * math.log10(magnitude[0]), "unity_hz": unity, "phase_margin_deg": margin}


def bench(folder, name, min_gain):
    """Figures of a stability bench's series run (the forward and return nodes, and a replica of the break
    resistor fed 1 A) and shunt run, NAME_series.dat and NAME_shunt.dat."""
    series = read_ac(Path(folder) / f"{name}_series.dat", ["forward", "back", "replica"])
    shunt = read_ac(Path(folder) / f"{name}_shunt.dat", ["forward", "back"])
    replica = series["replica"][0]
    if not abs(replica.imag) < 1e-3 * abs(replica.real):
        raise MeasureError(f"the break replica reads {replica:.4g} ohm at the lowest frequency, "
                           "not a resistance")
    gain = return_ratio(series, shunt, replica.real)
    return stability(series["frequency"], gain, min_gain)
