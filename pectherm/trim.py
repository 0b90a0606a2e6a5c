# ============================================================================
# trim.py   Two-point production trim of pectherm
# ============================================================================
"""Two-point trim: codes for GAIN and OFFS from readings at 25 and 110 degC.

The output follows V = G(g) (V0(T) + c u), with G(g) = 1 + (g - 128) delta
relative to the nominal gain, c the signed OFFS code and u the offset unit.
The sinking and sourcing legs have units of their own. The nominal readings
give the sign of the code, and at each trim temperature the part is then read
at an OFFS code of that sign, which measures the unit in use on that part.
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
    """OFFS times unit that the rounded gain needs, balanced over both trim points."""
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


def solve(readings):
    """Codes and range margins from the trim readings, in any order.

    Each trim temperature needs the nominal reading and one at an OFFS code
    of the sign that the solution uses; a reading of the other sign as well
    measures that unit too.
    """
    table = _check(readings)
    nominal = {temp: table[temp][0] for temp in TRIM_TEMPS}
    gain_ideal, gain = _gain(*(nominal[t] for t in TRIM_TEMPS))

    units = {}
    for sign in (1, -1):
        slopes = [(volts - table[t][0]) / code for t in TRIM_TEMPS
                  for code, volts in table[t][1].items() if code * sign > 0]
        if len(slopes) == len(TRIM_TEMPS):
            units[sign] = sum(slopes) / len(slopes)
        elif slopes:
            raise TrimError(f"OFFS codes of sign {sign:+d} read at one trim temperature only")
    for sign, unit in units.items():
        if not unit > 0:
            raise TrimError(f"offset unit {unit} V of sign {sign:+d} is not positive")

    offset = _offset_volts(gain, nominal)
    sign = 1 if offset >= 0 else -1
    if sign not in units:
        raise TrimError(f"no reading at an OFFS code of sign {sign:+d}, which the part needs")
    offs_ideal = offset / units[sign]
    offs = min(max(round(offs_ideal), -OFFS_MAX), OFFS_MAX)

    return Trim(gain, offs, gain_ideal, offs_ideal, units[sign],
                min(gain_ideal, GAIN_MAX - gain_ideal),
                OFFS_MAX - abs(offs_ideal),
                units.get(1), units.get(-1))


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
