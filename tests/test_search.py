import numpy as np
import pytest

from sizing import split
from thistle import measure, trim


def law(start, step):
    return lambda code: start * (1 + step) ** code


def search_with(frequency):
    calls = []

    def run(points):
        calls.append(len(points))
        return {point: frequency(point[0]) for point in points}

    return trim.search(run), calls


def test_predict_finds_the_code_of_a_known_law():
    frequency = law(6.3, 0.016)
    table = {code: frequency(code) for code in (0, 16, 31)}
    assert trim.predict(table, 8.0) == 15
    falling = {code: frequency(31 - code) for code in (0, 16, 31)}
    assert trim.predict(falling, 8.0) == 16


def test_search_brackets_the_target_with_both_neighbours():
    table, calls = search_with(law(6.3, 0.016))
    assert {14, 15, 16} <= set(table)
    assert measure.choose_code(table, 8.0)[0] == 15
    assert calls == [3, 2]


def test_search_out_of_range_stops_at_the_end():
    table, _ = search_with(law(9.9, 0.012))
    code, error, _ = measure.choose_code(table, 8.0)
    assert (code, error) == (0, pytest.approx(23.75))


def test_shares_split_a_known_mix():
    rng = np.random.default_rng(7)
    i_r, i_c, rest = rng.normal(0, 0.02, 40), rng.normal(0, 0.01, 40), rng.normal(0, 0.005, 40)
    period = 0.9 * i_r - 1.0 * i_c + rest
    fit = split.shares(period, {"i_r": i_r, "i_c": i_c})
    assert fit["exponent"]["i_r"] == pytest.approx(0.9, abs=0.05)
    assert fit["exponent"]["i_c"] == pytest.approx(-1.0, abs=0.1)
    assert fit["spread"]["rest"] == pytest.approx(0.005, rel=0.3)
    assert fit["spread"]["currents"] > 3 * fit["spread"]["rest"]
    swapped = split.shares(period, {"i_c": i_c, "i_r": i_r})
    assert swapped["exponent"]["i_r"] == pytest.approx(fit["exponent"]["i_r"])


def test_shares_refuse_short_or_unequal_samples():
    with pytest.raises(measure.MeasureError):
        split.shares([0.1, 0.2, 0.3], {"i_r": [0.1, 0.2, 0.3], "i_c": [0.3, 0.1, 0.2]})
    with pytest.raises(measure.MeasureError):
        split.shares(np.zeros(10), {"i_r": np.zeros(9)})
