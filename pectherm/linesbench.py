# ============================================================================
# linesbench.py   Selected line of the linearizer alone
# ============================================================================
"""Command testbench of signoff/linearizer.toml, run at each corner.

The linearizer is fed with ideal currents that follow an equivalent
temperature teq (a source voltage): I_P proportional to absolute temperature,
4 uA at 27 C, and I_V = x * I_P with x falling linearly from 2.85 at -40 C to
1.26 at 125 C, as in the channel. The die itself stays at the corner's
temperature. ISEL is held where the output mirror's diode holds it.

ngspice finds no operating point of the block from zero, and a transient
sweep of teq lags the comparator by several degrees, because its sense node
integrates a small imbalance. The block is therefore powered up at each end
in a transient and swept in DC by Newton from nodesets of that state, as the
channel is. Each sweep holds one state and ends where the comparator leaves
it, because Newton does not follow the trigger's jump.
"""

import os
import sys

from pectherm.channel import anchored, attempt
from pectherm.measure import MeasureError, column, read_wrdata, report, selected_line
from pectherm.spice import check_newton, run

PTAT = 4e-6
X_COLD = 2.85
X_HOT = 1.26
STEP_C = 0.25


def sources(teq, ramp):
    """Supply, EN, teq, the two input currents and the ISEL hold."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    if ramp:
        supply = [f"Vdd vdd 0 pwl(0 0 10u {vdd:g})", f"Ven ens 0 pwl(0 0 12u 0 12.02u {vdd:g})",
                  f"Visel isel 0 pwl(0 0 10u {vdd - 1.2:g})"]
    else:
        supply = [f"Vdd vdd 0 {vdd:g}", f"Ven ens 0 {vdd:g}", f"Visel isel 0 {vdd - 1.2:g}"]
    ptat = f"{PTAT:g} * (v(teq) + 273.15) / 300.15"
    ratio = f"({X_COLD:g} - {X_COLD - X_HOT:g} * (v(teq) + 40) / 165)"
    return supply + [
        "Ren ens en 1k",
        f"Vteq teq 0 {teq:g}",
        # scaled with the supply, so that they start from zero in a power-up
        f"Bip vdd ip_lin i = v(vdd) / {vdd:g} * {ptat}",
        f"Biv iv_lin 0 i = v(vdd) / {vdd:g} * {ptat} * {ratio}",
        "xdut vdd 0 en ip_lin iv_lin isel sel linearizer",
    ]


def deck(title, lines, control):
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join([f"* {title}"] + includes + lines + [".control"] + control + [".endc", ".end"]) + "\n"


def sweep(name, start, stop):
    """Power-up at start, then a DC sweep of teq towards stop; its columns."""
    folder = os.environ["SIGNOFF_DIR"]
    settle = os.path.join(folder, f"{name}_settle.ic")

    # The trigger's idle inner node and the hysteresis stack settle on
    # sub-nanoamp currents, so the power-up runs on to 3 ms. At 60 us they
    # still sat up to 1.2 V from their DC values, and Newton did not converge.
    run(f"{name}_settle", deck("linearizer power-up", sources(start, ramp=True),
                               ["tran 100n 3m 0 1u", f"wrnodev {settle}"]))
    step = STEP_C if stop > start else -STEP_C
    data = os.path.join(folder, f"{name}.dat")
    code, log = attempt(name, deck("linearizer sweep", sources(start, ramp=False) + anchored(settle), [
        "optran 1 0 0 0 0 0",
        f"dc vteq {start:g} {stop:g} {step:g}",
        "let teq = v(teq)",
        "let isel_ua = -i(visel) * 1e6",
        "let sel = v(sel)",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data} teq isel_ua sel"]), timeout=600)
    check_newton(log, name)
    if code != 0 and "simulation(s) aborted" not in log:
        raise MeasureError(f"ngspice failed in {name}; see {name}.log")
    if not os.path.exists(data):
        raise MeasureError(f"DC sweep {name} wrote no data; see {name}.log")
    table = read_wrdata(data)
    return [column(table, key) for key in ("teq", "isel_ua", "sel")]


def figures():
    cold = sweep("lines_cold", -40.0, 125.0)
    hot = sweep("lines_hot", 125.0, -40.0)
    return selected_line(cold, hot, float(os.environ["SIGNOFF_VDD"]))


def main():
    return report("lines bench", figures)


if __name__ == "__main__":
    sys.exit(main())
