from pathlib import Path

import numpy as np
import pytest

from thistle import measure

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def clock():
    return measure.read_wrdata(CASES / "clock_8mhz_duty45.dat", ["clk", "idd"])


def test_frequency_of_known_clock(clock):
    assert measure.frequency(clock["time"], clock["clk"], 0.9) == pytest.approx(8e6, rel=1e-6)


def test_duty_of_known_clock_and_its_inverse(clock):
    assert measure.duty_cycle(clock["time"], clock["clk"], 0.9) == pytest.approx(45.0, abs=0.01)
    inverse = 1.8 - clock["clk"]
    assert measure.duty_cycle(clock["time"], inverse, 0.9) == pytest.approx(55.0, abs=0.01)


def test_mean_current_over_periods(clock):
    mean = measure.mean_over_periods(clock["time"], clock["idd"], clock["clk"], 0.9)
    assert mean == pytest.approx(29e-6, rel=1e-3)


def test_falling_edges_are_not_rising(clock):
    rises = measure.crossings(clock["time"], clock["clk"], 0.9, "rise")
    falls = measure.crossings(clock["time"], clock["clk"], 0.9, "fall")
    assert rises[0] == pytest.approx(0.1005e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.45 * 125e-9 + 0.1e-9, abs=1e-13)


def test_settle_time_of_known_start():
    start = measure.read_wrdata(CASES / "startup_1500ns.dat", ["clk"])
    settle, settled = measure.settle_time(start["time"], start["clk"], 0.9)
    assert settle == pytest.approx(1.5001005e-6, abs=1e-12)
    assert settled == pytest.approx(125e-9, rel=1e-9)


def test_settle_time_fails_on_a_record_that_never_settles():
    time = np.arange(0, 4e-6, 1e-9)
    chirp = np.where(np.sin(2 * np.pi * (1e6 + 2e12 * time) * time) > 0, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, chirp, 0.9)


def test_garbled_and_missing_inputs_fail():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled.dat", ["clk"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "no_such_file.dat", ["clk"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "clock_8mhz_duty45.dat", ["clk"])


def test_too_few_edges_fail():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.array([0.0, 1.8, 0.0, 1.8]), 0.9)


def test_choose_code_takes_the_nearer_bracketing_code():
    table = {code: 7.0 * 1.02 ** code for code in range(32)}
    code, error, step = measure.choose_code(table, 8.0)
    assert code == 7
    assert error == pytest.approx(100 * (7.0 * 1.02 ** 7 / 8.0 - 1), rel=1e-9)
    assert step == pytest.approx(2.0, rel=1e-9)


def test_choose_code_on_a_falling_table_and_uneven_steps():
    table = {0: 9.0, 1: 8.3, 2: 7.9, 3: 7.0}
    code, error, step = measure.choose_code(table, 8.0)
    assert code == 2
    assert error == pytest.approx(-1.25)
    assert step == pytest.approx(100 * (1 - 7.0 / 7.9))
    reverse = {3 - code: value for code, value in table.items()}
    assert measure.choose_code(reverse, 8.0) == (1, error, step)


def test_choose_code_out_of_range_takes_the_nearest_end():
    code, error, step = measure.choose_code({0: 7.0, 1: 7.5}, 8.0)
    assert (code, error) == (1, pytest.approx(-6.25))
    code, error, step = measure.choose_code({0: 8.5, 1: 9.0}, 8.0)
    assert (code, error) == (0, pytest.approx(6.25))


def test_choose_code_refuses_bad_tables():
    with pytest.raises(measure.MeasureError):
        measure.choose_code({0: 7.0, 1: 8.5, 2: 8.2, 3: 9.0}, 8.0)
    with pytest.raises(measure.MeasureError):
        measure.choose_code({0: 7.0, 1: float("nan")}, 8.0)


def test_drift_keeps_the_sign_of_the_worst_in_either_order():
    assert measure.drift({-40: 7.92, 27: 8.0, 85: 8.04}) == pytest.approx(-1.0)
    assert measure.drift({-40: 8.04, 27: 8.0, 85: 7.92}) == pytest.approx(-1.0)
    assert measure.drift({-40: 8.08, 27: 8.0, 85: 7.96}) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.drift({-40: 8.0, 85: 8.1})


def test_supply_spread_in_either_order():
    assert measure.supply_spread({1.62: 7.96, 1.8: 8.0, 1.98: 8.02}) == pytest.approx(0.75)
    assert measure.supply_spread({1.62: 8.02, 1.8: 8.0, 1.98: 7.96}) == pytest.approx(0.75)
    with pytest.raises(measure.MeasureError):
        measure.supply_spread({1.62: 8.0, 1.98: 8.1})


def test_settled_skip_counts_rises_before_the_start(clock):
    rises = measure.crossings(clock["time"], clock["clk"], 0.9, "rise")
    start = 0.5 * (rises[4] + rises[5])
    assert measure.settled_skip(clock["time"], clock["clk"], 0.9, start, 2) == 5
    assert measure.settled_skip(clock["time"], clock["clk"], 0.9, 0.0, 3) == 3
