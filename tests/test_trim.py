# ============================================================================
# test_trim.py   Two-point trim on synthetic outputs
# ============================================================================

import json

import pytest

from pectherm import trim

UNIT = 1.02e-3


def part(gain_error, offset, unit=UNIT, unit_negative=None):
    """Output of a part whose untrimmed line has a known gain and offset error."""
    def volts(temp_c, offs=0, gain=trim.GAIN_NOMINAL):
        untrimmed = (trim.target(temp_c) + offset) / (1.0 + gain_error)
        step = unit if offs >= 0 or unit_negative is None else unit_negative
        return trim.gain_factor(gain) * (untrimmed + offs * step)
    return volts


def readings(volts, order=(25.0, 110.0), other=None):
    """Nominal readings, then readings at the code that pectherm.trim asks for."""
    if other is None:
        other = trim.reading_code({temp: volts(temp) for temp in order})
    others = other if isinstance(other, tuple) else (other,)
    return [trim.Reading(temp, code, volts(temp, code)) for temp in order for code in (0,) + others]


# ----------------------------------------------------------------------------
# Known gain and offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(25.0, 110.0), (110.0, 25.0)])
@pytest.mark.parametrize("gain_error, offset", [(0.05, -0.020), (-0.08, 0.045), (0.0, 0.0)])
def test_recovers_gain_and_offset(order, gain_error, offset):
    volts = part(gain_error, offset)
    solution = trim.solve(readings(volts, order))
    assert solution.gain == round(trim.GAIN_NOMINAL + gain_error / trim.GAIN_STEP)
    assert solution.unit_v == pytest.approx(UNIT, rel=1e-9)
    for temp in (-40.0, 25.0, 110.0, 125.0):
        trimmed = volts(temp, solution.offs, solution.gain)
        assert abs(trimmed - trim.target(temp)) < 1.5e-3


def test_order_of_readings_does_not_matter():
    volts = part(0.031, 0.012)
    forward = trim.solve(readings(volts, (25.0, 110.0)))
    backward = trim.solve(list(reversed(readings(volts, (110.0, 25.0)))))
    assert (forward.gain, forward.offs) == (backward.gain, backward.offs)


def test_offset_sign_follows_the_part():
    assert trim.solve(readings(part(0.0, 0.030))).offs < 0
    assert trim.solve(readings(part(0.0, -0.030))).offs > 0


# ----------------------------------------------------------------------------
# Units of both signs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.040, -0.040])
def test_unequal_units_are_both_recovered(offset):
    unit_positive, unit_negative = 0.93e-3, 1.08e-3
    volts = part(0.02, offset, unit_positive, unit_negative)
    solution = trim.solve(readings(volts, other=(32, -32)))
    assert solution.unit_positive == pytest.approx(unit_positive, rel=1e-9)
    assert solution.unit_negative == pytest.approx(unit_negative, rel=1e-9)
    used = unit_negative if offset > 0 else unit_positive
    assert solution.unit_v == pytest.approx(used, rel=1e-9)
    for temp in (25.0, 110.0):
        assert abs(volts(temp, solution.offs, solution.gain) - trim.target(temp)) < 1.5e-3


def test_reading_code_follows_the_sign_in_use():
    high = part(0.0, 0.030)
    low = part(0.0, -0.030)
    assert trim.reading_code({t: high(t) for t in trim.TRIM_TEMPS}) == -trim.OFFS_READ
    assert trim.reading_code({t: low(t) for t in trim.TRIM_TEMPS}) == trim.OFFS_READ
    with pytest.raises(trim.TrimError):
        trim.reading_code({25.0: high(25.0)})


def test_unit_of_the_other_sign_alone_fails():
    volts = part(0.0, 0.030, 0.93e-3, 1.08e-3)
    with pytest.raises(trim.TrimError):
        trim.solve(readings(volts, other=32))
    assert trim.solve(readings(volts)).unit_negative == pytest.approx(1.08e-3, rel=1e-9)


def test_one_sided_unit_reading_fails():
    values = readings(part(0.0, 0.030), other=(32, -32))
    with pytest.raises(trim.TrimError):
        trim.solve([r for r in values if not (r.temp_c == 110.0 and r.offs == 32)])


# ----------------------------------------------------------------------------
# Read-back
# ----------------------------------------------------------------------------

def readback(volts, solution):
    return [trim.Reading(temp, solution.offs, volts(temp, solution.offs, solution.gain))
            for temp in trim.TRIM_TEMPS]


def test_readback_moves_offs_by_one_when_it_helps():
    # the legs of the chosen code are 3 % heavier than the +32 leg that was read
    volts = part(0.01, -0.050, 1.0e-3)
    solution = trim.solve(readings(volts))
    assert solution.offs > 40
    true = part(0.01, -0.050, 1.03e-3)
    moved = trim.corrected(solution, readback(true, solution))
    before = max(abs(true(t, solution.offs, solution.gain) - trim.target(t)) for t in trim.TRIM_TEMPS)
    after = max(abs(true(t, moved.offs, moved.gain) - trim.target(t)) for t in trim.TRIM_TEMPS)
    assert moved.offs == solution.offs - 1
    assert after < before


def test_readback_keeps_a_good_code():
    volts = part(-0.03, 0.022)
    solution = trim.solve(readings(volts))
    assert trim.corrected(solution, readback(volts, solution)) == solution


def test_readback_error_in_degrees():
    values = [trim.Reading(25.0, 3, trim.target(25.0) + 0.002), trim.Reading(110.0, 3, trim.target(110.0) - 0.004)]
    assert trim.readback_error_c(values) == pytest.approx(0.8)
    assert trim.readback_error_c(values[::-1]) == pytest.approx(0.8)


def test_readback_needs_both_points_at_the_chosen_code():
    volts = part(0.0, 0.01)
    solution = trim.solve(readings(volts))
    values = readback(volts, solution)
    with pytest.raises(trim.TrimError):
        trim.corrected(solution, values[:1])
    with pytest.raises(trim.TrimError):
        trim.corrected(solution, [trim.Reading(r.temp_c, r.offs + 1, r.volts) for r in values])
    with pytest.raises(trim.TrimError):
        trim.corrected(solution, [values[0], trim.Reading(110.0, solution.offs, float("nan"))])


def test_margin_shrinks_toward_the_range_end():
    near = trim.solve(readings(part(-0.11, 0.0)))
    middle = trim.solve(readings(part(0.0, 0.0)))
    assert near.gain_margin_lsb < middle.gain_margin_lsb
    assert near.gain_margin_lsb == pytest.approx(near.gain_ideal, abs=1e-9)


def test_out_of_range_gain_gives_negative_margin():
    solution = trim.solve(readings(part(0.2, 0.0)))
    assert solution.range_margin_lsb < 0
    assert solution.gain == trim.GAIN_MAX


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_offs_pins_are_sign_and_magnitude():
    assert trim.offs_pins(0) == 0
    assert trim.offs_pins(5) == 5
    assert trim.offs_pins(-5) == 0x85
    with pytest.raises(trim.TrimError):
        trim.offs_pins(128)


# ----------------------------------------------------------------------------
# Bad readings
# ----------------------------------------------------------------------------

def test_missing_point_fails():
    values = readings(part(0.02, 0.01))
    with pytest.raises(trim.TrimError):
        trim.solve(values[:-1])
    with pytest.raises(trim.TrimError):
        trim.solve([r for r in values if r.temp_c != 110.0])


def test_repeated_point_fails():
    values = readings(part(0.02, 0.01))
    with pytest.raises(trim.TrimError):
        trim.solve(values + [values[0]])


def test_garbled_reading_fails():
    values = readings(part(0.02, 0.01))
    values[1] = trim.Reading(25.0, values[1].offs, float("nan"))
    with pytest.raises(trim.TrimError):
        trim.solve(values)


def test_wrong_temperature_fails():
    values = readings(part(0.02, 0.01))
    values[0] = trim.Reading(60.0, 0, 0.675)
    with pytest.raises(trim.TrimError):
        trim.solve(values)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "readings.json"
    volts = part(0.04, -0.01)
    path.write_text(json.dumps([{"temp_c": r.temp_c, "offs": r.offs, "volts": r.volts}
                                for r in readings(volts)]))
    assert trim.main([str(path)]) == 0
    assert f"gain_code = {round(128 + 0.04 / trim.GAIN_STEP)}" in capsys.readouterr().out
    path.write_text('[{"temp_c": 25, "offs": 0}]')
    assert trim.main([str(path)]) == 1
