# ============================================================================
# measure.py   Bench measurements printed as figures
# ============================================================================
"""Figures of the pectherm benches, computed from ngspice wrdata files.

Each bench deck writes its vectors with `set wr_singlescale` and
`set wr_vecnames`; the post step runs `python3 -m pectherm.measure BENCH FILE`
and prints "name = number" lines.
"""

import math
import os
import sys

import numpy as np

from pectherm import trim

SPAN_V = 0.825          # full-scale output change, -40 to 125 degC
TEMP_LOW = -40.0
TEMP_HIGH = 125.0

# trim ends of the enable bench, signed codes (benches/enable.sp)
ENABLE_GAINS = (0, 255)
ENABLE_OFFSETS = (-127,)


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with vector names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(data, name):
    for key, values in data.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no vector {name}")


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def best_fit(temp, volts):
    slope, intercept = np.polyfit(temp, volts, 1)
    return slope, intercept


def transfer(temp, volts, sel, vdd):
    """Slope, smallest local slope, segment changes and nonlinearity."""
    temp, volts, sel = (np.asarray(values, dtype=float) for values in (temp, volts, sel))
    if len(temp) < 10 or np.any(np.diff(temp) <= 0):
        raise MeasureError("transfer needs a rising temperature sweep of 10 points or more")
    if temp[0] > TEMP_LOW + 1e-6 or temp[-1] < TEMP_HIGH - 1e-6:
        raise MeasureError("transfer sweep must reach -40 and 125 degC")
    slope, intercept = best_fit(temp, volts)
    local = np.diff(volts) / np.diff(temp)
    deviation = volts - (slope * temp + intercept)
    span = slope * (temp[-1] - temp[0])
    if span <= 0:
        raise MeasureError("output does not rise with temperature")
    return {
        "slope_mv_per_c": slope * 1e3,
        "local_slope_min_mv_per_c": float(np.min(local)) * 1e3,
        "switches": count_switches(sel, vdd),
        "inl_pct": float(np.max(np.abs(deviation))) / span * 100.0,
        "out_low_v": float(volts[0]),
        "out_high_v": float(volts[-1]),
    }


def count_switches(logic, vdd):
    """Changes of a logic level, with a dead band between 30 % and 70 % of vdd."""
    state = None
    changes = 0
    for value in np.asarray(logic, dtype=float):
        if value > 0.7 * vdd:
            level = 1
        elif value < 0.3 * vdd:
            level = 0
        else:
            continue
        if state is not None and level != state:
            changes += 1
        state = level
    if state is None:
        raise MeasureError("logic level never settles")
    return changes


# ----------------------------------------------------------------------------
# Segment step
# ----------------------------------------------------------------------------

def segment_step(temp, volts, sel, vdd, reach=1.6):
    """Output step at the segment change, as percent of span.

    The points may come in any order, as a bisection leaves them. Each side
    of the single change gets a line through its points within reach of the
    change, and the step is the difference of both lines at the change.
    """
    order = np.argsort(np.asarray(temp, dtype=float))
    temp = np.asarray(temp, dtype=float)[order]
    volts = np.asarray(volts, dtype=float)[order]
    high = (np.asarray(sel, dtype=float) > 0.5 * vdd)[order]
    edges = np.nonzero(high[1:] != high[:-1])[0]
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} segment changes among the step points, not one")
    index = edges[0]
    middle = 0.5 * (temp[index] + temp[index + 1])
    near = np.abs(temp - middle) <= reach
    before = near & (np.arange(len(temp)) <= index)
    after = near & (np.arange(len(temp)) > index)
    if before.sum() < 2 or after.sum() < 2:
        raise MeasureError("need two points or more on each side of the change")
    line_before = np.polyfit(temp[before], volts[before], 1)
    line_after = np.polyfit(temp[after], volts[after], 1)
    jump = np.polyval(line_after, middle) - np.polyval(line_before, middle)
    return jump / SPAN_V * 100.0


# ----------------------------------------------------------------------------
# Linearizer alone
# ----------------------------------------------------------------------------

def selected_line(cold, hot, vdd, reach=1.6):
    """Step and hysteresis of the linearizer's selected line current.

    cold and hot are (teq, current, sel) of DC sweeps that hold one state each:
    cold rising from -40 degC until the comparator leaves it, hot falling
    from 125 degC until it leaves that. The step is the hot line less the cold
    one where the rising sweep switches, in percent of the selected current's
    change from -40 to 125 degC, which maps onto the output span.
    """
    cold = [np.asarray(values, dtype=float) for values in cold]
    hot = [np.asarray(values, dtype=float) for values in hot]
    for (temp, _, sel), name, level, start in ((cold, "cold", 1, TEMP_LOW), (hot, "hot", 0, TEMP_HIGH)):
        if len(temp) < 10:
            raise MeasureError(f"{name} sweep holds fewer than 10 points")
        if abs(temp[0] - start) > 1e-6:
            raise MeasureError(f"{name} sweep must start at {start:g} degC")
        if np.any((sel > 0.5 * vdd) != bool(level)):
            raise MeasureError(f"{name} sweep leaves the {name} state")
    if np.any(np.diff(cold[0]) <= 0) or np.any(np.diff(hot[0]) >= 0):
        raise MeasureError("cold sweep must rise and hot sweep fall")
    if cold[0][-1] >= TEMP_HIGH - 1e-6 or hot[0][-1] <= TEMP_LOW + 1e-6:
        raise MeasureError("a sweep crossed the whole range without switching")

    rising = cold[0][-1] + 0.5 * (cold[0][-1] - cold[0][-2])
    falling = hot[0][-1] + 0.5 * (hot[0][-1] - hot[0][-2])
    near_cold = cold[0] >= rising - reach
    near_hot = np.abs(hot[0] - rising) <= reach
    if near_cold.sum() < 2 or near_hot.sum() < 2:
        raise MeasureError("need two points or more of each line beside the switch")
    line_cold = np.polyfit(cold[0][near_cold], cold[1][near_cold], 1)
    line_hot = np.polyfit(hot[0][near_hot], hot[1][near_hot], 1)
    span = hot[1][0] - cold[1][0]
    if span <= 0:
        raise MeasureError("selected current does not rise with temperature")
    jump = np.polyval(line_hot, rising) - np.polyval(line_cold, rising)
    return {
        "step_pct": jump / span * 100.0,
        "switch_c": rising,
        "hysteresis_c": rising - falling,
        "span_ua": span,
    }


# ----------------------------------------------------------------------------
# Enable settling
# ----------------------------------------------------------------------------

def settle_time(time, volts, start, tolerance=0.01):
    """Time from start until volts stays within tolerance of its final value."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    final = volts[-1]
    if final <= 0:
        raise MeasureError("final value is not positive")
    outside = np.nonzero(np.abs(volts - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # a record whose last tenth is not yet settled has no trustworthy final value
    if time[-1] - time[last + 1] < 0.1 * (time[-1] - start):
        raise MeasureError("output never settles")
    return max(time[last + 1] - start, 0.0)


def code_name(gain, offs):
    """Figure suffix of a code set, g0_om127 for GAIN 0 and OFFS -127."""
    return f"g{gain}_o{'m' if offs < 0 else ''}{abs(offs)}"


def enable_settling(folder, vdd, gains=ENABLE_GAINS, offsets=ENABLE_OFFSETS):
    """Settling of every code set of the enable deck, and the worst of them.

    The deck writes one file a code set, enable_g<GAIN>_o<OFFS pins>.dat.
    """
    figures = {}
    for gain in gains:
        for offs in offsets:
            path = os.path.join(folder, f"enable_g{gain}_o{trim.offs_pins(offs)}.dat")
            data = read_wrdata(path)
            try:
                time = column(data, "time")
                start = crossing_time(time, column(data, "en"), 0.5 * vdd)
                settle = settle_time(time, column(data, "out"), start)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            figures[f"settle_us_{code_name(gain, offs)}"] = settle * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


def crossing_time(time, volts, level, rising=True):
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    above = volts > level if rising else volts < level
    index = np.nonzero(above)[0]
    if len(index) == 0 or index[0] == 0:
        raise MeasureError("no crossing")
    i = index[0]
    return time[i - 1] + (level - volts[i - 1]) * (time[i] - time[i - 1]) / (volts[i] - volts[i - 1])


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(freq, gain_db, phase_deg):
    """Phase margin at the first unity-gain crossing of a loop gain."""
    freq, gain_db, phase = (np.asarray(values, dtype=float) for values in (freq, gain_db, phase_deg))
    if gain_db[0] <= 0:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(gain_db <= 0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity")
    i = below[0]
    share = gain_db[i - 1] / (gain_db[i - 1] - gain_db[i])
    unwrapped = np.degrees(np.unwrap(np.radians(phase)))
    at_unity = unwrapped[i - 1] + share * (unwrapped[i] - unwrapped[i - 1])
    unity = math.exp(math.log(freq[i - 1]) + share * (math.log(freq[i]) - math.log(freq[i - 1])))
    # phase shift counted from the loop's sign at DC (0 or 180 degrees)
    reference = 180.0 * round(unwrapped[0] / 180.0)
    margin = 180.0 - abs(at_unity - reference)
    return margin, unity, float(gain_db[0])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(label, compute):
    """Print the figures that compute returns, or its error; the exit code."""
    try:
        figures = compute()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python3 -m pectherm.measure transfer|step [FILE [VDD]]\n"
              "       python3 -m pectherm.measure enable [FOLDER [VDD]]", file=sys.stderr)
        return 2
    bench = args[0]
    try:
        # under signoff the run folder and supply come from its environment
        vdd = float(args[2] if len(args) > 2 else os.environ["SIGNOFF_VDD"])
        if bench == "enable":
            folder = args[1] if len(args) > 1 else os.environ["SIGNOFF_DIR"]
            print_figures(enable_settling(folder, vdd))
            return 0
        path = args[1] if len(args) > 1 else os.path.join(os.environ["SIGNOFF_DIR"], bench + ".dat")
        data = read_wrdata(path)
        if bench == "transfer":
            print_figures(transfer(column(data, "temp"), column(data, "out"), column(data, "sel"), vdd))
        elif bench == "step":
            temp, out, sel = column(data, "temp"), column(data, "out"), column(data, "sel")
            print_figures({"step_pct": segment_step(temp, out, sel, vdd)})
        else:
            raise MeasureError(f"unknown bench {bench}")
    except (OSError, ValueError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
