# ============================================================================
# trim.py   Two-point production trim of pectherm
# ============================================================================
"""Two-point trim: codes for GAIN and OFFS from readings at 25 and 110 degC.

The output follows V = G(g) (V0(T) + c u), with G(g) = 1 + (g - 128) delta
relative to the nominal gain, c the signed OFFS code and u the offset unit.
At each trim temperature the part is read at the nominal codes and at one
other OFFS code, which measures u on that part.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass

TRIM_TEMPS = (25.0, 110.0)
GAIN_NOMINAL = 128
GAIN_STEP = 1.0 / 1024     # one unit of the output mirror's 1024-unit gain of 2
GAIN_MAX = 255
OFFS_MAX = 127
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
    by_key = {}
    for reading in readings:
        if not isinstance(reading, Reading):
            raise TrimError(f"not a reading: {reading!r}")
        if not all(math.isfinite(value) for value in (reading.temp_c, reading.volts)):
            raise TrimError(f"garbled reading {reading}")
        if not any(math.isclose(reading.temp_c, temp, abs_tol=0.5) for temp in TRIM_TEMPS):
            raise TrimError(f"reading at {reading.temp_c} degC is not a trim temperature")
        temp = min(TRIM_TEMPS, key=lambda t: abs(t - reading.temp_c))
        key = (temp, reading.offs)
        if key in by_key:
            raise TrimError(f"repeated reading at {temp} degC, OFFS {reading.offs}")
        by_key[key] = reading.volts
    result = {}
    for temp in TRIM_TEMPS:
        codes = sorted(code for (t, code) in by_key if t == temp)
        if 0 not in codes:
            raise TrimError(f"missing reading at {temp} degC with nominal codes")
        others = [code for code in codes if code != 0]
        if len(others) != 1:
            raise TrimError(f"need exactly one reading at another OFFS code at {temp} degC")
        result[temp] = (by_key[(temp, 0)], others[0], by_key[(temp, others[0])])
    return result


def solve(readings):
    """Codes and range margins from the four trim readings, in any order."""
    table = _check(readings)
    (cold_t, hot_t) = TRIM_TEMPS
    v_cold, code_cold, alt_cold = table[cold_t]
    v_hot, code_hot, alt_hot = table[hot_t]
    unit = 0.5 * ((alt_cold - v_cold) / code_cold + (alt_hot - v_hot) / code_hot)
    if not unit > 0:
        raise TrimError(f"offset unit {unit} V is not positive")
    if not v_hot > v_cold:
        raise TrimError("output does not rise from 25 to 110 degC")

    gain_ratio = (target(hot_t) - target(cold_t)) / (v_hot - v_cold)
    gain_ideal = GAIN_NOMINAL + (gain_ratio - 1.0) / GAIN_STEP
    gain = min(max(round(gain_ideal), 0), GAIN_MAX)

    # offset for the rounded gain, balanced over both trim points
    factor = gain_factor(gain)
    offs_ideal = 0.5 * sum((target(t) / factor - v) / unit for t, v in ((cold_t, v_cold), (hot_t, v_hot)))
    offs = min(max(round(offs_ideal), -OFFS_MAX), OFFS_MAX)

    return Trim(gain, offs, gain_ideal, offs_ideal, unit,
                min(gain_ideal, GAIN_MAX - gain_ideal),
                OFFS_MAX - abs(offs_ideal))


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
    print(f"range_margin_lsb = {trim.range_margin_lsb:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
