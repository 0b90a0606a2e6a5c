# ============================================================================
# loopbench.py   Converter loop gain on a started core
# ============================================================================
"""Command testbench of loop_stability, run by signoff at each corner and temperature.

ngspice finds no operating point of the channel from zero, and its fallbacks
can return the core's dead state. The channel is therefore powered up in a
transient with the loop closed, its node voltages become nodesets, and the
AC run starts Newton from them and fails if Newton needs a fallback. The
core's delta-VBE ratio at the end of the power-up is printed with the margin.
"""

import math
import os
import sys

import numpy as np

from pectherm.measure import MeasureError, phase_margin, read_wrdata, column
from pectherm.channel import SETTLE_SPAN, SETTLE_STEP, anchored, held
from pectherm.spice import check_newton, includes, run

BOLTZMANN_EV = 8.617333e-5

CHANNEL = [
    "xcore  vdd 0 en ip_conv ip_tail ip_lin ip_offs ptat_core",
    "xota   vdd 0 en ip_tail ip_conv vr2 ota_out converter_ota",
    "xstage vdd 0 en ip_conv gate vr2 iv_lin iv_offs converter_stage",
    "xlin   vdd 0 en ip_lin iv_lin isel sel linearizer",
    "xout   vdd 0 en isel ip_offs iv_offs g7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out output_mirror",
    "Cload  out 0 5p",
    "Rg7    vdd g7 1k",
    # replica of the second stage on the OTA output, its outputs into diodes
    "xdummy vdd 0 en dummy_conv ota_out dummy_r2 dummy_lin dummy_offs converter_stage",
    "Idummy vdd dummy_conv 4u",
    "XPdl   dummy_lin  dummy_lin  vdd vdd sg13_hv_pmos w=4u l=2u m=2",
    "XPdo   dummy_offs dummy_offs vdd vdd sg13_hv_pmos w=4u l=2u",
]

# loop closed for the power-up
CLOSED = ["Vdd vdd 0 pwl(0 0 10u {vdd})", "Ven ens 0 pwl(0 0 12u 0 12.02u {vdd})", "Ren ens en 1k",
          "Vbreak ota_out gate 0"]

# the closed loop at its final supply, for settling tails
STEADY = ["Vdd vdd 0 {vdd}", "Ven ens 0 {vdd}", "Ren ens en 1k", "Vbreak ota_out gate 0"]
TAILS = 2

# The inductor closes the loop at DC and opens it for AC; the test signal
# enters through the capacitor.
OPENED = [".option itl1=500", "Vdd vdd 0 {vdd}", "Ven ens 0 {vdd}", "Ren ens en 1k",
          "Lbreak ota_out gate 1G", "Cinj gate inject 1G", "Vinj inject 0 dc 0 ac 1"]


def deck(title, temp, sources, extra, control):
    lines = [f"* {title}"] + includes() + [f".temp {temp:g}"] + sources + CHANNEL + extra
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    settle = os.path.join(folder, "settle.ic")
    try:
        thermal = BOLTZMANN_EV * (temp + 273.15) * math.log(8)
        log = run("loop_settle", deck("pectherm loop power-up", temp, CLOSED, [], [
            "tran 100n 100u 0 50n",
            f"let ratio = (v(xcore.q1) - v(xcore.q2)) / {thermal:.9g}",
            "meas tran ratio_end find ratio at=99u",
            "echo \"ptat_ratio $&ratio_end\"",
            f"wrnodev {settle}"]))
        # Slow inner nodes can leave the 100 us state too far from DC for
        # Newton; the transient then goes on in 300 us tails from where it ended.
        nodes = settle
        for tail in range(TAILS + 1):
            if tail:
                ended = nodes
                nodes = os.path.join(folder, f"tail_{tail}.ic")
                run(f"loop_tail_{tail}", deck("pectherm loop settling tail", temp, STEADY, held(ended), [
                    f"tran {SETTLE_STEP} {SETTLE_SPAN:.9g} 0 {SETTLE_STEP}", f"wrnodev {nodes}"]))
            ac_log = run(f"loop_ac_{tail}", deck("pectherm loop gain", temp, OPENED, anchored(nodes), [
                "ac dec 40 1 1g",
                "let ratio = v(ota_out) / v(gate)",
                "let gain_db = db(ratio)",
                "let phase_deg = 180 / pi * cph(ratio)",
                "set wr_singlescale", "set wr_vecnames",
                f"wrdata {os.path.join(folder, 'loop.dat')} gain_db phase_deg"]))
            try:
                check_newton(ac_log, f"loop_ac_{tail}")
                break
            except MeasureError:
                if tail == TAILS:
                    raise
        ratios = [float(line.split()[1]) for line in log.splitlines() if line.startswith("ptat_ratio ")]
        if len(ratios) != 1 or not np.isfinite(ratios[0]):
            raise MeasureError("no delta-VBE ratio in loop_settle.log")
        data = read_wrdata(os.path.join(folder, "loop.dat"))
        margin, unity, dc_gain = phase_margin(column(data, "frequency"), column(data, "gain_db"),
                                              column(data, "phase_deg"))
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    print(f"ptat_ratio = {ratios[0]:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_khz = {unity / 1e3:.4g}")
    print(f"dc_gain_db = {dc_gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
