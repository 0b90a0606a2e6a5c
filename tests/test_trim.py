# ============================================================================
# test_trim.py   Two-point trim on synthetic outputs
# ============================================================================

import json

import pytest

from pectherm import trim

UNIT = 1.02e-3


def part(gain_error, offset, unit=UNIT):
    """Output of a part whose untrimmed line has a known gain and offset error."""
    def volts(temp_c, offs=0, gain=trim.GAIN_NOMINAL):
        untrimmed = (trim.target(temp_c) + offset) / (1.0 + gain_error)
        return trim.gain_factor(gain) * (untrimmed + offs * unit)
    return volts


def readings(volts, order=(25.0, 110.0), other=32):
    return [trim.Reading(temp, code, volts(temp, code)) for temp in order for code in (0, other)]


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
    values[1] = trim.Reading(25.0, 32, float("nan"))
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
