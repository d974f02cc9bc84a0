"""Writes the waveform cases of tests/cases: generated files, remade by `python3 tests/cases/make_cases.py`.

Each clock is stored by its corner points only; the measures interpolate linearly between points,
so the crossings of these files are known exactly."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
EDGE = 0.2e-9


def clock_points(periods, duty, start=0.0, vdd=1.8):
    """Corner points of a clock starting low, one entry of `periods` for each period."""
    time, value = [start], [0.0]
    now = start
    for period, share in zip(periods, duty):
        time += [now + 1e-12, now + EDGE, now + share * period, now + share * period + EDGE]
        value += [0.0, vdd, vdd, 0.0]
        now += period
    time.append(now)
    value.append(0.0)
    return np.array(time), np.array(value)


def write(name, columns, header=None):
    lines = [header] if header else []
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    time, clock = clock_points([125e-9] * 24, [0.45] * 24)
    current = np.where(clock > 0.9, 40e-6, 20e-6)
    write("clock_8mhz_duty45.dat", (time, clock, current))

    # start-up: six periods of 250 ns, then twenty of 125 ns
    time, clock = clock_points([250e-9] * 6 + [125e-9] * 20, [0.5] * 26)
    write("startup_1500ns.dat", (time, clock))

    write("garbled.dat", ([0.0, 1e-9, 2e-9], [0.0, 1.8, 0.0]), "time v(clk) not-a-number here")


if __name__ == "__main__":
    main()
