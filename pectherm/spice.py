# ============================================================================
# spice.py   ngspice runs of the command testbenches
# ============================================================================
"""Decks on signoff's header and netlist, run in the bench's own folder."""

import os
import re
import subprocess

from pectherm.measure import MeasureError

LEVELS = ("cells/vbe_converter.spice", "cells/linearizer.spice", "cells/pectherm.spice")

# a transient with a step limit in ns, which a retry may cut
STEP_LIMIT = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+[ \t]+0[ \t]+)(\d+)n[ \t]*$", re.MULTILINE)
RETRY_LIMITS = (50, 20, 10)

# ngspice's notes when Newton fails and it falls back to another operating point
FALLBACKS = ("gmin stepping", "source stepping", "transient op")


def includes():
    """Header, leaf cells and the levels above them, as deck lines."""
    root = os.getcwd()
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return lines + [f".include {os.path.join(root, level)}" for level in LEVELS]


def cut_step_limits(text, limit):
    """The deck with every transient's step limit cut to at most limit ns."""
    return STEP_LIMIT.sub(lambda found: f"{found.group(1)}{min(int(found.group(2)), limit)}n", text)


def run(name, text):
    """Run one deck; any error, stall or failed measure raises.

    A transient whose time step collapses is run again with its step limit
    cut to 50 ns, 20 ns, then 10 ns, because the comparator's regeneration
    stalls some power-ups.
    """
    own = [int(found.group(2)) for found in STEP_LIMIT.finditer(text)]
    limits = [None] + [limit for limit in RETRY_LIMITS if own and limit < max(own)]
    for limit in limits:
        deck = text if limit is None else cut_step_limits(text, limit)
        label = name if limit is None else f"{name}_{limit}n"
        path = os.path.join(os.environ["SIGNOFF_DIR"], label)
        with open(path + ".sp", "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", label + ".sp"], cwd=os.environ["SIGNOFF_DIR"],
                                capture_output=True, text=True, timeout=1500)
        log = result.stdout + result.stderr
        with open(path + ".log", "w") as handle:
            handle.write(log)
        if "too small" not in log.lower():
            break
    if result.returncode != 0 or "error" in log.lower() or "too small" in log.lower():
        raise MeasureError(f"ngspice failed in {label}; see {path}.log")
    return log


def check_newton(log, name):
    """A DC solution that ngspice reached by a fallback is refused."""
    lowered = log.lower()
    for note in FALLBACKS:
        if note in lowered:
            raise MeasureError(f"{name}: operating point needed {note}, not Newton from the nodesets")


def nodesets(path):
    """.nodeset lines from a wrnodev file, branch currents left out."""
    pattern = re.compile(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", re.IGNORECASE)
    lines = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and "#branch" not in match.group(1).lower():
                lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise MeasureError(f"{path}: no node voltages")
    return lines
