import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from thistle import loop
from thistle.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def known_return_ratio(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    zb = 1 / (1 / 1e3 + s * 1e-9)
    za = 1 / (s * 0.3e-9 + 1 / (3e3 + zb))
    return 100 * za / (10e3 + za) * zb / (3e3 + zb)


@pytest.fixture(scope="module")
def known_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known_loop")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the known loop"
    subprocess.run([ngspice, "-b", str(CASES / "known_loop.sp")], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder


def test_double_injection_gives_the_exact_return_ratio(known_loop):
    series = loop.read_ac(known_loop / "known_loop_series.dat", ["forward", "back", "replica"])
    shunt = loop.read_ac(known_loop / "known_loop_shunt.dat", ["forward", "back"])
    exact = known_return_ratio(series["frequency"])
    measured = loop.return_ratio(series, shunt, 3e3)
    assert np.max(np.abs(measured / exact - 1)) < 1e-4


def test_margin_of_the_known_loop(known_loop):
    figures = loop.bench(known_loop, "known_loop", 1.0)
    assert 10 ** (figures["dc_gain_db"] / 20) == pytest.approx(7.1426, rel=1e-4)
    assert figures["unity_hz"] == pytest.approx(475.8e3, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(48.37, abs=0.1)


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 1801)
    gain, first, second = 1000.0, 1e3, 1e6
    # |T| = 1 solves a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    figures = loop.stability(frequency, two_pole(frequency, gain, first, second))
    assert figures["unity_hz"] == pytest.approx(unity, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


CROSSINGS = [13 / 3, 5.5, 6.5]


def three_crossings(margins):
    """A loop whose magnitude falls through one, rises through it and falls again, at the given margins."""
    frequency = np.logspace(3, 9, 601)
    position = np.log10(frequency)
    magnitude = 10 ** np.interp(position, [3, 5, 6, 7, 9], [1, -0.5, 0.5, -0.5, -2])
    knots, phases = [3], [0]
    for crossing, margin in zip(CROSSINGS, margins):
        knots += [crossing - 0.1, crossing + 0.1]
        phases += [margin - 180] * 2
    phase = np.interp(position, knots + [9], phases + [-170])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(60, 30, 80), (30, 60, 80), (80, 60, 30)])
def test_smallest_margin_of_several_crossings_in_any_order(margins):
    frequency, gain = three_crossings(margins)
    figures = loop.stability(frequency, gain)
    assert figures["phase_margin_deg"] == pytest.approx(30, abs=0.1)
    assert figures["unity_hz"] == pytest.approx(10 ** CROSSINGS[margins.index(30)], rel=0.01)


def test_loops_without_a_margin_fail():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(MeasureError):
        loop.stability(frequency, two_pole(frequency, 0.5, 1e4, 1e6))
    with pytest.raises(MeasureError):
        loop.stability(frequency, two_pole(frequency, 5.0, 1e4, 1e6), min_gain=10)
    with pytest.raises(MeasureError):
        loop.stability(frequency, -two_pole(frequency, 100.0, 1e4, 1e6))
    with pytest.raises(MeasureError):
        loop.stability(frequency, two_pole(frequency, 1e9, 1e4, 1e6))
    broken = two_pole(frequency, 100.0, 1e4, 1e6)
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        loop.stability(frequency, broken)


def test_garbled_and_missing_runs_fail(tmp_path, known_loop):
    with pytest.raises(MeasureError):
        loop.read_ac(tmp_path / "no_such_file.dat", ["forward", "back"])
    with pytest.raises(MeasureError):
        loop.read_ac(CASES / "garbled.dat", ["forward", "back"])
    with pytest.raises(MeasureError):
        loop.read_ac(known_loop / "known_loop_shunt.dat", ["forward"])
    short = tmp_path / "short_shunt.dat"
    short.write_text("\n".join((known_loop / "known_loop_shunt.dat").read_text().splitlines()[:-5]) + "\n")
    (tmp_path / "short_series.dat").write_text((known_loop / "known_loop_series.dat").read_text())
    with pytest.raises(MeasureError):
        loop.bench(tmp_path, "short", 1.0)
