# ============================================================================
# blocks.py   Block simulations and fit of the behavioural model
# ============================================================================
"""Parameters of the behavioural model from block simulations at the corner.

The references, the linearizer and the output mirror are simulated apart,
each fed by ideal sources or held at the channel's node voltages where the
other blocks would be. Each is powered up once and moved in temperature by
DC sweeps that Newton follows from the nodesets of that state, and a point
that needs a fallback operating point is refused, as in pectherm.channel.
The equations are those of pectherm.model.
"""

import math
import os

import numpy as np
from numpy.polynomial.polynomial import polyval

from pectherm import model, trim
from pectherm.channel import (BOLTZMANN_EV, MOVE_SPAN, MOVE_STEP, PTAT_RATIO, anchored, attempt, folder,
                              held)
from pectherm.measure import MeasureError, column, read_wrdata
from pectherm.spice import FALLBACKS, includes, nodesets, run

TEMP_LOW = -40.0
TEMP_HIGH = 125.0
TARGET_V25 = 0.500
TARGET_SLOPE = 0.005
MIRROR_GAIN = 2.0               # output mirror gain at GAIN 128, by design

REFERENCE_STEP_C = 1.0
REFERENCE_RESTARTS = 4
LINE_STEPS_C = (0.5, 0.1, 0.02)  # coarse grid of the line fit, then finer steps towards the switch
LINE_ROUNDS = 24
MOVE_C = 0.3                    # past a Newton failure, on the grid of the second step
RUNAWAY_V = 0.2
MIN_POINTS = 8

# Cut nodes of the channel that the block decks hold
LOAD_NODES = ("ip_lin", "iv_lin", "ip_offs", "iv_offs", "isel")

# Output mirror copies in one deck, (GAIN, OFFS)
CODES = ((128, 0), (0, 0), (255, 0), (128, 32), (128, -32), (128, 127), (128, -127))


# ----------------------------------------------------------------------------
# Load voltages of the channel
# ----------------------------------------------------------------------------

def node_voltages(path):
    """Node voltages of a wrnodev file, {node: volts}."""
    voltages = {}
    for line in nodesets(path):
        node, value = line[len(".nodeset v("):].split(")=")
        try:
            voltages[node] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable voltage {value} at {node}") from None
        if not math.isfinite(voltages[node]):
            raise MeasureError(f"{path}: voltage at {node} is not finite")
    return voltages


def channel_loads(cold_nodes, hot_nodes):
    """Cut node voltages of the channel, {name: (volts at -40, volts at 125 degC)}.

    cold_nodes and hot_nodes are the wrnodev files of the channel settled at
    -40 and at 125 degC. The block decks hold every cut node on the straight
    line between them. At tt that line lies up to 28 mV from the channel at
    42.5 degC, and in the block testbench at tt (extracted linearizer) a
    50 mV shift of every hold moved the held currents by less than 13 ppm.
    """
    loads = {name: [] for name in LOAD_NODES}
    for path in (cold_nodes, hot_nodes):
        voltages = node_voltages(path)
        for name in LOAD_NODES:
            if f"xdut.{name}" not in voltages:
                raise MeasureError(f"{path}: no voltage at xdut.{name}")
            loads[name].append(voltages[f"xdut.{name}"])
    return {name: tuple(levels) for name, levels in loads.items()}


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def check_sweep(temp, *columns, name="table"):
    """A sweep of MIN_POINTS or more finite points, monotonic in temperature."""
    temp = np.asarray(temp, dtype=float)
    if temp.ndim != 1 or len(temp) < MIN_POINTS:
        raise MeasureError(f"{name}: {len(np.atleast_1d(temp))} points, fewer than {MIN_POINTS}")
    for values in columns:
        if np.shape(values) != temp.shape:
            raise MeasureError(f"{name}: columns of unequal length")
    if not all(np.all(np.isfinite(values)) for values in (temp,) + columns):
        raise MeasureError(f"{name}: value that is not finite")
    steps = np.diff(temp)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{name}: temperature is not monotonic")


def least_squares(columns, values):
    """Coefficients of values against columns, each column scaled to unit norm first."""
    matrix = np.column_stack(columns)
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise MeasureError("least squares on a column of zeros")
    solution, _, rank, _ = np.linalg.lstsq(matrix / norms, values, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("least squares on dependent columns")
    return solution / norms


def fit_references(table):
    """Model parameters of the references, and the auxiliary offset-current resistors."""
    temp = np.asarray(table["temp"], dtype=float)
    names = ("dvbe", "vbe", "i_p", "i_v", "i_p_offs", "i_v_offs", "r_l")
    check_sweep(temp, *(np.asarray(table[key], dtype=float) for key in names), name="references")
    if temp[0] > TEMP_LOW + 1e-6 or temp[-1] < TEMP_HIGH - 1e-6:
        raise MeasureError("references: sweep must cover -40 to 125 degC")
    t = temp - model.TEMP_ORIGIN
    dvbe = least_squares([t ** k for k in range(3)], table["dvbe"])
    vbe = least_squares([t ** k for k in range(4)], table["vbe"])
    resistor = least_squares([t ** k for k in range(3)], table["r_l"])
    params = {f"dvbe{k}": float(value) for k, value in enumerate(dvbe)}
    params.update({f"vbe{k}": float(value) for k, value in enumerate(vbe)})
    params["rtc1"], params["rtc2"] = float(resistor[1] / resistor[0]), float(resistor[2] / resistor[0])

    # each current as a conductance on the fitted voltage over r(T)
    ptat, base, _ = model.references(dict(params, rp=1.0, rv=1.0), temp)
    resistors = {}
    for key, voltage, current in (("rp", ptat, "i_p"), ("rv", base, "i_v"), ("rp_offs", ptat, "i_p_offs"),
                                  ("rv_offs", base, "i_v_offs")):
        conductance = least_squares([voltage], np.asarray(table[current], dtype=float))[0]
        if conductance <= 0:
            raise MeasureError(f"references: {key} is not positive")
        resistors[key] = float(1.0 / conductance)
    params["rp"], params["rv"] = resistors["rp"], resistors["rv"]
    extra = {"rp_offs": resistors["rp_offs"], "rv_offs": resistors["rv_offs"],
             "rload_replica": float(resistor[0]),
             "fit_dvbe_uv": float(np.max(np.abs(polyval(t, dvbe) - table["dvbe"]))) * 1e6,
             "fit_vbe_uv": float(np.max(np.abs(polyval(t, vbe) - table["vbe"]))) * 1e6,
             "fit_r_ppm": float(np.max(np.abs(polyval(t, resistor) / table["r_l"] - 1.0))) * 1e6}
    return params, extra


def fit_line(i_p, i_v, i_sel):
    """beta, a and off of I_sel = beta I_P - a I_V + off, by least squares."""
    i_p, i_v, i_sel = (np.asarray(values, dtype=float) for values in (i_p, i_v, i_sel))
    beta, minus_a, offset = least_squares([i_p, i_v, np.ones_like(i_p)], i_sel)
    return float(beta), float(-minus_a), float(offset)


def switch_ratio(temp, ratio):
    """Temperature and x where a held sweep left its state.

    temp and ratio are the points that still held it, in sweep order. The
    state ends between the last of them and the next step, which Newton did
    not reach, so the switch is put half a step past the last point.
    """
    temp, ratio = np.asarray(temp, dtype=float), np.asarray(ratio, dtype=float)
    if len(temp) < 2 or len(ratio) != len(temp):
        raise MeasureError("switch point needs two held points or more")
    if not np.all(np.isfinite(temp)) or not np.all(np.isfinite(ratio)) or temp[-1] == temp[-2]:
        raise MeasureError("switch point from points that are not distinct and finite")
    return (float(temp[-1] + 0.5 * (temp[-1] - temp[-2])),
            float(ratio[-1] + 0.5 * (ratio[-1] - ratio[-2])))


def fit_lines(params, cold, hot):
    """Line coefficients, theta and hyst from a cold sweep (rising) and a hot sweep (falling).

    Each sweep is a dict of temp, i_sel and, for the switch, the fine points
    fine_temp near the end of the held state. The currents fed are the
    model's own, computed from params.
    """
    result = {}
    ends = {}
    for name, sweep, rising in (("cold", cold, True), ("hot", hot, False)):
        temp = np.asarray(sweep["temp"], dtype=float)
        check_sweep(temp, np.asarray(sweep["i_sel"], dtype=float), name=f"{name} line")
        if (np.diff(temp) > 0).all() != rising:
            raise MeasureError(f"{name} line: sweep runs the wrong way")
        i_p, i_v, _ = model.references(params, temp)
        beta, a, offset = fit_line(i_p, i_v, sweep["i_sel"])
        result.update({f"beta_{name}": beta, f"a_{name}": a, f"off_{name}": offset})
        fine = np.asarray(sweep.get("fine_temp", temp), dtype=float)
        ends[name] = switch_ratio(fine, model.ratio(params, fine))
    rise, fall = ends["cold"][1], ends["hot"][1]
    if fall <= rise:
        raise MeasureError(f"no hysteresis: x {rise:.5f} at the rising switch, {fall:.5f} at the falling one")
    result["theta"], result["hyst"] = 0.5 * (rise + fall), fall - rise
    return result, {"switch_rising_c": ends["cold"][0], "switch_falling_c": ends["hot"][0]}


def isel_trajectory(params, temp):
    """ISEL current of the output mirror bench, the one that puts OUT on the target line."""
    _, _, ratio = model.references(params, temp)
    target = TARGET_V25 + TARGET_SLOPE * (temp - 25.0)
    return target / (MIRROR_GAIN * params["rload"] * ratio)


def fit_output(params, temp, outputs):
    """gain0, gain_step, unit0 and unit1 from the output voltages at CODES over temp."""
    temp = np.asarray(temp, dtype=float)
    for code in CODES:
        if code not in outputs:
            raise MeasureError(f"output mirror: no output at GAIN {code[0]}, OFFS {code[1]}")
        check_sweep(temp, np.asarray(outputs[code], dtype=float), name="output mirror")
    t = temp - model.TEMP_ORIGIN
    _, _, ratio = model.references(params, temp)
    load = params["rload"] * ratio
    drive = load * isel_trajectory(params, temp)
    nominal = np.asarray(outputs[(trim.GAIN_NOMINAL, 0)], dtype=float)
    gain0 = least_squares([drive], nominal)[0]
    rows, values = [], []
    for (gain, offs), volts in outputs.items():
        if offs == 0 and gain != trim.GAIN_NOMINAL:
            rows.append(gain0 * drive * (gain - trim.GAIN_NOMINAL))
            values.append(np.asarray(volts) - gain0 * drive)
    gain_step = least_squares([np.concatenate(rows)], np.concatenate(values))[0]
    rows, values = [], []
    for (gain, offs), volts in outputs.items():
        if offs != 0:
            weight = load * gain0 * offs
            rows.append(np.column_stack([weight, weight * t]))
            values.append(np.asarray(volts) - nominal)
    rows = np.concatenate(rows)
    unit0, slope = least_squares([rows[:, 0], rows[:, 1]], np.concatenate(values))
    return {"gain0": float(gain0), "gain_step": float(gain_step), "unit0": float(unit0),
            "unit1": float(slope / unit0)}


def output_residual(params, temp, outputs):
    """Largest difference of the fitted output mirror from its simulation, in volts."""
    temp = np.asarray(temp, dtype=float)
    isel = isel_trajectory(params, temp)
    return max(float(np.max(np.abs(model.out_volts(params, temp, isel, gain, offs) - volts)))
               for (gain, offs), volts in outputs.items())


def residual_at_out(params, temp, current, fitted):
    """Largest difference of two ISEL currents seen at OUT, GAIN 128, in microvolts."""
    difference = model.out_volts(params, temp, current) - model.out_volts(params, temp, fitted)
    return float(np.max(np.abs(difference))) * 1e6


def residuals(params, table, cold, hot):
    """Residuals of the reference and line fits, weighed at OUT.

    The reference currents count on the line that the model selects in a
    rising sweep through the temperatures of table.
    """
    temp = np.asarray(table["temp"], dtype=float)
    i_p, i_v, _ = model.references(params, temp)
    _, colds = model.sweep(params, temp)
    simulated = np.where(colds, *model.lines(params, np.asarray(table["i_p"]), np.asarray(table["i_v"])))
    fitted = np.where(colds, *model.lines(params, i_p, i_v))
    lines = [residual_at_out(params, sweep["temp"], sweep["i_sel"], current)
             for sweep, current in ((cold, model.line_currents(params, cold["temp"])[0]),
                                    (hot, model.line_currents(params, hot["temp"])[1]))]
    return {"fit_refs_uv": residual_at_out(params, temp, simulated, fitted), "fit_lines_uv": max(lines)}


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def ramped(supply, ramp):
    """Scale of a source that rises with the supply in a power-up, 1 in DC."""
    return f"v(vdd)/{supply:g}" if ramp else "1"


def supplies(supply, ramp):
    if ramp:
        return [f"Vdd vdd 0 pwl(0 0 10u {supply:g})", f"Ven ens 0 pwl(0 0 12u 0 12.02u {supply:g})",
                "Ren ens en 1k"]
    return [f"Vdd vdd 0 {supply:g}", f"Ven ens 0 {supply:g}", "Ren ens en 1k"]


def hold(name, node, levels, supply, ramp):
    """B source that holds node on the channel's voltage, straight in temperature."""
    low, high = levels
    slope = (high - low) / (TEMP_HIGH - TEMP_LOW)
    return f"B{name} {node} 0 v = {ramped(supply, ramp)} * ({low:.6g} + {slope:.6g} * (temper - {TEMP_LOW:g}))"


def temper_polynomial(coefficients):
    t = f"(temper - {model.TEMP_ORIGIN:g})"
    return " + ".join(f"{value:.10g}" + f" * {t}" * power for power, value in enumerate(coefficients))


def current_texts(params, extra=None):
    """Expressions of the model's I_P and I_V, and of the offset currents given extra."""
    ratio = temper_polynomial([1.0, params["rtc1"], params["rtc2"]])
    ptat = temper_polynomial([params[f"dvbe{k}"] for k in range(3)])
    base = temper_polynomial([params[f"vbe{k}"] for k in range(4)])
    texts = {"i_p": f"({ptat}) / ({params['rp']:.10g} * ({ratio}))",
             "i_v": f"({base}) / ({params['rv']:.10g} * ({ratio}))"}
    if extra is not None:
        texts["i_p_offs"] = f"({ptat}) / ({extra['rp_offs']:.10g} * ({ratio}))"
        texts["i_v_offs"] = f"({base}) / ({extra['rv_offs']:.10g} * ({ratio}))"
    return texts


def deck(title, lines, control):
    return "\n".join([f"* {title}"] + includes() + lines + [".control"] + control + [".endc", ".end"]) + "\n"


def power_up(name, lines, temp, span, max_step_ns=50):
    """Power-up transient at temp; the wrnodev file of its end."""
    run(name, deck(f"{name} power-up", lines,
                   [f"option temp={temp:g}", f"tran 100n {span:g} 0 {max_step_ns}n", f"wrnodev {name}.ic"]))
    return os.path.join(folder(), name + ".ic")


def move(name, lines, nodes, temp):
    """The state in nodes carried to temp in a short transient; the wrnodev file of its end.

    The .ic lines hold every node at its voltage in nodes through the
    initial point, so the comparator keeps its state. That point may need
    gmin stepping for the nodes inside the kit's devices, and no figure is
    read from the transient.
    """
    control = [f"option temp={temp:g}", f"tran {MOVE_STEP} {MOVE_SPAN:.9g} 0 {MOVE_STEP}", f"wrnodev {name}.ic"]
    run(name, deck(f"{name} move", lines + anchored(nodes) + held(nodes), control))
    return os.path.join(folder(), name + ".ic")


def dc_sweep(name, lines, nodes, start, stop, step, probes, required=True):
    """DC temperature sweep by Newton from the nodesets in nodes.

    Returns the columns of the points reached (temp and probes) and the
    wrnodev file of the last point, or None where the sweep stopped short
    of stop. A point that needs a fallback operating point is an error.
    """
    data = os.path.join(folder(), name + ".dat")
    end = os.path.join(folder(), name + ".ic")
    for path in (data, end):
        if os.path.exists(path):
            os.remove(path)
    step = abs(step) if stop > start else -abs(step)
    control = ["optran 1 0 0 0 0 0", f"dc temp {start:.6g} {stop:.6g} {step:.6g}"]
    control += [f"let {key} = {probe}" for key, probe in probes.items()]
    # ngspice lowercases paths in the control section, so the files are named relative to the run folder
    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(probes),
                f"wrnodev {name}.ic"]
    code, log = attempt(name, deck(f"{name} DC sweep", lines + anchored(nodes), control), timeout=900)
    lowered = log.lower()
    for note in FALLBACKS:
        if note in lowered:
            raise MeasureError(f"{name}: a point needed {note}, not Newton from the nodesets")
    aborted = "simulation(s) aborted" in log
    if (code != 0 and not aborted) or ("error" in lowered and not aborted):
        raise MeasureError(f"{name}: ngspice failed; see {name}.log")
    if not os.path.exists(data):
        if aborted and not required:
            return {"temp": np.array([])} | {key: np.array([]) for key in probes}, None
        raise MeasureError(f"{name}: no point reached; see {name}.log")
    table = read_wrdata(data)
    result = {"temp": column(table, "temp-sweep")}
    result.update({key: column(table, key) for key in probes})
    ended = not aborted and abs(result["temp"][-1] - stop) < 0.5 * abs(step)
    return result, (end if ended else None)


# ----------------------------------------------------------------------------
# References
# ----------------------------------------------------------------------------

def reference_lines(supply, levels, ramp):
    return supplies(supply, ramp) + [
        "xcore vdd 0 en ip_conv ip_tail ip_core ip_offs_core ptat_core",
        "xconv vdd 0 en ip_conv ip_tail iv_conv iv_offs_conv vbe_converter",
        "cw_conv ip_conv 0 20f",
        "cw_tail ip_tail 0 20f",
        # ammeters into the held loads
        "Vip_lin ip_core ip_lin 0",
        "Vip_offs ip_offs_core ip_offs 0",
        "Viv_lin iv_lin iv_conv 0",
        "Viv_offs iv_offs iv_offs_conv 0",
        hold("ip_lin", "ip_lin", levels["ip_lin"], supply, ramp),
        hold("ip_offs", "ip_offs", levels["ip_offs"], supply, ramp),
        hold("iv_lin", "iv_lin", levels["iv_lin"], supply, ramp),
        hold("iv_offs", "iv_offs", levels["iv_offs"], supply, ramp),
        # load replica at the target output voltage
        f"Brl rl 0 v = {TARGET_V25:g} + {TARGET_SLOPE:g} * (temper - 25)",
        "Vrl rl rlr 0",
        "XRrl rlr 0 0 rppd w=1e-6 l=194.3e-6",
    ]


REFERENCE_PROBES = {
    "dvbe": "v(xcore.q1) - v(xcore.q2)",
    "vbe": "v(ip_conv)",
    "i_p": "i(vip_lin)",
    "i_v": "i(viv_lin)",
    "i_p_offs": "i(vip_offs)",
    "i_v_offs": "i(viv_offs)",
    "r_l": "v(rl) / i(vrl)",
}


def references(supply, levels):
    """Table of the references from -40 to 125 degC.

    Newton stops the sweep near -40 degC on some mismatch samples (6 of 30
    at tt). The sweep then goes on from a power-up one step past its last
    point.
    """
    parts, start = [], TEMP_LOW
    for index in range(REFERENCE_RESTARTS):
        suffix = "" if index == 0 else f"_{index}"
        nodes = power_up(f"refs_up{suffix}", reference_lines(supply, levels, ramp=True), start, 60e-6)
        table, end = dc_sweep(f"refs_sweep{suffix}", reference_lines(supply, levels, ramp=False), nodes,
                              start, TEMP_HIGH, REFERENCE_STEP_C, REFERENCE_PROBES, required=False)
        parts.append(table)
        if end is not None:
            break
        start = (table["temp"][-1] if len(table["temp"]) else start) + REFERENCE_STEP_C
    else:
        raise MeasureError(f"references: the DC sweep stopped {REFERENCE_RESTARTS} times, last at "
                           f"{start - REFERENCE_STEP_C:g} degC; see refs_sweep*.log")
    table = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    thermal = BOLTZMANN_EV * (table["temp"] + 273.15) * math.log(8)
    ratio = table["dvbe"] / thermal
    low, high = PTAT_RATIO
    if not np.all((ratio > low) & (ratio < high)):
        raise MeasureError("references: core not running at every point")
    return table


# ----------------------------------------------------------------------------
# Linearizer
# ----------------------------------------------------------------------------

def linearizer_lines(params, supply, levels, ramp):
    texts = current_texts(params)
    scale = ramped(supply, ramp)
    return supplies(supply, ramp) + [
        f"Bip vdd ip_lin i = {scale} * {texts['i_p']}",
        f"Biv iv_lin 0 i = {scale} * {texts['i_v']}",
        hold("isel", "hold", levels["isel"], supply, ramp),
        "Visel hold isel 0",
        "xdut vdd 0 en ip_lin iv_lin isel sel linearizer",
        "cw_isel isel 0 40f",
    ]


LINE_PROBES = {"i_sel": "i(visel)", "sel": "v(sel)", "sense": "v(xdut.xcompare.sense)",
               "gain": "v(xdut.xcompare.gain)"}


def ends_by_moves(name, lines, nodes, inside, outside, cold, supply):
    """The last two held temperatures, a finest step apart, where only moves reach the end.

    nodes hold the state at inside, and a move to outside left it. The gap
    is halved by moves from the last state held, down to the finest step.
    """
    finest = LINE_STEPS_C[-1]
    for index in range(32):
        if abs(outside - inside) <= finest + 1e-9:
            return [inside - math.copysign(finest, outside - inside), inside]
        middle = 0.5 * (inside + outside)
        carried = move(f"{name}_end_{index:02d}", lines, nodes, middle)
        if (node_voltages(carried)["sel"] > 0.5 * supply) == cold:
            inside, nodes = middle, carried
        else:
            outside = middle
    raise MeasureError(f"{name}: the end of the state was not narrowed down")


def held_state(table, cold, supply):
    """The leading points of a sweep that still hold its state."""
    holds = (table["sel"] > 0.5 * supply) == cold
    count = len(holds) if holds.all() else int(np.argmin(holds))
    return {key: values[:count] for key, values in table.items()}


def runaway(held):
    """Whether the comparator's nodes ran away over the last step of a held sweep.

    At the end of a state the loop through the comparison node, the gain
    stage and SEL regenerates, and the last step moves the gain node (cold
    state) or the comparison node (hot state) by 0.6 to 1.1 V at tt and
    fast_hot. A sweep that stops with both nodes still moving by millivolts
    stopped on a failed Newton step inside the state.
    """
    if len(held["temp"]) < 2:
        return False
    return abs(held["sense"][-1] - held["sense"][-2]) + abs(held["gain"][-1] - held["gain"][-2]) > RUNAWAY_V


def on_grid(temp, step):
    ticks = np.asarray(temp, dtype=float) / step
    return np.abs(ticks - np.round(ticks)) < 1e-6


def line_sweep(params, supply, levels, name, cold):
    """One comparator state, powered up at its end and held by Newton until it ends.

    Each round sweeps on from the last state reached. Where the comparison
    node shows the end of the state, the next round starts two steps short
    of it with a finer step; where Newton failed before that, the next round
    goes on from the last point with a finer step. The line is fitted on
    the points of the coarse grid, the switch read from the finest steps.
    """
    start, stop = (TEMP_LOW, TEMP_HIGH) if cold else (TEMP_HIGH, TEMP_LOW)
    direction = 1.0 if cold else -1.0

    # The comparator's idle inner nodes settle on sub-nanoamp currents, so the
    # power-up runs on to 3 ms; the linearizer bench found them far from DC at 60 us.
    nodes = power_up(f"{name}_up", linearizer_lines(params, supply, levels, True), start, 3e-3, 1000)
    lines = linearizer_lines(params, supply, levels, False)

    origin, level, moved, last = start, 0, False, start
    finest = len(LINE_STEPS_C) - 1
    points = {"temp": [], "i_sel": []}
    for index in range(LINE_ROUNDS):
        step = LINE_STEPS_C[level]
        label = f"{name}_{index}"
        table, end = dc_sweep(label, lines, nodes, origin, stop, step, LINE_PROBES, required=False)
        held = held_state(table, cold, supply)
        if len(held["temp"]) == 0 and not moved:
            raise MeasureError(f"{label}: Newton does not hold the state at {origin:g} degC")
        if len(held["temp"]) <= 1 and (moved or level == finest):
            # A node that only leakage defines (the Schmitt trigger's upper
            # node at fast_hot, 40 to 44 degC) can fold while the comparator
            # holds its state, and Newton then fails at the finest step too,
            # or even at the temperature of a move. The state is moved a
            # little further on in a transient. Where the move leaves it, on
            # mismatch samples near the end of the hot state, the end is
            # narrowed down by moves alone.
            grid = LINE_STEPS_C[1]
            target = direction * grid * math.ceil((direction * origin + MOVE_C) / grid - 1e-6)
            carried = move(f"{label}_move", lines, nodes, target)
            if (node_voltages(carried)["sel"] > 0.5 * supply) != cold:
                held = {"temp": ends_by_moves(label, lines, nodes, origin, target, cold, supply)}
                break
            origin, nodes, level, moved = target, carried, 1, True
            continue
        moved = False
        if end is not None and len(held["temp"]) == len(table["temp"]):
            raise MeasureError(f"{name}: the comparator held its state over the whole range")
        before = [(temp - origin) * direction < -1e-9 for temp in points["temp"]]
        for key in points:
            points[key] = [value for value, kept in zip(points[key], before) if kept] + list(held[key])
        last = float(held["temp"][-1])
        if level == finest and runaway(held):
            break

        # on from two steps short of the end with a finer step, or from the
        # last point where Newton failed inside the state at the finest step
        target = last if level == finest else last - direction * 2 * step
        if (target - origin) * direction > 1e-9:
            # stops a quarter step past the target, so that rounding in the sweep cannot drop it
            _, nodes = dc_sweep(f"{label}_replay", lines, nodes, origin, target + 0.25 * direction * step,
                                step, LINE_PROBES)
            if nodes is None:
                raise MeasureError(f"{label}: the replay did not reach {target:g} degC")
            origin = target
        level = min(level + 1, finest)
    else:
        raise MeasureError(f"{name}: no end of the state found; Newton fails near {last:g} degC")

    temp = np.array(points["temp"])
    grid = on_grid(temp, LINE_STEPS_C[0])
    _, first = np.unique(np.round(temp[grid] / LINE_STEPS_C[0]), return_index=True)
    keep = np.flatnonzero(grid)[np.sort(first)]
    return {"temp": temp[keep], "i_sel": np.array(points["i_sel"])[keep], "fine_temp": held["temp"]}


# ----------------------------------------------------------------------------
# Output mirror
# ----------------------------------------------------------------------------

def output_lines(params, extra, supply, ramp):
    texts = current_texts(params, extra)
    scale = ramped(supply, ramp)
    ratio = temper_polynomial([1.0, params["rtc1"], params["rtc2"]])
    target = f"({TARGET_V25:g} + {TARGET_SLOPE:g} * (temper - 25))"
    isel = f"{target} / ({MIRROR_GAIN:g} * {params['rload']:.10g} * ({ratio}))"
    lines = supplies(supply, ramp) + ["Vhigh high 0 " + (f"pwl(0 0 10u {supply:g})" if ramp else f"{supply:g}")]
    for index, (gain, offs) in enumerate(CODES):
        value = (gain << 8) | trim.offs_pins(offs)
        pins = []
        for bit in range(15, -1, -1):
            pin = f"p{index}_{bit}"
            lines.append(f"R{pin} {'high' if (value >> bit) & 1 else '0'} {pin} 1k")
            pins.append(pin)
        lines += [
            f"Bsel{index} isel{index} 0 i = {scale} * {isel}",
            f"Bipo{index} vdd ipo{index} i = {scale} * {texts['i_p_offs']}",
            f"Bivo{index} ivo{index} 0 i = {scale} * {texts['i_v_offs']}",
            f"xout{index} vdd 0 en isel{index} ipo{index} ivo{index} {' '.join(pins)} out{index} output_mirror",
            f"Cload{index} out{index} 0 5p",
        ]
    return lines


def output_mirror(params, extra, supply):
    """Output voltages at every code of CODES over -40 to 125 degC."""
    probes = {f"out{index}": f"v(out{index})" for index in range(len(CODES))}
    nodes = power_up("output_up", output_lines(params, extra, supply, True), TEMP_LOW, 60e-6)
    table, end = dc_sweep("output_sweep", output_lines(params, extra, supply, False), nodes,
                          TEMP_LOW, TEMP_HIGH, REFERENCE_STEP_C, probes)
    if end is None:
        raise MeasureError(f"output mirror: the DC sweep stopped at {table['temp'][-1]:g} degC")
    return table["temp"], {code: table[f"out{index}"] for index, code in enumerate(CODES)}


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def characterize(supply, levels):
    """Model parameters and the figures of their fit; runs every block.

    levels holds the channel's cut node voltages as channel_loads gives them.
    """
    for name in LOAD_NODES:
        if name not in levels or not all(0.0 < volts < supply for volts in levels[name]):
            raise MeasureError(f"load voltages of {name} missing or outside the supply: {levels.get(name)}")
    table = references(supply, levels)
    params, figures = fit_references(table)
    params["rload"] = figures["rload_replica"]

    cold = line_sweep(params, supply, levels, "lines_cold", cold=True)
    hot = line_sweep(params, supply, levels, "lines_hot", cold=False)
    lines, switches = fit_lines(params, cold, hot)
    params.update(lines)
    figures.update(switches)

    temp, outputs = output_mirror(params, figures, supply)
    params.update(fit_output(params, temp, outputs))
    figures["fit_output_uv"] = output_residual(params, temp, outputs) * 1e6

    figures.update(residuals(params, table, cold, hot))
    return model.load(params), figures
