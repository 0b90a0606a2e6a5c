# ============================================================================
# modelbench.py   Behavioural model against the transistor channel
# ============================================================================
"""Command testbench of the model rows, run by signoff at each corner.

The model takes its parameters from the block simulations of pectherm.blocks
at the corner. The compiled model is then swept in DC over temperature at
nominal codes beside the rising sweep of the transistor channel, and the
largest difference is printed in percent of the channel's span.
"""

import json
import os
import sys

import numpy as np

from pectherm import blocks, measure, model
from pectherm.channel import Setting, code_lines, sweep, write_states
from pectherm.measure import MeasureError
from pectherm.spice import run

TEMPS = np.arange(-40.0, 125.1, 5.0)
WRAPPER = "model/pectherm_model.spice"


def model_deck(params, setting, control):
    """A deck of the compiled model alone, at the supply and codes of setting."""
    lines = ["* pectherm behavioural model"] + model.param_lines(params)
    lines += [f".include {os.path.join(os.getcwd(), WRAPPER)}", f".param supply = {setting.supply:g}",
              "Vdd vdd 0 {supply}", "Ven ens 0 {supply}", "Ren ens en 1k"] + code_lines(setting)
    lines += ["xmodel vdd 0 en g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out pectherm_model",
              "Cload out 0 5p", ".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_sweep(name, params, setting, temps):
    """OUT of the compiled model in a rising DC temperature sweep over temps (5 degC grid)."""
    data = os.path.join(os.environ["SIGNOFF_DIR"], name + ".dat")
    step = float(temps[1] - temps[0])
    control = [f"dc temp {temps[0]:g} {temps[-1]:g} {step:g}", "let out = v(out)",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {data} out"]
    run(name, model_deck(params, setting, control))
    table = measure.read_wrdata(data)
    swept = measure.column(table, "temp-sweep") if "temp-sweep" in table else measure.column(table, "temp")
    volts = measure.column(table, "out")
    if len(swept) != len(temps) or np.max(np.abs(swept - temps)) > 1e-6:
        raise MeasureError(f"{name}: model sweep did not cover {temps[0]:g} to {temps[-1]:g} degC")
    return volts


def error_pct(temps, model_volts, transistor_volts):
    """Largest model error in percent of the transistor span, and where it is."""
    model_volts = np.asarray(model_volts, dtype=float)
    transistor_volts = np.asarray(transistor_volts, dtype=float)
    if len(temps) < 2 or len(model_volts) != len(temps) or len(transistor_volts) != len(temps):
        raise MeasureError("model error needs equal temperature and output lists of two points or more")
    span = transistor_volts[np.argmax(temps)] - transistor_volts[np.argmin(temps)]
    if not span > 0:
        raise MeasureError(f"transistor span {span:g} V is not positive")
    error = np.abs(model_volts - transistor_volts)
    worst = int(np.argmax(error))
    return float(error[worst] / span * 100.0), float(temps[worst])


def figures():
    supply = float(os.environ["SIGNOFF_VDD"])
    setting = Setting(supply)
    states, hot = sweep("channel", TEMPS, setting)
    if hot is None:
        raise MeasureError("channel: no hot state at 125 degC")
    params, fit = blocks.characterize(supply, blocks.channel_loads(states[0].nodes, hot.nodes))
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model_params.json"), "w") as handle:
        json.dump(params, handle, indent=2)

    write_states(os.path.join(os.environ["SIGNOFF_DIR"], "channel.dat"), states)
    transistors = np.array([state.out for state in states])
    volts = model_sweep("model_sweep", params, setting, TEMPS)
    error, where = error_pct(TEMPS, volts, transistors)

    rising, falling = model.switch_temps(params)
    results = {"error_pct": error, "error_at_c": where,
               "breakpoint_c": model.breakpoint_c(params), "hysteresis_c": model.hysteresis_c(params),
               "switch_rising_c": rising, "switch_falling_c": falling,
               "slope_cold_mv_per_c": model.slope_mv_per_c(params, "cold"),
               "slope_hot_mv_per_c": model.slope_mv_per_c(params, "hot")}
    results.update({name if name.startswith("fit_") else f"block_{name}": value for name, value in fit.items()})
    results.update(params)
    return results


def main():
    return measure.report("model bench", figures)


if __name__ == "__main__":
    sys.exit(main())
