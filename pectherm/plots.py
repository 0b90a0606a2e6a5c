# ============================================================================
# plots.py   Datasheet plots from a finished sign-off run
# ============================================================================
"""Datasheet plots, read from the spec folder of a finished `signoff run`.

Each plot reads only files of that run and simulates nothing. A plot whose
files are missing or garbled is not made, and the command fails. The model
plot is the exception: a run without the model bench leaves it out with a
note.
"""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from pectherm import trim  # noqa: E402
from pectherm.measure import SPAN_V, TEMP_HIGH, TEMP_LOW, MeasureError, best_fit, column, read_wrdata  # noqa: E402

RUN = Path("build/signoff/pectherm")
OUT = Path("doc/plots")
LIMITS = Path("signoff/pectherm.limits.toml")
CORNERS = ("tt", "slow_cold", "fast_hot")
SAMPLE_CORNER = "tt"
TABLE_HEADER = ["row", "where", "value", "unit", "netlist"]
LINEARIZER = ("line_mirror", "current_comparator", "current_mux")
SIZE = (6.0, 4.2)
DPI = 90
PALETTE = 128           # colours of the saved PNG


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def read_table(path):
    """Rows of a values.csv as {row: [(value, where)]}."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != TABLE_HEADER:
        raise MeasureError(f"{path}: header is not {','.join(TABLE_HEADER)}")
    table = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(TABLE_HEADER):
            raise MeasureError(f"{path}, line {number}: {len(line)} fields, not {len(TABLE_HEADER)}")
        value = finite(line[2], f"{path}, line {number}: value")
        table.setdefault(line[0], []).append((value, line[1]))
    return table


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{where} {text!r} is not a finite number")
    return value


def source(folders):
    """Words for the netlists that the runs in folders simulated.

    signoff begins every extracted cell in a run's cells.spice with the line
    '* NAME, extracted by ...'; the other cells are schematics.
    """
    if not folders:
        raise MeasureError("no runs to read")
    found = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        found.add(frozenset(re.findall(r"^\* (\S+), extracted by ", path.read_text(), re.MULTILINE)))
    if len(found) != 1:
        raise MeasureError(f"{folders[0].parent}: runs differ in which cells are extracted")
    extracted = found.pop()
    if not extracted:
        return "schematic of every block"
    if extracted == set(LINEARIZER):
        return "extracted linearizer in the channel, other blocks schematic"
    return f"extracted {', '.join(sorted(extracted))} in the channel, other blocks schematic"


def read_sweep(path, sweep="temp"):
    """Temperature and OUT of a table that rises from -40 to 125 degC."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    data = read_wrdata(path)
    try:
        temp, out = column(data, sweep), column(data, "out")
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if np.any(np.diff(temp) <= 0) or temp[0] > TEMP_LOW + 1e-6 or temp[-1] < TEMP_HIGH - 1e-6:
        raise MeasureError(f"{path}: temperature does not rise from {TEMP_LOW:g} to {TEMP_HIGH:g} degC")
    return temp, out


def logged_figure(path, name):
    """The one value that a run's log prints as 'name = number'."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines '{name} = number', not one")
    return finite(found[0], f"{path}: {name} =")


def sample_folders(folder):
    found = list(folder.glob(f"{SAMPLE_CORNER}_sample_*"))
    return sorted(found, key=lambda path: int(path.name.rsplit("_", 1)[1]))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def transfer_plot(run, corners):
    folders = [run / "spec" / "transfer" / corner for corner in corners]
    sweeps = {folder.name: read_sweep(folder / "transfer.dat") for folder in folders}
    words = source(folders)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.4), sharex=True, height_ratios=(3, 2))
    for corner, (temp, volts) in sweeps.items():
        slope, intercept = best_fit(temp, volts)
        deviation = (volts - (slope * temp + intercept)) / (slope * (temp[-1] - temp[0])) * 100.0
        upper.plot(temp, volts, lw=1.2, label=f"{corner}, deviation up to {np.max(np.abs(deviation)):.2f} %")
        lower.plot(temp, deviation, lw=1.2)
    upper.plot(temp, trim.target(temp), "k:", lw=1, label="target, 0.5 V + 5 mV/°C × (T − 25 °C)")
    upper.set_ylabel("OUT, untrimmed (V)")
    upper.set_title(f"Untrimmed output at nominal codes\n{words}", fontsize=9)
    upper.legend(fontsize=7, loc="upper left")
    lower.axhline(0.0, color="k", lw=0.6)
    lower.set_ylabel("deviation from best fit\n(% of span)")
    lower.set_xlabel("temperature (°C)")
    return figure


def trim_plot(run, corners, supplies, samples, limit):
    folder = run / "spec" / "trim"
    sweeps = {corner: read_sweep(folder / corner / f"trimmed_{supplies[corner]:g}.dat") for corner in corners}
    found = sample_folders(folder)
    if len(found) != samples:
        raise MeasureError(f"{folder}: {len(found)} mismatch samples, not {samples}")
    sample_sweeps = [read_sweep(path / f"trimmed_{supplies[SAMPLE_CORNER]:g}.dat") for path in found]
    words = source([folder / corner for corner in corners] + found)
    corner_errors = {corner: (temp, trim.reported_temp(volts) - temp) for corner, (temp, volts) in sweeps.items()}
    sample_errors = [(temp, trim.reported_temp(volts) - temp) for temp, volts in sample_sweeps]

    figure, axis = plt.subplots(figsize=SIZE)
    for index, (temp, error) in enumerate(sample_errors):
        label = f"{samples} mismatch samples, {SAMPLE_CORNER}" if index == 0 else None
        axis.plot(temp, error, color="0.7", lw=0.8, zorder=1, label=label)
    for corner, (temp, error) in corner_errors.items():
        label = f"{corner}, {supplies[corner]:g} V, largest {np.max(np.abs(error)):.2f} °C"
        axis.plot(temp, error, lw=1.4, zorder=2, label=label)
    for level in (-limit, limit):
        axis.axhline(level, color="r", lw=0.9, ls="--", label=f"limit ±{limit:g} °C" if level > 0 else None)
    fit_limits(axis.set_ylim, limit, *(error for _, error in [*corner_errors.values(), *sample_errors]))
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("reported − actual temperature (°C)")
    axis.set_title(f"Error after the 25/110 °C trim, at the corner supply\n{words}", fontsize=9)
    axis.legend(fontsize=7, loc="lower center", ncol=3)
    return figure


def step_plot(run, row, samples, low_limit, high_limit):
    table = read_table(run / "spec" / "values.csv")
    folder = run / "spec" / "step"
    found = sample_folders(folder)
    if len(found) != samples:
        raise MeasureError(f"{folder}: {len(found)} mismatch samples, not {samples}")
    steps = [logged_figure(path / "command.log", "step_pct") for path in found]
    mean, sigma = statistics.fmean(steps), statistics.stdev(steps)
    spread = (mean - 3 * sigma, mean + 3 * sigma)

    # The table holds only the 3-sigma bounds, so they must agree with the logs read here.
    listed = sorted(value for value, _ in table.get(row, []))
    if len(listed) != 2 or not np.allclose(listed, spread, rtol=1e-4, atol=1e-6):
        raise MeasureError(f"values.csv: row {row} holds {listed}, "
                           f"the step logs give {spread[0]:.5g} and {spread[1]:.5g}")
    words = source(found)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(steps, bins=12, color="C0", edgecolor="white", label=f"{samples} mismatch samples, {SAMPLE_CORNER}")
    axis.axvspan(*spread, color="C1", alpha=0.2, label=f"mean ± 3σ, {spread[0]:.2f} to {spread[1]:.2f} %")
    axis.axvline(low_limit, color="r", lw=0.9, ls="--", label=f"limit {low_limit:g} to {high_limit:g} %")
    axis.axvline(high_limit, color="r", lw=0.9, ls="--")
    fit_limits(axis.set_xlim, max(abs(low_limit), abs(high_limit)), steps, spread)
    axis.set_xlabel("output step at the segment change (% of span)")
    axis.set_ylabel("samples")
    axis.set_title(f"Segment step before trim\n{words}", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    return figure


def model_plot(run, corners, limit_pct):
    folder = run / "spec" / "model"
    if not folder.is_dir():
        print(f"note: model.png not made, the run has no model bench ({folder} is missing)")
        return None
    errors = {}
    for corner in corners:
        temp, transistors = read_sweep(folder / corner / "channel.dat")
        path = folder / corner / "model_sweep.dat"
        swept, model = read_sweep(path, "temp-sweep")
        if len(swept) != len(temp) or np.max(np.abs(swept - temp)) > 1e-6:
            raise MeasureError(f"{path}: temperatures differ from those of channel.dat")
        errors[corner] = (temp, (model - transistors) * 1e3)
    words = source([folder / corner for corner in corners])

    limit_mv = limit_pct / 100.0 * SPAN_V * 1e3
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (temp, error) in errors.items():
        axis.plot(temp, error, lw=1.2, label=f"{corner}, largest {np.max(np.abs(error)):.2f} mV")
    for level in (-limit_mv, limit_mv):
        label = f"limit ±{limit_pct:g} % of the {SPAN_V * 1e3:.0f} mV span" if level > 0 else None
        axis.axhline(level, color="r", lw=0.9, ls="--", label=label)
    fit_limits(axis.set_ylim, limit_mv, *(error for _, error in errors.values()))
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("model − transistors (mV)")
    axis.set_title(f"Verilog-A model against the transistor channel, nominal codes\n{words}", fontsize=9)
    axis.legend(fontsize=7, loc="lower center", ncol=2)
    return figure


def fit_limits(set_limits, limit, *data):
    """Axis limits around zero that show the limit, room for the legend and every point."""
    reach = max(1.75 * abs(limit), 1.1 * max(np.max(np.abs(values)) for values in data))
    set_limits(-reach, reach)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def save(figure, path, label):
    for axis in figure.axes:
        axis.grid(alpha=0.3)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.set_dpi(DPI)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.canvas.draw()

    # A palette PNG of a line plot is about a third the size of the RGBA one from savefig.
    pixels = np.asarray(figure.canvas.buffer_rgba())[..., :3]
    Image.fromarray(pixels).quantize(PALETTE).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pectherm.plots", description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", type=Path, default=RUN, help=f"run folder (default {RUN})")
    parser.add_argument("--run", required=True, help="what made the run, for the footer (e.g. 'CI run of abc1234')")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder of the PNG files (default {OUT})")
    parser.add_argument("--limits", type=Path, default=LIMITS, help=f"corners and limits (default {LIMITS})")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, for a run of fewer")
    parser.add_argument("--trim-samples", type=int, help="mismatch samples of the trim bench (default: the limits')")
    args = parser.parse_args(argv)

    try:
        with open(args.limits, "rb") as handle:
            config = tomllib.load(handle)
        supplies = {corner["name"]: float(corner["vdd"]) for corner in config["corner"]}
        rows = {row["name"]: row for row in config["spec"]}
        corners = args.corners.split(",")
        unknown = [corner for corner in corners if corner not in supplies]
        if unknown:
            raise MeasureError(f"corners {unknown} are not in {args.limits}")
        trim_samples = args.trim_samples
        if trim_samples is None:
            trim_samples = rows["temperature_error_mismatch"]["samples"]
        step = rows["segment_step"]
    except KeyError as error:
        print(f"plots: {args.limits} has no entry {error}", file=sys.stderr)
        return 1
    except (MeasureError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plots = {
        "transfer":     lambda: transfer_plot(args.folder, corners),
        "trim_error":   lambda: trim_plot(args.folder, corners, supplies, trim_samples,
                                          rows["temperature_error"]["max"]),
        "segment_step": lambda: step_plot(args.folder, "segment_step", step["samples"], step["min"], step["max"]),
        "model":        lambda: model_plot(args.folder, corners, rows["model_agreement"]["max"]),
    }
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name, draw in plots.items():
        path = args.out / f"{name}.png"
        try:
            figure = draw()
            if figure is None:
                path.unlink(missing_ok=True)
            else:
                save(figure, path, args.run)
                print(f"wrote {path}")
        except (MeasureError, OSError, ValueError) as error:
            # an older plot must not stand in for one that this run cannot make
            path.unlink(missing_ok=True)
            print(f"plots: {name}.png not made: {error}", file=sys.stderr)
            failed.append(name)
        finally:
            plt.close("all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
