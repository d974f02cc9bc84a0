import re

import numpy as np
import pytest

from thistle import measure, model


def test_threshold_of_known_power_law():
    vc = np.arange(0.96, 1.0, 0.002)
    current = 20e-6 * (vc - 0.3) ** 1.2
    expected = 0.3 + (12.5 / 20) ** (1 / 1.2)
    assert model.threshold(vc, current, np.full_like(vc, 12.5e-6)) == pytest.approx(expected, abs=1e-7)


def test_threshold_needs_one_crossing():
    vc = np.arange(0.80, 0.84, 0.002)
    with pytest.raises(measure.MeasureError):
        model.threshold(vc, np.full_like(vc, 1e-6), np.full_like(vc, 12.5e-6))
    with pytest.raises(measure.MeasureError):
        model.threshold(vc[::-1], 20e-6 * (vc - 0.3), np.full_like(vc, 12.5e-6))
    with pytest.raises(measure.MeasureError):
        model.threshold(vc[:3], 20e-6 * (vc[:3] - 0.3), np.full(3, 12.5e-6))


def ramp_record(kick_high, kick_low, delay_high=6e-9, delay_low=3.5e-9):
    """vc forced up through 0.90 V, down through 0.85 V and up again, ph edges after the given delays, and the
    source's current with pulses that remove the given charges 3 ns after each edge and a tail after it."""
    time = np.arange(0, 500e-9, 0.05e-9)
    slope = 0.9e6
    turns = [(0.0, 0.90 - slope * 100e-9)]
    crossings = []
    for target, delay in ((0.90, delay_high), (0.85, delay_low), (0.90, delay_high)):
        start_time, start_level = turns[-1]
        cross = start_time + abs(target - start_level) / slope
        crossings.append(cross + delay)
        turns.append((cross + delay, target + (slope * delay if target > 0.87 else -slope * delay)))
    turns.append((time[-1], turns[-1][1] - slope * (time[-1] - turns[-1][0])))
    vc = np.interp(time, [t for t, _ in turns], [v for _, v in turns])
    edge_high, edge_low, edge_again = crossings
    charging = (time < edge_high) | ((time > edge_low) & (time < edge_again))
    corners = [0.0]
    for edge in crossings:
        corners += [edge - 0.1e-9, edge + 0.1e-9]
    ph = np.interp(time, corners + [time[-1]], [1.4, 1.4, 0, 0, 1.4, 1.4, 0, 0])
    current = np.where(charging, 2.5e-6, -2.5e-6)
    for edge, charge in ((edge_high, kick_high), (edge_low, kick_low), (edge_again, kick_high)):
        pulse = np.exp(-0.5 * ((time - edge - 3e-9) / 0.5e-9) ** 2) + np.where(
            time > edge, np.exp(-np.clip(time - edge, 0, None) / 10e-9), 0) * 0.5e-9 / 10e-9
        current = current - charge * pulse / np.trapezoid(pulse, time)
    return time, vc, ph, current


def test_edge_terms_of_known_record():
    time, vc, ph, current = ramp_record(3e-15, -2e-15)
    terms = model.edge_terms(time, vc, ph, current, 0.90, 0.85, 1.4)
    assert terms["delay_high"] == pytest.approx(6e-9, abs=2e-12)
    assert terms["delay_low"] == pytest.approx(3.5e-9, abs=2e-12)
    assert terms["kick_high"] == pytest.approx(3e-15, rel=0.02)
    assert terms["kick_low"] == pytest.approx(-2e-15, rel=0.02)


def test_edge_terms_keep_each_edge_apart():
    time, vc, ph, current = ramp_record(-2e-15, 3e-15, delay_high=3.5e-9, delay_low=6e-9)
    terms = model.edge_terms(time, vc, ph, current, 0.90, 0.85, 1.4)
    assert terms["delay_high"] == pytest.approx(3.5e-9, abs=2e-12)
    assert terms["delay_low"] == pytest.approx(6e-9, abs=2e-12)
    assert terms["kick_high"] == pytest.approx(-2e-15, rel=0.02)
    assert terms["kick_low"] == pytest.approx(3e-15, rel=0.02)


def test_edge_terms_fail_without_an_edge():
    time, vc, ph, current = ramp_record(0, 0)
    with pytest.raises(measure.MeasureError):
        model.edge_terms(time, vc, np.full_like(ph, 1.4), current, 0.90, 0.85, 1.4)
    with pytest.raises(measure.MeasureError):
        model.edge_terms(time, vc, ph, current, 1.5, 0.85, 1.4)


def test_model_half_periods_follow_the_period_equation():
    block = {"gm_high": 12.5e-6 / 0.90, "gm_low": 12.5e-6 / 0.85, "i_ref": 12.5e-6, "i_charge": 2.5e-6,
             "i_discharge": 2.0e-6, "cap": 2.5e-12}
    edges = {code: {"delay_high": 5e-9, "delay_low": 3e-9, "kick_high": 2e-15, "kick_low": -1e-15}
             for code in (0, 31)}
    table = model.parameters({code: block for code in model.CODES}, edges)
    row = table[16]
    assert row["q_high"] == pytest.approx(2e-15) and row["q_low"] == pytest.approx(1e-15)
    charge = (2.5e-12 * 0.05 + 1e-15) / 2.5e-6 + 5e-9 + 3e-9 * 2.0 / 2.5
    discharge = (2.5e-12 * 0.05 + 2e-15) / 2.0e-6 + 3e-9 + 5e-9 * 2.5 / 2.0
    assert charge + discharge == pytest.approx(
        (2.5e-12 * 12.5e-6 / 2.5e-6 * (0.90 / 12.5e-6 - 0.85 / 12.5e-6)) * (1 + 2.5 / 2.0)
        + 1e-15 / 2.5e-6 + 2e-15 / 2.0e-6 + 5e-9 * (1 + 2.5 / 2.0) + 3e-9 * (1 + 2.0 / 2.5))


def test_delay_terms_are_linear_in_the_code():
    block = {name: 1.0 for name in model.QUANTITIES[:6]}
    edges = {0: {"delay_high": 4e-9, "delay_low": 2e-9, "kick_high": 0.0, "kick_low": 0.0},
             16: {"delay_high": 6e-9, "delay_low": 2e-9, "kick_high": 0.0, "kick_low": 0.0},
             31: {"delay_high": 6e-9, "delay_low": 5e-9, "kick_high": 0.0, "kick_low": 0.0}}
    table = model.parameters({code: block for code in model.CODES}, edges)
    assert table[8]["delay_high"] == pytest.approx(5e-9)
    assert table[24]["delay_low"] == pytest.approx(2e-9 + 3e-9 * 8 / 15)


def printed(codes, value="7.6e6"):
    return "".join(f"code {code} freq_hz {value}\n" for code in codes)


def test_model_frequencies_read_every_code():
    found = model.model_frequencies("VCD info\n" + printed(range(32)) + "$finish\n")
    assert found[31] == pytest.approx(7.6e6)


def test_model_frequencies_refuse_gaps_and_garbage():
    with pytest.raises(measure.MeasureError):
        model.model_frequencies(printed(range(31)))
    with pytest.raises(measure.MeasureError):
        model.model_frequencies(printed(range(32)) + printed([5]))
    with pytest.raises(measure.MeasureError):
        model.model_frequencies(printed(range(32), value="nan"))
    with pytest.raises(measure.MeasureError):
        model.model_frequencies("")


def test_error_picks_the_worst_code_either_way():
    transistors = {0: 8.0, 1: 7.5}
    assert model.error_pct({0: 8.08e6, 1: 7.5e6}, transistors) == pytest.approx(1.0)
    assert model.error_pct({0: 8.0e6, 1: 7.35e6}, transistors) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        model.error_pct({0: 8.0e6}, transistors)


def test_echo_lines_are_read_once():
    assert model.parse_echo("cap_3_h = 2.7E-12\n", "cap_3_h") == pytest.approx(2.7e-12)
    with pytest.raises(model.BenchError):
        model.parse_echo("cap_3_h = 2.7E-12\ncap_3_h = 2.8E-12\n", "cap_3_h")
    with pytest.raises(model.BenchError):
        model.parse_echo("cap_3_h = garbled\n", "cap_3_h")
    with pytest.raises(model.BenchError):
        model.parse_echo("", "cap_3_h")


def test_edge_terms_take_the_last_trip_with_its_phase():
    time, vc, ph, current = ramp_record(3e-15, -2e-15)
    # without the third edge the lower trip has no phase after it
    edges = measure.crossings(time, ph, 0.7, "fall")
    end = np.searchsorted(time, edges[-1] - 5e-9)
    with pytest.raises(measure.MeasureError):
        model.edge_terms(time[:end], vc[:end], ph[:end], current[:end], 0.90, 0.85, 1.4)
    terms = model.edge_terms(time, vc, ph, current, 0.90, 0.85, 1.4)
    assert terms["delay_high"] == pytest.approx(6e-9, abs=2e-12)


def test_capacitance_is_linear_between_its_codes():
    logs = "".join(f"cap_{code}_{state} = {2.7e-12 + 1e-15 * code + (1e-16 if state == 'h' else -1e-16):.6e}\n"
                   for code in model.CAP_CODES for state in "hl")
    caps = model.capacitances(logs)
    assert sorted(caps) == list(model.CODES)
    assert caps[7] == pytest.approx(2.7e-12 + 7e-15)
    with pytest.raises(model.BenchError):
        model.capacitances(logs.replace("cap_16_h", "cap_15_h"))


def test_whole_deck_starts_inside_the_window():
    block = {"v_high": 0.80, "v_low": 0.76, "cap": 2.77e-12, "i_charge": 2.5e-6, "i_discharge": 2.5e-6}
    text = model.whole_deck("h.spice", "n.spice", 31, 27.0, 1.8, block)
    assert ".ic v(xdut.vc)=0.7800" in text and ".ic v(xdut.vc)=0.85" not in text
    stop = float(re.search(r"(?m)^tran \S+ (\S+)$", text).group(1))
    period = 2.77e-12 * 0.04 * 2 / 2.5e-6
    assert measure.SETTLE + (model.PERIODS + 1) * period < stop < measure.SETTLE + 2 * (model.PERIODS + 1) * period
