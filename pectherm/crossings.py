# ============================================================================
# crossings.py   Channel power-ups at the crossing corners
# ============================================================================
"""Crossing runs of the channel, outside CI (make crossings).

Each crossing mixes MOS, passive and HBT corners that no signoff corner
holds. The channel is powered up at nominal codes and read once it has
settled: the core's delta-VBE ratio, the comparator's state, the headroom
of the line nodes and of ISEL, and OUT against the ideal line. A crossing
fails when the core does not run, the comparator is undecided, or a node
leaves the window that its block needs.
"""

import os
import shutil
import sys

from pectherm import channel, trim
from pectherm.measure import MeasureError

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
CELLS = ["ptat_core", "converter_ota", "converter_stage", "output_mirror"]

# the drawn cells, extracted with their fingers merged (make extract)
DRAWN = ["line_mirror", "current_comparator", "current_mux"]

# name: MOS, passives and HBT, temperatures, supply
CROSSINGS = {
    "ss_hot":       ("ss", "typ", "typ", (125,), 3.0),
    "ff_bcs_hot":   ("ff", "bcs", "bcs", (125,), 3.0),
    "ff_cold":      ("ff", "typ", "typ", (-40,), 3.0),
    "ff_wcs":       ("ff", "wcs", "wcs", (-40, 125), 3.3),
    "ss_bcs":       ("ss", "bcs", "bcs", (-40, 125), 3.3),
}

EXTRA = {
    "isel": "v(xdut.isel)",
    "cold": "v(xdut.xlin.cold)",
    "hot":  "v(xdut.xlin.hot)",
}

ISEL_MIN = 0.9          # output mirror input, volts
LINE_MIN = 0.9          # line nodes, so the NMOS legs stay cascoded
LINE_HEADROOM = 0.5     # line nodes below the supply, so the PMOS legs do too
OUT_ERROR_C = 10.0      # untrimmed OUT against the ideal line


def header(path, mos, passives, hbt):
    corner = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
    lines = [f"* crossing {mos} MOS, {passives} passives, {hbt} HBT",
             f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
             f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
             f".lib {MODELS}/cornerRES.lib res_{corner[passives]}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner[passives]}",
             f".lib {MODELS}/cornerHBT.lib hbt_{corner[hbt]}",
             f".lib {MODELS}/cornerDIO.lib dio_{mos if mos in ('ss', 'ff') else 'tt'}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             ".option method=gear reltol=1e-4 rshunt=1e12",
             f".include {os.path.abspath('cells/line_params.spice')}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def netlist(path):
    with open(path, "w") as handle:
        for cell in CELLS:
            handle.write(f".include {os.path.abspath(f'cells/{cell}.spice')}\n")
        for cell in DRAWN:
            merged = os.path.abspath(f"build/merged/{cell}.spice")
            if not os.path.exists(merged):
                raise MeasureError(f"{merged} is missing; run make extract")
            handle.write(f".include {merged}\n")


def run_case(name, temp, setting):
    """A settled power-up with the extra headroom probes."""
    sources = ["Vdd vdd 0 pwl(0 0 10u {supply})", "Ven ens 0 pwl(0 0 12u 0 12.02u {supply})"]
    probes = dict(channel.PROBES, **EXTRA)
    control = ["set num_threads=1", f"option temp={temp:g}", "tran 100n 50u 0 50n"]
    for key, probe in probes.items():
        control += [f"meas tran r_{key} avg {probe} from=45u to=50u",
                    f"echo \"reading settled {key} $&r_{key}\""]
    code, log = channel.attempt(name, channel.channel_deck(f"pectherm crossing {name}", setting,
                                                           sources, [], control))
    lowered = log.lower()
    if code != 0 or "error" in lowered or "too small" in lowered:
        raise MeasureError(f"{name}: ngspice failed; see {name}.log")
    values = channel.readings(log, "settled")
    if len(values) != len(probes):
        raise MeasureError(f"{name}: readings missing")
    return values


def verdict(values, temp, supply):
    reasons = channel.judge(values, temp, supply)
    if values["isel"] < ISEL_MIN:
        reasons.append(f"V(ISEL) {values['isel']:.3f} V below {ISEL_MIN} V")
    for line in ("cold", "hot"):
        if not LINE_MIN < values[line] < supply - LINE_HEADROOM:
            reasons.append(f"V({line.upper()}) {values[line]:.3f} V outside its window")
    error = abs(trim.reported_temp(values["out"]) - temp)
    if error > OUT_ERROR_C:
        reasons.append(f"untrimmed OUT {error:.1f} C off the ideal line")
    return reasons


def main():
    folder = os.path.abspath(os.path.join("build", "crossings"))
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
                folder)
    os.environ["SIGNOFF_DIR"] = folder
    os.environ["PDK"] = "ihp-sg13g2"
    failures = 0
    print(f"{'crossing':<12} {'temp':>5} {'vdd':>4} {'ratio':>6} {'SEL':>5} {'ISEL':>6} {'COLD':>6} {'HOT':>6}"
          f" {'OUT':>7}  verdict")
    for name, (mos, passives, hbt, temps, supply) in CROSSINGS.items():
        os.environ["SIGNOFF_HEADER"] = os.path.join(folder, f"{name}_header.spice")
        os.environ["SIGNOFF_NETLIST"] = os.path.join(folder, "cells.spice")
        header(os.environ["SIGNOFF_HEADER"], mos, passives, hbt)
        netlist(os.environ["SIGNOFF_NETLIST"])
        for temp in temps:
            case = f"{name}_{temp:g}"
            try:
                values = run_case(case, temp, channel.Setting(supply))
                reasons = verdict(values, temp, supply)
            except MeasureError as error:
                values, reasons = None, [str(error)]
            failures += bool(reasons)
            if values is None:
                print(f"{name:<12} {temp:>5g} {supply:>4g}  run failed: {reasons[0]}")
                continue
            print(f"{name:<12} {temp:>5g} {supply:>4g} {channel.ptat_ratio(values, temp):>6.3f}"
                  f" {values['sel']:>5.2f} {values['isel']:>6.3f} {values['cold']:>6.3f} {values['hot']:>6.3f}"
                  f" {values['out']:>7.4f}  {'pass' if not reasons else '; '.join(reasons)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
