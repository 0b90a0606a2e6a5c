# ============================================================================
# records.py   Model records outside CI: trim yield, fine grid
# ============================================================================
"""Records on the behavioural model that are too long for CI.

    python3 -m pectherm.records blocks
    python3 -m pectherm.records yield PARAMS.json [PARAMS.json ...]
    python3 -m pectherm.records fine PARAMS.json [PARAMS.json ...]

blocks is the command bench of model/records.toml: the block simulations of
one mismatch sample, whose parameter set it writes to model_params.json.
yield combines the blocks of those sets into parts and trims each one on
the Python twin of the model. fine trims the model of each corner and sweeps
the compiled model after trim in 0.1 degC steps, rising and falling.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from pectherm import blocks, model, trim
from pectherm.channel import Setting, power_up
from pectherm.measure import MeasureError
from pectherm.modelbench import model_deck
from pectherm.trimbench import error_c

PARTS = 2000
SEED = 20261224
GRID_C = 1.0
FINE_C = 0.1
LOW_C, HIGH_C = -40.0, 125.0
LIMITS_C = (2.0, 1.0)           # the specification's error after trim, and its stretch
OSDI = Path("build/model/pectherm.osdi")

# model parameters by the block simulation that gives them (pectherm.blocks)
BLOCKS = (("dvbe0", "dvbe1", "dvbe2", "vbe0", "vbe1", "vbe2", "vbe3", "rtc1", "rtc2", "rp", "rv", "rload"),
          ("beta_cold", "a_cold", "off_cold", "beta_hot", "a_hot", "off_hot", "theta", "hyst"),
          ("gain0", "gain_step", "unit0", "unit1"))


# ----------------------------------------------------------------------------
# Trim on the model
# ----------------------------------------------------------------------------

def settled(params, temp_c, gain, offs):
    """OUT in the state that a part powered up at temp_c holds."""
    volts, _ = model.sweep(params, [temp_c], gain, offs)
    return volts[0]


def trimmed(params):
    """Codes of the two-point trim read from the model, with the read-back."""
    readings = [trim.Reading(temp, code, settled(params, temp, trim.GAIN_NOMINAL, code))
                for temp in trim.TRIM_TEMPS for code in (0, trim.OFFS_READ, -trim.OFFS_READ)]
    solution = trim.solve(readings)
    readback = [trim.Reading(temp, solution.offs, settled(params, temp, solution.gain, solution.offs))
                for temp in trim.TRIM_TEMPS]
    return trim.corrected(solution, readback)


def grid(step_c):
    return np.round(np.arange(LOW_C, HIGH_C + 0.5 * step_c, step_c), 6)


def error_after_trim(params, solution, temps):
    """Largest reported-temperature error of a rising and a falling sweep."""
    worst = 0.0
    for order in (temps, temps[::-1]):
        volts, _ = model.sweep(params, order, solution.gain, solution.offs)
        worst = max(worst, error_c(order, volts))
    return worst


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

def load_sets(paths):
    if not paths:
        raise MeasureError("no parameter sets given")
    return [model.load(path) for path in paths]


def draw(sets, count, seed=SEED):
    """Parts that take each block's parameters from a sample set drawn for that block.

    The blocks hold different devices, so their mismatch is independent, and
    a part combines the references of one sample, the linearizer of another
    and the output mirror of a third. Within a block the parameters stay
    together: the line coefficients are nearly collinear and hold only as a
    set.
    """
    if len(sets) < 3:
        raise MeasureError(f"{len(sets)} sample sets give no spread; three or more are needed")
    rng = np.random.default_rng(seed)
    parts = []
    for _ in range(count):
        part = {}
        for names in BLOCKS:
            chosen = sets[rng.integers(len(sets))]
            part.update({name: chosen[name] for name in names})
        parts.append(part)
    return parts


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def trim_yield(paths, count=PARTS):
    """Yield of the trim over parts drawn from the block-level spread."""
    errors, refused = [], 0
    for params in draw(load_sets(paths), count):
        try:
            params = model.load(params)
            errors.append(error_after_trim(params, trimmed(params), grid(GRID_C)))
        except (trim.TrimError, model.ModelError):
            refused += 1
    errors = np.array(errors)
    figures = {"sample_sets": len(paths), "parts": count, "trim_refused": refused}
    for limit in LIMITS_C:
        figures[f"yield_{limit:g}c_pct"] = 100.0 * np.count_nonzero(errors <= limit) / count
    figures.update({"error_median_c": float(np.median(errors)),
                    "error_p99_c": float(np.percentile(errors, 99)),
                    "error_worst_c": float(np.max(errors))})
    return figures


def compiled_sweep(params, solution, temps, folder):
    """OUT of the compiled model in a DC temperature sweep along temps."""
    name = f"fine_{temps[0]:g}_{temps[-1]:g}".replace("-", "m")
    data = folder / f"{name}.dat"
    step = temps[1] - temps[0]
    # half a step past the end, so that rounding in the sweep cannot drop the last point
    control = [f"pre_osdi {OSDI.resolve()}", f"dc temp {temps[0]:g} {temps[-1] + 0.5 * step:g} {step:g}",
               "let out = v(out)", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} out"]
    deck = folder / f"{name}.sp"
    deck.write_text(model_deck(params, Setting(3.3, solution.gain, solution.offs), control))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower() or not data.exists():
        raise MeasureError(f"compiled model sweep failed; see {folder / name}.log")
    rows = np.loadtxt(data, skiprows=1)
    if rows.ndim != 2 or len(rows) != len(temps) or np.max(np.abs(rows[:, 0] - temps)) > 1e-6:
        raise MeasureError(f"{data}: the sweep's {len(rows)} points are not the {len(temps)} of the grid")
    return rows[:, 1]


def fine_grid(paths, folder=Path("build/records")):
    """Error after trim of each corner's model on a 0.1 degC grid, compiled and twin."""
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing; run make model")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    temps = grid(FINE_C)
    for path in paths:
        params = model.load(path)
        label = Path(path).parent.name
        (folder / label).mkdir(exist_ok=True)
        solution = trimmed(params)
        worst, apart = 0.0, 0.0
        for order in (temps, temps[::-1]):
            volts = compiled_sweep(params, solution, order, folder / label)
            twin, _ = model.sweep(params, order, solution.gain, solution.offs)
            worst = max(worst, error_c(order, volts))
            apart = max(apart, float(np.max(np.abs(volts - np.array(twin)))))
        figures.update({f"{label}_gain_code": solution.gain, f"{label}_offs_code": solution.offs,
                        f"{label}_error_c": worst, f"{label}_twin_uv": apart * 1e6})
    return figures


def blocks_bench():
    """Block parameters of one sample, loaded as the channel loads them at -40 and 125 degC."""
    supply = float(os.environ["SIGNOFF_VDD"])
    cold = power_up("load_cold", LOW_C, Setting(supply))
    hot = power_up("load_hot", HIGH_C, Setting(supply))
    params, fit = blocks.characterize(supply, blocks.channel_loads(cold.nodes, hot.nodes))
    params = model.load(params)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model_params.json"), "w") as handle:
        json.dump(params, handle, indent=2)
    return dict(params, breakpoint_c=model.breakpoint_c(params), hysteresis_c=model.hysteresis_c(params))


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    records = {"blocks": lambda paths: blocks_bench(), "yield": trim_yield, "fine": fine_grid}
    if not args or args[0] not in records or (args[0] == "blocks") != (len(args) == 1):
        print("usage: python3 -m pectherm.records blocks | yield|fine PARAMS.json ...", file=sys.stderr)
        return 2
    try:
        figures = records[args[0]](args[1:])
    except (MeasureError, trim.TrimError, model.ModelError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
