# ============================================================================
# plots.py   Datasheet plots from the testbench runs
# ============================================================================
"""Datasheet plots from `signoff sim` runs of the transfer and trim benches.

Run after `signoff sim signoff/pectherm.toml transfer --corner C` and the same
for trim, at each corner; `make plots` does both.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from pectherm import trim  # noqa: E402
from pectherm.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RUNS = Path("build/signoff")
OUT = Path("doc/plots")


def corner_file(bench, corner, name):
    return RUNS / f"pectherm.sim.{bench}" / "spec" / bench / corner / name


def transfer_plot():
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        data = read_wrdata(corner_file("transfer", corner, "transfer.dat"))
        temp, out = data["temp"], data["out"]
        upper.plot(temp, out, label=corner)
        fit = np.polyval(np.polyfit(temp, out, 1), temp)
        lower.plot(temp, (out - fit) / 0.825 * 100, label=corner)
    upper.plot(temp, trim.target(temp), "k:", label="target")
    upper.set_ylabel("OUT, untrimmed (V)")
    lower.set_ylabel("deviation from fit (% of span)")
    lower.set_xlabel("temperature (°C)")
    upper.legend(fontsize=8)
    upper.set_title("Transfer at nominal codes, schematic", fontsize=9)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "transfer.png", dpi=90)


def trim_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        folder = corner_file("trim", corner, "")
        sweeps = sorted(folder.glob("sweep_[0-9]*.dat"))
        for path in sweeps:
            data = read_wrdata(path)
            supply = path.stem.split("_")[1]
            error = trim.reported_temp(data["out"]) - data["temp"]
            axis.plot(data["temp"], error, label=f"{corner} {supply} V", lw=1)
    axis.axhline(2.0, color="k", lw=0.8, ls=":")
    axis.axhline(-2.0, color="k", lw=0.8, ls=":")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("error after trim (°C)")
    axis.set_title("Error after the 25/110 °C trim, schematic", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "trim_error.png", dpi=90)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    transfer_plot()
    trim_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
