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
# Unit with a temperature coefficient
# ----------------------------------------------------------------------------

SWEEP_C = [-40.0 + 5.0 * step for step in range(34)]


def drifting_part(gain_code, offs_code, tempco, unit=UNIT, other_tempco=-300e-6, curvature=0.0):
    """A part that the codes gain_code and offs_code (not rounded) trim exactly.

    Its unit of the sign in use is unit (1 + tempco t + curvature t^2), with t
    from 25 degC; the other sign's unit is 7 % larger with other_tempco.
    """
    def unit_at(temp_c, sign):
        t = temp_c - 25.0
        if sign * offs_code >= 0:
            return unit * (1.0 + tempco * t + curvature * t * t)
        return 1.07 * unit * (1.0 + other_tempco * t)

    def volts(temp_c, offs=0, gain=trim.GAIN_NOMINAL):
        base = trim.target(temp_c) / trim.gain_factor(gain_code) - offs_code * unit_at(temp_c, 1 if offs_code >= 0 else -1)
        return trim.gain_factor(gain) * (base + offs * unit_at(temp_c, 1 if offs >= 0 else -1))
    return volts, unit_at


@pytest.mark.parametrize("order", [(25.0, 110.0), (110.0, 25.0)])
@pytest.mark.parametrize("tempco", [400e-6, -400e-6])
@pytest.mark.parametrize("offs_code", [126.6, -126.7, 0.3, -0.4, 41.8])
def test_drifting_unit_recovers_codes(order, tempco, offs_code):
    volts, unit_at = drifting_part(165, offs_code, tempco)
    solution = trim.solve(readings(volts, order))
    assert (solution.gain, solution.offs) == (165, round(offs_code))
    for temp in SWEEP_C:
        step = trim.gain_factor(solution.gain) * unit_at(temp, 1 if solution.offs >= 0 else -1)
        assert abs(volts(temp, solution.offs, solution.gain) - trim.target(temp)) < step


@pytest.mark.parametrize("order", [(25.0, 110.0), (110.0, 25.0)])
@pytest.mark.parametrize("offs_code", [126.4, -126.6])
def test_drifting_unit_off_grid_gain(order, offs_code):
    volts, unit_at = drifting_part(91.35, offs_code, 380e-6)
    solution = trim.solve(readings(volts, order))
    assert solution.gain == 91
    assert abs(solution.offs - offs_code) < 1.0
    for temp in SWEEP_C:
        step = trim.gain_factor(solution.gain) * unit_at(temp, 1 if solution.offs >= 0 else -1)
        assert abs(volts(temp, solution.offs, solution.gain) - trim.target(temp)) < step


def test_drifting_unit_is_read_at_each_temperature():
    volts, unit_at = drifting_part(140, -100.2, 500e-6)
    solution = trim.solve(readings(volts, other=(32, -32)))
    assert solution.units_at[25.0] == pytest.approx(unit_at(25.0, -1), rel=1e-9)
    assert solution.units_at[110.0] == pytest.approx(unit_at(110.0, -1), rel=1e-9)
    assert solution.unit_positive == pytest.approx(0.5 * (unit_at(25.0, 1) + unit_at(110.0, 1)), rel=1e-9)


def test_flat_unit_trim_misses_a_large_code():
    # Gain from the nominal readings and the unit's mean, as a trim that
    # takes the unit as flat would have it, leaves over a code at -40 degC.
    volts, unit_at = drifting_part(165, -126.7, 400e-6)
    nominal = {t: volts(t) for t in trim.TRIM_TEMPS}
    gain = round(trim.GAIN_NOMINAL + ((trim.target(110.0) - trim.target(25.0)) / (nominal[110.0] - nominal[25.0]) - 1)
                 / trim.GAIN_STEP)
    mean = sum(unit_at(t, -1) for t in trim.TRIM_TEMPS) / 2
    offs = round(sum(trim.target(t) / trim.gain_factor(gain) - v for t, v in nominal.items()) / 2 / mean)
    step = trim.gain_factor(gain) * unit_at(-40.0, -1)
    assert abs(volts(-40.0, offs, gain) - trim.target(-40.0)) > step
    solution = trim.solve(readings(volts))
    assert abs(volts(-40.0, solution.offs, solution.gain) - trim.target(-40.0)) < step


def test_non_positive_unit_fails():
    volts, _ = drifting_part(128, 30.0, 0.0)
    values = readings(volts)
    values = [trim.Reading(r.temp_c, r.offs, volts(r.temp_c) - (r.volts - volts(r.temp_c)))
              if r.temp_c == 110.0 and r.offs else r for r in values]
    with pytest.raises(trim.TrimError):
        trim.solve(values)


def test_drift_error_of_a_known_curvature():
    # 1e-6 per K^2 on a 1 mV unit is 9.75 uV at -40 degC (t (t - 85) with
    # t = -65) against the line through 25 and 110 degC, 0.248 degC at 127.
    _, unit_at = drifting_part(128, 50.0, 200e-6, unit=1e-3, curvature=1e-6)
    units = {temp: unit_at(temp, 1) for temp in (-40.0, 25.0, 110.0, 125.0)}
    assert trim.drift_error_c(units) == pytest.approx(127 * 65 * 150 * 1e-9 / trim.TARGET_SLOPE, rel=1e-9)
    assert trim.drift_error_c(dict(reversed(list(units.items())))) == trim.drift_error_c(units)
    assert trim.drift_error_c(units, code=-42) == pytest.approx(trim.drift_error_c(units) * 42 / 127)


def test_drift_error_of_a_linear_unit_is_zero():
    _, unit_at = drifting_part(128, 50.0, 600e-6)
    assert trim.drift_error_c({t: unit_at(t, 1) for t in (-40.0, 25.0, 110.0, 125.0)}) == pytest.approx(0, abs=1e-9)


def test_drift_error_needs_both_trim_points():
    with pytest.raises(trim.TrimError):
        trim.drift_error_c({-40.0: 1e-3, 25.0: 1e-3, 125.0: 1e-3})
    with pytest.raises(trim.TrimError):
        trim.drift_error_c({25.0: 1e-3, 110.0: -1e-3})
    with pytest.raises(trim.TrimError):
        trim.drift_error_c({25.0: 1e-3, 110.0: float("nan")})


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
