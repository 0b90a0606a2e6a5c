# ============================================================================
# channel.py   Channel states: one power-up, then Newton steps
# ============================================================================
"""The whole channel powered up once and moved in temperature by Newton.

ngspice finds no operating point of the channel from zero, and its fallbacks
(gmin and source stepping, the transient operating point) can land on a dead
core or a half-switched comparator. A walk therefore powers the channel up
in one transient, continues it until Newton at the same temperature accepts
it, and reaches every further temperature by Newton from the nodesets of
the last accepted state. A step that needs a fallback, or that lands on a
state whose comparator is not decided or whose core does not run, is
refused, and the last state is moved to that temperature in a short
transient instead.
"""

import math
import os
import subprocess
from dataclasses import dataclass, field

from pectherm import trim
from pectherm.measure import MeasureError
from pectherm.spice import FALLBACKS, includes, nodesets

BOLTZMANN_EV = 8.617333e-5
PTAT_RATIO = (0.9, 1.2)         # delta-VBE over kT/q ln 8 of a running core
SEL_MARGIN = 0.05               # SEL within this of a rail, in volts
GAIN_MARGIN = 0.3               # gain node within this of a rail
SENSE_SPLIT = 0.9               # sense below this in the cold state, above in the hot
SETTLE_SPAN = 300e-6            # length of one settling tail, in seconds
SETTLE_STEP = "1u"              # step limit of a settling tail
SETTLE_TAILS = 1                # settling tails before a power-up keeps its transient nodes
MOVE_SPAN = 40e-6               # length of a transient that moves a state to new codes or supply
MOVE_STEP = "200n"              # its step limit
MOVE_EDGE = 1e-6                # ramp of the supply and code pins in it

PROBES = {
    "out":   "v(out)",
    "sel":   "v(xdut.sel)",
    "gain":  "v(xdut.xlin.xcompare.gain)",
    "sense": "v(xdut.xlin.xcompare.sense)",
    "q1":    "v(xdut.xcore.q1)",
    "q2":    "v(xdut.xcore.q2)",
}

PIN_NAMES = [f"g{bit}" for bit in range(7, -1, -1)] + [f"o{bit}" for bit in range(7, -1, -1)]


@dataclass
class State:
    temp: float
    values: dict
    nodes: str                  # wrnodev file of this state
    powered_up: bool = False    # from its own transient, not from Newton
    notes: list = field(default_factory=list)

    @property
    def out(self):
        return self.values["out"]

    @property
    def sel(self):
        return self.values["sel"]


@dataclass(frozen=True)
class Setting:
    supply: float
    gain: int = trim.GAIN_NOMINAL
    offs: int = 0

    def pins(self):
        value = (self.gain << 8) | trim.offs_pins(self.offs)
        return [(value >> bit) & 1 for bit in range(15, -1, -1)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_lines(setting, before=None):
    """Code pin sources, each ramping from its level in before where that is given."""
    lines = []
    for index, (name, level) in enumerate(zip(PIN_NAMES, setting.pins())):
        source = f"{{supply*{level}}}"
        if before is not None:
            start = before.supply * before.pins()[index]
            source = f"pwl(0 {start:g} {MOVE_EDGE:.9g} {{supply*{level}}})"
        lines += [f"V{name} {name}s 0 {source}", f"R{name} {name}s {name} 1k"]
    return lines


def channel_deck(title, setting, sources, extra, control, before=None):
    lines = [f"* {title}"] + includes() + [f".param supply = {setting.supply:g}"] + sources
    lines += ["Ren ens en 1k",
              "xdut vdd 0 en g7 g6 g5 g4 g3 g2 g1 g0 o7 o6 o5 o4 o3 o2 o1 o0 out pectherm",
              "Cload out 0 5p"]
    lines += code_lines(setting, before) + extra + [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def anchored(path):
    """Nodeset lines of a wrnodev file, each node first given a 1 POhm resistor.

    ngspice ignores a nodeset on a node that only the kit's compiled MOS
    models connect, because those devices are made after the nodesets are
    read; the resistor makes the node exist in time.
    """
    lines = nodesets(path)
    names = [line[len(".nodeset v("):line.index(")")] for line in lines]
    return [f"Rnodeset{index} {name} 0 1e15" for index, name in enumerate(names)] + lines


def held(path):
    """.ic lines of a wrnodev file, which hold every node at the start of a transient."""
    return [".ic" + line[len(".nodeset"):] for line in nodesets(path)]


def echo_probes(label, reader):
    lines = []
    for name, probe in PROBES.items():
        lines += reader(name, probe) + [f"echo \"reading {label} {name} $&r_{name}\""]
    return lines


def averaged(start, stop):
    return lambda name, probe: [f"meas tran r_{name} avg {probe} from={start:.9g} to={stop:.9g}"]


def at_point(name, probe):
    return [f"let r_{name} = {probe}"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def folder():
    return os.environ["SIGNOFF_DIR"]


def attempt(name, text, timeout=900):
    """Run one deck; returns the exit code and the log, raising only on a time-out."""
    path = os.path.join(folder(), name)
    with open(path + ".sp", "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder(),
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice timed out after {timeout} s") from None
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    return result.returncode, log


def readings(log, label):
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "reading" and fields[1] == label:
            try:
                values[fields[2]] = float(fields[3])
            except ValueError:
                raise MeasureError(f"unreadable line: {line}") from None
    return values


def ptat_ratio(values, temp):
    thermal = BOLTZMANN_EV * (temp + 273.15) * math.log(8)
    return (values["q1"] - values["q2"]) / thermal


def judge(values, temp, supply):
    """Reasons why a state is not a running, decided channel; empty if it is."""
    missing = [name for name in PROBES if name not in values]
    if missing:
        return [f"no reading of {', '.join(missing)}"]
    if not all(math.isfinite(value) for value in values.values()):
        return ["reading that is not finite"]
    reasons = []
    low, high = PTAT_RATIO
    ratio = ptat_ratio(values, temp)
    if not low < ratio < high:
        reasons.append(f"core delta-VBE ratio {ratio:.3f}")
    cold = (values["sel"] > supply - SEL_MARGIN and values["gain"] > supply - GAIN_MARGIN
            and values["sense"] < SENSE_SPLIT)
    hot = (values["sel"] < SEL_MARGIN and values["gain"] < GAIN_MARGIN
           and values["sense"] > SENSE_SPLIT)
    if not (cold or hot):
        reasons.append(f"comparator undecided (sense {values['sense']:.3f}, gain {values['gain']:.3f},"
                       f" SEL {values['sel']:.3f} V)")
    if not 0.0 < values["out"] < supply:
        reasons.append(f"OUT at {values['out']:.3f} V")
    return reasons


def solve(name, start, temp, setting):
    """Readings and wrnodev file of Newton from the nodesets in start, or None if refused."""
    nodes = os.path.join(folder(), name + ".ic")
    sources = ["Vdd vdd 0 {supply}", "Ven ens 0 {supply}"]
    # Newton only: no gmin or source stepping and no transient operating
    # point, so a refused step fails in seconds
    control = ["optran 1 0 0 0 0 0", f"option temp={temp:g}", "op"]
    control += echo_probes("point", at_point) + [f"wrnodev {nodes}"]
    code, log = attempt(name, channel_deck("pectherm Newton step", setting, sources,
                                           nodesets(start), control), timeout=300)
    lowered = log.lower()
    if code != 0 or "error" in lowered or any(note in lowered for note in FALLBACKS):
        return None
    return readings(log, "point"), nodes


def settle(name, temp, setting, start, before=None, span=SETTLE_SPAN, max_step=SETTLE_STEP):
    """Readings and wrnodev file of a transient continued from the node voltages in start.

    The .ic lines hold every node through the initial point, so the tail goes
    on from the node voltages at which the last transient ended. That point
    may need gmin stepping for the nodes inside the kit's devices, which the
    .ic lines do not cover. Only the end of the tail is read. Where start
    was taken at the supply and codes of before, those ramp to the ones of
    setting in the first microsecond; stepped at once, they stall the
    transient at its first point at 125 C.
    """
    nodes = os.path.join(folder(), name + ".ic")
    sources = ["Vdd vdd 0 {supply}", "Ven ens 0 {supply}"]
    if before is not None:
        ramp = f"pwl(0 {before.supply:g} {MOVE_EDGE:.9g} {{supply}})"
        sources = [f"Vdd vdd 0 {ramp}", f"Ven ens 0 {ramp}"]
    window = span - 5e-6
    control = [f"option temp={temp:g}", f"tran {max_step} {span:.9g} {window:.9g} {max_step}"]
    control += echo_probes("settled", averaged(window, span)) + [f"wrnodev {nodes}"]
    code, log = attempt(name, channel_deck("pectherm settling tail", setting, sources, held(start), control,
                                           before))
    lowered = log.lower()
    if code != 0 or "error" in lowered or "too small" in lowered:
        raise MeasureError(f"settling tail {name} failed; see {name}.log")
    values = readings(log, "settled")
    if len(values) != len(PROBES):
        raise MeasureError(f"settling tail {name}: readings missing")
    return values, nodes


def agrees(point, settled, temp, supply):
    """Whether a DC point is a running, decided channel on the segment of a settled transient."""
    half = 0.5 * supply
    return not judge(point, temp, supply) and (point["sel"] > half) == (settled["sel"] > half)


def ramp_up(name, temp, setting, max_steps):
    """Readings and wrnodev file of a power-up transient.

    A power-up whose time step collapses is run again with a smaller step
    limit, because the comparator's regeneration stalls some of them.
    """
    nodes = os.path.join(folder(), name + ".ic")
    sources = ["Vdd vdd 0 pwl(0 0 10u {supply})", "Ven ens 0 pwl(0 0 12u 0 12.02u {supply})"]
    for attempt_index, max_step in enumerate(max_steps):
        label = name if attempt_index == 0 else f"{name}_{max_step}"
        control = [f"option temp={temp:g}", f"tran 100n 50u 0 {max_step}"]
        control += echo_probes("settled", averaged(45e-6, 50e-6)) + [f"wrnodev {nodes}"]
        code, log = attempt(label, channel_deck("pectherm power-up", setting, sources, [], control))
        lowered = log.lower()
        if "too small" in lowered:
            continue
        if code != 0 or "error" in lowered:
            break
        values = readings(log, "settled")
        if len(values) != len(PROBES):
            raise MeasureError(f"power-up {label}: readings missing")
        return values, nodes
    raise MeasureError(f"power-up {name} failed; see {label}.log")


def power_up(name, temp, setting, max_steps=("50n", "20n", "10n")):
    """A settled power-up at one temperature; its figures are always accepted.

    The nodes kept for later Newton steps are those of Newton at the same
    temperature from the end of the transient. Slow nodes can leave the
    50 us state too far from the DC solution for Newton, so the transient is
    continued in settling tails until Newton accepts it. In the drawn
    comparator the inner nodes of the hysteresis stack are pulled down by
    wiring capacitance while the supply ramps, and the stack recharges them
    through weak-inversion devices for about 100 us. Where Newton refuses
    every tail, the state keeps the nodes of its last transient.
    """
    values, nodes = ramp_up(name, temp, setting, max_steps)
    return checked(name, temp, setting, values, nodes)


def checked(name, temp, setting, values, nodes, tails=SETTLE_TAILS):
    """The state that a transient ended in, with the nodes of Newton where it accepts them."""
    for index in range(tails + 1):
        if index > 0:
            values, nodes = settle(f"{name}_settle_{index}", temp, setting, nodes)
        solved = solve(f"{name}_dc_{index}", nodes, temp, setting)
        if solved is not None and agrees(solved[0], values, temp, setting.supply):
            nodes = solved[1]
            break
    return State(temp, values, nodes, powered_up=True, notes=judge(values, temp, setting.supply))


def move(name, start, before, setting, temp=None, for_steps=True):
    """start moved to the supply and codes of setting, and to temp.

    before is the setting at which start was taken, or None where it is
    setting itself. The channel goes on from start's node voltages in a
    short transient, which costs a fraction of a power-up and keeps the
    comparator's state. A state for later Newton steps is then offered to
    Newton once; its slow nodes had settled in start, so no settling tail
    follows. A move that fails or lands on a state that is not a running,
    decided channel is replaced by a power-up.
    """
    temp = start.temp if temp is None else temp
    try:
        values, nodes = settle(name, temp, setting, start.nodes, before, MOVE_SPAN, MOVE_STEP)
    except MeasureError:
        return power_up(name + "_up", temp, setting)
    if judge(values, temp, setting.supply):
        return power_up(name + "_up", temp, setting)
    if for_steps:
        return checked(name, temp, setting, values, nodes, tails=0)
    return State(temp, values, nodes, powered_up=True)


def newton(name, start, temp, setting):
    """The state at temp by Newton from start's nodesets, or None if refused."""
    solved = solve(name, start.nodes, temp, setting)
    if solved is None:
        return None
    values, nodes = solved
    if judge(values, temp, setting.supply):
        return None
    return State(temp, values, nodes)


def reach(name, start, temp, setting, halvings=3):
    """Newton from start to temp, halving the step where Newton is refused."""
    state = newton(name, start, temp, setting)
    if state is not None or halvings == 0:
        return state
    middle = reach(name + "h", start, 0.5 * (start.temp + temp), setting, halvings - 1)
    if middle is None:
        return None
    return reach(name + "r", middle, temp, setting, halvings - 1)


def step(name, start, temp, setting, halvings=3):
    """Newton steps from start, or start moved to temp in a transient where they are refused.

    Newton from nodesets is refused at some temperatures of the hot state
    (110 to 125 C at tt and on mismatch samples) even from a settled state,
    and halving the step does not help there. A 40 us transient from the
    nodes of a state 15 C away reads the same output as the DC sweep to 1 uV
    (tt, 125 to 110 and 95 C).
    """
    state = reach(name, start, temp, setting, halvings)
    return state if state is not None else move(name + "_move", start, None, setting, temp, for_steps=False)


def newton_walk(name, start, temps, setting):
    """Newton states at temps in order, each from the one before, up to the first refusal."""
    states = []
    for index, temp in enumerate(temps):
        state = reach(f"{name}_{index:02d}", start, temp, setting, halvings=1)
        if state is None:
            break
        states.append(state)
        start = state
    return states


def dc_sweep(name, start, stop, step_c, setting):
    """States of a DC temperature sweep from start towards stop, by Newton alone.

    The sweep ends at the first point that Newton does not reach, which on
    the way down from the hot side is where the hot state ends. Points that
    are not a running, decided channel are left out. A sweep that reaches
    stop leaves its node voltages there, so its last state can start a
    further sweep.
    """
    data = os.path.join(folder(), name + ".dat")
    nodes = os.path.join(folder(), name + ".ic")
    sources = ["Vdd vdd 0 {supply}", "Ven ens 0 {supply}"]
    step_c = -abs(step_c) if stop < start.temp else abs(step_c)
    control = ["optran 1 0 0 0 0 0", f"dc temp {start.temp:g} {stop:g} {step_c:g}"]
    control += [f"let r_{key} = {probe}" for key, probe in PROBES.items()]
    control += ["set wr_singlescale", "set wr_vecnames",
                f"wrdata {data} " + " ".join(f"r_{key}" for key in PROBES), f"wrnodev {nodes}"]
    code, log = attempt(name, channel_deck("pectherm DC sweep", setting, sources,
                                           anchored(start.nodes), control), timeout=600)
    if not os.path.exists(data):
        if "simulation(s) aborted" in log:
            return []
        raise MeasureError(f"DC sweep {name} wrote no data; see {name}.log")
    states = []
    with open(data) as handle:
        rows = [line.split() for line in handle if line.strip()]
    for row in rows[1:]:
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{name}.dat: unreadable row {row}") from None
        temp, values = numbers[0], dict(zip(PROBES, numbers[1:]))
        if not judge(values, temp, setting.supply):
            states.append(State(temp, values, ""))
    ended = len(rows) > 1 and abs(float(rows[-1][0]) - stop) < 0.5 * abs(step_c)
    if ended and code == 0 and "aborted" not in log and states and states[-1].temp == float(rows[-1][0]):
        states[-1] = State(states[-1].temp, states[-1].values, nodes)
    return states


def write_states(path, states):
    """Table of states by temperature: temp, out and sel."""
    with open(path, "w") as handle:
        handle.write("temp out sel\n")
        for state in sorted(states, key=lambda item: item.temp):
            handle.write(f"{state.temp:.6g} {state.out:.9g} {state.sel:.6g}\n")


def is_cold(state, supply):
    return state.sel > 0.5 * supply


def sweep(name, temps, setting, origin=None):
    """States of a rising temperature sweep at temps (ascending).

    The cold segment is walked up by Newton from a power-up at the lowest
    temperature until Newton is refused or the comparator has switched. The
    rest comes from a DC sweep in 1 degC steps down from a power-up at the
    highest temperature, which holds the hot state down to where it ends.
    Below that, or where the sweep does not start, Newton steps go on from
    the last state with nodes, and a temperature they do not reach is
    moved to in a transient. Given origin, the setting of two earlier
    states and those states, one cold and one hot, they are moved to this
    setting and to the end temperatures in place of the power-ups.
    """
    def end(label, temp, index):
        if origin is None or origin[index] is None:
            return power_up(f"{name}_{label}", temp, setting)
        return move(f"{name}_{label}", origin[index], origin[0], setting, temp)

    temps = list(temps)
    first = end("cold", temps[0], 1)
    states = [first] + newton_walk(f"{name}_up", first, temps[1:], setting)
    if len(states) == len(temps):
        return states, None
    rest = temps[len(states):]
    hot = end("hot", rest[-1], 2)
    swept = {round(state.temp, 6): state for state in dc_sweep(f"{name}_down", hot, rest[0], 1.0, setting)
             if not is_cold(state, setting.supply)}

    # where the DC sweep ends early, Newton steps or moves go on down
    down, anchor = [hot], hot
    for index, temp in enumerate(rest[-2::-1]):
        found = swept.get(round(temp, 6))
        if found is None:
            found = anchor = step(f"{name}_fill_{index:02d}", anchor, temp, setting, halvings=0)
        down.append(found)
    return states + down[::-1], hot
