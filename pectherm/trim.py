# ============================================================================
# trim.py   Two-point production trim of pectherm
# ============================================================================
"""Two-point trim: codes for GAIN and OFFS from readings at 25 and 110 degC.

The output follows V(T) = G(g) (V0(T) + c u(T)), with G(g) = 1 + (g - 128)
delta relative to the nominal gain, c the signed OFFS code and u(T) the
offset unit. The sinking and sourcing legs have units of their own, and each
is read at both trim temperatures, because the unit need not be flat. The
nominal readings give the sign of the code, and at each trim temperature the
part is then read at an OFFS code of that sign.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace

TRIM_TEMPS = (25.0, 110.0)
GAIN_NOMINAL = 128
GAIN_STEP = 1.0 / 1024     # one unit of the output mirror's 1024-unit gain of 2
GAIN_MAX = 255
OFFS_MAX = 127
OFFS_READ = 32             # magnitude of the code that measures the unit
TARGET_V25 = 0.500
TARGET_SLOPE = 0.005


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    temp_c: float
    offs: int           # signed OFFS code of the reading, GAIN nominal
    volts: float


@dataclass
class Trim:
    gain: int
    offs: int
    gain_ideal: float
    offs_ideal: float
    unit_v: float
    gain_margin_lsb: float
    offs_margin_lsb: float
    unit_positive: float = None
    unit_negative: float = None
    units_at: dict = None       # {trim temperature: unit} of the sign in use

    @property
    def range_margin_lsb(self):
        return min(self.gain_margin_lsb, self.offs_margin_lsb)


def target(temp_c):
    return TARGET_V25 + TARGET_SLOPE * (temp_c - 25.0)


def offs_pins(code):
    """Sign-and-magnitude pin value (bit 7 is the sign) for a signed code."""
    if not -OFFS_MAX <= code <= OFFS_MAX:
        raise TrimError(f"OFFS code {code} outside +-{OFFS_MAX}")
    return (0x80 | -code) if code < 0 else code


def gain_factor(code):
    return 1.0 + (code - GAIN_NOMINAL) * GAIN_STEP


def _check(readings):
    """Readings by trim temperature: the nominal output and {code: output}."""
    by_key = {}
    for reading in readings:
        if not isinstance(reading, Reading):
            raise TrimError(f"not a reading: {reading!r}")
        if not all(math.isfinite(value) for value in (reading.temp_c, reading.volts)):
            raise TrimError(f"garbled reading {reading}")
        if not any(math.isclose(reading.temp_c, temp, abs_tol=0.5) for temp in TRIM_TEMPS):
            raise TrimError(f"reading at {reading.temp_c} degC is not a trim temperature")
        offs_pins(reading.offs)
        temp = min(TRIM_TEMPS, key=lambda t: abs(t - reading.temp_c))
        key = (temp, reading.offs)
        if key in by_key:
            raise TrimError(f"repeated reading at {temp} degC, OFFS {reading.offs}")
        by_key[key] = reading.volts
    result = {}
    for temp in TRIM_TEMPS:
        if (temp, 0) not in by_key:
            raise TrimError(f"missing reading at {temp} degC with nominal codes")
        others = {code: volts for (t, code), volts in by_key.items() if t == temp and code != 0}
        if sum(code > 0 for code in others) > 1 or sum(code < 0 for code in others) > 1:
            raise TrimError(f"more than one reading of one sign at {temp} degC")
        result[temp] = (by_key[(temp, 0)], others)
    return result


def _gain(v_cold, v_hot):
    (cold_t, hot_t) = TRIM_TEMPS
    if not v_hot > v_cold:
        raise TrimError(f"output does not rise from {cold_t:g} to {hot_t:g} degC")
    gain_ratio = (target(hot_t) - target(cold_t)) / (v_hot - v_cold)
    gain_ideal = GAIN_NOMINAL + (gain_ratio - 1.0) / GAIN_STEP
    return gain_ideal, min(max(round(gain_ideal), 0), GAIN_MAX)


def _offset_volts(gain, nominal):
    """OFFS times unit that the rounded gain needs, balanced over both trim points.

    Only the sign of the code is taken from it, before the unit is read.
    """
    factor = gain_factor(gain)
    return 0.5 * sum(target(t) / factor - v for t, v in nominal.items())


def offset_sign(nominal):
    """Sign (+1 or -1) of the OFFS code, from {temp: output at nominal codes}."""
    if sorted(nominal) != sorted(TRIM_TEMPS):
        raise TrimError("need one nominal reading at each trim temperature")
    if not all(math.isfinite(value) for value in nominal.values()):
        raise TrimError("garbled nominal reading")
    _, gain = _gain(*(nominal[t] for t in TRIM_TEMPS))
    return 1 if _offset_volts(gain, nominal) >= 0 else -1


def reading_code(nominal):
    """The OFFS code at which the part is read next, of the sign it will use."""
    return offset_sign(nominal) * OFFS_READ


def exact_codes(nominal, units):
    """Gain factor and OFFS code that put both trim points on the target.

    nominal and units map each trim temperature to V0 and u. From
    G (V0_i + c u_i) = target_i at both points, the ratio of the two
    equations gives c, and either one then gives G.
    """
    (cold_t, hot_t) = TRIM_TEMPS
    v_cold, v_hot = nominal[cold_t], nominal[hot_t]
    u_cold, u_hot = units[cold_t], units[hot_t]
    t_cold, t_hot = target(cold_t), target(hot_t)
    denominator = t_hot * u_cold - t_cold * u_hot
    if not abs(denominator) > 0:
        raise TrimError("the offset unit cannot move the ratio of the two trim points")
    code = (t_cold * v_hot - t_hot * v_cold) / denominator
    rise = (v_hot + code * u_hot) - (v_cold + code * u_cold)
    if not rise > 0:
        raise TrimError(f"output does not rise from {cold_t:g} to {hot_t:g} degC")
    return (t_hot - t_cold) / rise, code


def balanced_code(gain, nominal, units):
    """OFFS code, not rounded, that best fits both trim points at the rounded gain."""
    factor = gain_factor(gain)
    return (sum(units[t] * (target(t) / factor - nominal[t]) for t in TRIM_TEMPS)
            / sum(units[t] ** 2 for t in TRIM_TEMPS))


def solve(readings):
    """Codes and range margins from the trim readings, in any order.

    Each trim temperature needs the nominal reading and one at an OFFS code
    of the sign that the solution uses; a reading of the other sign as well
    measures that unit too.
    """
    table = _check(readings)
    nominal = {temp: table[temp][0] for temp in TRIM_TEMPS}

    units = {}
    for sign in (1, -1):
        found = {t: (volts - table[t][0]) / code for t in TRIM_TEMPS
                 for code, volts in table[t][1].items() if code * sign > 0}
        if len(found) == len(TRIM_TEMPS):
            units[sign] = found
        elif found:
            raise TrimError(f"OFFS codes of sign {sign:+d} read at one trim temperature only")
    for sign, found in units.items():
        for temp, unit in found.items():
            if not unit > 0:
                raise TrimError(f"offset unit {unit} V of sign {sign:+d} at {temp:g} degC is not positive")

    # The sign read first is normally the one in use. A code that comes out
    # of the other sign is solved again with that sign's unit where it was
    # read, and is zero where it rounds to zero.
    sign = offset_sign(nominal)
    if sign not in units:
        raise TrimError(f"no reading at an OFFS code of sign {sign:+d}, which the part needs")
    factor, _ = exact_codes(nominal, units[sign])
    gain_ideal = GAIN_NOMINAL + (factor - 1.0) / GAIN_STEP
    gain = min(max(round(gain_ideal), 0), GAIN_MAX)
    offs_ideal = balanced_code(gain, nominal, units[sign])
    if offs_ideal * sign < 0 and -sign in units:
        sign = -sign
        factor, _ = exact_codes(nominal, units[sign])
        gain_ideal = GAIN_NOMINAL + (factor - 1.0) / GAIN_STEP
        gain = min(max(round(gain_ideal), 0), GAIN_MAX)
        offs_ideal = balanced_code(gain, nominal, units[sign])
    if offs_ideal * sign < 0 and round(offs_ideal) != 0:
        raise TrimError(f"no reading at an OFFS code of sign {-sign:+d}, which the part needs")
    offs = min(max(round(offs_ideal), -OFFS_MAX), OFFS_MAX)

    mean = {key: sum(found.values()) / len(found) for key, found in units.items()}
    return Trim(gain, offs, gain_ideal, offs_ideal, mean[sign],
                min(gain_ideal, GAIN_MAX - gain_ideal),
                OFFS_MAX - abs(offs_ideal),
                mean.get(1), mean.get(-1), dict(units[sign]))


def drift_error_c(units, code=OFFS_MAX, gain=GAIN_NOMINAL):
    """Reported-temperature error that a code leaves from the unit's drift.

    units maps temperatures to the unit read there, both trim temperatures
    among them. The trim takes the unit as the line through its readings at
    the trim temperatures, so the error elsewhere is the code times the
    unit's distance from that line.
    """
    snapped = {}
    for temp, unit in units.items():
        if not (math.isfinite(temp) and math.isfinite(unit) and unit > 0):
            raise TrimError(f"garbled or non-positive unit {unit} at {temp} degC")
        near = [t for t in TRIM_TEMPS if math.isclose(temp, t, abs_tol=0.5)]
        snapped[near[0] if near else temp] = unit
    if any(t not in snapped for t in TRIM_TEMPS):
        raise TrimError("the unit's drift needs readings at both trim temperatures")
    (cold_t, hot_t) = TRIM_TEMPS
    slope = (snapped[hot_t] - snapped[cold_t]) / (hot_t - cold_t)
    worst = max(abs(unit - snapped[cold_t] - slope * (temp - cold_t)) for temp, unit in snapped.items())
    return abs(code) * gain_factor(gain) * worst / TARGET_SLOPE


def readback_error_c(readings):
    """Largest reported-temperature error of read-back readings."""
    if not readings:
        raise TrimError("no read-back readings")
    for reading in readings:
        if not math.isfinite(reading.volts):
            raise TrimError(f"garbled read-back reading {reading}")
    return max(abs(reported_temp(r.volts) - r.temp_c) for r in readings)


def corrected(solution, readings):
    """The solution with OFFS moved by one code when the read-back says so.

    readings are the output at the chosen codes at both trim temperatures.
    """
    (cold_t, hot_t) = TRIM_TEMPS
    found = {}
    for reading in readings:
        if reading.offs != solution.offs:
            raise TrimError(f"read-back at OFFS {reading.offs}, not at the chosen {solution.offs}")
        for temp in TRIM_TEMPS:
            if math.isclose(reading.temp_c, temp, abs_tol=0.5):
                found[temp] = reading.volts
    if sorted(found) != [cold_t, hot_t] or len(readings) != 2:
        raise TrimError("need one read-back reading at each trim temperature")
    readback_error_c(readings)

    error = 0.5 * sum(found[t] - target(t) for t in TRIM_TEMPS)
    shift = -1 if error > 0 else 1
    offs = min(max(solution.offs + shift, -OFFS_MAX), OFFS_MAX)
    # the leg that moves belongs to the sign of the larger of the two codes
    known = {1: solution.unit_positive, -1: solution.unit_negative}
    unit = known.get(1 if offs + solution.offs > 0 else -1) or solution.unit_v
    if abs(error + (offs - solution.offs) * unit * gain_factor(solution.gain)) < abs(error):
        return replace(solution, offs=offs)
    return solution


def reported_temp(volts):
    return 25.0 + (volts - TARGET_V25) / TARGET_SLOPE


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pectherm.trim", description=__doc__.splitlines()[0])
    parser.add_argument("readings", help='JSON list of {"temp_c": T, "offs": code, "volts": V}')
    args = parser.parse_args(argv)
    try:
        with open(args.readings) as handle:
            raw = json.load(handle)
        readings = [Reading(float(item["temp_c"]), int(item["offs"]), float(item["volts"])) for item in raw]
        trim = solve(readings)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"gain_code = {trim.gain}")
    print(f"offs_code = {trim.offs}")
    print(f"offs_pins = {offs_pins(trim.offs)}")
    print(f"unit_mv = {trim.unit_v * 1e3:.4f}")
    for name, unit in (("unit_positive_mv", trim.unit_positive), ("unit_negative_mv", trim.unit_negative)):
        if unit is not None:
            print(f"{name} = {unit * 1e3:.4f}")
    print(f"range_margin_lsb = {trim.range_margin_lsb:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
