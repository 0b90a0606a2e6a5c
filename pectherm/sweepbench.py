# ============================================================================
# sweepbench.py   Transfer and segment-step testbenches
# ============================================================================
"""Command testbenches of the transfer and step rows, run by signoff.

    python3 -m pectherm.sweepbench transfer|step

Both sweep the channel at nominal codes as pectherm.channel does, from a
power-up at each end of the range and Newton steps between, so SEL follows
a rising sweep. The step bench sweeps from 0 to 90 degC in 10 degC steps to
find the segment change, bisects it to 0.1 degC by Newton from the last cold
state, reads two more cold points below it, and takes the hot line above it
from a DC sweep in 0.25 degC steps down from the nearest hot state that lies
far enough above the change.
"""

import os
import sys

import numpy as np

from pectherm import measure
from pectherm.channel import Setting, dc_sweep, is_cold, newton, step, sweep, write_states
from pectherm.measure import MeasureError

TRANSFER_TEMPS = np.arange(-40.0, 125.1, 5.0)
COARSE_TEMPS = np.arange(0.0, 90.1, 10.0)     # the change lies near 45 degC at every corner
RESOLUTION = 0.1
SIDE_POINTS = (0.5, 1.0)
HOT_STEP = 0.25
HOT_REACH = 1.5


def transfer(setting):
    states, _ = sweep("transfer", TRANSFER_TEMPS, setting)
    data = os.path.join(os.environ["SIGNOFF_DIR"], "transfer.dat")
    write_states(data, states)
    figures = measure.transfer([s.temp for s in states], [s.out for s in states],
                               [s.sel for s in states], setting.supply)
    return figures, states


def segment_change(setting):
    """States around this sample's own segment change on a rising sweep."""
    states, hot = sweep("coarse", COARSE_TEMPS, setting)
    change = [index for index in range(1, len(states))
              if is_cold(states[index - 1], setting.supply) and not is_cold(states[index], setting.supply)]
    if len(change) != 1 or hot is None:
        raise MeasureError(f"{len(change)} segment changes on the coarse sweep, not one")
    low, high_temp = states[change[0] - 1], states[change[0]].temp
    probes = [state for state in states if state.temp <= low.temp]

    # a cold state that Newton still reaches lies below the rising switch-over
    count = 0
    while high_temp - low.temp > RESOLUTION:
        middle = 0.5 * (low.temp + high_temp)
        probe = newton(f"bisect_{count:02d}", low, middle, setting)
        if probe is not None and is_cold(probe, setting.supply):
            low = probe
            probes.append(probe)
        else:
            high_temp = middle
        count += 1
    for index, offset in enumerate(SIDE_POINTS):
        probes.append(step(f"cold_{index}", low, low.temp - offset, setting))

    # the hot line from the hot side, in fine steps down to the switch-over,
    # from the nearest hot state that a DC sweep starts from; a far start is
    # first brought near in 1 degC steps
    near_temp = high_temp + HOT_REACH + 1.0
    starts = sorted((state for state in states if state.nodes and not is_cold(state, setting.supply)
                     and state.temp >= high_temp + HOT_REACH), key=lambda state: state.temp)
    if not starts:
        raise MeasureError("no hot state with nodes above the switch-over")
    hot_line = []
    for index, start in enumerate(starts):
        if start.temp > near_temp + 1.0:
            approach = dc_sweep(f"hot_approach_{index}", start, near_temp, 1.0, setting)
            if approach and approach[-1].nodes and not is_cold(approach[-1], setting.supply):
                start = approach[-1]
        hot_line = [state for state in dc_sweep(f"hot_line_{index}", start, high_temp, HOT_STEP, setting)
                    if not is_cold(state, setting.supply) and high_temp <= state.temp <= high_temp + HOT_REACH]
        if len(hot_line) >= 2:
            break
    if len(hot_line) < 2:
        hot_line = [step(f"hot_{index}", starts[0], high_temp + offset, setting)
                    for index, offset in enumerate((0.0,) + SIDE_POINTS)]
        if any(is_cold(state, setting.supply) for state in hot_line):
            raise MeasureError("the hot line has fewer than two points above the switch-over")
    return low, min(hot_line, key=lambda state: state.temp), probes + hot_line


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in ("transfer", "step"):
        print("usage: python3 -m pectherm.sweepbench transfer|step", file=sys.stderr)
        return 2
    setting = Setting(float(os.environ["SIGNOFF_VDD"]))
    try:
        if args[0] == "transfer":
            figures, states = transfer(setting)
        else:
            low, high, states = segment_change(setting)
            write_states(os.path.join(os.environ["SIGNOFF_DIR"], "step.dat"), states)
            figures = {"step_pct": measure.segment_step([s.temp for s in states], [s.out for s in states],
                                                        [s.sel for s in states], setting.supply),
                       "switch_c": 0.5 * (low.temp + high.temp)}
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"{args[0]} bench: {error}", file=sys.stderr)
        return 1
    figures["power_ups"] = sum(1 for state in states if state.powered_up)
    figures["newton_points"] = sum(1 for state in states if not state.powered_up)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
