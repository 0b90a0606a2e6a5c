# ============================================================================
# test_trimbench.py   Figures of the trim testbench
# ============================================================================

import numpy as np
import pytest

from pectherm import measure, trim, trimbench


def test_error_of_offset_line_in_degrees():
    temps = np.arange(-40.0, 126.0, 5.0)
    volts = trim.target(temps) + 0.005
    assert trimbench.error_c(temps, volts) == pytest.approx(1.0)
    assert trimbench.error_c(temps, trim.target(temps) - 0.0075) == pytest.approx(1.5)


def test_error_picks_the_worst_point_in_either_order():
    temps = np.array([-40.0, 25.0, 125.0])
    volts = trim.target(temps) + np.array([0.002, -0.006, 0.001])
    assert trimbench.error_c(temps, volts) == pytest.approx(1.2)
    assert trimbench.error_c(temps[::-1], volts[::-1]) == pytest.approx(1.2)


def test_error_rejects_empty_or_unequal_lists():
    with pytest.raises(measure.MeasureError):
        trimbench.error_c([], [])
    with pytest.raises(measure.MeasureError):
        trimbench.error_c([1.0, 2.0], [0.5])


def test_supply_shift_is_spread_between_supplies():
    base = np.array([0.2, 0.5, 1.0])
    sweeps = {3.0: base, 3.3: base + np.array([0.0, 0.001, 0.0]), 3.6: base - np.array([0.0, 0.0015, 0.0])}
    assert trimbench.supply_shift_c(sweeps) == pytest.approx(0.5)
    reordered = {3.6: sweeps[3.6], 3.0: sweeps[3.0], 3.3: sweeps[3.3]}
    assert trimbench.supply_shift_c(reordered) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        trimbench.supply_shift_c({3.3: base})


def test_step_is_largest_single_code_change():
    pairs = [(0.900, 0.901), (0.950, 0.9485), (0.2, 0.2009)]
    assert trimbench.step_c(pairs) == pytest.approx(0.3)
    assert trimbench.step_c(list(reversed(pairs))) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        trimbench.step_c([])


def test_carry_codes_cross_every_bit():
    assert trimbench.carry_codes(255) == [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32),
                                          (63, 64), (127, 128), (254, 255)]
    assert trimbench.carry_codes(127)[-2:] == [(63, 64), (126, 127)]


def test_measured_margin_sees_a_weak_bit():
    solution = trim.Trim(gain=120, offs=10, gain_ideal=120.3, offs_ideal=10.2, unit_v=1e-3,
                         gain_margin_lsb=120.3, offs_margin_lsb=116.8)
    out = 0.95
    low, high = trim.gain_factor(0), trim.gain_factor(255)
    full = trimbench.measured_margins(solution, (out * low, out, out * high),
                                      (out - 0.127, out, out + 0.127))
    assert full[0] == pytest.approx(120.3, abs=0.05)
    assert full[1] == pytest.approx(116.8, abs=1e-6)
    # a short range at the low end costs margin on that side only
    short = trimbench.measured_margins(solution, (out * (low + 0.028), out, out * high),
                                       (out - 0.127, out, out + 0.127))
    assert short[0] < full[0] - 10
    assert short[1] == pytest.approx(full[1])


def test_measured_margin_rejects_disordered_ends():
    solution = trim.Trim(128, 0, 128.0, 0.0, 1e-3, 127.0, 127.0)
    with pytest.raises(measure.MeasureError):
        trimbench.measured_margins(solution, (1.0, 0.9, 1.1), (0.8, 0.9, 1.0))


def test_step_readings_are_unique_and_cover_the_chosen_codes():
    solution = trim.Trim(140, -12, 140.2, -12.3, 1e-3, 114.8, 114.7)
    labels = [label for label, _, _ in trimbench.step_readings(solution)]
    assert len(labels) == len(set(labels))
    for needed in ("gain_127", "gain_128", "offs_-127", "offs_64", "chosen", "gain_141_at", "offs_-11_at"):
        assert needed in labels


def test_pins_are_offset_binary_and_sign_magnitude():
    assert trimbench.pins(129, -3) == [1, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 1, 1]
    assert trimbench.pins(128, 0) == [1] + [0] * 15


def test_stepped_pins_hold_each_setting():
    settings = [("a", 128, 0), ("b", 127, 5)]
    lines = trimbench.stepped_pins(settings, 3.3, 10e-6, 5e-6)
    gain7 = next(line for line in lines if line.startswith("Vg7 "))
    offs0 = next(line for line in lines if line.startswith("Vo0 "))
    assert gain7.startswith("Vg7 g7s 0 pwl(0 3.3 ")
    assert gain7.endswith("1.5e-05 3.3 1.502e-05 0 2e-05 0)")
    assert offs0.endswith("1.5e-05 0 1.502e-05 3.3 2e-05 3.3)")


def test_readings_are_parsed_from_the_log():
    log = "Circuit: x\nreading nominal_25 0.49312\nout_v = 1\nreading other_25 0.5252\n"
    assert trimbench.parse_readings(log) == {"nominal_25": 0.49312, "other_25": 0.5252}
    with pytest.raises(measure.MeasureError):
        trimbench.parse_readings("reading nominal_25\n")
    with pytest.raises(measure.MeasureError):
        trimbench.parse_readings("reading nominal_25 abc\n")
