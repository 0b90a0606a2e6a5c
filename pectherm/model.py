# ============================================================================
# model.py   Python twin of the behavioural model
# ============================================================================
"""Equations of the Verilog-A behavioural model, for its figures and checks."""

import json
import math
from pathlib import Path

from scipy.optimize import brentq

from pectherm import trim

NAMES = (
    "dvbe0", "dvbe1", "dvbe2",
    "vbe0", "vbe1", "vbe2", "vbe3",
    "rtc1", "rtc2", "rp", "rv",
    "beta_cold", "a_cold", "off_cold",
    "beta_hot", "a_hot", "off_hot",
    "theta", "hyst",
    "gain0", "gain_step", "unit0", "unit1", "rload",
)
POSITIVE = ("rp", "rv", "theta", "hyst", "rload")

# comparator cell, as in the Verilog-A module
LOOP = 10.0
FOLD_STATE = math.sqrt(1.0 - 1.0 / LOOP)
FOLD_DRIVE = FOLD_STATE - math.atanh(FOLD_STATE) / LOOP

TEMP_ORIGIN = 27.0              # degC, where t = 0 in the polynomials
SLOPE_TEMPS = {"cold": -7.5, "hot": 85.0}
SLOPE_STEP = 0.05               # degC, central difference
SEARCH = (-80.0, 180.0)         # degC, bracket of the switch temperatures


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

def load(source):
    """Checked parameter set {name: float} from a JSON file or a dict."""
    if isinstance(source, (str, Path)):
        try:
            with open(source) as handle:
                source = json.load(handle)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read model parameters: {error}") from None
    if not isinstance(source, dict):
        raise ModelError(f"model parameters are not a JSON object: {type(source).__name__}")

    missing = [name for name in NAMES if name not in source]
    extra = sorted(set(source) - set(NAMES))
    if missing or extra:
        raise ModelError(f"model parameters missing {missing}, unknown {extra}")
    for name in NAMES:
        value = source[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"model parameter {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite: {value!r}")
    for name in POSITIVE:
        if not source[name] > 0:
            raise ModelError(f"model parameter {name} must be positive, not {source[name]!r}")
    return {name: float(source[name]) for name in NAMES}


def param_lines(params):
    params = load(params)
    return [f".param model_{name} = {params[name]!r}" for name in NAMES]


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def references(params, temp_c):
    """PTAT and VBE currents and the relative rppd value r, at a temperature or an array of them."""
    p = params
    t = temp_c - TEMP_ORIGIN
    dvbe = p["dvbe0"] + p["dvbe1"] * t + p["dvbe2"] * t * t
    vbe = p["vbe0"] + p["vbe1"] * t + p["vbe2"] * t * t + p["vbe3"] * t * t * t
    r = 1.0 + p["rtc1"] * t + p["rtc2"] * t * t
    return dvbe / (p["rp"] * r), vbe / (p["rv"] * r), r


def ratio(params, temp_c):
    i_p, i_v, _ = references(params, temp_c)
    return i_v / i_p


def lines(params, i_p, i_v):
    """Cold and hot line currents from the reference currents i_p and i_v."""
    p = params
    return (p["beta_cold"] * i_p - p["a_cold"] * i_v + p["off_cold"],
            p["beta_hot"] * i_p - p["a_hot"] * i_v + p["off_hot"])


def line_currents(params, temp_c):
    i_p, i_v, _ = references(params, temp_c)
    return lines(params, i_p, i_v)


def drive(params, temp_c):
    return (ratio(params, temp_c) - params["theta"]) * 2.0 * FOLD_DRIVE / params["hyst"]


def state(params, temp_c, cold):
    """Comparator state s on the cold (+1) or hot (-1) side, None where it has vanished."""
    level = drive(params, temp_c)

    def balance(s):
        return s - math.tanh(LOOP * (level + s))

    sign = 1.0 if cold else -1.0
    if sign * balance(sign * FOLD_STATE) > 0:
        return None
    low, high = sorted((sign * FOLD_STATE, sign))
    return brentq(balance, low, high, xtol=1e-15)


def out_volts(params, temp_c, i_sel, gain=trim.GAIN_NOMINAL, offs=0):
    """V(OUT) for the selected current i_sel at the codes gain and offs."""
    if not 0 <= gain <= trim.GAIN_MAX or gain != int(gain):
        raise ModelError(f"GAIN code {gain} outside 0 to {trim.GAIN_MAX}")
    if not -trim.OFFS_MAX <= offs <= trim.OFFS_MAX or offs != int(offs):
        raise ModelError(f"OFFS code {offs} outside +-{trim.OFFS_MAX}")
    p = params
    _, _, r = references(params, temp_c)
    g = p["gain0"] * (1.0 + p["gain_step"] * (gain - trim.GAIN_NOMINAL))
    u = p["unit0"] * (1.0 + p["unit1"] * (temp_c - TEMP_ORIGIN))
    return p["rload"] * r * g * (i_sel + offs * u)


def _output(params, temp_c, weight, gain, offs):
    i_cold, i_hot = line_currents(params, temp_c)
    return out_volts(params, temp_c, weight * i_cold + (1.0 - weight) * i_hot, gain, offs)


def output(params, temp_c, gain=trim.GAIN_NOMINAL, offs=0, cold=True):
    """V(OUT) with the comparator in the given state, which must exist there."""
    s = state(params, temp_c, cold)
    if s is None:
        raise ModelError(f"no {'cold' if cold else 'hot'} state at {temp_c} degC")
    return _output(params, temp_c, 0.5 * (1.0 + s), gain, offs)


def line_volts(params, temp_c, line, gain=trim.GAIN_NOMINAL, offs=0):
    """V(OUT) on one line alone ("cold" or "hot")."""
    return _output(params, temp_c, {"cold": 1.0, "hot": 0.0}[line], gain, offs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _temp_at_ratio(params, level):
    def miss(temp_c):
        return ratio(params, temp_c) - level

    low, high = SEARCH
    if miss(low) * miss(high) > 0:
        raise ModelError(f"x = I_V/I_P does not reach {level:.6g} from {low:g} to {high:g} degC")
    return brentq(miss, low, high, xtol=1e-12)


def switch_temps(params):
    """Switch temperatures (rising, falling) in degC."""
    return (_temp_at_ratio(params, params["theta"] - 0.5 * params["hyst"]),
            _temp_at_ratio(params, params["theta"] + 0.5 * params["hyst"]))


def breakpoint_c(params):
    return _temp_at_ratio(params, params["theta"])


def hysteresis_c(params):
    rising, falling = switch_temps(params)
    return rising - falling


def slope_mv_per_c(params, line, temp_c=None):
    temp_c = SLOPE_TEMPS[line] if temp_c is None else temp_c
    rise = (line_volts(params, temp_c + SLOPE_STEP, line)
            - line_volts(params, temp_c - SLOPE_STEP, line))
    return 1e3 * rise / (2.0 * SLOPE_STEP)


def sweep(params, temps, gain=trim.GAIN_NOMINAL, offs=0, cold=None):
    """V(OUT) and states along temps in their order, as a DC sweep follows them.

    A state is kept until it vanishes. Without a starting state, the one that
    exists alone at the first temperature is taken, and inside the hysteresis
    the side of theta decides, as the Newton limit of the Verilog-A model does.
    """
    volts, colds = [], []
    for temp_c in temps:
        if cold is None:
            cold = drive(params, temp_c) >= 0.0
        if state(params, temp_c, cold) is None:
            cold = not cold
        volts.append(output(params, temp_c, gain, offs, cold))
        colds.append(cold)
    return volts, colds
