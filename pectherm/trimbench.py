# ============================================================================
# trimbench.py   Trim testbench: readings, codes, error after trim
# ============================================================================
"""Command testbench of the trim rows, run by signoff for each corner and sample.

The first two ngspice runs take the trim readings, one power-up at each trim
temperature at nominal codes that then steps OFFS to either sign. They are
the bench's only power-ups: every later state is moved from them in a short
transient or reached by Newton.

pectherm.trim turns the readings into codes, a read-back at the chosen codes
may move OFFS by one, and further runs on the same header and netlist sweep
the trimmed channel over temperature and read OUT at the end codes. At a
corner the trimmed channel is also swept at the other supplies and
untrimmed, OUT is read on both sides of every binary carry of GAIN and OFFS,
and the offset unit of either sign is read at -40 and 125 degC. Each reading is taken from a settled transient or from
Newton steps from one, because the channel has no DC operating point that
ngspice finds from zero.
"""

import os
import subprocess
import sys

import numpy as np

from pectherm import trim
from pectherm.channel import Setting, State, move, sweep, write_states
from pectherm.measure import MeasureError
from pectherm.spice import includes, run

SWEEP = (-40.0, 125.0, 15.0)
SUPPLIES = (3.0, 3.3, 3.6)
STEP_TEMP = 125.0
VOLTS_PER_C = trim.TARGET_SLOPE


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def error_c(temps, volts):
    """Largest reported-temperature error against the target line."""
    temps, volts = np.asarray(temps, dtype=float), np.asarray(volts, dtype=float)
    if len(temps) == 0 or len(temps) != len(volts):
        raise MeasureError("error needs equal, non-empty temperature and output lists")
    return float(np.max(np.abs(trim.reported_temp(volts) - temps)))


def supply_shift_c(sweeps):
    """Largest spread of reported temperature between supplies, at one temperature."""
    if len(sweeps) < 2:
        raise MeasureError("supply shift needs sweeps at two supplies or more")
    stacked = np.array([np.asarray(volts, dtype=float) for volts in sweeps.values()])
    if stacked.ndim != 2:
        raise MeasureError("supply sweeps differ in length")
    return float(np.max(stacked.max(axis=0) - stacked.min(axis=0)) / VOLTS_PER_C)


def step_c(pairs):
    """Largest change of reported temperature for one code step."""
    if not pairs:
        raise MeasureError("no code steps read")
    return max(abs(high - low) for low, high in pairs) / VOLTS_PER_C


def measured_margins(solution, gain_ends, offs_ends):
    """Range margins in LSB from readings at the end codes.

    gain_ends: OUT at GAIN 0, 128 and 255 (OFFS 0); offs_ends: OUT at OFFS
    -127, 0 and +127 (GAIN 128), all at one temperature.
    """
    g_low, g_mid, g_high = gain_ends
    o_low, o_mid, o_high = offs_ends
    if not (g_low < g_mid < g_high and o_low < o_mid < o_high):
        raise MeasureError("end-code readings are not in order")
    ratio_low, ratio_high = g_low / g_mid, g_high / g_mid
    gain_lsb = (ratio_high - ratio_low) / trim.GAIN_MAX
    needed = trim.gain_factor(solution.gain_ideal)
    gain_margin = min(ratio_high - needed, needed - ratio_low) / gain_lsb
    needed_offs = solution.offs_ideal * solution.unit_v
    offs_margin = min(o_high - o_mid - needed_offs, needed_offs - (o_low - o_mid)) / solution.unit_v
    return gain_margin, offs_margin


def carry_codes(maximum):
    """Code pairs on both sides of each binary carry, and the end codes."""
    pairs = [(0, 1)]
    bit = 2
    while bit <= maximum:
        pairs.append((bit - 1, bit))
        bit *= 2
    pairs.append((maximum - 1, maximum))
    return pairs


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pins(gain, offs):
    """Pin levels (0 or 1) of both code buses, GAIN7 first."""
    value = (gain << 8) | trim.offs_pins(offs)
    return [(value >> bit) & 1 for bit in range(15, -1, -1)]


PIN_NAMES = [f"g{bit}" for bit in range(7, -1, -1)] + [f"o{bit}" for bit in range(7, -1, -1)]


def stepped_pins(settings, supply, start, dwell):
    """Code pins that walk through settings, one every dwell seconds."""
    lines = []
    for index, name in enumerate(PIN_NAMES):
        points = []
        for step, (_, gain, offs) in enumerate(settings):
            level = supply * pins(gain, offs)[index]
            begin = start + step * dwell
            points += [f"{begin + 20e-9:.9g} {level:g}", f"{begin + dwell:.9g} {level:g}"]
        first = supply * pins(settings[0][1], settings[0][2])[index]
        lines += [f"V{name} {name}s 0 pwl(0 {first:g} {' '.join(points)})", f"R{name} {name}s {name} 1k"]
    return lines


def deck(title, supply, pin_lines, control):
    """A deck on signoff's header and netlist; the supply powers up in 10 us, then EN."""
    lines = [f"* {title}"] + includes()
    lines += [f".param supply = {supply}",
              "Vdd vdd 0 pwl(0 0 10u {supply})", "Ven ens 0 pwl(0 0 12u 0 12.02u {supply})", "Ren ens en 1k",
              "xdut vdd 0 en g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out pectherm",
              "Cload out 0 5p"]
    lines += pin_lines + [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(label, start, stop):
    return [f"meas tran out_v avg v(out) from={start:.9g} to={stop:.9g}",
            f"echo \"reading {label} $&out_v\""]


def readings_run(corner_vdd):
    """Nominal codes and OFFS of either sign at both trim temperatures.

    Each trim temperature is one power-up at nominal codes that then steps
    OFFS to +32 and -32, and the state in which it ends starts the read-back.
    """
    settings = [("nominal", trim.GAIN_NOMINAL, 0), ("positive", trim.GAIN_NOMINAL, trim.OFFS_READ),
                ("negative", trim.GAIN_NOMINAL, -trim.OFFS_READ)]
    start, dwell = 20e-6, 30e-6
    stop = start + dwell * len(settings)
    readings, ends = [], {}
    for temp in trim.TRIM_TEMPS:
        name = f"trim_read_{temp:g}"
        nodes = os.path.join(os.environ["SIGNOFF_DIR"], name + ".ic")
        control = [f"option temp={temp:g}", f"tran 100n {stop:.9g} 0 50n"]
        for index, (label, _, _) in enumerate(settings):
            end = start + (index + 1) * dwell
            control += settled(label, end - 5e-6, end)
        control += [f"wrnodev {nodes}"]
        values = parse_readings(run(name, deck("pectherm trim readings", corner_vdd,
                                               stepped_pins(settings, corner_vdd, start, dwell), control)))
        for label, _, offs in settings:
            readings.append(trim.Reading(temp, offs, values[label]))
        ends[temp] = State(temp, values, nodes)
    return readings, ends, Setting(corner_vdd, *settings[-1][1:])


def readback_run(solution, corner_vdd, ends, before):
    """OUT at the chosen codes at both trim temperatures, moved from the reading states."""
    setting = Setting(corner_vdd, solution.gain, solution.offs)
    return [trim.Reading(temp, solution.offs, move(f"trim_readback_{temp:g}", state, before, setting,
                                                   for_steps=False).out)
            for temp, state in ends.items()]


def sweeps_run(solution, corner_vdd, ends, before, corner_run=True):
    """The trimmed channel over temperature and, at a corner, the other sweeps.

    The trimmed sweep at the corner's supply moves the reading states at 25
    and 110 degC to its codes and to each end, with Newton steps and a DC
    sweep between them (pectherm.channel). At a corner the sweeps at the
    other supplies and the untrimmed one move its end states to their own
    supply or codes; a mismatch sample returns no untrimmed sweep.
    """
    temps = np.arange(*SWEEP)
    temps = np.append(temps, SWEEP[1]) if temps[-1] < SWEEP[1] else temps
    folder = os.environ["SIGNOFF_DIR"]
    trimmed = Setting(corner_vdd, solution.gain, solution.offs)
    cold_temp, hot_temp = trim.TRIM_TEMPS
    states, hot = sweep(f"sweep_{corner_vdd:g}", temps, trimmed, (before, ends[cold_temp], ends[hot_temp]))
    write_states(os.path.join(folder, f"trimmed_{corner_vdd:g}.dat"), states)
    origin = (trimmed, states[0], hot)
    sweeps = {corner_vdd: np.array([state.out for state in states])}
    if not corner_run:
        return temps, sweeps, None, None
    for supply in sorted(set(SUPPLIES) - {corner_vdd}):
        states, _ = sweep(f"sweep_{supply:g}", temps, Setting(supply, solution.gain, solution.offs), origin)
        write_states(os.path.join(folder, f"trimmed_{supply:g}.dat"), states)
        sweeps[supply] = np.array([state.out for state in states])
    nominal, nominal_hot = sweep("nominal", temps, Setting(corner_vdd), origin)
    write_states(os.path.join(folder, "untrimmed.dat"), nominal)
    return temps, sweeps, np.array([state.out for state in nominal]), (nominal[0], nominal_hot)


def units_run(readings, corner_vdd, nominal_ends):
    """The offset unit of either sign at the sweep's ends and the trim temperatures.

    The ends are the untrimmed sweep's states at -40 and 125 degC, moved to
    OFFS +32 and -32.
    """
    outputs = {(r.temp_c, r.offs): r.volts for r in readings}
    nominal = Setting(corner_vdd)
    for state in nominal_ends:
        outputs[(state.temp, 0)] = state.out
        for offs in (trim.OFFS_READ, -trim.OFFS_READ):
            setting = Setting(corner_vdd, trim.GAIN_NOMINAL, offs)
            outputs[(state.temp, offs)] = move(f"unit_{state.temp:g}_{offs:+d}", state, nominal, setting,
                                               for_steps=False).out
    units = {1: {}, -1: {}}
    for (temp, offs), volts in outputs.items():
        if offs:
            units[1 if offs > 0 else -1][temp] = (volts - outputs[(temp, 0)]) / offs
    return units


# end codes of the range margin
END_READINGS = [("gain_0", 0, 0), ("gain_128", trim.GAIN_NOMINAL, 0), (f"gain_{trim.GAIN_MAX}", trim.GAIN_MAX, 0),
                (f"offs_{trim.OFFS_MAX}", trim.GAIN_NOMINAL, trim.OFFS_MAX),
                (f"offs_{-trim.OFFS_MAX}", trim.GAIN_NOMINAL, -trim.OFFS_MAX)]


def steps_run(solution, corner_vdd, corner_run=True):
    """OUT at the step temperature for every code setting, in one transient.

    A mismatch sample reads the end codes of the range margin only.
    """
    settings = step_readings(solution) if corner_run else END_READINGS
    start, dwell = 40e-6, 12e-6
    stop = start + dwell * len(settings)
    # No decision is made at a fixed temperature, so the code steps settle
    # alike at 200 ns (within 1 uV of 50 ns at tt) in half the time.
    control = [f"option temp={STEP_TEMP:g}", f"tran 100n {stop:.9g} 0 200n"]
    for index, (label, _, _) in enumerate(settings):
        end = start + (index + 1) * dwell
        control += settled(label, end - 2e-6, end)
    return parse_readings(run("trim_steps", deck("pectherm trim code steps", corner_vdd,
                                                 stepped_pins(settings, corner_vdd, start, dwell), control)))


def step_readings(solution):
    """Labelled code settings read at the step temperature."""
    readings = []
    for low, high in carry_codes(trim.GAIN_MAX):
        readings += [(f"gain_{low}", low, 0), (f"gain_{high}", high, 0)]
    for low, high in carry_codes(trim.OFFS_MAX):
        for sign in (1, -1):
            readings += [(f"offs_{sign * low}", trim.GAIN_NOMINAL, sign * low),
                         (f"offs_{sign * high}", trim.GAIN_NOMINAL, sign * high)]
    for delta in (-1, 1):
        gain = min(max(solution.gain + delta, 0), trim.GAIN_MAX)
        offs = min(max(solution.offs + delta, -trim.OFFS_MAX), trim.OFFS_MAX)
        readings += [(f"gain_{gain}_at", gain, solution.offs), (f"offs_{offs}_at", solution.gain, offs)]
    readings += [("chosen", solution.gain, solution.offs), ("gain_128", trim.GAIN_NOMINAL, 0)]
    seen, unique = set(), []
    for item in readings:
        if item[0] not in seen:
            seen.add(item[0])
            unique.append(item)
    return unique


def parse_readings(log):
    """Values of the "reading LABEL VALUE" lines of an ngspice log."""
    values = {}
    for line in log.splitlines():
        if line.startswith("reading "):
            fields = line.split()
            if len(fields) != 3:
                raise MeasureError(f"unreadable line: {line}")
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise MeasureError(f"unreadable line: {line}") from None
    return values


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        readings, ends, before = readings_run(corner_vdd)
        solution = trim.solve(readings)
        readback = readback_run(solution, corner_vdd, ends, before)
        chosen = solution.offs
        solution = trim.corrected(solution, readback)
        # The mismatch rows read the error after trim and the range margin
        # alone, so a sample skips the runs of the corners' other figures:
        # the other supplies, the untrimmed sweep, the code steps and the
        # unit's drift.
        corner_run = not os.environ.get("SIGNOFF_SEED")
        temps, sweeps, nominal, nominal_ends = sweeps_run(solution, corner_vdd, ends, before, corner_run)
        units = units_run(readings, corner_vdd, nominal_ends) if corner_run else {}
        values = steps_run(solution, corner_vdd, corner_run)
        gain_margin, offs_margin = measured_margins(
            solution,
            (values["gain_0"], values["gain_128"], values[f"gain_{trim.GAIN_MAX}"]),
            (values[f"offs_{-trim.OFFS_MAX}"], values["gain_128"], values[f"offs_{trim.OFFS_MAX}"]))
        figures = {
            "readback_error_c": trim.readback_error_c(readback),
            "offs_correction": solution.offs - chosen,
            "error_c": error_c(temps, sweeps[corner_vdd]),
            "range_margin_lsb": min(gain_margin, offs_margin),
            "code_margin_lsb": solution.range_margin_lsb,
        }
        if corner_run:
            gain_pairs = [(values[f"gain_{a}"], values[f"gain_{b}"]) for a, b in carry_codes(trim.GAIN_MAX)]
            offs_pairs = [(values[f"offs_{s * a}"], values[f"offs_{s * b}"])
                          for a, b in carry_codes(trim.OFFS_MAX) for s in (1, -1)]
            near = [(values["chosen"], values[key]) for key in values if key.endswith("_at")]
            figures["error_before_c"] = error_c(temps, nominal)
            figures["step_c"] = step_c(gain_pairs + offs_pairs + near)
            figures["supply_shift_c"] = supply_shift_c(sweeps)
        for sign, name in ((1, "positive"), (-1, "negative")):
            for temp in sorted(units.get(sign, {})):
                figures[f"unit_{name}_{temp:g}c_mv".replace("-", "m")] = units[sign][temp] * 1e3
        for sign, name in ((1, "positive"), (-1, "negative")):
            if sign in units:
                figures[f"drift_{name}_c"] = trim.drift_error_c(units[sign], sign * trim.OFFS_MAX, solution.gain)
        if units:
            sign = 1 if solution.offs >= 0 else -1
            figures["drift_chosen_c"] = trim.drift_error_c(units[sign], solution.offs, solution.gain)
    except (MeasureError, trim.TrimError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    print(f"gain_code = {solution.gain}")
    print(f"offs_code = {solution.offs}")
    print(f"unit_mv = {solution.unit_v * 1e3:.4f}")
    for name, unit in (("unit_positive_mv", solution.unit_positive), ("unit_negative_mv", solution.unit_negative)):
        if unit is not None:
            print(f"{name} = {unit * 1e3:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
