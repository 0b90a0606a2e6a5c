# ============================================================================
# loopbench.py   Converter loop gain on a started core
# ============================================================================
"""Command testbench of loop_stability, run by signoff at each corner and temperature.

ngspice finds no operating point of the channel from zero, and its fallbacks
can return the core's dead state. The channel is therefore powered up in a
transient with the loop closed by a 0 V source between the OTA output and
the stage's gate, and every later deck keeps exactly that DC circuit. The
loop gain comes from a series voltage and a shunt current injection at the
source (Middlebrook's double injection), so the OTA output keeps the
stage's own gate as its load.

A DC solution is accepted only where every node of the core, the converter
and the output mirror lies within 1 mV of the transient it came from. The
largest deviation and the core's delta-VBE ratio at that solution are
printed with the margin.
"""

import math
import os
import re
import sys

import numpy as np

from pectherm.channel import PTAT_RATIO, SETTLE_SPAN, SETTLE_STEP, anchored, attempt, held
from pectherm.measure import MeasureError, column, phase_margin, read_wrdata
from pectherm.spice import FALLBACKS, includes, run

BOLTZMANN_EV    = 8.617333e-5
MAX_DEVIATION_V = 1e-3          # operating point against the transient, per node
SAME_POINT_V    = 10e-6         # operating point before and after the AC runs

CHANNEL = [
    "xcore  vdd 0 en ip_conv ip_tail ip_lin ip_offs ptat_core",
    "xota   vdd 0 en ip_tail ip_conv vr2 ota_out converter_ota",
    "xstage vdd 0 en ip_conv gate vr2 iv_lin iv_offs converter_stage",
    "xlin   vdd 0 en ip_lin iv_lin isel sel linearizer",
    "xout   vdd 0 en isel ip_offs iv_offs g7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out output_mirror",
    "Cload  out 0 5p",
    "Rg7    vdd g7 1k",
]

# Nodes held to the transient: the core, converter and output mirror with
# their pins. The comparator is left out, because its hysteresis stack still
# recharges when the transient ends.
COMPARED = ("xcore", "xota", "xstage", "xout")
PINS = sorted({net for line in CHANNEL if line.split()[0] in COMPARED for net in line.split()[1:-1]} - {"0"})

# loop closed for the power-up
CLOSED = ["Vdd vdd 0 pwl(0 0 10u {vdd})", "Ven ens 0 pwl(0 0 12u 0 12.02u {vdd})", "Ren ens en 1k",
          "Vbreak ota_out gate 0"]

# The closed loop at its final supply. Vbreak carries the series injection
# and Iinj the shunt one; both are 0 at DC, so every deck has the DC circuit
# of the power-up.
STEADY = ["Vdd vdd 0 {vdd}", "Ven ens 0 {vdd}", "Ren ens en 1k",
          "Vbreak ota_out gate dc 0 ac 1", "Iinj 0 gate dc 0 ac 0"]
TAILS = 2

SWEEP       = "ac dec 40 1 1g"
NEAR_C      = 5.0               # Newton start towards 27 C where Newton fails at the temperature
NEWTON_ONLY = ["optran 1 0 0 0 0 0"]
STEPPING    = ["optran 1 1 1 0 0 0"]

IC_LINE = re.compile(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def injection_ratios(out_v, gate_v, break_i, inject_i=1.0):
    """Tv and Ti of the two runs, in ngspice's signs.

    out_v and gate_v are the node voltages of the series run, break_i the
    current of Vbreak (into ota_out, out at gate) and inject_i the current
    that Iinj pushes into gate in the shunt run.
    """
    tv = -np.asarray(out_v) / np.asarray(gate_v)
    forward = np.asarray(break_i)
    ti = -forward / (forward + inject_i)
    return tv, ti


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def complex_column(data, name):
    return column(data, name + "_re") + 1j * column(data, name + "_im")


def loop_margin(series_path, shunt_path):
    """Phase margin, unity frequency and DC gain in dB from the two AC runs."""
    series, shunt = read_wrdata(series_path), read_wrdata(shunt_path)
    freq = column(series, "frequency")
    if not np.array_equal(freq, column(shunt, "frequency")):
        raise MeasureError("the two injections were swept at different frequencies")
    tv, ti = injection_ratios(complex_column(series, "out"), complex_column(series, "gate"),
                              complex_column(shunt, "break"))
    loop = middlebrook(tv, ti)
    if not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain that is not finite")
    return phase_margin(freq, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))


# ----------------------------------------------------------------------------
# Operating point against the transient
# ----------------------------------------------------------------------------

def read_nodes(path):
    """Node voltages of a wrnodev file; branch currents are left out."""
    nodes = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            match = IC_LINE.match(line)
            if match is None:
                raise MeasureError(f"{path}: unreadable line: {line.strip()}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: unreadable value: {line.strip()}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: value that is not finite: {line.strip()}")
            if "#branch" not in match.group(1).lower():
                nodes[match.group(1).lower()] = value
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return nodes


def compared(name):
    return name in PINS or name.split(".")[0] in COMPARED


def max_deviation(point, settled):
    """Largest deviation of point from settled over the compared nodes, and its node."""
    names = {name for name in settled if compared(name)} | {name for name in point if compared(name)}
    missing = sorted(name for name in names if name not in point or name not in settled)
    if missing:
        raise MeasureError(f"node missing from one of the two states: {', '.join(missing[:5])}")
    blocks = {name.split(".")[0] for name in names}
    absent = [block for block in COMPARED if block not in blocks]
    if absent:
        raise MeasureError(f"no nodes of {', '.join(absent)}")
    worst = max(sorted(names), key=lambda name: abs(point[name] - settled[name]))
    return abs(point[worst] - settled[worst]), worst


def compare_point(point_path, settled_path):
    """Largest deviation of an operating point from the transient and its node; over 1 mV fails."""
    deviation, worst = max_deviation(read_nodes(point_path), read_nodes(settled_path))
    if deviation > MAX_DEVIATION_V:
        raise MeasureError(f"{worst} {deviation * 1e3:.3f} mV from the transient")
    return deviation, worst


def same_point(first, second):
    """Fails unless two solutions of one session agree on every node to SAME_POINT_V."""
    if set(first) != set(second):
        raise MeasureError("the operating points before and after the AC runs have different nodes")
    worst = max(sorted(first), key=lambda name: abs(first[name] - second[name]))
    if abs(first[worst] - second[worst]) > SAME_POINT_V:
        raise MeasureError(f"operating point moved by {abs(first[worst] - second[worst]) * 1e6:.1f} uV at {worst}"
                           " across the AC runs")


def ptat_ratio(nodes, temp):
    thermal = BOLTZMANN_EV * (temp + 273.15) * math.log(8)
    try:
        return (nodes["xcore.q1"] - nodes["xcore.q2"]) / thermal
    except KeyError:
        raise MeasureError("no core node q1 or q2 in the operating point") from None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(title, temp, sources, extra, control):
    lines = [f"* {title}"] + includes() + [f".temp {temp:g}"] + sources + CHANNEL + extra
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def loop_runs(name, temp, nodes, before, folder):
    """wrnodev file of the operating point and the log, or None where the runs failed.

    Both AC runs follow the op in the same ngspice session with Newton alone,
    and an op after them must land within SAME_POINT_V of the one written.
    """
    point, after = os.path.join(folder, name + ".ic"), os.path.join(folder, name + "_after.ic")
    for stale in (point, after, os.path.join(folder, "series.dat"), os.path.join(folder, "shunt.dat")):
        if os.path.exists(stale):
            os.remove(stale)
    control = before + ["op", f"wrnodev {point}"] + NEWTON_ONLY
    control += ["set wr_singlescale", "set wr_vecnames", SWEEP,
                "let out_re = real(v(ota_out))", "let out_im = imag(v(ota_out))",
                "let gate_re = real(v(gate))", "let gate_im = imag(v(gate))",
                f"wrdata {os.path.join(folder, 'series.dat')} out_re out_im gate_re gate_im",
                "alter vbreak acmag = 0", "alter iinj acmag = 1", SWEEP,
                "let break_re = real(i(vbreak))", "let break_im = imag(i(vbreak))",
                f"wrdata {os.path.join(folder, 'shunt.dat')} break_re break_im",
                "op", f"wrnodev {after}"]
    code, log = attempt(name, deck("pectherm loop gain", temp, STEADY, anchored(nodes), control), timeout=600)
    lowered = log.lower()
    if code != 0 or "error" in lowered or "aborted" in lowered or not os.path.exists(point):
        return None, log
    same_point(read_nodes(point), read_nodes(after))
    return point, log


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def newton_near(name, temp, nodes, folder):
    """wrnodev file of Newton from nodes at a temperature NEAR_C towards 27 C, or None."""
    near = temp - NEAR_C if temp > 27 else temp + NEAR_C
    point = os.path.join(folder, name + ".ic")
    control = NEWTON_ONLY + [f"option temp={near:g}", "op", f"wrnodev {point}"]
    code, log = attempt(name, deck("pectherm loop operating point", temp, STEADY, anchored(nodes), control),
                        timeout=600)
    if code != 0 or "error" in log.lower() or not os.path.exists(point):
        return None, near
    return point, near


def operating_point(tail, temp, nodes, folder):
    """The AC runs from the transient's nodes: point file and how it was reached, or (None, None).

    At slow_cold and 125 C Newton from the transient's nodes fails, and so do
    gmin and source stepping. Newton fails there even from the nodesets of
    the DC solution itself, with the core's q2 as the node that stops it,
    while Newton from the solution 5 C cooler converges. That solution is
    therefore tried before the stepping.
    """
    point, _ = loop_runs(f"loop_ac_{tail}", temp, nodes, NEWTON_ONLY, folder)
    if point is not None:
        return point, "Newton"

    start, near = newton_near(f"loop_near_{tail}", temp, nodes, folder)
    if start is not None:
        point, _ = loop_runs(f"loop_ac_{tail}_near", temp, start, NEWTON_ONLY, folder)
        if point is not None:
            return point, f"Newton from the solution at {near:g} C"

    point, log = loop_runs(f"loop_ac_{tail}_stepped", temp, nodes, STEPPING, folder)
    if point is not None:
        lowered = log.lower()
        return point, " and ".join(note for note in FALLBACKS if note in lowered) or "Newton"
    return None, None


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        nodes = os.path.join(folder, "settle.ic")
        run("loop_settle", deck("pectherm loop power-up", temp, CLOSED, [], [
            "tran 100n 100u 0 50n", f"wrnodev {nodes}"]))

        # Slow inner nodes can leave the 100 us state too far from DC; the
        # transient then goes on in 300 us tails from where it ended.
        refusals = []
        for tail in range(TAILS + 1):
            if tail:
                ended = nodes
                nodes = os.path.join(folder, f"tail_{tail}.ic")
                run(f"loop_tail_{tail}", deck("pectherm loop settling tail", temp, STEADY, held(ended), [
                    f"tran {SETTLE_STEP} {SETTLE_SPAN:.9g} 0 {SETTLE_STEP}", f"wrnodev {nodes}"]))
            point, method = operating_point(tail, temp, nodes, folder)
            if point is None:
                refusals.append(f"{os.path.basename(nodes)}: no operating point")
                continue
            try:
                deviation, worst = compare_point(point, nodes)
                break
            except MeasureError as refusal:
                refusals.append(f"{os.path.basename(nodes)}: {refusal}")
        else:
            raise MeasureError("operating point refused; " + "; ".join(refusals))

        ratio = ptat_ratio(read_nodes(point), temp)
        low, high = PTAT_RATIO
        if not low < ratio < high:
            raise MeasureError(f"core not running at the operating point (delta-VBE ratio {ratio:.3f})")
        margin, unity, dc_gain = loop_margin(os.path.join(folder, "series.dat"),
                                             os.path.join(folder, "shunt.dat"))
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    print(f"operating point: {method} ({os.path.basename(nodes)})")
    print(f"ptat_ratio = {ratio:.4f}")
    print(f"max_deviation_mv = {deviation * 1e3:.4f} at {worst}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_khz = {unity / 1e3:.4g}")
    print(f"dc_gain_db = {dc_gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
