# ============================================================================
# decisionbench.py   Enable at and above the segment change
# ============================================================================
"""Command testbench of the comparator's decision after EN, run by signoff.

The segment change of a rising sweep is found as the step bench finds it.
EN then rises at that temperature and 2, 5 and 10 degC above it, where the
comparison current is smallest. At each the output must settle within the
enable time and SEL may change at most once.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pectherm import measure
from pectherm.channel import Setting, attempt, channel_deck
from pectherm.measure import MeasureError
from pectherm.sweepbench import segment_change

ABOVE = (0.0, 2.0, 5.0, 10.0)
EN_RISE = 2e-6
STOP = 72e-6


def enable_run(name, temp, setting):
    data = os.path.join(os.environ["SIGNOFF_DIR"], name + ".dat")
    sources = ["Vdd vdd 0 {supply}", f"Ven ens 0 pwl(0 0 {EN_RISE:.9g} 0 {EN_RISE + 20e-9:.9g} {{supply}})"]
    control = [f"option temp={temp:g}", f"tran 20n {STOP:.9g} 0 20n",
               "let out = v(out)", "let sel = v(xdut.sel)", "let en = v(en)",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {data} out sel en"]
    code, log = attempt(name, channel_deck("pectherm enable at the segment change", setting,
                                           sources, [], control))
    lowered = log.lower()
    if code != 0 or "error" in lowered or "too small" in lowered:
        raise MeasureError(f"{name} failed; see {name}.log")
    return measure.read_wrdata(data)


def figures():
    setting = Setting(float(os.environ["SIGNOFF_VDD"]))
    low, high, _ = segment_change(setting)
    switch = 0.5 * (low.temp + high.temp)
    results = {"switch_c": switch}
    # The four power-ups are independent, each one single-threaded ngspice
    # run, and they run side by side. signoff starts this bench last, so
    # one after another they set the end of the whole run.
    with ThreadPoolExecutor(max_workers=len(ABOVE)) as pool:
        runs = list(pool.map(lambda offset: enable_run(f"enable_{offset:g}", switch + offset, setting), ABOVE))
    settles, changes = [], []
    for offset, data in zip(ABOVE, runs):
        time = measure.column(data, "time")
        start = measure.crossing_time(time, measure.column(data, "en"), 0.5 * setting.supply)
        settle = measure.settle_time(time, measure.column(data, "out"), start) * 1e6
        count = measure.count_switches(measure.column(data, "sel"), setting.supply)
        results[f"settle_us_{offset:g}"] = settle
        results[f"sel_changes_{offset:g}"] = count
        settles.append(settle)
        changes.append(count)
    results["settle_us"] = float(np.max(settles))
    results["sel_changes"] = int(np.max(changes))
    return results


def main():
    return measure.report("decision bench", figures)


if __name__ == "__main__":
    sys.exit(main())
