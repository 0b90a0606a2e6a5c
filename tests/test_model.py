# ============================================================================
# test_model.py   Behavioural model equations against hand results
# ============================================================================

import json
import re
from pathlib import Path

import numpy as np
import pytest

from pectherm import model

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests/cases/model_params_example.json"

# Linear in t, so that every figure below follows by hand. At 27 degC:
# I_P = 4 uA, I_V = 10 uA, x = 2.5, I_cold = 12 uA, I_hot = 8 uA.
# x(t) = (0.6 - 0.001 t) / (0.24 + 0.0008 t), so x = L at t = (0.6 - 0.24 L) / (0.001 + 0.0008 L).
ROUND = {
    "dvbe0": 0.06, "dvbe1": 2e-4, "dvbe2": 0.0,
    "vbe0": 0.6, "vbe1": -1e-3, "vbe2": 0.0, "vbe3": 0.0,
    "rtc1": 1e-3, "rtc2": 0.0, "rp": 15e3, "rv": 60e3,
    "beta_cold": 4.0, "a_cold": 0.5, "off_cold": 1e-6,
    "beta_hot": 3.0, "a_hot": 0.2, "off_hot": -2e-6,
    "theta": 2.0, "hyst": 0.1,
    "gain0": 2.0, "gain_step": 1.0 / 1024, "unit0": 1e-8, "unit1": 0.01, "rload": 25e3,
}

RISING = 27.0 + 0.132 / 0.00256        # x = 1.95
FALLING = 27.0 + 0.108 / 0.00264       # x = 2.05
BREAKPOINT = 27.0 + 0.12 / 0.0026      # x = 2.0


@pytest.fixture
def params():
    return model.load(dict(ROUND))


# ----------------------------------------------------------------------------
# Output at known points
# ----------------------------------------------------------------------------

def test_references_at_27(params):
    i_p, i_v, r = model.references(params, 27.0)
    assert i_p == pytest.approx(4e-6, rel=1e-12)
    assert i_v == pytest.approx(10e-6, rel=1e-12)
    assert r == 1.0
    assert model.ratio(params, 27.0) == pytest.approx(2.5, rel=1e-12)


def test_references_with_curvature():
    params = model.load(dict(ROUND, dvbe2=1e-6, vbe2=1e-6, vbe3=1e-8, rtc2=1e-5))
    i_p, i_v, r = model.references(params, 37.0)
    assert r == pytest.approx(1.011, rel=1e-12)
    assert i_p == pytest.approx(0.0621 / (15e3 * 1.011), rel=1e-12)
    assert i_v == pytest.approx(0.59011 / (60e3 * 1.011), rel=1e-12)


def test_cold_output_at_27(params):
    assert model.output(params, 27.0) == pytest.approx(0.600, rel=1e-12)
    assert model.line_volts(params, 27.0, "hot") == pytest.approx(0.400, rel=1e-12)


def test_hot_output_at_127(params):
    # r = 1.1, so rload r g = 55 kohm, I_P = 0.08 / 16.5 kohm, I_V = 0.5 / 66 kohm
    expected = 0.8 - 1.0 / 12.0 - 0.11
    assert model.output(params, 127.0, cold=False) == pytest.approx(expected, rel=1e-12)
    assert model.line_volts(params, 127.0, "cold") == pytest.approx(16.0 / 15.0 - 0.625 / 3.0 + 0.055, rel=1e-12)


def test_vanished_state_is_refused(params):
    assert model.state(params, 27.0, cold=False) is None
    assert model.state(params, 127.0, cold=True) is None
    with pytest.raises(model.ModelError, match="no hot state"):
        model.output(params, 27.0, cold=False)


def test_slopes_of_lines(params):
    assert model.slope_mv_per_c(params, "cold") == pytest.approx(1e3 * (0.04 / 15 + 0.025 / 60 + 5e-5), rel=1e-6)
    assert model.slope_mv_per_c(params, "hot") == pytest.approx(1e3 * (0.002 + 0.01 / 60 - 1e-4), rel=1e-6)


# ----------------------------------------------------------------------------
# Trim codes
# ----------------------------------------------------------------------------

def test_gain_code(params):
    for code, factor in ((129, 1.0 + 1.0 / 1024), (127, 1.0 - 1.0 / 1024), (0, 0.875), (255, 1.0 + 127.0 / 1024)):
        assert model.output(params, 27.0, gain=code) == pytest.approx(0.6 * factor, rel=1e-12)


def test_offs_code_and_sign(params):
    assert model.output(params, 27.0, offs=5) == pytest.approx(50e3 * (12e-6 + 5e-8), rel=1e-12)
    assert model.output(params, 27.0, offs=-5) == pytest.approx(50e3 * (12e-6 - 5e-8), rel=1e-12)
    # the unit rises by unit1 t, and the load by rtc1 t
    assert (model.output(params, 127.0, offs=10, cold=False)
            - model.output(params, 127.0, cold=False)) == pytest.approx(55e3 * 10 * 2e-8, rel=1e-9)


@pytest.mark.parametrize("gain, offs", [(256, 0), (-1, 0), (128.5, 0), (128, 128), (128, -128), (128, 0.5)])
def test_codes_out_of_range(params, gain, offs):
    with pytest.raises(model.ModelError):
        model.output(params, 27.0, gain, offs)


# ----------------------------------------------------------------------------
# Comparator and hysteresis
# ----------------------------------------------------------------------------

def test_switch_temperatures(params):
    rising, falling = model.switch_temps(params)
    assert rising == pytest.approx(RISING, abs=1e-9)
    assert falling == pytest.approx(FALLING, abs=1e-9)
    assert model.breakpoint_c(params) == pytest.approx(BREAKPOINT, abs=1e-9)
    assert model.hysteresis_c(params) == pytest.approx(RISING - FALLING, abs=1e-9)
    assert model.hysteresis_c(params) > 0


def test_states_vanish_exactly_at_the_switches(params):
    rising, falling = model.switch_temps(params)
    assert model.state(params, rising - 1e-6, cold=True) is not None
    assert model.state(params, rising + 1e-6, cold=True) is None
    assert model.state(params, falling + 1e-6, cold=False) is not None
    assert model.state(params, falling - 1e-6, cold=False) is None


def test_sweep_follows_hysteresis(params):
    temps = np.arange(60.0, 90.0, 0.5)
    up_volts, up_cold = model.sweep(params, temps)
    down_volts, down_cold = model.sweep(params, temps[::-1])
    assert list(up_cold) == list(temps < RISING)
    assert list(down_cold) == list(temps[::-1] < FALLING)
    inside = 73.0
    assert up_volts[list(temps).index(inside)] == pytest.approx(model.output(params, inside, cold=True))
    assert down_volts[list(temps[::-1]).index(inside)] == pytest.approx(model.output(params, inside, cold=False))


def test_sweep_starting_inside_hysteresis(params):
    _, cold = model.sweep(params, [BREAKPOINT - 1.0, 90.0, BREAKPOINT + 1.0])
    assert cold == [True, False, False]
    _, cold = model.sweep(params, [BREAKPOINT + 1.0])
    assert cold == [False]


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

def test_param_lines_round_trip(params):
    lines = model.param_lines(params)
    assert len(lines) == len(model.NAMES)
    for line, name in zip(lines, model.NAMES):
        match = re.fullmatch(r"\.param model_(\w+) = (\S+)", line)
        assert match and match[1] == name
        assert float(match[2]) == params[name]


def test_example_set():
    params = model.load(EXAMPLE)
    i_p, _, _ = model.references(params, 27.0)
    assert 3.5e-6 < i_p < 4.5e-6
    assert 40.0 < model.breakpoint_c(params) < 50.0
    assert model.hysteresis_c(params) > 0


@pytest.mark.parametrize("change", [
    {"theta": None},
    {"extra": 1.0},
    {"rp": "15e3"},
    {"rp": True},
    {"vbe0": float("nan")},
    {"unit0": float("inf")},
    {"hyst": 0.0},
    {"rload": -25e3},
])
def test_garbled_sets_fail(change):
    raw = dict(ROUND, **change)
    raw = {name: value for name, value in raw.items() if value is not None}
    with pytest.raises(model.ModelError):
        model.load(raw)


def test_garbled_files_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")
    truncated = tmp_path / "truncated.json"
    truncated.write_text(EXAMPLE.read_text()[:200])
    with pytest.raises(model.ModelError):
        model.load(truncated)
    listed = tmp_path / "listed.json"
    listed.write_text(json.dumps(list(ROUND.values())))
    with pytest.raises(model.ModelError):
        model.load(listed)


# ----------------------------------------------------------------------------
# Verilog-A module and wrapper
# ----------------------------------------------------------------------------

def test_module_and_wrapper_take_the_same_parameters():
    source = (ROOT / "model/pectherm.va").read_text()
    wrapper = (ROOT / "model/pectherm_model.spice").read_text()
    assert re.findall(r"parameter real (\w+)", source) == list(model.NAMES)
    passed = re.findall(r"(\w+)=\{model_(\w+)\}", wrapper)
    assert [name for name, _ in passed] == list(model.NAMES)
    assert all(name == value for name, value in passed)
    loop = re.search(r"localparam real loop\s*=\s*(\S+);", source)
    assert float(loop[1]) == model.LOOP
